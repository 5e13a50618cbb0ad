# =============================================================================
# design/area_estimate.py    macro area estimate from the drawn core
# =============================================================================
import importlib.util
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ROOT / "cells"

_spec = importlib.util.spec_from_file_location("node_caps", ROOT / "layout" / "node_caps.py")
node_caps = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(node_caps)

TOP = "daylink"
DRAWN = "pd_core"

# drawn outline of each kind of device around its w x l, in um
CMIM_BORDER_UM = 0.6
# Capacitor banks tile their plates at about this fill, while transistors and
# resistors take the drawn core's own density, which routing sets.
CMIM_FILL = 0.8
RSIL_HEAD_UM = 1.0
RSIL_SIDE_UM = 0.4
MOS_DIFFUSION_UM = 0.5


class AreaError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise AreaError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_cells(folder=CELLS):
    """Subcircuits of every cell file: name to (default parameters, element lines)."""
    cells = {}
    for path in sorted(folder.glob("*.spice")):
        current = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                defaults = dict(word.split("=", 1) for word in words[2:] if "=" in word)
                current = cells[words[1]] = (defaults, [])
            elif words[0].lower() == ".ends":
                current = None
            elif current is not None:
                current[1].append(line)
    return cells


def number(text, parameters):
    """A SPICE number, or a braced product or sum of numbers and parameters."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        expression = text[1:-1]
        for name, value in parameters.items():
            expression = re.sub(rf"\b{re.escape(name)}\b", f"({value})", expression)
        expression = re.sub(r"([0-9.]+)([afpnum])\b",
                            lambda match: repr(node_caps.value(match.group(0))), expression)
        if not re.fullmatch(r"[-+*/() 0-9.eE]+", expression):
            raise AreaError(f"cannot evaluate {text!r}")
        return float(eval(expression, {"__builtins__": {}}))
    return node_caps.value(text)


# -----------------------------------------------------------------------------
# Device area
# -----------------------------------------------------------------------------

def device_area_um2(model, values):
    """Drawn area of one kit device from its instance values, in um2."""
    width = values["w"] * 1e6
    length = values["l"] * 1e6
    if model == "cap_cmim":
        return (width + 2 * CMIM_BORDER_UM) * (length + 2 * CMIM_BORDER_UM)
    if model == "rsil":
        return (width + 2 * RSIL_SIDE_UM) * (length + 2 * RSIL_HEAD_UM)
    if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
        fingers = values.get("ng", 1)
        return width * (length + 2 * MOS_DIFFUSION_UM) * (fingers + 1) / fingers
    raise AreaError(f"no area rule for {model}")


def cell_area_um2(cells, name, parameters=None, depth=0):
    """Device area of a subcircuit and everything under it, in um2.

    Returns the capacitor area and the area of the other devices apart.
    """
    if name not in cells:
        raise AreaError(f"unknown subcircuit {name}")
    if depth > 10:
        raise AreaError(f"hierarchy too deep at {name}")
    defaults, lines = cells[name]
    scope = dict(defaults, **(parameters or {}))
    capacitors, others = 0.0, 0.0
    for line in lines:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        assigned = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        model = positional[-1]
        if model in cells:
            inner = {key: number(value, scope) for key, value in assigned.items()}
            inner_capacitors, inner_others = cell_area_um2(cells, model, inner, depth + 1)
            capacitors += inner_capacitors
            others += inner_others
            continue
        values = {key: number(value, scope) for key, value in assigned.items()
                  if key in ("w", "l", "ng")}
        for key in ("w", "l"):
            if key not in values:
                raise AreaError(f"{words[0]} in {name} has no {key}")
        if model == "cap_cmim":
            capacitors += device_area_um2(model, values)
        else:
            others += device_area_um2(model, values)
    return capacitors, others


def estimate(cells, drawn_area_um2, top=TOP, drawn=DRAWN):
    """Each block's device area and its estimate at the drawn core's density.

    Returns the density of the core's transistors and resistors and, for each
    block, its device area and estimated area.
    """
    capacitors, others = cell_area_um2(cells, drawn)
    routed = drawn_area_um2 - capacitors / CMIM_FILL
    if routed <= 0:
        raise AreaError("the drawn core is smaller than its capacitors")
    density = others / routed
    rows = []
    for line in cells[top][1]:
        words = line.split()
        if not words[0].upper().startswith("X"):
            continue
        block = [word for word in words if "=" not in word][-1]
        capacitors, others = cell_area_um2(cells, block)
        area = drawn_area_um2 if block == drawn else capacitors / CMIM_FILL + others / density
        rows.append((block, capacitors + others, area))
    return density, rows


def drawn_area_um2(gds):
    """Bounding-box area of the GDS file's top cell, in um2."""
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{gds} holds {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    return box.width() * box.height()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: area_estimate.py DRAWN_CORE_GDS", file=sys.stderr)
        return 2
    drawn = drawn_area_um2(argv[0])
    print(f"drawn core: {drawn:.0f} um2")
    if not drawn > 0:
        print("the drawn core's area must be positive", file=sys.stderr)
        return 2
    density, rows = estimate(read_cells(), drawn)
    print(f"transistor and resistor area over routed area in the drawn core: {density:.3f}")
    print(f"{'block':<12} {'devices um2':>12} {'block um2':>12}")
    for block, device, area in rows:
        print(f"{block:<12} {device:>12.0f} {area:>12.0f}")
    print(f"{'macro':<12} {sum(row[1] for row in rows):>12.0f} {sum(row[2] for row in rows):>12.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except AreaError as error:
        print(f"area_estimate: {error}", file=sys.stderr)
        sys.exit(1)
