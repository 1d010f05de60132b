"""The study configuration (config/study.toml) and the specification's values (limits.toml, items.toml).

Both are read from files; a missing file raises FileNotFoundError so that a test that needs it fails.
"""
from __future__ import annotations

import functools
import tomllib
from pathlib import Path

from ribboncap.inputs import paths


def _load(path: Path) -> dict:
    if not path.is_file():
        raise FileNotFoundError(f"missing: {path}")
    with open(path, "rb") as fh:
        return tomllib.load(fh)


@functools.cache
def study() -> dict:
    return _load(paths.CONFIG)


@functools.cache
def limits() -> dict:
    return _load(paths.SPEC_DIR / "limits.toml")


@functools.cache
def items() -> list[dict]:
    return _load(paths.SPEC_DIR / "items.toml")["item"]


def accuracy(name: str) -> float:
    return float(study()["accuracy"][name])


def pvt(name: str) -> dict:
    return study()["pvt"][name]


def layer(name: str) -> dict:
    return study()["layer"][name]


def spine() -> dict:
    return study()["spine"]
