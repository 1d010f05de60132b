"""The one Liberty writer: every value written is read back by liberty-parser (liberty_io.parse_text)."""
import math

import pytest

from ribboncap.inputs import config, liberty_io
from ribboncap.liberty import characterise, liberty_writer as lw


def _unq(s):
    return str(s).strip('"')


def synthetic_library():
    h = liberty_io.kit_header("typ")
    i1 = [0.01e-9, 0.05e-9, 0.3e-9]
    i2 = [0.004e-12, 0.03e-12, 0.09e-12]

    def tab(base):
        # every entry different
        return lw.Table(i1, i2, [[base * 1e-12 * (1 + 0.1 * i + 0.37 * j + 0.011 * i * j) for j in range(3)]
                                 for i in range(3)])

    inv = lw.Cell("cellA", [
        lw.Pin("A", "input", capacitance=2.5e-15, rise_capacitance=2.4e-15, fall_capacitance=2.6e-15,
               max_transition=0.3e-9),
        lw.Pin("Y", "output", function="!A", max_capacitance=0.09e-12, timings=[
            lw.Timing("A", "negative_unate", "combinational",
                      {"cell_rise": tab(11), "cell_fall": tab(13), "rise_transition": tab(17),
                       "fall_transition": tab(19)})])])
    ff = lw.Cell("cellF", [
        lw.Pin("D", "input", capacitance=1.5e-15, rise_capacitance=1.4e-15, fall_capacitance=1.6e-15),
        lw.Pin("CLK", "input", clock=True, capacitance=3.5e-15, rise_capacitance=3.4e-15, fall_capacitance=3.6e-15),
        lw.Pin("RESET_B", "input", capacitance=3.9e-15, rise_capacitance=3.8e-15, fall_capacitance=4.0e-15),
        lw.Pin("Q", "output", function="IQ", timings=[
            lw.Timing("CLK", "non_unate", "rising_edge",
                      {"cell_rise": tab(23), "cell_fall": tab(29), "rise_transition": tab(31),
                       "fall_transition": tab(37)})])],
        ff=lw.FF("IQ", "IQN", "D", "CLK", "!RESET_B"))
    return lw.Library("synthetic_typ", h, 1.2, 25.0, [inv, ff]), h


def test_round_trip_every_value():
    lib, h = synthetic_library()
    text = lw.text(lib)
    parsed = liberty_io.parse_text(text)
    # header: the kit header's thresholds and units, read back equal
    assert liberty_io.read_header(parsed) == h
    assert float(parsed["nom_voltage"]) == 1.2 and float(parsed["nom_temperature"]) == 25.0
    oc = parsed.get_groups("operating_conditions")[0]
    assert float(oc["voltage"]) == 1.2 and float(oc["temperature"]) == 25.0 and float(oc["process"]) == 1.0
    tpl = parsed.get_groups("lu_table_template")
    assert len(tpl) == 1
    assert str(tpl[0]["variable_1"]) == "input_net_transition"
    assert str(tpl[0]["variable_2"]) == "total_output_net_capacitance"
    for cell in lib.cells:
        cg = parsed.get_group("cell", cell.name)
        assert cg is not None
        if cell.ff:
            g = cg.get_groups("ff")[0]
            assert [_unq(a) for a in g.args] == [cell.ff.iq, cell.ff.iqn]
            assert _unq(g["next_state"]) == cell.ff.next_state
            assert _unq(g["clocked_on"]) == cell.ff.clocked_on
            assert _unq(g["clear"]) == cell.ff.clear
        for pin in cell.pins:
            pg = cg.get_group("pin", pin.name)
            assert _unq(pg["direction"]) == pin.direction
            assert (str(pg["clock"]) == "true") == pin.clock
            if pin.function:
                assert _unq(pg["function"]) == pin.function
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                v = getattr(pin, attr)
                if v is not None:
                    assert float(pg[attr]) * h.cap_f == pytest.approx(v, rel=1e-6)
            if pin.max_transition is not None:
                assert float(pg["max_transition"]) * h.time_s == pytest.approx(pin.max_transition, rel=1e-6)
            if pin.max_capacitance is not None:
                assert float(pg["max_capacitance"]) * h.cap_f == pytest.approx(pin.max_capacitance, rel=1e-6)
            tgs = pg.get_groups("timing")
            assert len(tgs) == len(pin.timings)
            for t, tg in zip(pin.timings, tgs):
                assert _unq(tg["related_pin"]) == t.related_pin
                assert str(tg["timing_sense"]) == t.timing_sense
                assert str(tg["timing_type"]) == t.timing_type
                for name, tab in t.tables.items():
                    g = tg.get_groups(name)
                    assert len(g) == 1, name
                    i1 = [float(x) * h.time_s for x in g[0].get_array("index_1")[0]]
                    i2 = [float(x) * h.cap_f for x in g[0].get_array("index_2")[0]]
                    vals = g[0].get_array("values")
                    assert i1 == pytest.approx(tab.index_1, rel=1e-6)
                    assert i2 == pytest.approx(tab.index_2, rel=1e-6)
                    for r, row in enumerate(tab.values):
                        for c, v in enumerate(row):
                            assert float(vals[r][c]) * h.time_s == pytest.approx(v, rel=1e-6), (name, r, c)


def test_units_follow_the_header():
    """A header in other units (ps, fF) scales every number written."""
    lib, h = synthetic_library()
    import dataclasses
    h2 = dataclasses.replace(h, time_s=1e-12, time_unit="1ps", cap_f=1e-15, cap_unit=(1.0, "ff"))
    lib.header = h2
    parsed = liberty_io.parse_text(lw.text(lib))
    pg = parsed.get_group("cell", "cellA").get_group("pin", "A")
    assert float(pg["capacitance"]) == pytest.approx(2.5, rel=1e-6)
    g = parsed.get_group("cell", "cellA").get_group("pin", "Y").get_groups("timing")[0].get_groups("cell_rise")[0]
    assert float(g.get_array("index_1")[0][2]) == pytest.approx(300.0, rel=1e-6)
    assert float(g.get_array("values")[0][0]) == pytest.approx(11.0, rel=1e-6)
    assert liberty_io.read_header(parsed).time_s == 1e-12


def test_greatest_both_orders():
    assert lw.greatest([1.0, 3.0, 2.0]) == 3.0
    assert lw.greatest([3.0, 1.0, 2.0]) == 3.0
    assert lw.greatest([2.0, 1.0, 3.0]) == 3.0
    assert lw.greatest([-5.0, -7.0]) == -5.0
    assert lw.greatest([-7.0, -5.0]) == -5.0
    with pytest.raises(lw.LibertyWriteError):
        lw.greatest([])


@pytest.mark.parametrize("garble", ["shape", "nan", "sense", "type", "table"])
def test_garbled_library_raises(garble):
    lib, _ = synthetic_library()
    t = lib.cells[0].pins[1].timings[0]
    if garble == "shape":
        t.tables["cell_rise"].values = t.tables["cell_rise"].values[:2]
    elif garble == "nan":
        t.tables["cell_fall"].values[1][1] = math.nan
    elif garble == "sense":
        t.timing_sense = "negativ_unate"
    elif garble == "type":
        t.timing_type = "rising"
    else:
        t.tables["cell_rize"] = t.tables["cell_rise"]
    with pytest.raises(lw.LibertyWriteError):
        lw.text(lib)


@pytest.mark.parametrize("pvt", characterise.corners())
def test_written_spine_liberty_round_trip(pvt):
    """The characterised library of a corner as written in build/liberty, read back: every table, pin
    capacitance and limit equals the in-memory values; header equals the corner's kit header;
    nom_* and operating_conditions from config pvt.<name>."""
    lib = characterise.library(pvt)
    path = characterise.liberty_file(pvt)
    assert path.name == f"ribboncap_spine_{pvt}.lib"
    parsed = liberty_io.parse_text(path.read_text())
    assert str(parsed.args[0]).strip('"') == f"ribboncap_spine_{pvt}"
    h = liberty_io.kit_header(pvt)
    assert liberty_io.read_header(parsed) == h
    p = config.pvt(pvt)
    assert float(parsed["nom_voltage"]) == p["vdd_v"] and float(parsed["nom_temperature"]) == p["temp_c"]
    oc = parsed.get_groups("operating_conditions")[0]
    assert float(oc["voltage"]) == p["vdd_v"] and float(oc["temperature"]) == p["temp_c"]
    assert str(parsed["default_operating_conditions"]).strip('"') == str(oc.args[0]).strip('"')
    n_tables = 0
    for cell in lib.cells:
        cg = parsed.get_group("cell", cell.name)
        for pin in cell.pins:
            pg = cg.get_group("pin", pin.name)
            for attr in ("capacitance", "rise_capacitance", "fall_capacitance"):
                v = getattr(pin, attr)
                if v is not None:
                    assert float(pg[attr]) * h.cap_f == pytest.approx(v, rel=1e-6)
            for t, tg in zip(pin.timings, pg.get_groups("timing")):
                assert _unq(tg["related_pin"]) == t.related_pin
                for name, tab in t.tables.items():
                    vals = tg.get_groups(name)[0].get_array("values")
                    for r, row in enumerate(tab.values):
                        for c, v in enumerate(row):
                            assert float(vals[r][c]) * h.time_s == pytest.approx(v, rel=1e-6)
                    n_tables += 1
    # inv_1, buf_4: 4 tables; nand2_1: 2 arcs x 4; each flip-flop: each output x 4 from CLK, x 2 from RESET_B;
    # and the corner's constraint tables of CI's sample
    n_ff = sum(6 * len(characterise.outputs(characterise.FFS[c])) for c in characterise.cells(pvt)
               if c in characterise.FFS)
    from ribboncap.liberty import constraints
    n_con = sum(len(arcs) for arcs in constraints.sample_arcs(pvt).values())
    assert n_con > 0
    assert n_tables == 4 + 4 + 8 + n_ff + n_con
