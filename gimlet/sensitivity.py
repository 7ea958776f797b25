# ============================================================================
# sensitivity.py   mismatch of gain and current by device group
# ============================================================================

import argparse
import csv
import hashlib
import re
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OUT = Path("build/mismatch")
CONFIG = Path("signoff/gimlet_front.toml")
LIMITS = Path("signoff/gimlet_front.limits.toml")
SAMPLES = 10

NETLISTS = {
    "ptat_bias": Path("build/netlist/ptat_bias.spice"),
    "regulator": Path("build/netlist/regulator.spice"),
    "lna":       Path("build/netlist/lna.spice"),
    "mixer":     Path("build/netlist/mixer.spice"),
    "core":      Path("netlist/core.spice"),
}

# Kit subcircuits that take mm_ok. cparasitic has no such parameter and is left alone.
MISMATCHED = re.compile(r"npn13g2\w*|sg13_[lh]v_[np]mos|rsil|rppd|rhigh|cap_cmim|cap_rfcmim", re.I)

# ---------------------------------------------------------------- groups
# Instance names without their leading X, matched whole and without case.
GROUPS = {
    "dvbe_hbt":        {"ptat_bias": ["Q1\\[\\d+\\]", "Q2[a-d]\\[\\d+\\]", "QX"]},
    "dvbe_mos":        {"ptat_bias": ["MN_A", "MN_B", "MP_A", "MP_B", "MC1_A", "MC2_A", "MC1_B", "MN_PB",
                                      "MN_X", "MN_PX", "MP_X"]},
    "ptat_resistor":   {"ptat_bias": ["R_PTAT", "R_TRIM[0-2]", "M_TRIM[0-2]", "M_EN"]},
    "output_mirrors":  {"ptat_bias": ["(MP|MC1|MC2)_(LNA1|LNA2|MIX|EA)"]},
    "lna_input":       {"lna": ["Q1a_\\d\\[\\d+\\]", "Q1b_\\d\\[\\d+\\]", "R_E1B", "R_B1B"]},
    "lna_tia":         {"lna": ["Q3", "Q3b", "Q3c", "M1", "M2", "R_E3B", "R_E3C", "R_F", "R_L1"]},
    "mixer_tail":      {"mixer": ["Q4[a-c]", "Q4r\\[\\d+\\]", "R_E4\\w+", "R_ER\\w", "R_BR"]},
    "switching_pair":  {"mixer": ["Q5", "Q6", "R_VB[TB]", "R_B5", "R_B6", "R_CM[PN]"]},
    "regulator":       {"regulator": [".*"]},
}
# every device in no group above: start-up, BIAS_OK, capacitors, input and LO resistors
REST = "rest"
TOTAL = "total"


# ---------------------------------------------------------------- rewriting
def logical_lines(text):
    """Lines with SPICE continuations joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def instance(line):
    """(name without X, master) of a subcircuit instance line, or None."""
    words = re.sub(r"\s\$.*$|;.*$", "", line).split()
    if not words or words[0][0] not in "xX":
        return None
    plain = [word for word in words[1:] if "=" not in word]
    if not plain:
        raise MeasurementError(f"instance {words[0]} names no subcircuit")
    return words[0][1:], plain[-1]


def kit_devices(text):
    """Names of every instance whose master takes mm_ok."""
    found = []
    for line in logical_lines(text):
        parsed = instance(line)
        if parsed and MISMATCHED.fullmatch(parsed[1]):
            found.append(parsed[0])
    return found


def members(patterns, devices, block):
    """Devices of one block that the patterns name. Each pattern must name at least one."""
    chosen = set()
    for pattern in patterns:
        hits = {name for name in devices if re.fullmatch(f"(?:{pattern})(?:_s\\d+)?", name, re.I)}
        if not hits:
            raise MeasurementError(f"{pattern} matches no device of {block}")
        chosen |= hits
    return chosen


def switched_off(text, keep):
    """The netlist with mm_ok=0 on every kit device whose name is not in `keep`."""
    out = []
    for line in logical_lines(text):
        parsed = instance(line)
        if parsed and MISMATCHED.fullmatch(parsed[1]) and parsed[0] not in keep:
            if re.search(r"\bmm_ok\s*=", line, re.I):
                raise MeasurementError(f"{parsed[0]} already sets mm_ok")
            line = line.rstrip() + " mm_ok=0"
        out.append(line)
    return "\n".join(out) + "\n"


def split(text, name, count, overrides=None):
    """The netlist with instance `name` drawn as `count` parallel copies, each with its own mismatch.

    `overrides` sets parameters of every copy (Nx=1 turns a multi-emitter device into unit devices).
    """
    out, found = [], False
    for line in logical_lines(text):
        parsed = instance(line)
        if parsed and parsed[0].lower() == name.lower():
            found = True
            for key, value in (overrides or {}).items():
                line, hits = re.subn(rf"\b{key}=\S+", f"{key}={value}", line, flags=re.I)
                if not hits:
                    raise MeasurementError(f"{name} has no parameter {key}")
            head, rest = line.split(None, 1)
            out += [f"{head}_s{index} {rest}" for index in range(1, count + 1)]
        else:
            out.append(line)
    if not found:
        raise MeasurementError(f"no instance {name} to split")
    return "\n".join(out) + "\n"


def kept_devices(group, texts, groups=GROUPS):
    """For each block, the devices whose mismatch stays on in `group`."""
    devices = {block: kit_devices(text) for block, text in texts.items()}
    if group == TOTAL:
        return {block: set(names) for block, names in devices.items()}
    if group == REST:
        grouped = {block: set() for block in devices}
        for spec in groups.values():
            for block, patterns in spec.items():
                grouped[block] |= members(patterns, devices[block], block)
        return {block: set(names) - grouped[block] for block, names in devices.items()}
    if group not in groups:
        raise MeasurementError(f"no device group is named {group}")
    kept = {block: set() for block in devices}
    for block, patterns in groups[group].items():
        if block not in devices:
            raise MeasurementError(f"group {group} names block {block}, which has no netlist")
        kept[block] = members(patterns, devices[block], block)
    return kept


# ---------------------------------------------------------------- configuration
def configuration(folder):
    """A scratch configuration at tt whose cells are the copies in `folder`."""
    project = tomllib.loads((ROOT / CONFIG).read_text())
    limits = tomllib.loads((ROOT / LIMITS).read_text())
    corner = next(entry for entry in limits["corner"] if entry["name"] == "tt")
    receive = next(entry for entry in project["bench"] if entry["name"] == "receive")
    params = ", ".join(f"{key} = {value}" for key, value in corner.get("params", {}).items())
    core = ", ".join(f'"{folder / name}.spice"' for name in ("lna", "mixer", "core"))
    return f"""\
# Generated by gimlet/sensitivity.py, do not edit.
kind = "models"
kit  = "{limits['kit']}"

[models]
no_liberty = "receive bench only, for a mismatch sensitivity run"

[spice]
options = "{project['spice']['options']}"

[[corner]]
name    = "tt"
process = "{corner['process']}"
vdd     = {corner['vdd']}
temp    = {corner['temp']}
params  = {{{params}}}

[[cell]]
name      = "ptat_bias"
schematic = "{folder / 'ptat_bias.spice'}"
bench     = "receive"
reason    = "a bias generator, judged by the receive bench"

[[cell]]
name      = "regulator"
schematic = "{folder / 'regulator.spice'}"
bench     = "receive"
reason    = "a regulator, judged by the receive bench"

[[cell]]
name      = "core"
schematic = [{core}]
bench     = "receive"
reason    = "the RF core, judged by the receive bench"

[[bench]]
name = "receive"
deck = "{receive['deck']}"
post = "{receive['post']}"

[[spec]]
name    = "gain_nominal"
figure  = "receive.gain_db"
min     = 22.0
unit    = "dB"

[[spec]]
name    = "current_nominal"
figure  = "receive.idd_ma"
max     = 8.5
unit    = "mA"

[[spec]]
name    = "gain"
figure  = "receive.gain_db"
min     = 22.0
unit    = "dB"
samples = {SAMPLES}

[[spec]]
name    = "current"
figure  = "receive.idd_ma"
max     = 8.5
unit    = "mA"
samples = {SAMPLES}
"""


def snapshot(out=OUT):
    """Copy the netlists once, so every group of a run sees the same design while the schematics change."""
    (ROOT / out / "source").mkdir(parents=True, exist_ok=True)
    for block, path in NETLISTS.items():
        (ROOT / out / "source" / f"{block}.spice").write_text((ROOT / path).read_text())


def design_hash(folder):
    """Hash of a group's copies with the mismatch switches taken out."""
    digest = hashlib.sha1()
    for block in NETLISTS:
        digest.update((ROOT / folder / f"{block}.spice").read_text().replace(" mm_ok=0", "").encode())
    return digest.hexdigest()[:10]


def prepare(group, out=OUT, splits=(), tag=""):
    """Copies of the netlists for one group and its configuration. Returns the configuration's path.

    Each split is (block, instance, count, overrides). Splits come first, so a group's patterns see the copies.
    """
    source = ROOT / out / "source"
    if not source.is_dir():
        raise MeasurementError(f"{source} is missing, take a snapshot first")
    texts = {block: (source / f"{block}.spice").read_text() for block in NETLISTS}
    for block, name, count, overrides in splits:
        texts[block] = split(texts[block], name, count, overrides)
    kept = kept_devices(group, texts)
    folder = out / (f"{tag}_{group}" if tag else group)
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    for block, text in texts.items():
        (ROOT / folder / f"{block}.spice").write_text(switched_off(text, kept[block]))
    config = folder / "receive.toml"
    (ROOT / config).write_text(configuration(folder))
    return config


# ---------------------------------------------------------------- runs
def simulate(config, folder, jobs):
    # signoff sim exits non-zero when a sample misses a limit (the current can pass 8.5 mA), so the
    # exit code is ignored and sampled() counts the samples that values.csv holds instead.
    command = ["signoff", "sim", str(config), "receive", "--corner", "tt", "--schematic",
               "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(folder / "runs")]
    with open(ROOT / folder / "sim.log", "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=False)


def sampled(folder):
    """Per-sample gain_db and idd_ma of one group's run, from signoff's values.csv."""
    path = ROOT / folder / "runs" / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    figures = {"gain": {}, "current": {}}
    nominal = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            match = re.search(r"sample (\d+)", row["where"])
            if row["row"] in figures and match:
                figures[row["row"]][int(match.group(1))] = float(row["value"])
            elif row["row"].endswith("_nominal"):
                nominal[row["row"].removesuffix("_nominal")] = float(row["value"])
    figures["nominal"] = nominal
    for name in ("gain", "current"):
        values = figures[name]
        if len(values) != SAMPLES:
            raise MeasurementError(f"{path}: {len(values)} of {SAMPLES} samples of {name}")
    return figures


def summary(values):
    numbers = list(values.values())
    return statistics.mean(numbers), statistics.stdev(numbers), min(numbers), max(numbers)


def report(groups, out=OUT):
    plain = {design_hash(out / group) for group in groups if group in GROUPS or group in (REST, TOTAL)}
    if len(plain) > 1:
        raise MeasurementError("the groups ran on different netlists, run them again from one snapshot")
    lines = [f"{'group':<24} {'gain mean':>9} {'sigma':>6} {'min':>6} {'max':>6}   "
             f"{'idd mean':>8} {'sigma':>6} {'min':>6} {'max':>6}   nominal"]
    rows = []
    variance = {"gain": 0.0, "current": 0.0}
    for group in groups:
        try:
            figures = sampled(out / group)
        except MeasurementError as error:
            if group in GROUPS or group in (REST, TOTAL):
                raise
            lines.append(f"{group:<24} no result: {error}")
            continue
        gain, current = summary(figures["gain"]), summary(figures["current"])
        rows.append([group, *gain, *current])
        if group in GROUPS or group == REST:
            variance["gain"] += gain[1] ** 2
            variance["current"] += current[1] ** 2
        nominal = " ".join(f"{value:.3f}" for value in figures["nominal"].values())
        lines.append(f"{group:<24} {gain[0]:9.2f} {gain[1]:6.3f} {gain[2]:6.2f} {gain[3]:6.2f}   "
                     f"{current[0]:8.3f} {current[1]:6.3f} {current[2]:6.3f} {current[3]:6.3f}   {nominal}")
    lines.append(f"{'root sum of groups':<24} {'':9} {variance['gain'] ** 0.5:6.3f} {'':6} {'':6}   "
                 f"{'':8} {variance['current'] ** 0.5:6.3f}")
    with open(ROOT / out / "summary.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["group", "gain_mean_db", "gain_sigma_db", "gain_min_db", "gain_max_db",
                         "idd_mean_ma", "idd_sigma_ma", "idd_min_ma", "idd_max_ma"])
        writer.writerows([row[0], *(f"{value:.4f}" for value in row[1:])] for row in rows)
    text = "\n".join(lines) + "\n"
    (ROOT / out / "summary.txt").write_text(text)
    return text


# ---------------------------------------------------------------- sampled runs
def sample_gains(folder, bench="receive"):
    """gain_db of every mismatch sample under a signoff sim --out folder, by sample number."""
    gains = {}
    for log in sorted((ROOT / folder).glob(f"spec/{bench}/*_sample_*/post.log")):
        number = int(re.search(r"_sample_(\d+)$", log.parent.name).group(1))
        found = re.findall(r"^gain_db = (\S+)$", log.read_text(), re.M)
        if len(found) != 1:
            raise MeasurementError(f"{log} holds {len(found)} gain_db lines")
        gains[number] = float(found[0])
    if len(gains) < 2:
        raise MeasurementError(f"{folder} holds {len(gains)} mismatch samples of {bench}")
    return gains


def netlist_label(folder):
    """signoff's label of the netlists behind a run (schematic or extracted)."""
    path = ROOT / folder / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with open(path, newline="") as handle:
        labels = {row["netlist"] for row in csv.DictReader(handle)}
    if len(labels) != 1:
        raise MeasurementError(f"{path} mixes netlists {sorted(labels)}")
    return labels.pop()


def sample_report(folders, expected):
    """Mean, sigma, range and mean less three sigma of each folder's samples."""
    lines = [f"{'run':<34} {'netlist':<10} {'n':>3} {'mean':>7} {'sigma':>6} {'min':>7} {'max':>7} {'mean-3s':>8}"]
    for folder in folders:
        gains = sample_gains(folder)
        if len(gains) != expected:
            raise MeasurementError(f"{folder} holds {len(gains)} of {expected} samples")
        mean, sigma, low, high = summary(gains)
        lines.append(f"{str(folder):<34} {netlist_label(folder):<10} {len(gains):3d} {mean:7.2f} {sigma:6.3f} "
                     f"{low:7.2f} {high:7.2f} {mean - 3 * sigma:8.2f}")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- main
def splits_of(words):
    """(block, instance, count, overrides) from BLOCK:INSTANCE=COUNT[,NAME=VALUE...]."""
    found = []
    for word in words:
        head, *settings = word.split(",")
        match = re.fullmatch(r"(\w+):(\w+)=(\d+)", head)
        if not match or match.group(1) not in NETLISTS or not all(re.fullmatch(r"\w+=\S+", s) for s in settings):
            raise MeasurementError(f"--split {word} is not BLOCK:INSTANCE=COUNT[,NAME=VALUE] with a known block")
        overrides = dict(setting.split("=", 1) for setting in settings)
        found.append((match.group(1), match.group(2), int(match.group(3)), overrides))
    return found


def main(argv=None):
    every = [*GROUPS, REST, TOTAL]
    parser = argparse.ArgumentParser(prog="python3 -m gimlet.sensitivity")
    parser.add_argument("groups", nargs="*", default=every)
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--split", action="append", default=[], metavar="BLOCK:INSTANCE=COUNT[,NAME=VALUE]")
    parser.add_argument("--tag", default="", help="folder prefix of a trial with splits")
    parser.add_argument("--fresh", action="store_true", help="copy the netlists again before the runs")
    parser.add_argument("--report-only", action="store_true")
    parser.add_argument("--samples-of", nargs="+", metavar="FOLDER", help="summarise signoff sim runs with samples")
    parser.add_argument("--expect", type=int, default=30, help="sample count that each --samples-of run must hold")
    args = parser.parse_args(argv)

    try:
        if args.samples_of:
            print(sample_report([Path(folder) for folder in args.samples_of], args.expect), end="")
            return
        splits = splits_of(args.split)
        if splits and not args.tag:
            raise MeasurementError("a trial with splits needs a --tag")
        if not args.report_only:
            if args.fresh or not (ROOT / OUT / "source").is_dir():
                snapshot()
            for group in args.groups:
                config = prepare(group, splits=splits, tag=args.tag)
                folder = OUT / (f"{args.tag}_{group}" if args.tag else group)
                simulate(config, folder, args.jobs)
                print(f"{folder.name}: done", flush=True)
        found = {path.parents[2].name for path in (ROOT / OUT).glob("*/runs/spec/values.csv")}
        folders = [name for name in every if name in found] + sorted(found - set(every))
        print(report(folders), end="")
    except MeasurementError as error:
        sys.exit(f"sensitivity: {error}")


if __name__ == "__main__":
    main()
