# ============================================================================
# runtimes.py   run time of each bench from a sign-off folder
# ============================================================================

import sys
from pathlib import Path

from .waveform import MeasurementError

STARTS = ("run.sp", "command.log.cmd")


def run_seconds(folder):
    """Seconds from a run's deck or command file to the last file that it wrote."""
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise MeasurementError(f"{folder} holds no run.sp or command.log.cmd")
    start = min(path.stat().st_mtime for path in starts)
    end = max(path.stat().st_mtime for path in folder.iterdir() if path.is_file())
    return end - start


def bench_times(spec_folder):
    """{bench: (runs, total seconds, longest seconds)} for every bench folder under spec/."""
    spec_folder = Path(spec_folder)
    benches = sorted(path for path in spec_folder.iterdir() if path.is_dir()) if spec_folder.is_dir() else []
    if not benches:
        raise MeasurementError(f"{spec_folder} holds no bench folders")
    times = {}
    for bench in benches:
        runs = [run_seconds(run) for run in sorted(bench.iterdir()) if run.is_dir()]
        if not runs:
            raise MeasurementError(f"{bench} holds no runs")
        times[bench.name] = (len(runs), sum(runs), max(runs))
    return times


def table(times):
    lines = ["| Bench | Runs | Run time, s | Longest run, s |", "|---|---|---|---|"]
    for name, (runs, total, longest) in sorted(times.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {name} | {runs} | {total:.0f} | {longest:.0f} |")
    runs = sum(value[0] for value in times.values())
    total = sum(value[1] for value in times.values())
    lines.append(f"| all | {runs} | {total:.0f} | {max(value[2] for value in times.values()):.0f} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m gimlet.runtimes SIGNOFF_FOLDER/spec", file=sys.stderr)
        return 2
    try:
        print(table(bench_times(argv[1])))
    except MeasurementError as error:
        print(f"Error: runtimes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
