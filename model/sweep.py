# ============================================================================
# sweep.py   input P1dB of the whole-path power sweep
# ============================================================================

import json
import re
import sys

from gimlet import post
from gimlet.waveform import MeasurementError

from . import measure

MINIMUM_POINTS = 4


def sweep_gains(folder):
    """{power in dBm: conversion gain in dB} from the sweep_POWER.dat files of one run."""
    gains = {}
    for path in folder.glob("sweep_*.dat"):
        found = re.fullmatch(r"sweep_(-?\d+(?:\.\d+)?)\.dat", path.name)
        if not found:
            raise MeasurementError(f"{path} names no RF power")
        power = float(found[1])
        gains[power] = post.conversion_gain_db(path, power)
    if len(gains) < MINIMUM_POINTS:
        raise MeasurementError(f"{folder} holds {len(gains)} sweep points, fewer than {MINIMUM_POINTS}")
    return dict(sorted(gains.items()))


def power_name(power):
    return f"gain_{'m' if power < 0 else 'p'}{abs(power):g}dbm_db".replace(".", "p")


def main():
    try:
        folder = post.run_folder()
        gains = sweep_gains(folder)
    except MeasurementError as error:
        print(f"p1db_sweep failed: {error}", file=sys.stderr)
        return 1

    record = {"gains_db": {f"{power:g}": gain for power, gain in gains.items()}}
    for power, gain in gains.items():
        print(f"{power_name(power)} = {gain:.6g}")
    try:
        record["p1db_dbm"] = measure.input_p1db_dbm(list(gains), list(gains.values()))
    except MeasurementError as error:
        record["error"] = str(error)
        (folder / "sweep.json").write_text(json.dumps(record, indent=2) + "\n")
        print(f"p1db_sweep failed: {error}", file=sys.stderr)
        return 1
    (folder / "sweep.json").write_text(json.dumps(record, indent=2) + "\n")
    print(f"p1db_dbm = {record['p1db_dbm']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
