# ============================================================================
# datasheet.py   characteristics and headroom tables from the runs
# ============================================================================

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .settle import logged_value
from .waveform import MeasurementError

GENERATOR = "gimlet/datasheet.py"
BANNER = "=" * 76
TYPICAL = ("tt", "tt vdd=3.0")
LOCKED = ("tt", "ss_cold", "ff_hot")
CONFIG = Path("signoff/gimlet_front.toml")


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    run: str
    netlist: str = ""


@dataclass(frozen=True)
class Line:
    parameter: str
    rows: tuple
    unit: str
    source: str          # transistors, model or schematic copy
    bench: str
    typical_row: str | None = None
    crossings: bool = True


# ---------------------------------------------------------------- characteristics
# Each line takes every value of its rows over the locked corners (and the
# crossings where the row runs there). Typical is the row's tt value.
LINES = (
    Line("Conversion gain at 179 MHz", ("conversion_gain", "gain_temperature_ends"), "dB", "transistors",
         "receive, spread", "conversion_gain"),
    Line("Gain spread, 2.4 to 3.6 V and -40 to 85 C", ("gain_spread",), "dB", "transistors", "spread",
         "gain_spread", crossings=False),
    Line("Conversion gain, 10 mismatch samples", ("conversion_gain_mismatch", "gain_mismatch_slow_hot"), "dB",
         "transistors", "receive", None, crossings=False),
    Line("LNA noise figure at 1575.42 MHz", ("lna_noise_figure", "lna_noise_temperature_ends"), "dB", "transistors",
         "lna_noise", "lna_noise_figure"),
    Line("S11 at 1575.42 MHz, through L_b", ("s11", "s11_temperature_ends"), "dB", "transistors", "lna_sparam", "s11"),
    Line("Largest S11 at the RF_IN pad, 0.1 to 20 GHz", ("lna_input_stability",), "dB", "transistors",
         "lna_sparam", "lna_input_stability"),
    Line("Image rejection at 1217.42 MHz", ("image_rejection",), "dB", "transistors", "lna_sparam",
         "image_rejection"),
    Line("Input 1 dB compression point", ("input_p1db",), "dBm", "model", "model", "input_p1db", crossings=False),
    Line("Gain drop from -50 to -30 dBm", ("gain_drop",), "dB", "transistors", "vce", "gain_drop"),
    Line("Model gain against transistors", ("model_agreement",), "dB", "model", "model", "model_agreement",
         crossings=False),
    Line("SSB noise figure, mixer noise estimated", ("ssb_noise_figure",), "dB", "model", "model",
         "ssb_noise_figure", crossings=False),
    Line("Battery current at 3.0 V", ("supply_current",), "mA", "transistors", "receive", "supply_current",
         crossings=False),
    Line("Battery current with EN low", ("standby_current",), "uA", "transistors", "startup", None),
    Line("Largest npn13G2 V_CE, RF at -30 dBm", ("vce_max",), "V", "transistors", "vce", None),
    Line("Start-up time to 2 % of final", ("startup", "startup_mismatch"), "us", "transistors", "startup", None),
    Line("Largest sg13_hv device voltage, start-up", ("startup_hv_stress",), "V", "transistors", "startup", None),
    Line("Largest VREG, start-up and battery edges", ("vreg_peak",), "V", "transistors", "startup", None),
    Line("Largest npn13G2 V_CE, -10 dBm burst", ("vce_overload",), "V", "transistors", "vce", None),
    Line("Largest sg13_hv device voltage, RF at -30 and -10 dBm", ("rf_hv_stress",), "V", "transistors", "vce",
         None),
    Line("Conversion gain at ss, 85 C, mean less three sigma", ("gain_mismatch_slow_hot_3sigma",), "dB",
         "transistors", "receive", None, crossings=False),
    Line("Largest sg13_lv device voltage", ("startup_lv_stress", "rf_lv_stress"), "V", "transistors",
         "startup, vce", None),
    Line("Regulator phase margin at 15 mA", ("regulator_pm_full",), "deg", "transistors", "ldo_loop",
         "regulator_pm_full"),
    Line("Regulator phase margin at 1.5 mA", ("regulator_pm_tenth",), "deg", "transistors", "ldo_loop",
         "regulator_pm_tenth"),
    Line("TIA phase margin", ("tia_phase_margin",), "deg", "schematic copy", "tia_loop", "tia_phase_margin",
         crossings=False),
    Line("Delta-VBE loop margin below unity gain", ("dvbe_gain_margin",), "dB", "schematic copy", "dvbe_loop",
         "dvbe_gain_margin", crossings=False),
    Line("TIA kick residual after 1 ns", ("tia_kick_decay",), "%", "transistors", "tia_kick", "tia_kick_decay",
         crossings=False),
)


# ---------------------------------------------------------------- inputs
def read_values(path, run):
    """Every numeric value of a signoff values.csv, tagged with the run it came from."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    values = []
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasurementError(f"{path} lacks the columns row, where, value and unit")
        for record in reader:
            try:
                number = float(record["value"])
            except (TypeError, ValueError):
                raise MeasurementError(f"{path}: {record['row']} at {record['where']} reads {record['value']!r}") from None
            if not math.isfinite(number):
                raise MeasurementError(f"{path}: {record['row']} at {record['where']} is not finite")
            values.append(Value(record["row"], record["where"], number, record["unit"], run,
                                record.get("netlist") or ""))
    return values


def chosen_values(line, values):
    return [value for value in values if value.row in line.rows and (line.crossings or value.run == "locked")]


def characteristic(line, values):
    """(minimum, typical, maximum) of one line, the extremes as Values."""
    chosen = chosen_values(line, values)
    if not chosen:
        raise MeasurementError(f"no run gives {', '.join(line.rows)}")
    low = min(chosen, key=lambda value: value.value)
    high = max(chosen, key=lambda value: value.value)
    typical = None
    if line.typical_row is not None:
        found = [value for value in chosen
                 if value.row == line.typical_row and value.where in TYPICAL and value.run == "locked"]
        if len(found) != 1:
            raise MeasurementError(f"{line.typical_row} has {len(found)} typical values, not one")
        typical = found[0].value
    return low, typical, high


def headroom(vce_folder):
    """{corner: (lowest Q4 V_CE, largest forward V_BC of Q4, Q5, Q6)} over each corner's battery voltages."""
    folder = Path(vce_folder)
    table = {}
    for corner in LOCKED:
        runs = sorted(folder.glob(f"{corner}_vdd_*"))
        if not runs:
            raise MeasurementError(f"{folder} holds no vce run at {corner}")
        names = ("q4_vce_min_v", "q4_vbc_max_v", "q5_vbc_max_v", "q6_vbc_max_v")
        per_run = [[logged_value(run / "run.log", name) for name in names] for run in runs]
        table[corner] = (min(run[0] for run in per_run),) + tuple(max(run[index] for run in per_run)
                                                                   for index in (1, 2, 3))
    return table


def enable_current(startup_folder):
    """(lowest, highest) EN input current in uA over the startup runs at the locked corners."""
    runs = [run for corner in LOCKED for run in sorted(Path(startup_folder).glob(f"{corner}_vdd_*"))]
    if not runs:
        raise MeasurementError(f"{startup_folder} holds no startup run")
    currents = [logged_value(run / "run.log", "en_current_ua") for run in runs]
    return min(currents), max(currents)


# ---------------------------------------------------------------- netlists
def cells(config=CONFIG):
    """(drawn, schematic): the leaf cells of the configuration with and without a layout."""
    path = Path(config)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing, so the drawn blocks are unknown")
    listed = tomllib.loads(path.read_text()).get("cell", [])
    if not listed:
        raise MeasurementError(f"{path} lists no cell")
    drawn = tuple(cell["name"] for cell in listed if "layout" in cell)
    return drawn, tuple(cell["name"] for cell in listed if "layout" not in cell)


def source_text(line, chosen, blocks):
    """How a line's figures were made: signoff's netlist label and which blocks were extracted."""
    if line.source == "model":
        return "model"
    if line.source == "schematic copy":
        return "schematic copy of the core"
    if line.source != "transistors":
        raise MeasurementError(f"{line.parameter} has the unknown source {line.source!r}")
    labels = sorted({value.netlist for value in chosen if value.netlist})
    if not labels:
        raise MeasurementError(f"{line.parameter} has no netlist label from signoff")
    drawn, schematic = blocks
    parts = [f"signoff: {', '.join(labels)}"]
    if drawn:
        parts.append(f"extracted {', '.join(drawn)}")
    if schematic:
        parts.append(f"schematic {', '.join(schematic)}")
    return "; ".join(parts)


# ---------------------------------------------------------------- output
def place(value):
    return value.where if value.run == "locked" else f"{value.where} (crossing)"


def number(value):
    return "" if value is None else f"{value:.4g}"


def header(name, title, crossings=True):
    runs = "the runs of make test and\n.. make crossings" if crossings else "the runs of make test alone,\n.. without crossings"
    return [f".. {BANNER}", f".. {name}   {title}", f".. {BANNER}",
            f".. Generated by {GENERATOR} (make datasheet-tables) from {runs}.",
            ".. Edit the generator, not this file.", ""]


def render_characteristics(values, enable, blocks):
    crossings = any(value.run == "crossing" for value in values)
    lines = header("characteristics.rst", "generated characteristics table of the datasheet", crossings)
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 30 9 9 9 6 10 27", "",
              "   * - Parameter", "     - Min", "     - Typ", "     - Max", "     - Unit", "     - Source",
              "     - Bench, where min and max lie"]
    for line in LINES:
        low, typical, high = characteristic(line, values)
        spots = place(low) if low is high else f"{place(low)}; {place(high)}"
        lines += [f"   * - {line.parameter}", f"     - {number(low.value)}", f"     - {number(typical)}",
                  f"     - {number(high.value)}", f"     - {line.unit}",
                  f"     - {source_text(line, chosen_values(line, values), blocks)}",
                  f"     - {line.bench}: {spots}"]
    lines += ["   * - EN input current, enabled", f"     - {number(enable[0])}", "     - ",
              f"     - {number(enable[1])}", "     - uA", "     - extracted", "     - startup"]
    return "\n".join(lines) + "\n"


def render_headroom(vce_table):
    lines = header("headroom.rst", "generated headroom table of the datasheet", crossings=False)
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 20 20 20 20 20", "",
              "   * - Corner", "     - Q4 lowest V_CE (V)", "     - Q4 largest V_BC (V)",
              "     - Q5 largest V_BC (V)", "     - Q6 largest V_BC (V)"]
    for corner, figures in vce_table.items():
        lines += [f"   * - {corner}"] + [f"     - {figure:.3f}" for figure in figures]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m gimlet.datasheet SIGNOFF_SPEC_FOLDER CROSSINGS_SPEC_FOLDER|none OUTPUT_FOLDER",
              file=sys.stderr)
        return 2
    locked, output = Path(argv[1]), Path(argv[3])
    crossed = None if argv[2] == "none" else Path(argv[2])
    try:
        values = read_values(locked / "values.csv", "locked")
        if crossed is not None:
            values += read_values(crossed / "values.csv", "crossing")
        characteristics = render_characteristics(values, enable_current(locked / "startup"), cells())
        room = render_headroom(headroom(locked / "vce"))
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    (output / "characteristics.rst").write_text(characteristics)
    (output / "headroom.rst").write_text(room)
    print(f"datasheet: wrote {output / 'characteristics.rst'} and {output / 'headroom.rst'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
