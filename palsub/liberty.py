"""Liberty libraries from nominal tables and log-normal fits."""

import collections
import csv
import io
import itertools
import json
import math
import re
from pathlib import Path

from palsub import latch, lattice
from palsub.characterise import when_of
from palsub.fit import check_text
from palsub.kit import CELLS, LEAKAGE_PIN_TYPES, PREFIX, TABLES

# pg_types that can feed a cell's pull-ups, as against LEAKAGE_PIN_TYPES, which adds the n-well
SUPPLY_PIN_TYPES = ("primary_power", "backup_power")
VOLTAGE_MAP = ("VPWR", "KAPWR", "VGND", "VPB", "VNB")
GROUNDS = ("VGND", "VNB")

# pg_pin attributes as the kit writes them for the lpflow cells
PG_ATTRIBUTES = {
    "primary_power": (("related_bias_pin", "VPB"),),
    "backup_power": (),
    "primary_ground": (("related_bias_pin", "VNB"),),
    "nwell": (("physical_connection", "device_layer"),),
    "pwell": (("physical_connection", "device_layer"),),
}

# The data files are in ns, pF and nW, so the library must use the same units
DATA_UNITS = {"time_unit": "1ns", "leakage_power_unit": "1nW"}
DATA_LOAD_UNIT = (1.0, "pf")

# The plain netlists that signoff simulates give no diffusion geometry, and the models then assume a
# fixed junction saturation current, which every leakage figure carries
JUNCTION_NOTE = ("Leakage of the kit's plain netlist. It includes the device models' fixed junction current "
                 "for diffusions given no area or perimeter, see the leakage floor report.")

COVERAGE_COLUMNS = ("library", "cell", "arc", "table", "simulated", "interpolated", "simulated_entries",
                    "checked_entries")


class LibertyError(Exception):
    pass


class EmptyLibrary(LibertyError):
    """No cell of a library can be written; left_out gives each cell's reason."""

    def __init__(self, library_name, left_out):
        super().__init__(f"library {library_name}: no cell can be written ({left_out})")
        self.left_out = left_out


# Inputs

def load_json(source):
    return source if isinstance(source, dict) else json.loads(Path(source).read_text())


def load_cells(cells):
    """Cell data keyed by full cell name, from a dict, a list of dicts or paths, or a folder of JSON files."""
    if cells is None:
        return {}
    if isinstance(cells, (str, Path)):
        cells = sorted(Path(cells).glob("*.json"))
    if isinstance(cells, dict):
        cells = list(cells.values())
    found = {}
    for item in cells:
        data = load_json(item)
        found[data["cell"]] = data
    return found


def number(value):
    return f"{value:.10g}"


def string(value):
    return f'"{value}"'


def quoted(values):
    return '"' + ", ".join(number(value) for value in values) + '"'


def arc_name(arc):
    name = f"{arc['related_pin']}->{arc['pin']}"
    return f"{name} when {arc['when']}" if arc.get("when") else name


def level_entry(mapping, level, what):
    """Value of a fit mapping keyed by yield level, "3" for n = 3."""
    for key, value in mapping.items():
        if math.isclose(float(key), level):
            return value
    raise KeyError(f"{what} has no value at level {level:g}")


# Checks

def check_units(conventions):
    units = conventions["units"]
    for name, expected in DATA_UNITS.items():
        if units[name] != expected:
            raise LibertyError(f"conventions {name} is {units[name]}, the data files are in {expected}")
    load_unit = units["capacitive_load_unit"]
    if float(load_unit[0]) != DATA_LOAD_UNIT[0] or str(load_unit[1]).lower() != DATA_LOAD_UNIT[1]:
        raise LibertyError(f"conventions capacitive_load_unit is {load_unit}, the data files are in pF")


def check_index(values, points, what):
    """An index of at least the conventions' points; refinement only adds points."""
    if len(values) < points:
        raise LibertyError(f"{what} has {len(values)} points, expected at least {points}")
    if not all(math.isfinite(value) and value > 0 for value in values):
        raise LibertyError(f"{what} has a non-positive or non-finite value: {values}")
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{what} does not increase: {values}")


def check_table(rows, shape, what):
    if len(rows) != shape[0] or any(len(row) != shape[1] for row in rows):
        found = f"{len(rows)} x {sorted({len(row) for row in rows})}"
        raise LibertyError(f"{what}: table is {found}, expected {shape[0]} x {shape[1]}")
    for i, row in enumerate(rows):
        for j, value in enumerate(row):
            if value is None or not math.isfinite(value) or value <= 0:
                raise LibertyError(f"{what} [{i}][{j}]: value {value} is not positive and finite")


# A quantity with no mismatch (the n-well junctions) fits sigma_ln of zero, and its ratio then sits at 1
# within floating-point round-off
ROUND_OFF = 1e-12


def check_ordering(entry, level, what):
    """Upper quantile at least nominal and early value at most nominal, so a sign error in n cannot pass."""
    ratio = level_entry(entry["ratio"], level, what)
    if not (math.isfinite(ratio) and ratio >= 1.0 - ROUND_OFF):
        raise LibertyError(f"{what}: upper ratio {ratio} at level {level:g} is below 1")
    if "early" in entry:
        early = level_entry(entry["early"], level, what)
        nominal = entry["nominal"]
        early_ratio = early / nominal if nominal else (1.0 if early == 0 else math.inf)
        if not (math.isfinite(early_ratio) and early_ratio <= 1.0 + ROUND_OFF):
            raise LibertyError(f"{what}: early ratio {early_ratio} at level {level:g} is above 1")
        return ratio, early_ratio
    return ratio, None


def missing_parts(data):
    """Reason a cell cannot be written whole, or None."""
    short = data["cell"][len(PREFIX):]
    if short not in CELLS:
        raise LibertyError(f"cell {data['cell']}: not a cell of the first release")
    if CELLS[short].latch and not data.get("latch"):
        return "latch: the nominal data carries no latch group"
    # A latch may keep no constraint table when every one missed between its index points
    if CELLS[short].latch and data.get("constraints") is None:
        return "latch: setup, hold or pulse width is incomplete (see the nominal misses)"
    inputs = [pin for pin, fields in data["pins"].items() if fields["direction"] == "input"]
    related = {arc["related_pin"] for arc in data["arcs"]}
    absent = [pin for pin in inputs if pin not in related]
    if absent:
        return f"no arc from {', '.join(absent)} (see the nominal misses)"
    for arc in data["arcs"]:
        lacking = [table for table in TABLES if table not in arc["tables"]]
        if lacking:
            return f"arc {arc_name(arc)} lacks {', '.join(lacking)}"
    for pin in inputs:
        lacking = [name for name in ("rise_capacitance", "fall_capacitance") if name not in data["pins"][pin]]
        if lacking:
            return f"pin {pin} has no {' or '.join(lacking)} (see the nominal misses)"

    # Every leakage state of the cell, each with every power pin
    expected = leakage_states(data, inputs)
    found = collections.Counter(literals(state["when"]) for state in data["leakage"])
    if found != collections.Counter(expected):
        return f"{len(data['leakage'])} leakage states of {len(expected)}, or other states than the cell's"
    power_pins = sorted(pin for pin, kind in data["pg_pins"].items() if kind in LEAKAGE_PIN_TYPES)
    for state in data["leakage"]:
        if sorted(state["power"]) != power_pins:
            return f"leakage {state['when']} has pins {sorted(state['power'])}, expected {power_pins}"
    return None


def literals(when):
    return frozenset(when.split("&"))


def leakage_states(data, inputs):
    """Literal sets of every leakage state the cell has: each input combination, or the latch's states."""
    if data.get("latch"):
        states = [state for stored in (0, 1) for state in latch.leakage_states(stored)]
    else:
        states = [dict(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]
    return [literals(when_of(state)) for state in states]


# Yield-level scaling

def level_cell(data, fit, level, early, points):
    """Arcs and leakage of one cell at a yield level, or a reason to leave the cell out.

    Each table is its nominal table times exp of ln(quantile / nominal), interpolated between the
    lattice points of the fit. An arc whose check points do not all pass leaves the cell out."""
    cell = data["cell"]
    kind = "early" if early else "upper"
    fitted_arcs = {(arc["related_pin"], arc["pin"]): arc for arc in fit["arcs"]}
    shape = (len(data["index"]["slew"]), len(data["index"]["load"]))

    arcs = []
    for arc in data["arcs"]:
        fitted = fitted_arcs.get((arc["related_pin"], arc["pin"]))
        if fitted is None:
            return None, f"arc {arc_name(arc)} has no fit"
        lines = fitted["lattice"]
        by_point = {(point["slew_index"], point["load_index"]): point for point in fitted["points"]}
        tables = {}
        for table in TABLES:
            what = f"cell {cell} arc {arc_name(arc)} {table}"
            rows = arc["tables"][table]
            check_table(rows, shape, what)

            # Check points of this library's level and kind
            records = [record for record in fitted.get("checks", []) if record["table"] == table
                       and record["kind"] == kind and math.isclose(record["level"], level)]
            expected = sorted([point["slew_index"], point["load_index"]] for point in fitted["points"]
                              if point["role"] == "check")
            if not expected or sorted(record["point"] for record in records) != expected:
                return None, f"arc {arc_name(arc)} {table} lacks a check-point record at level {level:g}"
            failing = [record for record in records if record["verdict"] != "pass"]
            if failing:
                worst = lattice.worst(failing)
                return None, (f"arc {arc_name(arc)} {table} check point {worst['point']} {worst['verdict']}: "
                              f"{check_text(worst)}")

            # ln(ratio) at every lattice point
            ratios = {}
            for point in lattice.lattice_points(lines):
                entry = by_point.get(point, {"tables": {}})["tables"].get(table)
                where = f"{what} [{point[0]}][{point[1]}]"
                if entry is None:
                    return None, f"arc {arc_name(arc)} {table} has no fit at [{point[0]}][{point[1]}]"
                # A sample whose output never reached its rail has no value, so the fit alone would hide it
                if entry.get("functional_yield", 1.0) < 1.0:
                    return None, (f"arc {arc_name(arc)} {table} [{point[0]}][{point[1]}]: functional yield "
                                  f"{entry['functional_yield']:.4g} of {entry['samples']} measured samples")
                nominal = rows[point[0]][point[1]]
                if not math.isclose(entry["nominal"], nominal, rel_tol=1e-6):
                    raise LibertyError(f"{where}: fit nominal {entry['nominal']} differs from the nominal table "
                                       f"{nominal}")
                try:
                    ratio, early_ratio = check_ordering(entry, level, where)
                except KeyError as error:
                    return None, error.args[0]
                if early and early_ratio is None:
                    return None, f"arc {arc_name(arc)} {table} has no early value"
                ratios[point] = math.log(early_ratio if early else ratio)
            written = lattice.level_table(rows, data["index"], lines, ratios)

            # Every entry on its side of the nominal entry
            for i, row in enumerate(written):
                for j, value in enumerate(row):
                    nominal = rows[i][j]
                    if (value < nominal * (1 - ROUND_OFF)) if not early else (value > nominal * (1 + ROUND_OFF)):
                        raise LibertyError(f"{what} [{i}][{j}]: {kind} entry {value} lies on the wrong side of "
                                           f"the nominal entry {nominal} at level {level:g}")
            tables[table] = written
        arcs.append({**arc, "tables": tables})

    # Loads at which the level's own slews stay inside the slew index
    signal_pins = dict(data["pins"])
    for pin, fields in data["pins"].items():
        if fields["direction"] != "output":
            continue
        limit = load_limit([arc for arc in arcs if arc["pin"] == pin], data["index"]["slew"][-1],
                           data["index"]["load"])
        if limit is None:
            return None, f"pin {pin}: slews at level {level:g} pass the last slew index at every load"
        signal_pins[pin] = {**fields, "max_capacitance": min(fields["max_capacitance"], limit)}

    fitted_states = {state["when"]: state["pins"] for state in fit["leakage"]}
    vdd = data["corner"]["vdd"]
    leakage = []
    for state in data["leakage"]:
        pins = fitted_states.get(state["when"], {})
        power, upper, lower = {}, 0.0, 0.0
        for pin in state["power"]:
            what = f"cell {cell} leakage {state['when']} {pin}"
            entry = pins.get(pin)
            if entry is None:
                return None, f"leakage {state['when']} {pin} has no fit"
            if entry.get("functional_yield", 1.0) < 1.0:
                return None, f"leakage {state['when']} {pin}: functional yield {entry['functional_yield']:.4g}"
            try:
                upper += level_entry(entry["upper"], level, what)
                lower += level_entry(entry["early"], level, what)
                current = level_entry(entry["early" if early else "upper"], level, what)
            except KeyError as error:
                return None, error.args[0]
            power[pin] = vdd * current * 1e9

        # The ordering holds for the state's total. The n-well current of the mismatch models sits a few
        # parts in ten thousand below the nominal models with almost no spread, so a pin alone may not.
        nominal = sum(state["current"][pin] for pin in state["power"])
        what = f"cell {cell} leakage {state['when']}"
        check_ordering({"ratio": {f"{level:g}": upper / nominal if nominal else 1.0},
                        "early": {f"{level:g}": lower}, "nominal": nominal}, level, what)
        leakage.append({**state, "power": power})
    return {**data, "arcs": arcs, "leakage": leakage, "pins": signal_pins}, None


def load_limit(arcs, last_slew, loads):
    """Largest load at which no output slew of these arcs passes the last slew index, or None.

    A slew past the index would make OpenSTA extrapolate the next stage's tables. The column maxima are
    interpolated linearly, which never lies below the largest row, so the limit is safe."""
    worst = [max(arc["tables"][table][i][j] for arc in arcs for table in ("rise_transition", "fall_transition")
                 for i in range(len(arc["tables"][table])))
             for j in range(len(loads))]
    if worst[0] > last_slew:
        return None
    for j in range(len(loads) - 1):
        if worst[j + 1] > last_slew:
            share = (last_slew - worst[j]) / (worst[j + 1] - worst[j])
            return loads[j] + share * (loads[j + 1] - loads[j])
    return loads[-1]


# Liberty text

class Writer:
    def __init__(self):
        self.lines = []
        self.depth = 0

    def line(self, text):
        self.lines.append("  " * self.depth + text)

    def attribute(self, name, value):
        self.line(f"{name} : {value};")

    def text(self, name, value):
        self.attribute(name, string(value))

    def attributes(self, found):
        """Simple attributes in the kit's alphabetical order."""
        for name in sorted(found):
            self.attribute(name, found[name])

    def open(self, kind, argument=""):
        self.line(f"{kind} ({argument}) {{")
        self.depth += 1

    def close(self):
        self.depth -= 1
        self.line("}")

    def values(self, rows):
        indent = "  " * self.depth + " " * len("values (")
        self.line("values (" + (", \\\n" + indent).join(quoted(row) for row in rows) + ");")

    def table(self, kind, template, index_1, index_2, rows):
        self.open(kind, f'"{template}"')
        self.line(f"index_1 ({quoted(index_1)});")
        self.line(f"index_2 ({quoted(index_2)});")
        self.values(rows)
        self.close()


def template_name(conventions, serial, rows, columns):
    """The kit's template name pattern for a rows x columns index, del_2_7_7 for the second 7 x 7."""
    base = conventions["templates"]["delay"]["name"]
    match = re.fullmatch(r"(\w+?)_\d+_\d+_\d+", base)
    if match is None:
        raise LibertyError(f"conventions delay template {base} is not named stem_serial_rows_columns")
    return f"{match.group(1)}_{serial}_{rows}_{columns}"


def index_key(values):
    """An index as the file prints it, so that indexes printed alike share a template."""
    return tuple(float(number(value)) for value in values)


def delay_templates(conventions, slews, cells):
    """Template name per distinct slew and load index of the cells, numbered in index order."""
    points = conventions["index_shape"]["points"]
    keys = set()
    for cell, data in cells.items():
        check_index(data["index"]["load"], points, f"cell {cell} load index")
        keys.add((index_key(slews), index_key(data["index"]["load"])))
    ordered = sorted(keys, key=lambda key: (len(key[0]), len(key[1]), key))
    return {key: template_name(conventions, serial, len(key[0]), len(key[1]))
            for serial, key in enumerate(ordered, 1)}


def kit_attributes(conventions, cell, pins):
    """The attributes copied from the shipped cell, for the cell and each of its pins."""
    found = conventions.get("attributes", {}).get(cell)
    if found is None:
        raise LibertyError(f"cell {cell}: the conventions carry no attributes for it")
    absent = [pin for pin in pins if pin not in found["pins"]]
    if absent:
        raise LibertyError(f"cell {cell}: the conventions carry no attributes for pin {', '.join(absent)}")
    return found


def merged(own, copied, where):
    """The writer's attributes and those copied from the kit, which must not share a name."""
    clash = sorted(set(own) & set(copied))
    if clash:
        raise LibertyError(f"{where}: the conventions carry {', '.join(clash)}, which the writer produces")
    return {**own, **copied}


def header(out, library_name, corner, conventions, slews, templates, comment=None, constraint_templates=None):
    units = conventions["units"]
    delay = conventions["templates"]["delay"]
    waveform = conventions["driver_waveform"]
    waveform_template = conventions["templates"]["driver_waveform"]
    vdd = corner["vdd"]

    out.open("library", f'"{library_name}"')
    out.line('technology ("cmos");')
    if comment:
        out.text("comment", comment)
    out.text("delay_model", "table_lookup")

    # Units
    for name in ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit"):
        out.text(name, units[name])
    out.line(f'capacitive_load_unit ({number(units["capacitive_load_unit"][0])}, '
             f'"{units["capacitive_load_unit"][1]}");')

    # Thresholds
    for name, value in conventions["thresholds"].items():
        out.attribute(name, number(value))

    # Operating conditions
    out.attribute("nom_process", number(1.0))
    out.attribute("nom_temperature", number(corner["temp"]))
    out.attribute("nom_voltage", number(vdd))
    out.open("operating_conditions", f'"{corner["name"]}"')
    out.attribute("process", number(1.0))
    out.attribute("temperature", number(corner["temp"]))
    out.attribute("voltage", number(vdd))
    out.text("tree_type", "balanced_tree")
    out.close()
    out.text("default_operating_conditions", corner["name"])
    for name in VOLTAGE_MAP:
        out.line(f'voltage_map ("{name}", {number(0.0 if name in GROUNDS else vdd)});')

    # Templates, one per slew and load index
    for (slew_index, load_index), name in templates.items():
        out.open("lu_table_template", f'"{name}"')
        out.text("variable_1", delay["variable_1"])
        out.text("variable_2", delay["variable_2"])
        out.line(f"index_1 ({quoted(slew_index)});")
        out.line(f"index_2 ({quoted(load_index)});")
        out.close()
    for kind, index in (constraint_templates or {}).items():
        template = conventions["templates"][kind]
        out.open("lu_table_template", f'"{constraint_template_name(conventions, kind, len(index))}"')
        out.text("variable_1", template["variable_1"])
        if "variable_2" in template:
            out.text("variable_2", template["variable_2"])
        out.line(f"index_1 ({quoted(index)});")
        if "variable_2" in template:
            out.line(f"index_2 ({quoted(index)});")
        out.close()
    out.open("lu_table_template", f'"{waveform_template["name"]}"')
    out.text("variable_1", waveform_template["variable_1"])
    out.text("variable_2", waveform_template["variable_2"])
    out.line(f"index_1 ({quoted(slews)});")
    out.line(f"index_2 ({quoted(waveform['normalized_voltage'])});")
    out.close()

    # Driver waveform
    out.open("normalized_driver_waveform", f'"{waveform_template["name"]}"')
    out.text("driver_waveform_name", waveform["name"])
    out.line(f"index_1 ({quoted(slews)});")
    out.line(f"index_2 ({quoted(waveform['normalized_voltage'])});")
    out.values([[slew * time for time in waveform["time_per_transition"]] for slew in slews])
    out.close()


def cell_group(out, data, conventions, slews, templates):
    cell = data["cell"]
    loads = data["index"]["load"]
    delay = templates.get((index_key(slews), index_key(loads)))
    if delay is None:
        raise LibertyError(f"cell {cell}: no template has its slew and load index")
    pins = data["pins"]
    attributes = kit_attributes(conventions, cell, pins)
    supply = data["supply_pin"]
    grounds = [pin for pin, kind in data["pg_pins"].items() if kind == "primary_ground"]
    if len(grounds) != 1 or data["pg_pins"].get(supply) not in SUPPLY_PIN_TYPES:
        raise LibertyError(f"cell {cell}: supply pin {supply} and ground pins {grounds} do not fit its pg_pins")
    ground = grounds[0]
    power_pins = [pin for pin, kind in data["pg_pins"].items() if kind in LEAKAGE_PIN_TYPES]

    out.open("cell", f'"{cell}"')

    # Leakage per state and power pin
    out.line(f"/* {JUNCTION_NOTE} */")
    totals = []
    for state in data["leakage"]:
        total = 0.0
        for pin in power_pins:
            value = state["power"].get(pin)
            what = f"cell {cell} leakage {state['when']} {pin}"
            if value is None or not math.isfinite(value) or value < 0:
                raise LibertyError(f"{what}: power {value} nW is not finite and non-negative")
            out.open("leakage_power")
            out.text("related_pg_pin", pin)
            out.attribute("value", number(value))
            out.text("when", state["when"])
            out.close()
            total += value
        totals.append(total)

    # Cell attributes
    own = {"area": number(data["area"]),
           "driver_waveform_fall": string(conventions["driver_waveform"]["name"]),
           "driver_waveform_rise": string(conventions["driver_waveform"]["name"])}
    if totals:
        own["cell_leakage_power"] = number(sum(totals) / len(totals))
    out.attributes(merged(own, attributes["cell"], f"cell {cell}"))

    # Constraints without their margin
    if data.get("constraint_note"):
        if "*/" in data["constraint_note"]:
            raise LibertyError(f"cell {cell}: constraint note {data['constraint_note']!r} would end its comment")
        out.line(f"/* {cell} {data['constraint_note']} */")

    # Storage of a latch
    if data.get("latch"):
        storage = data["storage"]
        out.open("latch", ",".join(f'"{name}"' for name in storage["state"]))
        out.text("data_in", storage["data_in"])
        out.text("enable", storage["enable"])
        out.close()

    # Supply and well pins
    for pin in sorted(data["pg_pins"]):
        kind = data["pg_pins"][pin]
        out.open("pg_pin", f'"{pin}"')
        out.text("pg_type", kind)
        for name, value in PG_ATTRIBUTES[kind]:
            out.text(name, value)
        out.text("voltage_name", pin)
        out.close()

    # Inputs
    for pin in sorted(name for name, fields in pins.items() if fields["direction"] == "input"):
        rise, fall = pins[pin]["rise_capacitance"], pins[pin]["fall_capacitance"]
        if not all(math.isfinite(value) and value > 0 for value in (rise, fall)):
            raise LibertyError(f"cell {cell} pin {pin}: capacitance {rise}, {fall} is not positive and finite")
        own = {"capacitance": number((rise + fall) / 2), "direction": string("input"),
               "fall_capacitance": number(fall), "max_transition": number(slews[-1]),
               "related_ground_pin": string(ground), "related_power_pin": string(supply),
               "rise_capacitance": number(rise)}
        out.open("pin", f'"{pin}"')
        out.attributes(merged(own, attributes["pins"][pin], f"cell {cell} pin {pin}"))
        for group in data.get("constraints") or []:
            if group["pin"] == pin:
                constraint_group(out, conventions, group, f"cell {cell} pin {pin}")
        out.close()

    # Outputs and their arcs
    for pin in sorted(name for name, fields in pins.items() if fields["direction"] == "output"):
        own = {"direction": string("output"), "function": string(pins[pin]["function"]),
               "max_capacitance": number(pins[pin]["max_capacitance"]), "max_transition": number(slews[-1]),
               "power_down_function": string(f"(!{supply}+{ground})"), "related_ground_pin": string(ground),
               "related_power_pin": string(supply)}
        out.open("pin", f'"{pin}"')
        out.attributes(merged(own, attributes["pins"][pin], f"cell {cell} pin {pin}"))
        for arc in data["arcs"]:
            if arc["pin"] != pin:
                continue
            out.open("timing")
            for table in TABLES:
                rows = arc["tables"][table]
                check_table(rows, (len(slews), len(loads)), f"cell {cell} arc {arc_name(arc)} {table}")
                out.table(table, delay, slews, loads, rows)
            out.text("related_pin", arc["related_pin"])
            out.text("timing_sense", arc["timing_sense"])
            out.text("timing_type", arc["timing_type"])
            if arc.get("when"):
                out.text("when", arc["when"])
            out.close()
        out.close()
    out.close()


def constraint_template_name(conventions, kind, size):
    """The shipped constraint template's name for an index of this size, because the shipped names give
    the table's shape, as vio_3_3_1 does for 3 x 3."""
    name = conventions["templates"][kind]["name"]
    prefix, *shape = name.rsplit("_", 3)
    if len(shape) != 3 or not all(field.isdigit() for field in shape):
        raise LibertyError(f"constraint template {name} does not end in its shape")
    return f"{prefix}_{size}_{size if kind == 'constraint' else shape[1]}_{shape[2]}"


def constraint_group(out, conventions, group, what):
    """One setup, hold or pulse-width timing group; constraints may be negative, never missing."""
    kind = "constraint_single" if group["timing_type"] == "min_pulse_width" else "constraint"
    template = constraint_template_name(conventions, kind, len(group["index_1"]))
    out.open("timing")
    out.text("related_pin", group["related_pin"])
    if group.get("related_output_pin"):
        out.text("related_output_pin", group["related_output_pin"])
    out.text("timing_type", group["timing_type"])
    for edge in ("rise", "fall"):
        rows = group.get(f"{edge}_constraint")
        if rows is None:
            continue
        rows = rows if kind == "constraint" else [rows]
        if any(value is None or not math.isfinite(value) for row in rows for value in row):
            raise LibertyError(f"{what} {group['timing_type']} {edge}_constraint: {rows} holds a missing value")
        out.open(f"{edge}_constraint", f'"{template}"')
        out.line(f"index_1 ({quoted(group['index_1'])});")
        if kind == "constraint":
            out.line(f"index_2 ({quoted(group['index_2'])});")
        out.values(rows)
        out.close()
    out.close()


def constraint_index_of(cells):
    """The constraint index of the written latches, which every latch of a corner shares, by template kind."""
    found = {}
    for data in cells.values():
        for group in data.get("constraints") or []:
            kind = "constraint_single" if group["timing_type"] == "min_pulse_width" else "constraint"
            index = [float(number(value)) for value in group["index_1"]]
            if found.setdefault(kind, index) != index:
                raise LibertyError(f"cell {data['cell']}: constraint index {index} differs from {found[kind]}")
    return found


def corner_slews(cells, corner, points):
    """The slew index shared by every cell of the corner."""
    slews = None
    for data in cells.values():
        if data["corner"]["name"] != corner["name"]:
            raise LibertyError(f"cell {data['cell']} is from corner {data['corner']['name']}, "
                               f"not {corner['name']}")
        check_index(data["index"]["slew"], points, f"cell {data['cell']} slew index")
        if slews is None:
            slews = data["index"]["slew"]
        elif any(not math.isclose(a, b, rel_tol=1e-9) for a, b in zip(slews, data["index"]["slew"])):
            raise LibertyError(f"cell {data['cell']} slew index differs from the other cells of {corner['name']}")
    return slews


def write_library(path, library_name, corner, cells_nominal, cells_fit=None, level=None, early=False,
                  conventions="build/conventions.json", comment=None):
    """Write one Liberty file; return its written and left-out cells and its coverage rows."""
    path = Path(path)
    if path.stem != library_name:
        raise LibertyError(f"library name {library_name} must equal the file stem of {path}")
    if level is not None and cells_fit is None:
        raise LibertyError(f"library {library_name}: level {level:g} needs the fits")
    if early and level is None:
        raise LibertyError(f"library {library_name}: an early library needs a level")
    conventions = load_json(conventions)
    check_units(conventions)
    points = conventions["index_shape"]["points"]
    nominal = load_cells(cells_nominal)
    fits = load_cells(cells_fit)

    # Cells that can be written whole
    written, left_out = {}, {}
    for cell, data in sorted(nominal.items()):
        reason = missing_parts(data)
        if reason is None and level is not None:
            if cell not in fits:
                reason = f"no fit at {corner['name']}"
            else:
                data, reason = level_cell(data, fits[cell], level, early, points)
        if reason is None:
            written[cell] = data
        else:
            left_out[cell] = reason
    if not written:
        raise EmptyLibrary(library_name, left_out)

    # Header index: the corner's slews and one template per slew and load index
    slews = corner_slews(written, corner, points)
    templates = delay_templates(conventions, slews, written)

    out = Writer()
    header(out, library_name, corner, conventions, slews, templates, comment, constraint_index_of(written))
    for data in written.values():
        cell_group(out, data, conventions, slews, templates)
    out.close()
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(out.lines) + "\n")

    return {"library": library_name, "path": str(path), "written": sorted(written), "left_out": left_out,
            "coverage": coverage_rows(library_name, written, fits if level is not None else None, level)}


# Coverage

def coverage_rows(library_name, cells_nominal, cells_fit=None, level=None):
    """Simulated and interpolated entries per cell, arc and table of one library, with their positions.

    Every entry of a nominal table is simulated. A yield-level entry is simulated only on the lattice of
    its arc and interpolated elsewhere, and its check points are interpolated entries that were judged."""
    fits = load_cells(cells_fit)
    rows = []
    for cell, data in sorted(load_cells(cells_nominal).items()):
        shape = (len(data["index"]["slew"]), len(data["index"]["load"]))
        entries = [(i, j) for i in range(shape[0]) for j in range(shape[1])]
        fitted = {} if level is None else {arc["related_pin"]: arc for arc in fits[cell]["arcs"]}
        for arc in data["arcs"]:
            simulated, checked = entries, []
            if level is not None:
                simulated = lattice.lattice_points(fitted[arc["related_pin"]]["lattice"])
                checked = [(point["slew_index"], point["load_index"])
                           for point in fitted[arc["related_pin"]]["points"] if point["role"] == "check"]
            for table in TABLES:
                rows.append({"library": library_name, "cell": cell, "arc": arc_name(arc), "table": table,
                             "simulated": len(simulated), "interpolated": len(entries) - len(simulated),
                             "simulated_entries": positions(simulated), "checked_entries": positions(checked)})
    return rows


def positions(points):
    return " ".join(f"[{i}][{j}]" for i, j in sorted(points))


def coverage_text(rows):
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=COVERAGE_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    return buffer.getvalue()


# The written yield-level entries read back at the check points

def gate_written(path, cells_fit, level, early):
    """Check records of every written cell whose entry in the file differs from the judged one or did not pass.

    The gate judges what a timing tool reads, so the file is parsed again and each check point's entry is
    taken from it. Returns a list of failures, empty when every written entry passed."""
    from liberty.parser import parse_liberty

    kind = "early" if early else "upper"
    fits = load_cells(cells_fit)
    library = parse_liberty(Path(path).read_text())
    failures = []
    cells = library.get_groups("cell")
    if not cells:
        failures.append(f"{path}: no cell group")
    for group in cells:
        cell = str(group.args[0]).strip('"')
        if cell not in fits:
            failures.append(f"{cell}: no fit")
            continue
        timings = {}
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                timings[(str(timing["related_pin"]).strip('"'), str(pin.args[0]).strip('"'))] = timing
        for arc in fits[cell]["arcs"]:
            timing = timings.get((arc["related_pin"], arc["pin"]))
            if timing is None:
                failures.append(f"{cell} {arc['related_pin']}->{arc['pin']}: no timing group")
                continue
            records = [record for record in arc["checks"] if record["kind"] == kind
                       and math.isclose(record["level"], level)]
            if not records:
                failures.append(f"{cell} {arc['related_pin']}->{arc['pin']}: no check-point record")
            for record in records:
                what = f"{cell} {arc['related_pin']}->{arc['pin']} {record['table']} {record['point']}"
                table = timing.get_group(record["table"])
                if table is None:
                    failures.append(f"{what}: no table")
                    continue
                i, j = record["point"]
                value = table.get_array("values")[i][j]
                if record["verdict"] != "pass":
                    failures.append(f"{what}: written although its check point is {record['verdict']}")
                elif not math.isclose(value, record["written"], rel_tol=1e-6):
                    failures.append(f"{what}: the file holds {value}, the judged entry is {record['written']}")
    return failures
