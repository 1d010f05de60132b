"""The Liberty stage as the main job calls it (flow.run_all): libcompare.liberty_stage(), which
characterises, writes and checks the project's Liberty at every PVT corner of config [pvt]; then, when the
main job's sample ("all") is active, the committed sample's recipe (config [characterisation.committed_sample])
written from the same characterisation into the build folder and set beside tests/cases' committed copy."""
from __future__ import annotations

from pathlib import Path

from ribboncap.inputs import config, paths


def committed_sample() -> dict:
    return config.study()["characterisation"]["committed_sample"]


def write_committed_sample() -> dict:
    """The committed sample's cells at its corner, written by characterise.write_sample from this process's
    characterisation to build/liberty/samples/<name>; {"path", "committed", "identical"} (identical: byte for byte
    the file tests/cases holds)."""
    from ribboncap.liberty import characterise as ch
    s = committed_sample()
    committed = paths.ROOT / s["file"]
    out = ch.write_sample(s["pvt"], list(s["cells"]), paths.build_dir() / "liberty" / "samples" / Path(s["file"]).name)
    same = committed.is_file() and committed.read_bytes() == out.read_bytes()
    return {"path": out, "committed": committed, "identical": same}


def run(command: str = "ribboncap run") -> dict:
    from ribboncap.liberty import characterise as ch
    from ribboncap.liberty import libcompare
    res = libcompare.liberty_stage(command)
    if ch.sample_name() == "all":
        smp = write_committed_sample()
        res["committed_sample"] = smp
        res["lines"] += [f"Committed sample ({smp['committed'].relative_to(paths.ROOT)}: "
                         f"{', '.join(committed_sample()['cells'])} at {committed_sample()['pvt']}, "
                         f"characterise.write_sample from this run's characterisation): written to "
                         f"{smp['path'].relative_to(paths.build_dir())} under the build folder; "
                         + ("identical to the committed copy." if smp["identical"] else
                            "differs from the committed copy (the committed copy is from another run)."), ""]
    return res
