"""The Liberty stage as the main job calls it (flow.run_all): libcompare.liberty_stage(), which
characterises, writes and checks the project's Liberty at every PVT corner of config [pvt]."""
from __future__ import annotations


def run() -> dict:
    from ribboncap.liberty import libcompare
    return libcompare.liberty_stage("ribboncap run")
