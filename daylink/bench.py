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


def arguments(description):
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None, help="corner name, outside signoff")
    parser.add_argument("--out", default=None, help="run folder, outside signoff")
    parser.add_argument("--vin", type=float, default=0.040)
    return parser


def report(name, value, unit_format="{:.4g}"):
    print(f"{name} = {unit_format.format(value)}", flush=True)
