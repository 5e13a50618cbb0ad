# =============================================================================
# reduce.py    Extracted core reduced for simulation
# =============================================================================
"""Reduces an extracted netlist for simulation: fingers merged, tiny capacitors dropped.

Magic extracts every finger of a multi-finger transistor, and every unit of
the pump's array, as a device of its own, which made the extracted core
about eight times slower to simulate than the schematic. Fingers that share
drain, gate, source, bulk, model and length are one device with w, as, ad, ps
and pd summed and ng counted, as the schematic writes them. Dummies, whose
four terminals are one net, are dropped.

Capacitors under 0.1 fF are dropped too. They are half of the extracted
capacitors but hold about 1 % of the capacitance, and without them a pd_null
run took 2.8 s of CPU instead of 7.6 s with its VC current 0.03 % of REF
apart. Resistors and every other line pass unchanged.

Usage: python3 layout/reduce.py EXTRACTED.spice REDUCED.spice
"""
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")
SMALLEST_CAP_F = 0.1e-15


class MergeError(Exception):
    pass


def value(text):
    """A SPICE number with an optional scale suffix, in base units."""
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line):
    """(name, drain, gate, source, bulk, model, params) of a MOS line, or None."""
    fields = line.split()
    if len(fields) < 6 or fields[5] not in MOS_MODELS:
        return None
    params = {}
    for field in fields[6:]:
        key, sep, text = field.partition("=")
        if not sep:
            raise MergeError(f"parameter without a value in: {line.strip()}")
        params[key] = text
    for key in ("w", "l"):
        if key not in params:
            raise MergeError(f"MOS without {key} in: {line.strip()}")
    return fields[0], fields[1], fields[2], fields[3], fields[4], fields[5], params


def small_cap(line):
    """True for a two-terminal capacitor line below SMALLEST_CAP_F."""
    fields = line.split()
    if not line.startswith("C") or len(fields) != 4:
        return False
    return value(fields[3]) < SMALLEST_CAP_F


def merge(lines):
    """The netlist lines with parallel fingers merged and tiny capacitors
    dropped; returns (lines, fingers, devices)."""
    groups = {}
    order = []
    out = []
    fingers = 0
    for line in lines:
        if small_cap(line):
            continue
        mos = parse_mos(line)
        if mos is None:
            out.append(line)
            continue
        name, drain, gate, source, bulk, model, params = mos
        fingers += 1
        if drain == gate == source == bulk:
            continue
        key = (model, frozenset((drain, source)), gate, bulk, params["l"])
        if key not in groups:
            groups[key] = {"nodes": (drain, gate, source, bulk), "name": name,
                           "count": 0, "sums": dict.fromkeys(SUMMED, 0.0),
                           "rest": {k: v for k, v in params.items() if k not in SUMMED}}
            order.append(key)
            out.append(key)
        group = groups[key]
        swapped = drain != group["nodes"][0]
        group["count"] += 1
        for field in SUMMED:
            source_field = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(field, field) \
                if swapped else field
            if source_field in params:
                group["sums"][field] += value(params[source_field])
    merged = []
    for item in out:
        if isinstance(item, tuple):
            group = groups[item]
            drain, gate, source, bulk = group["nodes"]
            sums = group["sums"]
            fields = [group["name"], drain, gate, source, bulk, item[0],
                      f"w={sums['w'] * 1e6:.6g}u", f"l={group['rest']['l']}",
                      f"ng={group['count']}",
                      f"ad={sums['ad'] * 1e12:.6g}p", f"as={sums['as'] * 1e12:.6g}p",
                      f"pd={sums['pd'] * 1e6:.6g}u", f"ps={sums['ps'] * 1e6:.6g}u"]
            fields += [f"{k}={v}" for k, v in group["rest"].items() if k not in ("l", "ng")]
            merged.append(" ".join(fields) + "\n")
        else:
            merged.append(item)
    return merged, fingers, len(order)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        if not any(line.startswith(".subckt") for line in lines):
            raise MergeError(f"{argv[1]} holds no subcircuit")
        merged, fingers, devices = merge(lines)
    except (OSError, MergeError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write("* generated by layout/reduce.py from " + argv[1] + "\n")
        handle.writelines(merged)
    print(f"{argv[2]}: {fingers} fingers into {devices} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
