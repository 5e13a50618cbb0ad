# =============================================================================
# daylink/bench.py    run context for command benches
# =============================================================================
import argparse
import os
import pathlib

from daylink import spice

ROOT = spice.ROOT
TOP = ROOT / "cells" / "daylink.spice"
COIL = ROOT / "benches" / "coil.spice"

LO_HZ = 3.285e9
LO_PERIOD = 1.0 / LO_HZ
TARGET_HZ = 3.285e9


class BenchError(RuntimeError):
    pass


class Context:
    """Corner, models and cells of one command-bench sample.

    Under signoff the header, netlist and run folder come from the SIGNOFF_*
    variables. Outside it (design runs) the corner is named and the header is
    made from the locked corner table.
    """

    def __init__(self, corner=None, folder=None, vin=None):
        self.signoff = "SIGNOFF_HEADER" in os.environ
        if self.signoff:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.header_text = pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.netlist_text = f".include {os.environ['SIGNOFF_NETLIST']}\n.include {TOP}\n"
            self.folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            self.iref = float(os.environ["SIGNOFF_IREF"])
            self.process = os.environ["SIGNOFF_PROCESS"]
            self.seed = os.environ.get("SIGNOFF_SEED", "")
            self.vin = float(os.environ["SIGNOFF_VIN"]) if "SIGNOFF_VIN" in os.environ else vin
        else:
            self.corner = corner or "tt_1v20_27C"
            entry = spice.corner(self.corner)
            self.header_text = spice.header(self.corner)
            self.netlist_text = spice.cell_includes()
            self.folder = pathlib.Path(folder or ROOT / "build" / "bench" / self.corner)
            self.vdd = float(entry["vdd"])
            self.temp = float(entry["temp"])
            self.iref = float(entry["params"]["iref"])
            self.process = entry["process"]
            self.seed = ""
            self.vin = vin
        self.folder.mkdir(parents=True, exist_ok=True)

    def deck(self, body, temp=None, title="DAYLINK bench"):
        lines = [f"* {title}", self.header_text.rstrip()]
        if temp is not None:
            lines.append(f".temp {temp:g}")
        lines += [self.netlist_text.rstrip(), f".include {COIL}", body.rstrip(), ".end", ""]
        return "\n".join(lines)

    def run(self, name, body, temp=None):
        folder = self.folder / name
        try:
            return spice.run(self.deck(body, temp, title=name), folder, name), folder
        except spice.SimulationError as error:
            raise BenchError(str(error)) from error


TANK_SEED_V = 0.25
SOURCE_CM_V = 0.6


def code_sources(name, code, width):
    """Static CMOS levels on pins name0 .. name(width-1)."""
    return "\n".join(f"V{name}{bit:<6d} {name}{bit} 0 dc {'{vdd}' if (code >> bit) & 1 else '0'}"
                     for bit in range(width))


def pwl(points):
    """PWL pairs of (time in s, value) as source text."""
    return " ".join(f"{time:.6e} {value:.6g}" for time, value in points)


def macro(coarse_code, trim_code):
    """Supply, reference, codes, the outside coil and the macro with its loads.

    With trim_code None the TRIM pins are left to the caller's sources.
    """
    trims = "" if trim_code is None else code_sources("trim", trim_code, 3)
    return f"""
Vdd       vdd 0 dc {{vdd}}
Iref      vdd iref dc {{iref}}
{code_sources("coarse", coarse_code, 4)}
{trims}
Xcoil     lc_p lc_n vdd coil
Xdut      vdd 0 in_p in_n out_p out_n lc_p lc_n iref coarse3 coarse2 coarse1 coarse0
+         trim2 trim1 trim0 test vtune lo_sel tclk_p tclk_n daylink
Cout_p    out_p 0 100f
Cout_n    out_n 0 100f
"""


def tank_seed(extra=""):
    """Initial tank imbalance, because a symmetric tank never starts in simulation."""
    return f".ic v(lc_p)={{vdd+{TANK_SEED_V}}} v(lc_n)={{vdd-{TANK_SEED_V}}}{extra}\n"


def transient(stop_s, saves, data_file, max_step_s=2e-12):
    """Transient run that writes the saved vectors as plain columns."""
    names = " ".join(saves)
    return f""".option method=gear reltol=1e-4
.control
save {names}
tran 1p {stop_s * 1e9:.4f}n 0 {max_step_s * 1e12:g}p
set wr_singlescale
set wr_vecnames
wrdata {data_file} {names}
.endc
"""


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None, help="corner name, outside signoff")
    parser.add_argument("--out", default=None, help="run folder, outside signoff")
    parser.add_argument("--vin", type=float, default=0.040)
    return parser


def report(name, value, unit_format="{:.4g}"):
    print(f"{name} = {unit_format.format(value)}", flush=True)
