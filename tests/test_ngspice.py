"""The ngspice runner: values read, and every way a value can go missing raises."""
import pytest

from ribboncap.decks import ngspice
from ribboncap.inputs import kit, liberty_io

DECK = """* inverter, typ
${lib}
.include sg13g2_stdcell.spice
.temp 25
VDD vdd 0 1.2
VIN a 0 PWL(0 0 100p 0 150p 1.2 1n 1.2 1.05n 0)
X1 y a vdd 0 sg13g2_inv_1
CL y 0 10f
.tran 5p 2n
.meas tran tpd_hl trig v(a) val=${vin} rise=1 targ v(y) val=${vout} fall=1
.meas tran tpd_lh trig v(a) val=${vin} fall=1 targ v(y) val=${vout} rise=1
.end
"""


def _deck():
    from string import Template
    h = liberty_io.kit_header("typ")
    return Template(DECK).substitute(lib=kit.mos_lib_line("typ"), vin=h.input_rise * 1.2, vout=h.output_fall * 1.2)


def test_inverter_runs_and_senses(tmp_path):
    m = ngspice.run_deck(_deck(), tmp_path)
    # an inverter with 10 fF: tens of ps each way, rise slower than fall for this sizing
    assert 10e-12 < m["tpd_hl"] < 200e-12 and 10e-12 < m["tpd_lh"] < 200e-12
    assert (tmp_path / ".spiceinit").is_file() and (tmp_path / "deck.log").is_file()


def test_failed_meas_raises(tmp_path):
    bad = _deck().replace(".end", ".meas tran never trig v(a) val=5 rise=1 targ v(y) val=0.6 fall=1\n.end")
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(bad, tmp_path)


def test_garbled_deck_raises(tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        ngspice.run_deck(_deck().replace("sg13g2_inv_1", "sg13g2_nosuch_1"), tmp_path)


def test_truncated_output_raises():
    out = "  Measurements for Transient Analysis\n\ntpd_hl = 4.3e-11 targ= 1 trig= 0\n"
    assert ngspice.parse_measures(out, ["tpd_hl"]) == {"tpd_hl": 4.3e-11}
    with pytest.raises(ngspice.NgspiceError, match="tpd_lh"):
        ngspice.parse_measures(out, ["tpd_hl", "tpd_lh"])
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(out.split("Measurements")[0], ["tpd_hl"])
    with pytest.raises(ngspice.NgspiceError):
        ngspice.parse_measures(out.replace("4.3e-11", "4.3e-1x"), ["tpd_hl"])


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(kit.KitError, match="ngspice"):
        ngspice.run_deck(_deck(), tmp_path)


def test_run_many_one_folder_each(tmp_path):
    res = ngspice.run_many({"a": _deck(), "b": _deck()}, tmp_path)
    assert res["a"] == res["b"]
    assert (tmp_path / "a" / "deck.sp").is_file() and (tmp_path / "b" / "deck.sp").is_file()


def test_watchdog_fails_a_hung_ngspice(tmp_path, monkeypatch):
    # a transient of 1e15 steps of 1 fs: ngspice runs far past a 1 s watchdog, which kills it
    import copy
    from ribboncap.inputs import config
    data = copy.deepcopy(config.study())
    data["watchdog"]["ngspice_s"] = 1
    monkeypatch.setattr(config, "study", lambda: data)
    deck = ("* endless\nR1 a 0 1k\nC1 a 0 1p\nI1 0 a PULSE(0 1m 0 1p 1p 1n 2n)\n.tran 1f 1\n"
            ".meas tran vmax max v(a)\n.end\n")
    with pytest.raises(ngspice.NgspiceError, match=r"watchdog: ngspice hung for more than 1 s .*run failed"):
        ngspice.run_deck(deck, tmp_path)


def test_printed_number_pickles_and_copies_as_its_text():
    """A printed measure goes through a pool's pickling, copy and a planted-fault copy's pickle as itself."""
    import copy
    import pickle
    v = ngspice.Printed("1.0173456789e-08")
    for back in (pickle.loads(pickle.dumps(v)), copy.deepcopy(v), copy.copy(v)):
        assert type(back) is ngspice.Printed and back == v and back.step == v.step and back.text == v.text
    assert ngspice.printed_slack(pickle.loads(pickle.dumps({"t": v}))["t"]) == 0.5 * v.step
