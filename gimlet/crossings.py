# ============================================================================
# crossings.py   table of the crossed-corner runs
# ============================================================================

import csv
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasurementError

CONFIG = "benches/crossings.toml"
GENERATOR = "gimlet/crossings.py"
BANNER = "=" * 76


@dataclass
class Figure:
    corner: str
    bench: str
    name: str
    row: str
    value: float | None
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    netlist: str

    @property
    def met(self):
        # A figure with no value is a miss, never a pass
        if self.value is None:
            return False
        if self.minimum is not None and not self.value >= self.minimum:
            return False
        if self.maximum is not None and not self.value <= self.maximum:
            return False
        return True

    @property
    def margin(self):
        """Distance inside the limit, negative outside it; None where there is no value."""
        if self.value is None:
            return None
        margins = []
        if self.minimum is not None:
            margins.append(self.value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - self.value)
        return min(margins)


# ---------------------------------------------------------------- inputs
def read_config(path, root="."):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if not corners or not rows or not benches:
        raise MeasurementError(f"{path} lacks corners, benches or rows")
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in benches:
            raise MeasurementError(f"row {row['name']} reads bench {bench}, which {path} does not define")
        if "min" not in row and "max" not in row:
            raise MeasurementError(f"row {row['name']} has no limit")
    config["root"] = Path(root)
    return config


def number(text):
    """The value as a float, or None where signoff left it empty, garbled or not finite."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) else None


def read_values(path):
    """{(row, corner): text} from signoff's values.csv."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the run left no values")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not {"row", "where", "value"} <= set(reader.fieldnames or []):
            raise MeasurementError(f"{path} has the columns {reader.fieldnames}, not row, where and value")
        values = {}
        for line in reader:
            key = (line["row"], line["where"])
            if key in values:
                raise MeasurementError(f"{path} holds {key[0]} at {key[1]} twice")
            values[key] = line["value"]
    return values


def read_status(path):
    """{row description: status} from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the run left no verdict")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise MeasurementError(f"{path} has the columns {header}, not Row and Status")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise MeasurementError(f"{path} has a line of {len(cells)} cells: {line}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


# ---------------------------------------------------------------- figures
def netlist_of(config, bench):
    """The drawn cells that the bench's deck holds, which its runs take extracted."""
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    deck = config["root"] / next(entry["deck"] for entry in config["bench"] if entry["name"] == bench)
    if not deck.is_file():
        raise MeasurementError(f"the deck {deck} of bench {bench} is missing")
    text = deck.read_text()
    if "gimlet_front.spice" in text:
        held = drawn
    else:
        held = [name for name in drawn if re.search(rf"(?im)^x\S*\s.*\s{name}\s*$", text)]
    if not held:
        return "schematic"
    return " and ".join(held) + " extracted"


def figures(config, values):
    corners = [corner["name"] for corner in config["corner"]]
    rows = {row["name"] for row in config["spec"]}
    for row, where in values:
        if row not in rows or where not in corners:
            raise MeasurementError(f"the run holds {row} at {where}, which the configuration does not name")

    bench_order = [bench["name"] for bench in config["bench"]]
    ordered = sorted(config["spec"], key=lambda row: bench_order.index(row["figure"].split(".")[0]))
    netlists = {bench: netlist_of(config, bench) for bench in bench_order}
    table = []
    for corner in corners:
        for row in ordered:
            bench, name = row["figure"].split(".", 1)
            table.append(Figure(corner, bench, name, row["name"], number(values.get((row["name"], corner))),
                                row.get("min"), row.get("max"), row.get("unit", ""), row.get("stretch", False),
                                netlists[bench]))
    return table


def agree_with_signoff(config, table, status):
    """Refuse a table whose pass or miss disagrees with signoff's verdict on any row."""
    for row in config["spec"]:
        verdict = status.get(row.get("about", row["name"]))
        if verdict is None:
            raise MeasurementError(f"signoff's table has no verdict on {row['name']}")
        met = all(figure.met for figure in table if figure.row == row["name"])
        if met != verdict.startswith("met"):
            raise MeasurementError(f"row {row['name']} reads {'met' if met else 'missed'} here "
                                   f"but '{verdict}' in signoff's table")


def worst(table, row):
    """The row's figure with the least margin, a figure with no value before any other."""
    chosen = [figure for figure in table if figure.row == row]
    if not chosen:
        raise MeasurementError(f"no figure of row {row}")
    empty = [figure for figure in chosen if figure.value is None]
    return empty[0] if empty else min(chosen, key=lambda figure: figure.margin)


# ---------------------------------------------------------------- document
def limit_text(figure):
    parts = []
    if figure.minimum is not None:
        parts.append(f"≥ {figure.minimum:g}")
    if figure.maximum is not None:
        parts.append(f"≤ {figure.maximum:g}")
    return " and ".join(parts) + f" {figure.unit}".rstrip()


def value_text(figure):
    if figure.value is None:
        return "no value"
    return f"{figure.value:.4g} {figure.unit}".rstrip()


def result_text(figure):
    result = "pass" if figure.met else "miss"
    return result + " (stretch)" if figure.stretch else result


def simple_table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(text + [rule])


def corner_lines(config):
    lines = []
    for corner in config["corner"]:
        lines.append([corner["name"], corner["process"], corner.get("res", "typ"), corner.get("cap", "typ"),
                      corner.get("hbt", "typ"), f"{corner['temp']:g}", f"{corner['vdd']:g}"])
    return lines


def figure_lines(table):
    return [[figure.corner, figure.bench, figure.name, value_text(figure), limit_text(figure), figure.netlist,
             result_text(figure)] for figure in table]


def paragraph(*sentences):
    return textwrap.fill(" ".join(sentences), width=79)


def render(config, table, out):
    header = ["Crossing", "Bench", "Figure", "Value", "Limit", "Netlist", "Result"]
    misses = [figure for figure in table if not figure.met]
    binding = [figure for figure in misses if not figure.stretch]
    empty = [figure for figure in misses if figure.value is None]
    order = [bench["name"] for bench in config["bench"]]
    benches = sorted({figure.bench for figure in table}, key=order.index)
    worst_lines = []
    for row in config["spec"]:
        figure = worst(table, row["name"])
        worst_lines.append([row["name"], limit_text(figure), value_text(figure), f"{figure.bench}, {figure.corner}",
                            figure.netlist, result_text(figure)])

    text = [f".. {BANNER}",
            ".. crossings.rst   crossed corners of the macro",
            f".. {BANNER}",
            f".. Generated by {GENERATOR} (make crossings) from spec/values.csv and",
            f".. spec/table.md, which signoff sim wrote under {out}.",
            ".. Edit the generator, not this file.",
            "",
            "Crossed corners",
            "===============",
            "",
            "1 Corners",
            "---------",
            "",
            paragraph("The locked corners tt, ss_cold and ff_hot take process, passives, battery and",
                      "temperature each from one side. The crossings combine the same extremes otherwise,",
                      "within the battery and temperature ranges of the specification, and every one",
                      "supplies the 1.2 V regulator reference. They are run by hand with",
                      "``make crossings`` and are not part of CI."),
            "",
            "The crossings are listed below (temperature in °C, battery in V).",
            "",
            simple_table(["Crossing", "Process", "Resistors", "Capacitors", "HBT", "Temperature", "Battery"],
                         corner_lines(config)),
            "",
            "2 Worst figures",
            "---------------",
            "",
            paragraph(f"The benches {', '.join(benches[:-1])} and {benches[-1]} ran once at each crossing",
                      "with ``signoff sim`` on ``benches/crossings.toml``. A bench that holds the macro",
                      "simulates the core and the regulator extracted from their layouts and the bias",
                      "generator from its schematic, which signoff labels a schematic run. The ldo_loop",
                      "bench holds the bias generator from its schematic and the extracted regulator, with",
                      "a stand-in for the core. The limits are the specification's rows and the project's",
                      "own rows on the same figures, and image rejection is a stretch row. The locked",
                      "corners, the spread, tia_loop, tia_kick and dvbe_loop benches and the mismatch",
                      "samples were not run here."),
            "",
            paragraph(f"Of {len(table)} figures, {len(table) - len(misses)} met their limits,",
                      f"{len(binding)} missed a binding or project limit, {len(misses) - len(binding)}",
                      f"missed a stretch limit and {len(empty)} gave no value. A figure with no value",
                      "counts as a miss."),
            "",
            "The table below gives each row's figure with the least margin over the crossings.",
            "",
            simple_table(["Row", "Limit", "Worst figure", "Bench, crossing", "Netlist", "Result"], worst_lines),
            "",
            "3 Figures at each crossing",
            "--------------------------",
            "",
            "Every figure of every crossing is listed below.",
            "",
            simple_table(header, figure_lines(table)),
            "",
            "4 Misses",
            "--------",
            ""]
    if misses:
        text += ["The figures below missed their limit or gave no value.", "",
                 simple_table(header, figure_lines(misses))]
    else:
        text.append("Every figure met its limit.")
    return "\n".join(text) + "\n"


# ---------------------------------------------------------------- main
def build(out, config_path=CONFIG, root="."):
    config = read_config(config_path, root)
    spec = Path(out) / "spec"
    table = figures(config, read_values(spec / "values.csv"))
    agree_with_signoff(config, table, read_status(spec / "table.md"))
    return config, table


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 -m gimlet.crossings OUT_FOLDER DOCUMENT [CONFIG]", file=sys.stderr)
        return 2
    out, document = argv[1], Path(argv[2])
    try:
        config, table = build(out, *argv[3:])
    except MeasurementError as error:
        print(f"Error: crossings: {error}", file=sys.stderr)
        return 1
    document.write_text(render(config, table, out))

    missed = [figure for figure in table if not figure.met and not figure.stretch]
    for figure in missed:
        print(f"crossings: {figure.bench}.{figure.name} at {figure.corner}: {value_text(figure)}, "
              f"limit {limit_text(figure)}")
    print(f"crossings: {len(table)} figures, {len(missed)} binding misses, written to {document}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
