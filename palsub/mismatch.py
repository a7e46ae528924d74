"""Hand estimate of the mismatch spread of one delay below threshold."""

import ast
import functools
import math
import os
import re
from dataclasses import dataclass, replace
from pathlib import Path

from . import kit

SECTION = "tt_mm"

# Subthreshold slope factor n of the estimate. The kit's nfet_01v8 and pfet_01v8_hvt give n near 1.42 at
# |Vgs| = 0.3 V and 25 C.
SLOPE = 1.4

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# sw_mm_vth0_sky130_fd_pr__DEVICE, the kit's per-device Vth matching constant in V um
COEFFICIENT = r"sw_mm_vth0_sky130_fd_pr__{device}"

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.IGNORECASE)
SUFFIX = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
PAIR = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|'[^']*'|[^\s=]+)")
FUNCTIONS = {"sqrt": math.sqrt, "max": max, "min": min, "abs": abs, "exp": math.exp, "ln": math.log}
OPERATORS = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
             ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}


class MismatchError(kit.KitError):
    pass


@dataclass
class Device:
    name: str
    model: str                    # kit device name without the sky130_fd_pr__ prefix
    drain: str
    gate: str
    source: str
    w_um: float
    l_um: float
    mult: float = 1.0

    @property
    def polarity(self):
        return kit.DEVICES[self.model]


def number(text):
    """A SPICE number with its scale suffix, or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SUFFIX[suffix]


@functools.lru_cache(maxsize=256)
def logical_lines(path):
    """Statements of a SPICE file with continuation lines joined and comment lines dropped."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: cannot be read ({error})") from None
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return tuple(lines)


def section_lines(path, section):
    """Statements of one .lib section of a library file."""
    lines, inside = [], False
    for line in logical_lines(str(path)):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".lib" and len(fields) == 2:
            inside = fields[1].lower() == section.lower()
        elif keyword == ".endl":
            if inside:
                return lines
        elif inside:
            lines.append(line)
    raise MismatchError(f"{path}: no whole section {section}")


@functools.lru_cache(maxsize=8)
def chain(models, section=SECTION):
    """Files that a deck loading section of the model file reads, in the order it reads them."""
    found = []

    def follow(path, lines):
        for line in lines:
            fields = line.split()
            keyword = fields[0].lower()
            if keyword not in (".include", ".inc", ".lib") or len(fields) < 2:
                continue
            if keyword == ".lib" and len(fields) < 3:
                raise MismatchError(f"{models}: {line} in {path} names no section")
            target = Path(os.path.normpath(Path(path).parent / fields[1].strip("\"'")))
            if not target.is_file():
                raise MismatchError(f"{models}: {line} names {target}, which does not exist")
            if keyword == ".lib":
                follow(target, section_lines(target, fields[2]))
            elif target not in found:
                found.append(target)
                follow(target, logical_lines(str(target)))

    follow(models, section_lines(models, section))
    return tuple(found)


def parameters(lines, keyword):
    """name = value pairs of the statements that begin with keyword, names in lower case."""
    pairs = {}
    for line in lines:
        if line.split()[0].lower() == keyword:
            pairs.update((name.lower(), value) for name, value in PAIR.findall(line))
    return pairs


def definitions(models, pattern, section=SECTION, keyword=".param"):
    """Values of every parameter whose name matches pattern, with the file that sets it."""
    rule = re.compile(pattern + "$", re.IGNORECASE)
    found = []
    for path in chain(models, section):
        for name, value in parameters(logical_lines(str(path)), keyword).items():
            if rule.match(name):
                found.append((name, value, path))
    return found


def single(found, what, models):
    """The value that every definition found gives alike, and the first file that sets it."""
    if not found:
        raise MismatchError(f"{models}: no {what} in the files it reads")
    values = {number(value.strip("{}'")) for _, value, _ in found}
    if None in values or len(values) != 1:
        places = ", ".join(f"{name} = {value} in {path}" for name, value, path in found)
        raise MismatchError(f"{models}: {what} is not one number ({places})")
    return values.pop(), found[0][2]


def coefficient(models, device, section=SECTION):
    """Threshold-voltage matching constant of a device in V um, and the file that sets it."""
    found = definitions(models, COEFFICIENT.format(device=re.escape(device)), section)
    return single(found, f"threshold mismatch coefficient of {device}", models)


def scale(models, section=SECTION):
    """The kit's .option scale, by which the netlists' lengths are multiplied to give metres."""
    found = definitions(models, "scale", section, keyword=".option")
    found += definitions(models, "scale", section, keyword=".options")
    return single(found, ".option scale", models)[0]


def device_model(models, device, section=SECTION):
    """Parameters and the delvto expression of a device's .subckt in the model files."""
    opening = re.compile(r"^\.subckt\s+sky130_fd_pr__" + re.escape(device) + r"\s", re.IGNORECASE)
    found = []
    for path in chain(models, section):
        lines = logical_lines(str(path))
        found += [(path, lines, number) for number, line in enumerate(lines) if opening.match(line + " ")]
    if len(found) != 1:
        places = ", ".join(sorted({str(path) for path, _, _ in found})) or f"the files of section {section}"
        raise MismatchError(f"{models}: {len(found)} .subckt sky130_fd_pr__{device} in {places}, the estimate "
                            f"reads one")
    path, lines, start = found[0]
    end = next((number for number in range(start, len(lines)) if lines[number].lower().startswith(".ends")), None)
    if end is None:
        raise MismatchError(f"{path}: the .subckt of sky130_fd_pr__{device} has no .ends")
    body = lines[start:end]
    values = {**parameters(body, ".subckt"), **parameters(body, ".param")}
    instance = [line for line in body if line[:1].lower() == "m"]
    delvto = {name.lower(): value for line in instance for name, value in PAIR.findall(line)}.get("delvto")
    if delvto is None:
        raise MismatchError(f"{path}: the .subckt of sky130_fd_pr__{device} sets no delvto")
    return values, delvto, path


def evaluate(text, names, draw=0.0):
    """Value of a kit expression, names giving the value of each lower-case name and draw each AGAUSS."""
    source = text.strip().strip("{}'").lower().replace("^", "**")
    try:
        tree = ast.parse(source, mode="eval")
    except SyntaxError:
        raise MismatchError(f"expression {text} does not parse") from None

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.Name):
            return names(node.id)
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            arguments = [walk(argument) for argument in node.args]
            if node.func.id in FUNCTIONS:
                return float(FUNCTIONS[node.func.id](*arguments))
            if node.func.id == "agauss" and len(arguments) == 3:
                mean, variation, sigmas = arguments
                return mean + variation / sigmas * draw
        raise MismatchError(f"expression {text}: {ast.unparse(node)} is not a kit expression")

    return walk(tree)


def mismatch_term(models, device, w_um, l_um, mult=1.0, section=SECTION):
    """Sigma of the device's delvto and the parts it is made of, from the kit's own expression.

    The kit draws one AGAUSS per device for delvto, so the delvto at draws 0 and 1 differ by its sigma.
    Names of the corner and of process Monte Carlo do not multiply the draw and cancel in that difference,
    which is checked by evaluating with them at 0 and at 1."""
    values, delvto, path = device_model(models, device, section)
    switches = {name: number(value) for name, value in parameters(section_lines(models, section), ".param").items()}
    matching, matching_file = coefficient(models, device, section)
    coefficient_name = COEFFICIENT.format(device=device).lower()

    def value_at(draw, offset):
        def names(name):
            if name in ("w", "l", "mult"):
                return {"w": w_um, "l": l_um, "mult": mult}[name]
            if name == coefficient_name:
                return matching
            if name in values:
                return evaluate(values[name], names, draw)
            if switches.get(name) is not None:
                return switches[name]
            return offset
        return evaluate(delvto, names, draw)

    steps = [[value_at(draw, offset) for draw in (0.0, 1.0, 2.0)] for offset in (0.0, 1.0)]
    sigma = steps[0][1] - steps[0][0]
    for low, middle, high in steps:
        if not (math.isclose(middle - low, sigma, rel_tol=1e-9, abs_tol=1e-15)
                and math.isclose(high - middle, sigma, rel_tol=1e-9, abs_tol=1e-15)):
            raise MismatchError(f"{path}: the delvto of sky130_fd_pr__{device} is not one linear mismatch term")
    if sigma == 0:
        raise MismatchError(f"{models}: section {section} gives sky130_fd_pr__{device} no threshold mismatch")
    # For nfet_01v8 the kit multiplies the draw by the geometry factors of its corner shift, about 4.1 at
    # W = 0.42 um and L = 0.15 um, where the other devices add the draw outside them. We follow the kit,
    # because ngspice simulates that, and report the factor beside coefficient / sqrt(W L mult).
    area = matching / math.sqrt(w_um * l_um * mult)
    return {"coefficient": matching, "coefficient_file": str(matching_file), "model_file": str(path),
            "area_sigma": area, "kit_factor": abs(sigma) / area, "sigma_vth": abs(sigma)}


def sigma_vth(models, device, w_um, l_um, mult=1.0, section=SECTION):
    """Sigma of Vth in V of one device as the kit's statistical models draw it."""
    return mismatch_term(models, device, w_um, l_um, mult, section)["sigma_vth"]


def cell_devices(netlist, models, cell, section=SECTION):
    """Transistors of a cell's .subckt with W and L in um."""
    # The netlist writes lengths in units of the kit's .option scale (1e-6 m, in continuous/models_global.spice),
    # so w=420000u is 0.42 before scaling and 0.42 um after it
    metres = scale(models, section)
    opening = re.compile(r"^\.subckt\s+" + re.escape(kit.PREFIX + cell) + r"\s", re.IGNORECASE)
    lines = logical_lines(str(netlist))
    start = next((number for number, line in enumerate(lines) if opening.match(line + " ")), None)
    if start is None:
        raise MismatchError(f"{netlist}: no .subckt {kit.PREFIX + cell}")
    devices = []
    for line in lines[start + 1:]:
        if line.lower().startswith(".ends"):
            return devices
        fields = line.split()
        values = {name.lower(): number(value) for name, value in PAIR.findall(line)}
        if (line[:1].lower() not in ("x", "m") or len(fields) < 6
                or fields[5].removeprefix("sky130_fd_pr__") not in kit.DEVICES
                or None in values.values() or "w" not in values or "l" not in values):
            raise MismatchError(f"{netlist}: device line of {cell} not understood: {line}")
        devices.append(Device(fields[0], fields[5][len("sky130_fd_pr__"):], fields[1], fields[2], fields[3],
                              values["w"] * metres / 1e-6, values["l"] * metres / 1e-6,
                              values.get("mult", values.get("m", 1.0))))
    raise MismatchError(f"{netlist}: the .subckt {kit.PREFIX + cell} has no .ends")


def stages(devices, cell, pin, edge):
    """Devices that carry the current of each stage from the input edge of an arc to the output edge.

    A stage is the one channel path from a rail to the next node that gates a device or is the output,
    through devices that the switching node turns on and devices that the arc's side inputs hold on."""
    arc = next((arc for arc in cell.arcs() if arc["related_pin"] == pin), None)
    if arc is None or arc["timing_sense"] == "non_unate":
        raise MismatchError(f"{cell.full}: no unate arc from {pin}")
    side = arc["sides"][0]
    gates = {device.gate for device in devices}
    rising = (edge == "rise") == (arc["timing_sense"] == "positive_unate")
    node, found = pin, []
    while node != cell.output:
        if len(found) == len(devices):
            raise MismatchError(f"{cell.full}: no path of stages from {pin} to {cell.output}")
        polarity, rail = ("n", "ground") if rising else ("p", "supply")
        hold = 1 if polarity == "n" else 0
        on = [device for device in devices if device.polarity == polarity
              and (device.gate == node or side.get(device.gate) == hold)]
        rails = {port for port, kind in kit.RAILS.items() if kind == rail}
        paths = [(end, path) for end, path in channel_paths(on, rails, gates | {cell.output})
                 if any(device.gate == node for device in path)]
        if len(paths) != 1:
            raise MismatchError(f"{cell.full}: {len(paths)} channel paths switched by {node}, the estimate "
                                f"takes one")
        node, path = paths[0]
        rising = polarity == "p"
        found.append({"node": node, "edge": "rise" if rising else "fall", "devices": path})
    if rising != (edge == "rise"):
        raise MismatchError(f"{cell.full}: the stages from {pin} end on the other edge of {cell.output}")
    return found


def channel_paths(devices, rails, ends):
    """Series paths of devices from a rail to a node in ends."""
    def walk(node, path, seen):
        for device in devices:
            if device in path or node not in (device.drain, device.source):
                continue
            other = device.source if node == device.drain else device.drain
            if other in rails or other in seen:
                continue
            if other in ends:
                yield other, path + [device]
            else:
                yield from walk(other, path + [device], seen | {other})

    for rail in sorted(rails):
        yield from walk(rail, [], {rail})


def thermal_voltage(temp):
    return BOLTZMANN * (temp + ZERO_CELSIUS) / CHARGE


def hand_estimate(netlist, models, cell="lpflow_inputiso1p_1", pin="A", edge="rise", temp=25.0, slope=SLOPE,
                  shares=None, section=SECTION):
    """sigma/mean of one delay from the threshold mismatch of the devices that carry its current.

    Below threshold a device's current goes as exp(-Vth / (n kT/q)), so each device adds sigma_vth / (n kT/q)
    to sigma of ln(delay) of its stage, with sigma_vth the kit's matching coefficient over sqrt(W L mult) as
    the plan states it. Devices in series are taken as independent full terms, which overstates a stack.
    The stages add as independent terms weighted by their share of the delay, equal shares unless shares
    is given. The same figure from the sigma of the kit's own delvto expression is returned beside it."""
    if cell not in kit.CELLS:
        raise MismatchError(f"cell {cell}: not a cell of the first release")
    ports = kit.subckt_ports(netlist, kit.PREFIX + cell)
    found = stages(cell_devices(netlist, models, cell, section), replace(kit.CELLS[cell], ports=ports), pin, edge)
    shares = [1 / len(found)] * len(found) if shares is None else list(shares)
    if len(shares) != len(found) or min(shares) < 0 or not math.isclose(sum(shares), 1.0):
        raise MismatchError(f"{cell}: shares {shares} do not split the delay over {len(found)} stages")

    # Terms per device and stage
    swing = slope * thermal_voltage(temp)
    variance, kit_variance, terms = 0.0, 0.0, []
    for stage, share in zip(found, shares):
        devices = []
        for device in stage["devices"]:
            term = mismatch_term(models, device.model, device.w_um, device.l_um, device.mult, section)
            devices.append({"name": device.name, "model": device.model, "w_um": device.w_um,
                            "l_um": device.l_um, "mult": device.mult, **term,
                            "sigma_ln": term["area_sigma"] / swing, "kit_sigma_ln": term["sigma_vth"] / swing})
        stage_sigma = math.sqrt(sum(device["sigma_ln"] ** 2 for device in devices))
        kit_sigma = math.sqrt(sum(device["kit_sigma_ln"] ** 2 for device in devices))
        variance += (share * stage_sigma) ** 2
        kit_variance += (share * kit_sigma) ** 2
        terms.append({"node": stage["node"], "edge": stage["edge"], "share": share, "sigma_ln": stage_sigma,
                      "kit_sigma_ln": kit_sigma, "devices": devices})

    return {"cell": kit.PREFIX + cell, "arc": f"{pin}->{kit.CELLS[cell].output}", "table": f"cell_{edge}",
            "section": section, "temp": temp, "slope": slope, "thermal_voltage": thermal_voltage(temp),
            "stages": terms, "sigma_ln": math.sqrt(variance),
            "sigma_over_mean": math.sqrt(math.exp(variance) - 1),
            "kit_sigma_over_mean": math.sqrt(math.exp(kit_variance) - 1)}
