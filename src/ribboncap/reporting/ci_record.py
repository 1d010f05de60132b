"""CI's own record of its wall time (item ci.time): `ribboncap check-time`, the last step of .ci/run but the unmet
list, writes build/ci_time.json; the unmet list counts ci.time as built only when that record says the run ended
within the specification's limit. A test session deletes the record when it starts, so the list never reads an
earlier run's; no unit test writes it.
"""
from __future__ import annotations

import json
import math

from ribboncap.inputs import config, paths


class CiRecordError(RuntimeError):
    pass


def record_file():
    return paths.build_dir() / "ci_time.json"


def write(wall_s: float, passed: bool) -> None:
    allowed_s = 60.0 * float(config.study()["ci"]["max_minutes"])
    record_file().write_text(json.dumps({"wall_s": round(wall_s, 1), "allowed_s": allowed_s, "passed": bool(passed)}))


def remove() -> None:
    record_file().unlink(missing_ok=True)


def verdict() -> tuple[bool, str]:
    """(ci.time met, why): met only when the record exists, reads whole, and its wall time lies within the
    configured limit (the record's own verdict must agree). A missing or garbled record is not met."""
    f = record_file()
    if not f.is_file():
        return False, "no CI wall-time record (build/ci_time.json is written by `ribboncap check-time` in .ci/run)"
    try:
        doc = json.loads(f.read_text())
        wall, allowed, passed = float(doc["wall_s"]), float(doc["allowed_s"]), doc["passed"]
    except (ValueError, KeyError, TypeError) as e:
        return False, f"CI wall-time record unreadable ({type(e).__name__}: {e})"
    want = 60.0 * float(config.study()["ci"]["max_minutes"])
    if not (math.isfinite(wall) and wall >= 0) or allowed != want or not isinstance(passed, bool):
        return False, f"CI wall-time record garbled ({doc})"
    if (wall <= allowed) != passed:
        return False, f"CI wall-time record contradicts itself ({doc})"
    if not passed:
        return False, f"CI took {wall:.0f} s, over the specification's {allowed:.0f} s"
    return True, f"CI took {wall:.0f} s of the specification's {allowed:.0f} s"
