"""Header conventions and cell attributes of the kit's shipped Liberty, read once per run."""

import json
import math
import re
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from palsub.kit import PREFIX, TABLES, expand

UNITS = ("time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit", "leakage_power_unit")

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)

TEMPLATES = {"delay": "del_1_7_7", "constraint": "vio_3_3_1", "constraint_single": "constraint_3_0_1"}
DELAY_TABLES = TABLES
DRIVER_WAVEFORM = "ramp"

# Non-numeric attributes that palsub.liberty writes itself, so they are never copied from the kit
WRITTEN_ATTRIBUTES = (
    "direction", "function", "related_power_pin", "related_ground_pin", "power_down_function",
    "driver_waveform_rise", "driver_waveform_fall",
)

# Relative tolerances on numbers the kit prints with 7 to 10 digits
RAMP_TOLERANCE = 1e-5
GEOMETRIC_TOLERANCE = 1e-4

# Braces outside strings and comments
TOKENS = re.compile(r'"(?:\\.|[^"\\])*"|/\*.*?\*/|[{}]', re.S)


class ConventionsError(Exception):
    pass


def geometric_index(first, last, points):
    """Index of points values from first to last with a constant ratio between neighbours."""
    if not (first > 0 and last > first and points >= 2):
        raise ValueError(f"geometric index needs 0 < first < last and 2 or more points, "
                         f"got {first}, {last}, {points}")
    ratio = last / first
    values = [first * ratio ** (k / (points - 1)) for k in range(points)]
    values[-1] = last
    return values


def full_name(cell):
    return cell if cell.startswith(PREFIX) else PREFIX + cell


def text(value):
    """Plain string of a liberty-parser value, quoted or not."""
    return str(getattr(value, "value", value))


def numbers(value):
    """Floats of an index or values row, which liberty-parser keeps as one quoted string."""
    rows = value if isinstance(value, list) else [value]
    found = []
    for row in rows:
        found += [float(item) for item in text(row).replace("\\", " ").split(",") if item.strip()]
    return found


def closing_brace(source, opening, where):
    """Position of the brace that closes the one at opening."""
    depth = 0
    for match in TOKENS.finditer(source, opening):
        token = match.group()
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
            if depth == 0:
                return match.start()
    raise ConventionsError(f"{where}: unbalanced braces")


def header_text(source, path):
    """Library header up to the first cell, closed so that it parses on its own."""
    first = re.search(r"^\s*cell\s*\(", source, re.M)
    if first is None:
        raise ConventionsError(f"{path}: no cell group found")
    header = source[:first.start()]

    # The cut must sit directly inside the library group
    depth = 0
    for match in TOKENS.finditer(header):
        token = match.group()
        depth += 1 if token == "{" else -1 if token == "}" else 0
    if depth != 1:
        raise ConventionsError(f"{path}: header before the first cell is not inside one library group "
                               f"(brace depth {depth})")
    return header + "\n}\n"


def cell_text(source, cell, path):
    """The cell's own group, cut out of the file by brace matching."""
    match = re.search(r'^\s*cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)\s*\{', source, re.M)
    if match is None:
        raise ConventionsError(f"{path}: no cell {cell}")
    end = closing_brace(source, match.end() - 1, f"{path} cell {cell}")
    return source[match.start():end + 1]


def parse(source, path, what):
    try:
        return parse_liberty(source)
    except Exception as error:
        raise ConventionsError(f"{path}: {what} does not parse: {error}") from error


def attribute(group, name, path, where):
    values = group.get_attributes(name)
    if not values:
        raise ConventionsError(f"{path}: {where} has no attribute {name}")
    if len(values) > 1:
        raise ConventionsError(f"{path}: {where} has {len(values)} attributes {name}, expected 1")
    return values[0]


def single_group(group, kind, argument, path, where):
    found = group.get_groups(kind, argument)
    if len(found) != 1:
        raise ConventionsError(f"{path}: {where} has {len(found)} {kind} ({argument}) groups, expected 1")
    return found[0]


def template(library, name, path):
    group = single_group(library, "lu_table_template", name, path, "library")
    found = {"name": name}
    points = []
    for axis in (1, 2, 3):
        variable = group.get(f"variable_{axis}")
        if variable is None:
            break
        found[f"variable_{axis}"] = text(variable)
        points.append(len(numbers(attribute(group, f"index_{axis}", path, f"template {name}"))))
    if not points:
        raise ConventionsError(f"{path}: template {name} has no variable_1")
    found["points"] = points
    return found


def driver_waveform(library, thresholds, path):
    """Ramp times per unit of table transition, checked to be one straight ramp."""
    waveforms = [group for group in library.get_groups("normalized_driver_waveform")
                 if text(group.get("driver_waveform_name", "")) == DRIVER_WAVEFORM]
    if len(waveforms) != 1:
        raise ConventionsError(f"{path}: {len(waveforms)} normalized_driver_waveform groups named "
                               f"{DRIVER_WAVEFORM!r}, expected 1")
    group = waveforms[0]
    where = f"normalized_driver_waveform {DRIVER_WAVEFORM}"
    transitions = numbers(attribute(group, "index_1", path, where))
    voltages = numbers(attribute(group, "index_2", path, where))
    rows = [numbers(row) for row in attribute(group, "values", path, where)]
    if len(rows) != len(transitions) or any(len(row) != len(voltages) for row in rows):
        raise ConventionsError(f"{path}: {where} values do not match its index")
    if voltages[0] != 0 or voltages[-1] != 1:
        raise ConventionsError(f"{path}: {where} does not run from 0 to 1 of the supply")

    # Straight ramp: time proportional to both transition and normalised voltage
    full = sum(row[-1] / transition for transition, row in zip(transitions, rows)) / len(rows)
    for transition, row in zip(transitions, rows):
        for voltage, time in zip(voltages, row):
            if not math.isclose(time, full * voltage * transition, rel_tol=RAMP_TOLERANCE, abs_tol=1e-12):
                raise ConventionsError(f"{path}: {where} is not a straight ramp at transition "
                                       f"{transition}, voltage {voltage} (time {time})")

    # A ramp timed between the slew thresholds spans 1 / (upper - lower) of a full swing
    for edge in ("rise", "fall"):
        band = (thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]) / 100
        expected = thresholds["slew_derate_from_library"] / band
        if not math.isclose(full, expected, rel_tol=GEOMETRIC_TOLERANCE):
            raise ConventionsError(f"{path}: {where} spans {full:.6g} transitions, the {edge} slew "
                                   f"thresholds give {expected:.6g}")
    return {"name": DRIVER_WAVEFORM, "template": text(group.args[0]) if group.args else None,
            "normalized_voltage": voltages, "time_per_transition": [full * voltage for voltage in voltages]}


def check_geometric(values, path, where):
    ratio = (values[-1] / values[0]) ** (1 / (len(values) - 1))
    for k, value in enumerate(values):
        if not math.isclose(value, values[0] * ratio ** k, rel_tol=GEOMETRIC_TOLERANCE):
            raise ConventionsError(f"{path}: {where} is not geometric at point {k} ({value})")


def first_delay_table(cell_group, path, cell):
    """First cell_rise, cell_fall or transition table of the cell, in file order."""
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            for table in timing.groups:
                if table.group_name in DELAY_TABLES:
                    return table
    raise ConventionsError(f"{path}: cell {cell} has no delay table")


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def spelling(value, path, where):
    """The kit's spelling of a simple attribute value, quotes included, or None for a number."""
    if isinstance(value, (int, float, WithUnit)):
        return None
    if isinstance(value, EscapedString):
        return None if is_number(value.value) else f'"{value.value}"'
    if isinstance(value, str):
        return None if is_number(value) else value
    raise ConventionsError(f"{path}: {where} has a value {value} of type {type(value).__name__}, "
                           f"expected a string or a number")


def copied_attributes(group, path, where):
    """Simple attributes of one group whose values are not numbers and that the writer does not produce."""
    found = {}
    for item in group.attributes:
        # Complex attributes come back as lists
        if isinstance(item.value, list) or item.name in WRITTEN_ATTRIBUTES:
            continue
        value = spelling(item.value, path, f"{where} attribute {item.name}")
        if value is None:
            continue
        if item.name in found:
            raise ConventionsError(f"{path}: {where} has more than one attribute {item.name}")
        found[item.name] = value
    return found


def cell_attributes(group, path, cell):
    """Copied attributes of the cell group and of each of its pin groups."""
    pins = group.get_groups("pin")
    if not pins:
        raise ConventionsError(f"{path}: cell {cell} has no pin group")
    found = {"cell": copied_attributes(group, path, f"cell {cell}"), "pins": {}}
    for pin in pins:
        if len(pin.args) != 1:
            raise ConventionsError(f"{path}: cell {cell} has a pin group of {len(pin.args)} names, expected 1")
        name = text(pin.args[0])
        if name in found["pins"]:
            raise ConventionsError(f"{path}: cell {cell} has more than one pin group {name}")
        found["pins"][name] = copied_attributes(pin, path, f"cell {cell} pin {name}")
    return found


def read_conventions(shipped_path, cells):
    """Dict of build/conventions.json from the shipped Liberty and the cells whose index and attributes we keep."""
    path = expand(shipped_path)
    if not path.is_file():
        raise ConventionsError(f"shipped Liberty {path} does not exist")
    cells = [full_name(cell) for cell in cells]
    if not cells:
        raise ConventionsError("at least one cell is needed for the index shape")
    source = path.read_text()

    # liberty-parser takes about 7 s for the whole 13 MB file, nearly all of it in cells we
    # never read. The header and each asked cell are cut out by brace matching and parsed
    # alone, which gives the same groups in well under a second.
    library = parse(header_text(source, path), path, "header")

    # Units
    units = {name: text(attribute(library, name, path, "library")) for name in UNITS}
    load_unit = attribute(library, "capacitive_load_unit", path, "library")
    units["capacitive_load_unit"] = [float(load_unit[0]), text(load_unit[1])]

    # Thresholds and slew derate
    thresholds = {name: float(attribute(library, name, path, "library")) for name in THRESHOLDS}

    # Templates
    templates = {kind: template(library, name, path) for kind, name in TEMPLATES.items()}
    delay = templates["delay"]
    if len(delay["points"]) != 2 or delay["points"][0] != delay["points"][1]:
        raise ConventionsError(f"{path}: template {delay['name']} is not square ({delay['points']})")
    points = delay["points"][0]

    waveform = driver_waveform(library, thresholds, path)
    if waveform["template"] is not None:
        templates["driver_waveform"] = template(library, waveform["template"], path)

    # Per-cell load index and attributes, and the shared slew index
    load_index, slew_indexes, load_ratio, attributes = {}, {}, {}, {}
    for cell in cells:
        cut = parse("library (cut) {\n" + cell_text(source, cell, path) + "\n}\n", path, f"cell {cell}")
        group = single_group(cut, "cell", cell, path, "library")
        attributes[cell] = cell_attributes(group, path, cell)
        table = first_delay_table(group, path, cell)
        where = f"cell {cell} {table.group_name}"
        slews = numbers(attribute(table, "index_1", path, where))
        loads = numbers(attribute(table, "index_2", path, where))
        if len(slews) != points or len(loads) != points:
            raise ConventionsError(f"{path}: {where} index is {len(slews)} x {len(loads)}, "
                                   f"template {delay['name']} has {points} points")
        check_geometric(slews, path, f"{where} index_1")
        check_geometric(loads, path, f"{where} index_2")
        load_index[cell] = loads
        slew_indexes[cell] = slews
        load_ratio[cell] = loads[-1] / loads[0]

    slew_ratios = {cell: slews[-1] / slews[0] for cell, slews in slew_indexes.items()}
    slew_ratio = slew_ratios[cells[0]]
    if any(not math.isclose(ratio, slew_ratio, rel_tol=GEOMETRIC_TOLERANCE) for ratio in slew_ratios.values()):
        raise ConventionsError(f"{path}: the cells' slew index ratios differ: {slew_ratios}")

    return {
        "source": str(path),
        "units": units,
        "thresholds": thresholds,
        "driver_waveform": {key: waveform[key] for key in ("name", "normalized_voltage", "time_per_transition")},
        "templates": templates,
        "index_shape": {"points": points, "slew_ratio": slew_ratio, "load_ratio": load_ratio},
        "kit_load_index": load_index,
        "attributes": attributes,
    }


def write_conventions(conv, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(conv, indent=1, allow_nan=False) + "\n")
    return path
