# ============================================================================
# devices.py   one kit PCell written to its own GDS file
# ============================================================================

import os
import sys

kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev


def main(argv):
    if len(argv) < 4:
        print("usage: devices.py OUT.gds CELL PCELL [NAME=VALUE ...]", file=sys.stderr)
        return 2
    out, cell, pcell = argv[1:4]
    params = {}
    for word in argv[4:]:
        key, _, value = word.partition("=")
        params[key] = int(value) if key in ("Nx", "Ny", "NumberOfSegments") else value
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        print(f"devices.py: no PCell {pcell} in SG13_dev", file=sys.stderr)
        return 1
    top = layout.create_cell(cell)
    top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(out)
    box = top.dbbox()
    print(f"{cell} {box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
