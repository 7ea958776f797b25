# ============================================================================
# netcompare.py   device-level comparison of two schematic netlists
# ============================================================================

import sys
from collections import Counter
from pathlib import Path

from .netlist import _logical_lines, opened_text
from .waveform import MeasurementError


# ---------------------------------------------------------------- reading
def read(path):
    """Subcircuit header and device lines of one xschem netlist.

    The header keeps its port order, because the levels above connect the block by position.
    """
    header = None
    devices = Counter()
    for line in _logical_lines(opened_text(path)):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if header is not None:
                raise MeasurementError(f"{path} holds more than one .subckt")
            header = tuple(words[1:])
        elif head.startswith("."):
            continue
        elif header is None:
            raise MeasurementError(f"{path}: device {words[0]} outside the .subckt")
        else:
            devices[tuple(words)] += 1
    if header is None:
        raise MeasurementError(f"{path} has no .subckt")
    if not devices:
        raise MeasurementError(f"{path} has no devices")
    return header, devices


# ---------------------------------------------------------------- comparison
def differences(before, after):
    """Every difference between two netlists, as lines of text. None means that they match."""
    header_before, devices_before = read(before)
    header_after, devices_after = read(after)
    found = []
    if header_before != header_after:
        found.append(f"subckt: {' '.join(header_before)} -> {' '.join(header_after)}")

    missing = devices_before - devices_after
    extra = devices_after - devices_before
    extra_by_name = {words[0]: words for words in extra}
    for words in sorted(missing):
        if words[0] in extra_by_name:
            changed = extra_by_name.pop(words[0])
            found.append(f"changed: {' '.join(words)} -> {' '.join(changed)}")
        else:
            found.append(f"missing: {' '.join(words)}")
    for words in sorted(extra_by_name.values()):
        found.append(f"extra: {' '.join(words)}")
    return found or None


def pairs(before, after):
    """(before, after) file pairs. Folders are matched by the names of the netlists in `before`."""
    before, after = Path(before), Path(after)
    if before.is_dir():
        names = sorted(path.name for path in before.glob("*.spice"))
        if not names:
            raise MeasurementError(f"{before} holds no netlist")
        return [(before / name, after / name) for name in names]
    return [(before, after)]


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m gimlet.netcompare BEFORE AFTER (files or folders)", file=sys.stderr)
        return 2
    status = 0
    for before, after in pairs(argv[1], argv[2]):
        try:
            found = differences(before, after)
        except MeasurementError as error:
            print(f"netcompare: {error}")
            status = 2
            continue
        if found:
            print(f"netcompare: {after.name} differs from {before}")
            for line in found:
                print(f"  {line}")
            status = max(status, 1)
        else:
            print(f"netcompare: {after.name} matches")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
