# =============================================================================
# daylink/spice.py    ngspice runs for design and command benches
# =============================================================================
import os
import pathlib
import re
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "daylink.limits.toml"
CELLS = ROOT / "cells"

# kit libraries, in load order
MODEL_LIBS = [
    ("cornerMOSlv.lib", "mos_{process}"),
    ("cornerMOShv.lib", "mos_{process}"),
    ("cornerRES.lib", "res_{res}"),
    ("cornerCAP.lib", "cap_{cap}"),
    ("cornerHBT.lib", "hbt_{hbt}"),
    ("cornerDIO.lib", "dio_{dio}"),
]

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]


# a figure line: name = number, or a measure with its instant
FIGURE = re.compile(r"^\s*[A-Za-z_][\w.]*\s*=\s*[-+]?[0-9.]+([eE][-+]?[0-9]+)?(\s+at=.*)?\s*$")


class SimulationError(RuntimeError):
    pass


def kit_dir():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not path.is_dir():
        raise SimulationError(f"kit models not found under {path}")
    return path


# -----------------------------------------------------------------------------
# Corners
# -----------------------------------------------------------------------------
# Design runs outside the locked table: the crossings that the locked corners
# hide, and the supply ends at typical for a trim taken at 1.20 V.
EXTRA_CORNERS = [
    {"name": "ss_1v14_105C",       "process": "ss", "vdd": 1.14, "temp": 105, "res": "wcs", "cap": "wcs"},
    {"name": "ff_1v26_m40C",       "process": "ff", "vdd": 1.26, "temp": -40, "res": "bcs", "cap": "bcs"},
    {"name": "ff_1v14_105C",       "process": "ff", "vdd": 1.14, "temp": 105, "res": "bcs", "cap": "bcs"},
    {"name": "tt_1v20_27C_rc_wcs", "process": "tt", "vdd": 1.20, "temp": 27,  "res": "wcs", "cap": "wcs"},
    {"name": "tt_1v20_27C_rc_bcs", "process": "tt", "vdd": 1.20, "temp": 27,  "res": "bcs", "cap": "bcs"},
    {"name": "tt_1v14_27C",        "process": "tt", "vdd": 1.14, "temp": 27},
    {"name": "tt_1v26_27C",        "process": "tt", "vdd": 1.26, "temp": 27},
]
EXTRA_IREF = 100e-6


def corners():
    """The locked corners, in their order."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def corner(name):
    """A locked corner, or one of the extra design-run corners."""
    table = corners()
    for entry in EXTRA_CORNERS:
        table.setdefault(entry["name"], dict(entry, params={"iref": EXTRA_IREF}))
    if name not in table:
        raise SimulationError(f"unknown corner {name!r}; known: {', '.join(table)}")
    return table[name]


def header(name, temp=None, mismatch=False):
    """Model, temperature and parameter lines for one corner."""
    entry = corner(name)
    models = kit_dir() / "models"
    keys = {
        "process": entry["process"] + ("_mismatch" if mismatch else ""),
        "res": entry.get("res", "typ"),
        "cap": entry.get("cap", "typ"),
        "hbt": entry.get("hbt", "typ"),
        "dio": "tt",
    }
    lines = [f"* corner {name}"]
    for filename, section in MODEL_LIBS:
        lines.append(f".lib {models / filename} {section.format(**keys)}")
    lines.append(f".temp {entry['temp'] if temp is None else temp}")
    lines.append(f".param vdd={entry['vdd']}")
    for key, value in entry.get("params", {}).items():
        lines.append(f".param {key}={value}")
    return "\n".join(lines) + "\n"


# the drawn core's own cells, which its extraction replaces
CORE_CELLS = {"pd_core.spice", "cml_latch.spice", "cml_xor.spice", "cml_mux.spice",
              "charge_pump.spice"}
EXTRACTED_CORE = ROOT / "build" / "extracted" / "pd_core.reduced.spice"
WIRE_ESTIMATES = re.compile(r"^\s*\.include\s+\S*core_wires\.sp\s*$", re.IGNORECASE | re.MULTILINE)


def cell_includes(extracted=False):
    paths = sorted(CELLS.glob("*.spice"))
    if extracted:
        if not EXTRACTED_CORE.is_file():
            raise SimulationError(f"no extracted core at {EXTRACTED_CORE}; run make extract")
        paths = [path for path in paths if path.name not in CORE_CELLS] + [EXTRACTED_CORE]
    return "".join(f".include {path}\n" for path in paths)


def spiceinit():
    osdi = kit_dir() / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run", timeout_s=None):
    """Write deck_text into folder and run ngspice in batch mode there.

    Returns the log text. Any ngspice error raises SimulationError.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    env = dict(os.environ, OMP_NUM_THREADS="1", ROOT=str(ROOT))
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT, env=env, timeout=timeout_s)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode}; see {log}")
    for marker in ("Error:", "error:", "doAnalyses:", "simulation(s) aborted",
                   "Timestep too small", "timestep too small"):
        if marker in text:
            raise SimulationError(f"ngspice reported '{marker.strip(':')}'; see {log}")
    return text


def design_deck(body, corner_name, temp=None, title="DAYLINK design run", extracted=False):
    """A whole deck for a design run: title, corner header, every cell, body.

    On the extracted core the schematic's wire estimates are dropped, because
    the extraction carries the drawn wiring.
    """
    if extracted:
        body = WIRE_ESTIMATES.sub("* wire estimates dropped: extracted core", body)
    return f"* {title}\n{header(corner_name, temp)}{cell_includes(extracted)}{body}\n.end\n"


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(description="Run a design deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt_1v20_27C")
    parser.add_argument("--temp", type=float)
    parser.add_argument("--out", default=None)
    parser.add_argument("--extracted", action="store_true",
                        help="simulate the drawn core's reduced extraction (make extract)")
    args = parser.parse_args(argv)
    body = pathlib.Path(args.deck).read_text()
    stem = pathlib.Path(args.deck).stem
    suffix = "" if args.temp is None else f".{args.temp:g}C"
    out = args.out or ROOT / "build" / "design" / f"{stem}.{args.corner}{suffix}"
    text = run(design_deck(body, args.corner, args.temp, extracted=args.extracted), out, stem)
    for line in text.splitlines():
        if FIGURE.match(line):
            print(line.strip())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
