# ============================================================================
# netlist.py   flat device list of the macro for stress probes
# ============================================================================

import itertools
import re
from dataclasses import dataclass
from pathlib import Path

from .waveform import MeasurementError

NPN = re.compile(r"npn13g2", re.I)
HV_MOS = re.compile(r"sg13_hv_[np]mos", re.I)
LV_MOS = re.compile(r"sg13_lv_[np]mos", re.I)
KIT_DEVICE = re.compile(r"npn13g2\w*|sg13_[lh]v_\w+|rsil|rppd|rhigh|cap_\w*cmim|cparasitic|[np]tap1|dp?antenna", re.I)


@dataclass(frozen=True)
class Device:
    path: str      # instance path, as ngspice names it (xdut.xcore.xlna.xq1a)
    model: str
    nodes: tuple   # top-level node names, "0" for ground


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list  # (name, nodes, master)


# ---------------------------------------------------------------- reading
def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a netlist starts with a continuation line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    return lines


def opened_text(path):
    """A netlist's text with xschem's commented top cell turned into a plain .subckt."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return re.sub(r"(?m)^\*\*\.(subckt|ends)", r".\1", path.read_text())


def read_subcircuits(paths):
    """Every .subckt of the files, by lower-case name. xschem's commented top cell is read too."""
    found = {}
    for path in map(Path, paths):
        text = opened_text(path)
        current = None
        for line in _logical_lines(text):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                if current is not None:
                    raise MeasurementError(f"{path}: nested .subckt {words[1]}")
                ports = [word for word in words[2:] if "=" not in word and word.lower() != "params:"]
                current = Subcircuit(words[1].lower(), ports, [])
            elif head == ".ends":
                if current is None:
                    raise MeasurementError(f"{path}: .ends without .subckt")
                found[current.name] = current
                current = None
            elif current is not None and head[0] == "x":
                plain = [word for word in words[1:] if "=" not in word]
                if not plain:
                    raise MeasurementError(f"{path}: instance {words[0]} names no subcircuit")
                current.instances.append((words[0].lower(), plain[:-1], plain[-1].lower()))
        if current is not None:
            raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return found


# ---------------------------------------------------------------- flattening
def flatten(subcircuits, top, instance, connections, drawn=()):
    """Kit devices under `instance` of subcircuit `top`, whose ports meet the given top-level nets.

    A subcircuit named in `drawn` is simulated as its flat extracted netlist, in which a net n
    of its instance x1 is named x1_n, so nets below it take that form (xdut.xcore.xlna_tia_in).
    """
    devices = []
    drawn = {name.lower() for name in drawn}

    def walk(name, path, nets, flat):
        cell = subcircuits.get(name)
        if cell is None:
            raise MeasurementError(f"subcircuit {name} is not defined")
        if len(nets) != len(cell.ports):
            raise MeasurementError(f"{path} gives {len(nets)} nodes to {name}, which has {len(cell.ports)} ports")
        local = {port.lower(): net for port, net in zip(cell.ports, nets)}

        def resolve(net):
            return local.get(net.lower(), f"{path}{'_' if flat else '.'}{net.lower()}")

        for child, nodes, master in cell.instances:
            child_path = f"{path}{'_' if flat else '.'}{child}"
            resolved = tuple(resolve(node) for node in nodes)
            if NPN.fullmatch(master) or HV_MOS.fullmatch(master) or LV_MOS.fullmatch(master):
                devices.append(Device(child_path, master, resolved))
            elif master in subcircuits or not KIT_DEVICE.fullmatch(master):
                walk(master, child_path, list(resolved), flat or name in drawn)

    walk(top.lower(), instance.lower(), [("0" if net.lower() in ("0", "gnd") else net.lower()) for net in connections],
         False)
    return devices


# ---------------------------------------------------------------- probes
def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def probed_nodes(devices):
    """Top-level names of every node that the stress probes read, ground left out."""
    wanted = []
    for device in devices:
        if LV_MOS.fullmatch(device.model):
            count = 4
        elif NPN.fullmatch(device.model) or HV_MOS.fullmatch(device.model):
            count = 3
        else:
            count = 0
        wanted += [node for node in device.nodes[:count] if node != "0"]
    return list(dict.fromkeys(wanted))


def save_lines(devices, per_line=6):
    """.save cards for the probed nodes, so a run keeps only what the probes need."""
    nodes = [f"v({node})" for node in probed_nodes(devices)]
    return [".save " + " ".join(nodes[start:start + per_line]) for start in range(0, len(nodes), per_line)]


def stress_control(devices, vector, figure):
    """ngspice control lines that leave the largest stress over the last analysis in the vector `figure`.

    npn13G2: collector-emitter voltage. sg13_hv MOS: the largest magnitude of VDS, VGS and VGD.
    sg13_lv MOS: the largest magnitude between any two of drain, gate, source and bulk.
    """
    terms = []
    for device in devices:
        if NPN.fullmatch(device.model):
            collector, _, emitter = device.nodes[:3]
            terms.append((device.path, f"{_voltage(collector)} - {_voltage(emitter)}"))
        elif HV_MOS.fullmatch(device.model):
            drain, gate, source = device.nodes[:3]
            for pair in ((drain, source), (gate, source), (gate, drain)):
                terms.append((device.path, f"abs({_voltage(pair[0])} - {_voltage(pair[1])})"))
        elif LV_MOS.fullmatch(device.model):
            if len(device.nodes) < 4:
                raise MeasurementError(f"{device.path} has no bulk terminal")
            pairs = {f"abs({_voltage(first)} - {_voltage(second)})": None
                     for first, second in itertools.combinations(device.nodes[:4], 2) if first != second}
            terms += [(device.path, expression) for expression in pairs]
    if not terms:
        raise MeasurementError(f"no device to probe for {figure}")
    lines = [f"let {vector} = vector({len(terms)})"]
    for index, (_, expression) in enumerate(terms):
        lines.append(f"let {vector}[{index}] = vecmax({expression})")
    lines.append(f"let {figure} = vecmax({vector})")
    return lines
