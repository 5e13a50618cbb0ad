# =============================================================================
# node_caps.py    Wiring capacitance of the fast nodes against budget
# =============================================================================
"""Prints the extracted wiring capacitance of each fast node beside its budget.

The wiring of a net is every extracted capacitor that has the net on either
terminal, coupling to other nets included at its full value. Device
capacitance is in the device models and is not counted. The column "twin"
is the part of the total that couples to the other side of the same pair.

Usage: python3 layout/node_caps.py core REDUCED.spice
       python3 layout/node_caps.py cell EXTRACTED.spice [EXTRACTED.spice ...]
"""
import collections
import pathlib
import re
import sys

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([afpnum]?)$")

# -----------------------------------------------------------------------------
# Budgets, fF per side
# -----------------------------------------------------------------------------
# A fast node of the core may carry 15 fF in all, a clock phase 25 fF. Inside
# a cell, an output may carry 5 fF and every receiving input 3 fF.
CORE_NODES = [
    ("D",       "D_P",      "D_N",      15.0),
    ("X",       "x_p",      "x_n",      15.0),
    ("Y",       "y_p",      "y_n",      15.0),
    ("X3",      "x3_p",     "x3_n",     15.0),
    ("Y4",      "y4_p",     "y4_n",     15.0),
    ("ERR",     "err_p",    "err_n",    15.0),
    ("REF",     "ref_p",    "ref_n",    15.0),
    ("Q",       "Q_P",      "Q_N",      15.0),
    ("CK",      "CK_P",     "CK_N",     25.0),
    ("NERR",    "xcp_nerr", None,       15.0),
    ("NREF",    "xcp_nref", None,       15.0),
]

OUTPUT_FF = 5.0
INPUT_FF  = 3.0

CELL_PINS = {
    "cml_latch": [
        ("D",    "D_P",   "D_N",   INPUT_FF),
        ("CK",   "CK_P",  "CK_N",  INPUT_FF),
        ("Q",    "Q_P",   "Q_N",   OUTPUT_FF),
    ],
    "cml_xor": [
        ("A",    "A_P",   "A_N",   INPUT_FF),
        ("B",    "B_P",   "B_N",   INPUT_FF),
        ("OUT",  "OUT_P", "OUT_N", OUTPUT_FF),
    ],
    "cml_mux": [
        ("A",    "A_P",   "A_N",   INPUT_FF),
        ("B",    "B_P",   "B_N",   INPUT_FF),
        ("SEL",  "SEL_P", "SEL_N", INPUT_FF),
        ("OUT",  "OUT_P", "OUT_N", OUTPUT_FF),
    ],
    "charge_pump": [
        ("ERR",  "ERR_P", "ERR_N", INPUT_FF),
        ("REF",  "REF_P", "REF_N", INPUT_FF),
        ("NERR", "nerr",  None,    15.0),
        ("NREF", "nref",  None,    15.0),
    ],
}


class NodeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text)
    if not match:
        raise NodeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------
def read(lines):
    """(subcircuit name, {net: total F}, {(net, net): coupling F}).

    Nets are keyed in lower case, because Magic keeps the ports' case and
    writes the other nets in lower case."""
    name = None
    totals = collections.defaultdict(float)
    pairs = collections.defaultdict(float)
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            if name is not None:
                raise NodeError("more than one subcircuit")
            name = fields[1]
            continue
        if not fields[0].upper().startswith("C") or len(fields) < 4:
            continue
        first, second = fields[1].lower(), fields[2].lower()
        farads = value(fields[3])
        totals[first] += farads
        if second != first:
            totals[second] += farads
        pairs[frozenset((first, second))] += farads
    if name is None:
        raise NodeError("no subcircuit")
    return name, dict(totals), dict(pairs)


def table(totals, pairs, nodes):
    """Rows of (label, P fF, N fF or None, twin fF, budget fF) for the nodes.
    A net that the netlist lacks is an error, never a zero."""
    rows = []
    for label, p_net, n_net, budget in nodes:
        sides = []
        for net in (p_net, n_net):
            if net is None:
                sides.append(None)
                continue
            if net.lower() not in totals:
                raise NodeError(f"net {net} of {label} is not in the netlist")
            sides.append(totals[net.lower()] * 1e15)
        twin = 0.0
        if n_net is not None:
            twin = pairs.get(frozenset((p_net.lower(), n_net.lower())), 0.0) * 1e15
        rows.append((label, sides[0], sides[1], twin, budget))
    return rows


def worst(row):
    return max(side for side in row[1:3] if side is not None)


def render(title, rows):
    lines = [title, f"  {'node':<6} {'P':>7} {'N':>7} {'twin':>7} {'budget':>7}"]
    for row in rows:
        label, p_ff, n_ff, twin, budget = row
        n_text = "-" if n_ff is None else f"{n_ff:.1f}"
        mark = "" if worst(row) <= budget else "  over"
        lines.append(f"  {label:<6} {p_ff:>7.1f} {n_text:>7} {twin:>7.1f} {budget:>7.1f}{mark}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def report(mode, path):
    name, totals, pairs = read(pathlib.Path(path).read_text().splitlines())
    if mode == "core":
        nodes = CORE_NODES
        title = f"{name}: wiring per side in fF, from {path}"
    else:
        if name not in CELL_PINS:
            raise NodeError(f"no pin list for cell {name}")
        nodes = CELL_PINS[name]
        title = f"{name} alone: in-cell wiring per side in fF, from {path}"
    rows = table(totals, pairs, nodes)
    return render(title, rows), sum(worst(row) > row[4] for row in rows)


def main(argv):
    if len(argv) < 3 or argv[1] not in ("core", "cell") or (argv[1] == "core" and len(argv) != 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    over = 0
    try:
        for path in argv[2:]:
            text, count = report(argv[1], path)
            print(text)
            over += count
    except (OSError, NodeError) as error:
        print(f"node_caps: {error}", file=sys.stderr)
        return 1
    print(f"{over} node(s) over budget")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
