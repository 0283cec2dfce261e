# ============================================================================
# leakage.py   Liberty leakage of a Yosys netlist on kit cells
# ============================================================================
"""Sums the Liberty cell_leakage_power of every cell of one module.

    python3 -m snipt.leakage NETLIST.json MODULE LIBERTY.lib

prints 'leakage_nw = VALUE' and the number of cells.
"""
import json
import re
import sys
from pathlib import Path

UNITS_NW = {"1pW": 1e-3, "10pW": 1e-2, "100pW": 1e-1, "1nW": 1.0, "10nW": 10.0,
            "100nW": 100.0, "1uW": 1e3, "1mW": 1e6}


class LibertyError(ValueError):
    pass


def cell_leakage(text):
    """{cell: leakage in nW} from a Liberty library's cell_leakage_power."""
    unit = re.search(r'leakage_power_unit\s*:\s*"?([0-9a-zA-Z]+)"?\s*;', text)
    if unit is None or unit.group(1) not in UNITS_NW:
        raise LibertyError("no known leakage_power_unit")
    scale = UNITS_NW[unit.group(1)]

    leakage = {}
    starts = [(match.start(), match.group(1)) for match in re.finditer(r'\bcell\s*\(\s*"?([^")\s]+)"?\s*\)', text)]
    for index, (start, name) in enumerate(starts):
        end = starts[index + 1][0] if index + 1 < len(starts) else len(text)
        value = re.search(r"\bcell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;", text[start:end])
        if value is not None:
            leakage[name] = float(value.group(1)) * scale
    if not leakage:
        raise LibertyError("no cell_leakage_power in the library")
    return leakage


def module_leakage(netlist, top, leakage):
    """Total leakage in nW and the cell count of one module."""
    modules = netlist.get("modules", {})
    if top not in modules:
        raise LibertyError(f"module {top} is not in the netlist")
    cells = modules[top]["cells"]
    if not cells:
        raise LibertyError(f"module {top} has no cells")
    total = 0.0
    for name, cell in cells.items():
        if cell["type"] not in leakage:
            raise LibertyError(f"cell {name} is a {cell['type']}, which has no leakage in the library")
        total += leakage[cell["type"]]
    return total, len(cells)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit(__doc__)
    source, top, library = arguments
    total, count = module_leakage(json.loads(Path(source).read_text()), top,
                                  cell_leakage(Path(library).read_text()))
    print(f"leakage_nw = {total:.6g}")
    print(f"cells = {count}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (LibertyError, OSError, json.JSONDecodeError, KeyError) as error:
        print(f"leakage: {error}", file=sys.stderr)
        sys.exit(1)
