"""Kit files and the lpflow cells of the first release."""

import functools
import itertools
import os
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

PREFIX = "sky130_fd_sc_hd__"

DEVICES = {
    "nfet_01v8": "n",
    "pfet_01v8": "p",
    "pfet_01v8_hvt": "p",
    "special_nfet_01v8": "n",
}

# Data and enable pins of the isolation latch, which passes D while SLEEP_B is high
LATCH_DATA, LATCH_ENABLE = "D", "SLEEP_B"

# Model sections with and without mismatch, per process corner
SECTIONS = {"tt": ("tt", "tt_mm"), "ss": ("ss", "ss_mm"), "ff": ("ff", "ff_mm"),
            "sf": ("sf", "sf_mm"), "fs": ("fs", "fs_mm")}


# The n-well sits at the supply, and its junction leakage is a large part of the total at -40 C
LEAKAGE_PIN_TYPES = ("primary_power", "backup_power", "nwell")

# Rail of every supply and well pin. Every deck wires a cell from Cell.supply_map, so a change here
# reaches the arc, capacitance, leakage and sample decks alike.
RAILS = {"VPWR": "supply", "KAPWR": "supply", "VPB": "supply", "VGND": "ground", "VNB": "ground"}

# Delay and slew tables of every timing arc
TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


class KitError(Exception):
    pass


@dataclass
class Cell:
    name: str
    function: str                 # Liberty function of the output, kit spelling
    output: str
    supply: str                   # the pin that feeds every pull-up
    latch: bool = False
    ports: list = field(default_factory=list)
    devices: int = 0              # transistors of the kit's netlist

    @property
    def full(self):
        return PREFIX + self.name

    @property
    def inputs(self):
        return [p for p in self.ports if p not in RAILS and p != self.output]

    @property
    def pg_pins(self):
        pins = {"VPWR": "primary_power", "VGND": "primary_ground", "VPB": "nwell", "VNB": "pwell"}
        if "KAPWR" in self.ports:
            pins["KAPWR"] = "backup_power"
        return pins

    def supply_map(self):
        """Rail of each supply and well pin of this cell, "supply" or "ground"."""
        return {pin: RAILS[pin] for pin in self.ports if pin in RAILS}

    @property
    def power_pins(self):
        """Pins held at the supply, whose leakage Liberty carries: the power pins and the n-well."""
        return [p for p, kind in self.pg_pins.items() if kind in LEAKAGE_PIN_TYPES]

    def evaluate(self, state):
        """Output of a combinational cell for a dict of input levels."""
        expression = self.function.replace("!", " not ").replace("&", " and ").replace("|", " or ")
        return int(bool(eval(expression, {"__builtins__": {}}, {k: bool(v) for k, v in state.items()})))

    def states(self):
        for levels in itertools.product((0, 1), repeat=len(self.inputs)):
            yield dict(zip(self.inputs, levels))

    def arcs(self):
        """Sensitised arcs: related pin, sense and the side states that let it through."""
        found = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            senses, sides = set(), []
            for levels in itertools.product((0, 1), repeat=len(others)):
                side = dict(zip(others, levels))
                low = self.evaluate({**side, pin: 0})
                high = self.evaluate({**side, pin: 1})
                if low != high:
                    senses.add("positive_unate" if high else "negative_unate")
                    sides.append(side)
            if not sides:
                continue
            sense = senses.pop() if len(senses) == 1 else "non_unate"
            found.append({"related_pin": pin, "timing_sense": sense, "sides": sides})
        return found


# First release: the specification's scope table
CELLS = {
    "lpflow_inputiso1p_1": Cell("lpflow_inputiso1p_1", "A|SLEEP", "X", "VPWR"),
    "lpflow_inputiso0n_1": Cell("lpflow_inputiso0n_1", "A&SLEEP_B", "X", "VPWR"),
    "lpflow_isobufsrc_4": Cell("lpflow_isobufsrc_4", "A&!SLEEP", "X", "VPWR"),
    "lpflow_clkbufkapwr_2": Cell("lpflow_clkbufkapwr_2", "A", "X", "KAPWR"),
    "lpflow_clkinvkapwr_8": Cell("lpflow_clkinvkapwr_8", "!A", "Y", "KAPWR"),
    "lpflow_inputisolatch_1": Cell("lpflow_inputisolatch_1", "IQ", "Q", "VPWR", latch=True),
}


@dataclass
class Kit:
    root: Path
    netlist: Path
    models: Path
    shipped: Path
    lef: Path
    layout: Path
    magicrc: Path

    def cell(self, name):
        short = name[len(PREFIX):] if name.startswith(PREFIX) else name
        if short not in CELLS:
            raise KitError(f"cell {name}: not a cell of the first release ({', '.join(sorted(CELLS))})")
        return replace(CELLS[short], ports=subckt_ports(self.netlist, PREFIX + short),
                       devices=subckt_devices(self.netlist, PREFIX + short))


def expand(path):
    path = os.path.expandvars(str(path))
    if "$" in path:
        raise KitError(f"{path}: an environment variable in this path is not set")
    return Path(path)


def open_kit(section):
    """Kit paths from the [kit] table of a configuration; every file and folder must exist."""
    root = expand(section["root"])
    paths = {}
    for key in ("netlist", "models", "shipped", "lef", "magicrc"):
        path = root / section[key]
        if not path.is_file():
            raise KitError(f"kit.{key}: file {path} does not exist")
        paths[key] = path
    paths["layout"] = root / section["layout"]
    if not paths["layout"].is_dir():
        raise KitError(f"kit.layout: folder {paths['layout']} does not exist")
    return Kit(root, **paths)


def subckt_ports(netlist, name):
    pattern = re.compile(r"^\.subckt\s+" + re.escape(name) + r"\s+(.*)$", re.IGNORECASE)
    with open(netlist) as handle:
        for line in handle:
            match = pattern.match(line.strip())
            if match:
                return match.group(1).split()
    raise KitError(f"cell {name}: no .subckt in {netlist}")


def subckt_devices(netlist, name):
    """Number of device lines in the cell's .subckt, each a transistor in the kit's plain netlists."""
    pattern = re.compile(r"^\.subckt\s+" + re.escape(name) + r"\s", re.IGNORECASE)
    count, inside = 0, False
    with open(netlist) as handle:
        for line in handle:
            stripped = line.strip()
            if not inside:
                inside = bool(pattern.match(stripped + " "))
                continue
            if stripped.lower().startswith(".ends"):
                return count
            if stripped[:1].upper() in ("X", "M"):
                count += 1
    raise KitError(f"cell {name}: no .subckt with an .ends in {netlist}")


@functools.lru_cache(maxsize=4)
def lef_text(lef):
    return Path(lef).read_text()


def area(lef, name):
    """Cell area in um2 from the kit's LEF SIZE statement."""
    text = lef_text(str(lef))
    match = re.search(r"MACRO\s+" + re.escape(name) + r"\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not match:
        raise KitError(f"cell {name}: no SIZE in {lef}")
    return round(float(match.group(1)) * float(match.group(2)), 4)
