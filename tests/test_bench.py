"""Crosstalk bench: ladders, decks, measures, and an independent simulation of every reported figure type.

Bench runs use Magic's capacitances (bench.spine_caps()). The independent check is a second deck variant
(twice the ladder segments, a 1 ps step, no .meas lines) whose waveforms are read with spicelib's RawRead
and measured in numpy; the .meas values must agree with it within min(independent_check_max_rel * reference,
half the difference from the reference to every value a swap would put there: the other edge, and the other
aggressor sense). The same rule must reject a doubled value and every such swap partner; where half that
difference is no more than the two simulations' own difference, a swap is not detectable at that entry and
the entry is listed (limits.toml [accuracy] independent_check_max_rel).
"""
from __future__ import annotations

import re

import numpy as np
import pytest

from ribboncap.decks import bench, ladder, ngspice
from ribboncap.inputs import config, kit, liberty_io

SWAP_MODE = {"same_edge": "opposite_edge", "opposite_edge": "same_edge"}
OTHER_EDGE = {"rise": "fall", "fall": "rise"}


@pytest.fixture(scope="module")
def spine_caps():
    return bench.spine_caps()


@pytest.fixture(scope="module")
def runs(spine_caps):
    return {s: bench.run_spacing(c) for s, c in spine_caps.items()}


@pytest.fixture(scope="module")
def independent(spine_caps):
    return {s: bench.independent(c) for s, c in spine_caps.items()}


def synthetic_caps(space_um=0.42, cm=100.0):
    return {"cg_af_um": {"A": 41.0, "V": 10.0, "B": 43.0}, "cm_af_um": {"A-V": cm, "V-B": 0.5 * cm, "A-B": 2.0},
            "length_um": 200.0, "width_um": 0.2, "space_um": space_um}


# --- ladders -----------------------------------------------------------------------------------------

def test_segment_values_by_hand():
    seg = ladder.segment(200.0, 0.2, 88.0, 10)
    assert seg.r_ohm == pytest.approx(0.088 * 20.0 / 0.2, rel=1e-12)        # 8.8 ohm
    assert seg.cap_f(25.0) == pytest.approx(25.0e-18 * 20.0, rel=1e-12)     # 0.5 fF
    seg2 = ladder.segment(100.0, 0.4, 73.0, 4)
    assert seg2.r_ohm == pytest.approx(0.073 * 25.0 / 0.4, rel=1e-12)


def test_ladder_totals_and_pi_weights():
    seg = ladder.segment(200.0, 0.2, 88.0, 10)
    lines = ladder.ladder("v", seg, 12.0)
    tot = ladder.totals(lines)
    assert tot["R"] == pytest.approx(88.0 * 1e-3 * 200.0 / 0.2, rel=1e-9)
    assert tot["Cg"] == pytest.approx(12.0e-18 * 200.0, rel=1e-6)
    caps = {ln.split()[1]: float(ln.split()[3]) for ln in lines if ln.startswith("Cg")}
    assert caps["v_0"] == pytest.approx(0.5 * caps["v_5"]) and caps["v_10"] == pytest.approx(0.5 * caps["v_5"])


def test_coupling_joins_matching_nodes():
    seg = ladder.segment(200.0, 0.2, 88.0, 5)
    lines = ladder.coupling("v", "a", seg, 100.0)
    assert len(lines) == 6
    for ln in lines:
        name, n1, n2, _ = ln.split()
        assert n1.startswith("v_") and n2 == "a_" + n1.split("_")[1]
    assert ladder.totals(lines)["Cm"] == pytest.approx(100.0e-18 * 200.0, rel=1e-6)


def test_ladder_rejects_bad_input():
    with pytest.raises(ValueError):
        ladder.segment(200.0, 0.2, 88.0, 0)
    with pytest.raises(ValueError):
        ladder.segment(200.0, 0.0, 88.0, 10)
    seg = ladder.segment(200.0, 0.2, 88.0, 10)
    with pytest.raises(ValueError):
        ladder.ladder("v", seg, -1.0)
    with pytest.raises(ValueError):
        ladder.coupling("v", "a", seg, -1.0)


# --- decks -------------------------------------------------------------------------------------------

def _pwl(deck: str, source: str) -> list[tuple[float, float]]:
    m = re.search(rf"^{source} \S+ 0 PWL\(([^)]*)\)", deck, re.MULTILINE)
    nums = [float(x) for x in m.group(1).split()]
    return list(zip(nums[0::2], nums[1::2]))


@pytest.mark.builds("bench.sg13g2_dfrbp_1.D.sg13g2_buf_4")
def test_deck_takes_config_header_and_kit():
    caps = synthetic_caps()
    h = liberty_io.kit_header("typ")
    vdd = float(config.pvt("typ")["vdd_v"])
    d = bench.deck(caps, "rise_opposite_edge")
    assert kit.mos_lib_line("typ") in d
    assert str(kit.kit_file("cell_netlist")) in d
    assert f".tran {config.spine()['tran_step_ps'] * bench.PS:.6g} " in d
    assert f".temp {float(config.pvt('typ')['temp_c']):g}" in d
    assert f"VAL={h.input_rise * vdd:.6g}" in d
    assert f"VAL={h.slew_lower_rise * vdd:.6g}" in d and f"VAL={h.slew_upper_rise * vdd:.6g}" in d
    assert "$" not in d
    assert ngspice.meas_names(d) == ["delay", "tslew", "dfirst", "dsecond"]
    n = config.spine()["ladder_segments"]
    assert f"v_{n} " in d and f"v_{n + 1} " not in d
    # receiver pin on the far end of the victim ladder, in the kit's port order
    ports = kit.subckt_pins(config.spine()["victim_cell"])
    xr = next(ln for ln in d.splitlines() if ln.startswith("XRCV")).split()
    assert xr[1 + ports.index(config.spine()["victim_pin"])] == f"v_{n}"
    assert xr[1 + ports.index("RESET_B")] == "vdd"
    assert ngspice.meas_names(bench.deck(caps, "glitch_low")) == ["vpeak"]


def test_drivers_sense_from_liberty():
    assert bench.inverting("sg13g2_inv_1") is True
    assert bench.inverting("sg13g2_buf_4") is False


@pytest.mark.parametrize("case,vin_rises,ain_rises", [
    ("rise_same_edge", True, False), ("rise_opposite_edge", True, True),
    ("fall_same_edge", False, True), ("fall_opposite_edge", False, False),
])
@pytest.mark.builds("bench.sg13g2_dfrbp_1.D.sg13g2_buf_4")
def test_edge_senses_in_deck(case, vin_rises, ain_rises):
    # victim driver is a buffer, aggressor driver an inverter (Liberty functions, tested above):
    # same edge at the wires means opposite edges at the two driver inputs
    d = bench.deck(synthetic_caps(), case)
    vin, ain = _pwl(d, "Vvin"), _pwl(d, "Vain")
    assert (vin[-1][1] > vin[0][1]) == vin_rises
    assert (ain[-1][1] > ain[0][1]) == ain_rises
    assert vin[1][0] == pytest.approx(ain[1][0])   # aligned inputs (aggressor_skew_ps = 0 in the config)


def test_glitch_deck_levels():
    vdd = float(config.pvt("typ")["vdd_v"])
    lo, hi = bench.deck(synthetic_caps(), "glitch_low"), bench.deck(synthetic_caps(), "glitch_high")
    assert _pwl(lo, "Vvin") == [(0.0, 0.0)] and _pwl(hi, "Vvin") == [(0.0, vdd)]
    a_lo, a_hi = _pwl(lo, "Vain"), _pwl(hi, "Vain")
    assert a_lo[-1][1] < a_lo[0][1]   # inverter input falls: A rises on a low victim
    assert a_hi[-1][1] > a_hi[0][1]
    assert "MAX v(" in lo and "MIN v(" in hi


def test_ramp_from_sdc_and_header():
    h = liberty_io.kit_header("typ")
    t = bench.timing("typ")
    tr = config.study()["sdc"]["input_transition_ns"] * bench.NS
    assert t["ramp"] * (h.slew_upper_rise - h.slew_lower_rise) == pytest.approx(tr * h.slew_derate)


def test_made_up_cell_fails():
    with pytest.raises(kit.KitError):
        bench.instance("X", "sg13g2_nocell_1", {"A": "a"})


def test_caps_missing_key_fails():
    caps = synthetic_caps()
    del caps["cm_af_um"]["A-V"]
    with pytest.raises(bench.BenchError):
        bench.deck(caps, "rise_quiet")
    with pytest.raises(bench.BenchError):
        bench.deck(synthetic_caps(), "rise_sideways")


def test_event_times_out_of_order_fail(monkeypatch):
    bad = dict(bench.settings())
    bad["edge_ps"] = 50.0
    monkeypatch.setattr(bench, "settings", lambda: bad)
    with pytest.raises(bench.BenchError):
        bench.timing("typ")


# --- measures ----------------------------------------------------------------------------------------

def test_crossing_synthetic():
    t = np.linspace(0.0, 10.0, 11)
    up = np.clip(t - 2.0, 0.0, 4.0)           # 0 until 2, rises to 4 at 6
    assert bench.crossing(t, up, 1.5, True, 0.0) == pytest.approx(3.5)
    down = 4.0 - up
    assert bench.crossing(t, down, 1.5, False, 0.0) == pytest.approx(4.5)
    with pytest.raises(bench.BenchError):
        bench.crossing(t, up, 1.5, False, 0.0)
    with pytest.raises(bench.BenchError):
        bench.crossing(t, up, 1.5, True, 7.0)


@pytest.mark.parametrize("bump_first", [True, False])
def test_glitch_extreme_picks_max_low_min_high(bump_first):
    # a waveform with an upward bump and a smaller downward dip, in both orders
    t = bench.timing("typ")
    time = np.linspace(0.0, t["stop"], 401)
    t1 = t["edge"] + 0.3 * (t["clk_rise2"] - t["edge"])
    t2 = t["edge"] + 0.6 * (t["clk_rise2"] - t["edge"])
    tb, td = (t1, t2) if bump_first else (t2, t1)
    v = 0.6 + 0.09 * np.exp(-((time - tb) / 2e-11) ** 2) - 0.03 * np.exp(-((time - td) / 2e-11) ** 2)
    w = {"time": time, "v(vin)": np.zeros_like(time), "v(v_10)": v}
    lo = bench.waveform_measures(w, "glitch_low", "v_10")["vpeak"]
    hi = bench.waveform_measures(w, "glitch_high", "v_10")["vpeak"]
    assert lo == pytest.approx(float(v.max())) and lo == pytest.approx(0.69, abs=2e-3)
    assert hi == pytest.approx(float(v.min())) and hi == pytest.approx(0.57, abs=2e-3)


def test_results_missing_case_fails():
    meas = {c: {"delay": 1e-10, "tslew": 3e-11, "dfirst": 8e-11, "dsecond": 1.2e-10} for c in bench.edge_cases()}
    meas["glitch_low"] = {"vpeak": 0.05}
    with pytest.raises(bench.BenchError):
        bench.results(meas)


def test_non_positive_delay_fails():
    meas = {c: {"delay": 1e-10, "tslew": 3e-11, "dfirst": 8e-11, "dsecond": 1.2e-10} for c in bench.edge_cases()}
    meas.update({"glitch_low": {"vpeak": 0.05}, "glitch_high": {"vpeak": 1.1}})
    bench.results(meas)
    meas["fall_quiet"]["delay"] = -1e-12
    with pytest.raises(bench.BenchError):
        bench.results(meas)


@pytest.mark.builds("bench.sg13g2_dfrbp_1.D.sg13g2_buf_4")
def test_truncated_ngspice_output_fails(runs, spine_caps):
    from ribboncap.inputs import paths
    tag = bench._tag(spine_caps[1])
    d = paths.build_dir() / "bench" / "typ" / tag / "rise_opposite_edge"
    out = (d / "deck.log").read_text()
    names = ngspice.meas_names((d / "deck.sp").read_text())
    assert ngspice.parse_measures(out, names)["delay"] == pytest.approx(runs[1]["delay_s"]["rise"]["opposite_edge"])
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(out[: out.index("Measurements for")], names)
    cut = out[: out.index("tslew")]
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(cut, names)


def test_garbled_deck_fails(tmp_path):
    d = bench.deck(synthetic_caps(), "rise_quiet")
    garbled = d.replace(".include", "* .include")       # cells unknown
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(garbled, tmp_path / "garbled")


def test_missing_or_truncated_raw_fails(tmp_path, independent, spine_caps):
    from ribboncap.inputs import paths
    with pytest.raises(bench.BenchError):
        bench.read_raw(tmp_path / "absent.raw", ["v(vin)"])
    raw = paths.build_dir() / "bench_independent" / "typ" / bench._tag(spine_caps[1]) / "rise_quiet" / "deck.raw"
    assert len(bench.read_raw(raw, ["v(vin)"])["time"]) > 100
    cut = tmp_path / "cut.raw"
    cut.write_bytes(raw.read_bytes()[: raw.stat().st_size // 2])
    with pytest.raises(bench.BenchError):
        bench.read_raw(cut, ["v(vin)"])
    with pytest.raises(bench.BenchError):
        bench.read_raw(raw, ["v(nonode)"])


# --- the bench on Magic's capacitances ------------------------------------------------------------------

def test_senses_of_pushout_and_glitch(runs):
    for s, r in runs.items():
        for e in bench.EDGES:
            assert r["delay_pushout_s"][e]["opposite_edge"] > 0, (s, e)
            assert r["delay_pushout_s"][e]["same_edge"] < 0, (s, e)
            assert r["slew_pushout_s"][e]["opposite_edge"] > 0, (s, e)
            assert r["slew_pushout_s"][e]["same_edge"] < 0, (s, e)
        assert r["glitch_v"]["low"] > 0 and r["glitch_v"]["high"] < 0, s


def test_coupling_effect_shrinks_with_spacing(runs):
    # closer lines couple more: the opposite-edge push-out and the glitch are largest at 1x
    for e in bench.EDGES:
        po = [runs[s]["delay_pushout_s"][e]["opposite_edge"] for s in sorted(runs)]
        assert po == sorted(po, reverse=True), po
    g = [runs[s]["glitch_v"]["low"] for s in sorted(runs)]
    assert g == sorted(g, reverse=True)


def agree(value, ref, partners) -> bool:
    """The agreement rule of the independent check: |value - ref| at most min(independent_check_max_rel *
    |ref|, half the difference from ref to every value a swap would put there)."""
    tol = min([config.accuracy("independent_check_max_rel") * abs(ref)] + [0.5 * abs(p - ref) for p in partners])
    return abs(value - ref) <= tol


# Entries (of 3 spacings x 22) where a swap partner lies within independent_check_max_rel * |ref| of the
# reference, so that the relative bound alone would accept a swap and only the half-difference bound
# rejects it: all 18 delay entries, 9 slew entries and 3 same-edge push-out entries (counted on this bench
# at independent_check_max_rel = 0.25; 0.30 gives 33, 0.50 gives 41, 0.20 gives 27).
EXPECTED_REL_BLIND = 30


def test_independent_simulation_agrees(runs, independent):
    rel = config.accuracy("independent_check_max_rel")
    entries = []            # (name, .meas value, independent value, values a swap would put there)
    for s in runs:
        a, b = runs[s], independent[s]
        for q in ("delay_s", "slew_s", "delay_pushout_s", "slew_pushout_s"):
            for e in bench.EDGES:
                for m in bench.MODES:
                    if "pushout" in q and m == "quiet":
                        continue
                    partners = [a[q][OTHER_EDGE[e]][m]]
                    if m in SWAP_MODE:
                        partners.append(a[q][e][SWAP_MODE[m]])
                    entries.append(((s, q, e, m), a[q][e][m], b[q][e][m], partners))
        for lv, other in (("low", "high"), ("high", "low")):
            entries.append(((s, "glitch_v", lv), a["glitch_v"][lv], b["glitch_v"][lv], [a["glitch_v"][other]]))
    assert len(entries) == len(runs) * (12 + 8 + 2)
    rel_blind, undetectable = [], []
    for name, value, ref, partners in entries:
        # a swap is not detectable where half the difference to a partner is no more than the two
        # simulations' own difference: judged on the relative bound alone and listed
        if any(0.5 * abs(p - ref) <= abs(value - ref) for p in partners):
            undetectable.append(name)
            assert abs(value - ref) <= rel * abs(ref), (name, value, ref)
            continue
        assert agree(value, ref, partners), (name, value, ref, partners)
        assert not agree(2 * value, ref, partners), (name, "doubled value accepted", value, ref)
        for p in partners:
            assert not agree(p, ref, partners), (name, "swap accepted", p, ref)
            if abs(p - ref) <= rel * abs(ref):
                rel_blind.append(name)
    rel_blind = sorted(set(rel_blind), key=str)
    print(f"swap not detectable at {len(undetectable)} entries: {undetectable}")
    print(f"relative bound alone blind to a swap at {len(rel_blind)} entries: {rel_blind}")
    assert undetectable == [], undetectable
    assert len(rel_blind) == EXPECTED_REL_BLIND, rel_blind


def test_run_spine_frame(spine_caps, runs):
    df = bench.run_spine(spine_caps)
    assert len(df) == len(spine_caps) * len(bench.all_cases())
    row = df[(df.spacing_multiple == 1) & (df.edge == "rise") & (df["mode"] == "opposite_edge")].iloc[0]
    assert row.delay_s == pytest.approx(runs[1]["delay_s"]["rise"]["opposite_edge"])
    assert row.cm_av_af_um == pytest.approx(spine_caps[1]["cm_af_um"]["A-V"])
