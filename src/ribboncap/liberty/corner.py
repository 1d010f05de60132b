"""A PVT corner of config [pvt], resolved once per process: resolve(name) reads the corner's MOS section
and its .lib line (kit.mos_lib_line), its supply and temperature (config pvt.<name>) and the kit Liberty
header of the corner (liberty_io.kit_header: input and output thresholds, slew thresholds and derate,
units), and returns them as one frozen Corner, the same object for every later call with that name.

The characterisation's procedures take a Corner (or a name, which they resolve here at their top) and
pass it down to their deck builders, so that a call chain reads the corner's values from one object.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass

from ribboncap.inputs import config, kit, liberty_io


@dataclass(frozen=True)
class Corner:
    name: str                      # the config [pvt] name ("typ", "slow", "fast")
    mos_section: str               # config pvt.<name> mos: the section of the kit's MOS corner file
    mos_lib: str                   # the deck's .lib line of that section (kit.mos_lib_line)
    vdd: float                     # V, config pvt.<name> vdd_v
    temp_c: float                  # degrees C, config pvt.<name> temp_c
    header: liberty_io.Header      # the kit Liberty header of the corner: thresholds, slew derate, units

    @property
    def slew_derate(self) -> float:
        return self.header.slew_derate

    @property
    def time_s(self) -> float:
        return self.header.time_s

    @property
    def cap_f(self) -> float:
        return self.header.cap_f


@functools.cache
def _resolve(name: str) -> Corner:
    p = config.pvt(name)
    return Corner(name=name, mos_section=str(p["mos"]), mos_lib=kit.mos_lib_line(name), vdd=float(p["vdd_v"]),
                  temp_c=float(p["temp_c"]), header=liberty_io.kit_header(name))


def resolve(pvt: str | Corner) -> Corner:
    """The Corner of a config [pvt] name (made on the first call for that name, then the same object); a
    Corner is returned as it is."""
    if isinstance(pvt, Corner):
        return pvt
    return _resolve(pvt)
