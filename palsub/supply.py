"""Liberty data at a supply that no run simulated, from the simulated supplies around it."""

import math

import numpy as np
from scipy.interpolate import PchipInterpolator

from . import between, characterise, constraint, fit, liberty

# Normalised positions closer than this are one position of the common grid
SAME_POSITION = 1e-6

# Switching yield that the lower bound of fit.yield_bound must reach for a supply to count as functional
FUNCTIONAL_YIELD = 0.999


class SupplyError(Exception):
    pass


def neighbours(supplies, vdd, floor, reasons):
    """The simulated supplies, sorted, after refusing a supply outside them or below the functional limit.

    floor and reasons are what functional_floor returns; a refusal below the limit gives the reason of every
    simulated supply below it."""
    supplies = sorted(supplies)
    if len(supplies) < 2:
        raise SupplyError(f"{vdd:g} V: at least two simulated supplies are needed, the build has {supplies}")
    if not supplies[0] <= vdd <= supplies[-1]:
        raise SupplyError(f"{vdd:g} V lies outside the simulated range {supplies[0]:g} V to {supplies[-1]:g} V")
    if floor is None or vdd < floor:
        where = "no simulated supply" if floor is None else f"the lowest such supply is {floor:g} V"
        below = " ".join(f"At {supply:g} V {reasons[supply]}." for supply in supplies
                         if floor is None or supply < floor)
        raise SupplyError(f"{vdd:g} V lies below the lowest supply where the one-sided "
                          f"{100 * fit.YIELD_CONFIDENCE:g}% lower bound of every sampled cell's switching yield "
                          f"reaches {100 * FUNCTIONAL_YIELD:g}% ({where}). {below}")
    if any(math.isclose(vdd, supply, abs_tol=1e-9) for supply in supplies):
        raise SupplyError(f"{vdd:g} V was simulated; its own libraries stand")
    return supplies


def functional_floor(fits):
    """The functional limit from {supply: {cell: fit dict}} of every sampled cell, and why each supply that
    falls short does.

    Returns (the lowest functional supply or None, {supply: reason}). A supply is functional when the lower
    bound of the switching yield at the lattice centre of every arc, where the fit samples and the separate
    lists are counted together, reaches the functional yield, and no other point lost a sample. A missing or
    garbled count fails."""
    reasons = {}
    for supply, cells in fits.items():
        reason = short_of_limit(supply, cells)
        if reason:
            reasons[supply] = reason
    found = [supply for supply in fits if supply not in reasons]
    return (min(found) if found else None), reasons


def count_of(point, samples, switched, what):
    """A (samples, switched) count of a fit point, refused when it is missing or no count."""
    try:
        found = point[samples], point[switched]
        fit.yield_bound(*found)
    except KeyError as error:
        raise SupplyError(f"{what}: no {error.args[0]} in the fit") from None
    except ValueError as error:
        raise SupplyError(f"{what}: {samples} and {switched}, {error}") from None
    return found


def needed_samples(failures):
    """The fewest samples in which so many failures still let the lower bound reach the functional yield."""
    def reaches(samples):
        return fit.yield_bound(samples, samples - failures) >= FUNCTIONAL_YIELD

    high = failures + 1
    while not reaches(high):
        high *= 2
    low = high // 2
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if reaches(middle) else (middle, high)
    return high


def percent(bound):
    """A bound as a percentage, rounded down so that a bound short of the functional yield never reads as it."""
    return f"{math.floor(bound * 1e7) / 1e5:.5f}%"


def short_of_limit(supply, cells):
    """Why a supply falls short of the functional limit, or None when it reaches it."""
    if not cells:
        return "no cell was sampled, so no count shows its switching yield"
    centres, lost = [], []
    for cell, fitted in sorted(cells.items()):
        where = f"{supply:g} V {cell}"
        centre = fitted.get("centre")
        if not (isinstance(centre, list) and len(centre) == 2 and all(isinstance(value, int) for value in centre)):
            raise SupplyError(f"{where}: lattice centre {centre!r} is not a point")
        if not fitted.get("arcs"):
            return f"{cell} has no sampled arc, so no count shows its switching yield"
        for arc in fitted["arcs"]:
            name = f"{arc.get('related_pin')}->{arc.get('pin')}"
            at_centre = 0
            for point in arc.get("points", []):
                spot = [point.get("slew_index"), point.get("load_index")]
                what = f"{where} {name} [{spot[0]}][{spot[1]}]"
                if spot == centre:
                    at_centre += 1
                    count = count_of(point, "pooled_samples", "pooled_switched", what)
                    own = count_of(point, "samples", "switched", what)
                    if count[0] < own[0] or count[0] - count[1] < own[0] - own[1]:
                        raise SupplyError(f"{what}: pooled count {count[1]} of {count[0]} holds less than the fit "
                                          f"samples' {own[1]} of {own[0]}")
                    centres.append((fit.yield_bound(*count), f"{cell} {name} centre [{spot[0]}][{spot[1]}]", count))
                else:
                    count = count_of(point, "samples", "switched", what)
                    if count[1] < count[0]:
                        lost.append((f"{cell} {name} [{spot[0]}][{spot[1]}]", count))
            if at_centre != 1:
                raise SupplyError(f"{where} {name}: {at_centre} points at the lattice centre {centre}")

    # The least bound at a centre, and the points that lost a sample
    found = []
    bound, what, (samples, switched) = min(centres, key=lambda item: item[0])
    if bound < FUNCTIONAL_YIELD:
        failures = samples - switched
        needed = needed_samples(failures)
        found.append(f"the least lower bound is {percent(bound)} at {what}, where {switched:,} of {samples:,} "
                     f"samples of the fit and the separate lists switched, and {needed:,} samples with "
                     f"{failures if failures else 'no'} failure{'' if failures == 1 else 's'} would reach "
                     f"{100 * FUNCTIONAL_YIELD:g}%, {needed - samples:,} more")
    if lost:
        what, (samples, switched) = lost[0]
        others = f" and {len(lost) - 1} other points" if len(lost) > 1 else ""
        found.append(f"{samples - switched} of {samples} samples did not switch at {what}{others}, which already "
                     f"leaves that cell out of the yield-level libraries there")
    return ", and ".join(found) or None
def positions(index, what):
    """Position of each index value in ln(index), 0 at the first value and 1 at the last."""
    if len(index) < 2 or index[0] <= 0 or any(b <= a for a, b in zip(index, index[1:])):
        raise SupplyError(f"{what}: {index} is not an increasing positive index")
    low, high = math.log(index[0]), math.log(index[-1])
    return [(math.log(value) - low) / (high - low) for value in index]


def at_position(index, position):
    """Index value at a normalised position, geometric between the first and last value."""
    low, high = math.log(index[0]), math.log(index[-1])
    return math.exp(low + position * (high - low))


def common_positions(indices, what):
    """Union of the normalised positions of some indices, with near-equal positions merged."""
    found = []
    for position in sorted(p for index in indices for p in positions(index, what)):
        if not found or position - found[-1] > SAME_POSITION:
            found.append(position)
    return found


def monotone(supplies, values, vdd):
    """Monotone cubic through (supply, value), read at vdd; two supplies give a straight line."""
    return float(PchipInterpolator(np.asarray(supplies, dtype=float), np.asarray(values, dtype=float))(vdd))


def logarithmic(supplies, values, vdd, what):
    """exp of the monotone cubic of ln|value|, for values of one sign; values all zero stay zero."""
    values = [float(value) for value in values]
    if not all(math.isfinite(value) for value in values):
        raise SupplyError(f"{what}: {values} holds a value that is not finite")
    if all(value == 0 for value in values):
        return 0.0
    sign = 1.0 if values[0] > 0 else -1.0
    if any(value * sign <= 0 for value in values):
        raise SupplyError(f"{what}: {values} change sign or reach zero between supplies, so ln(value) has no line")
    return sign * math.exp(monotone(supplies, [math.log(sign * value) for value in values], vdd))


def index_at(indices, supplies, vdd, found_positions):
    """Index at vdd: ln(index value) at each common position, along the monotone cubic."""
    return [math.exp(monotone(supplies, [math.log(at_position(index, p)) for index in indices], vdd))
            for p in found_positions]


def table_at(grids, supplies, vdd, slew_positions, load_positions, what):
    """Table at vdd on the common positions. grids holds (slews, loads, rows) per supply; each is read
    bilinearly at the position's own index values, and ln(value) follows the monotone cubic."""
    rows = []
    for i, p in enumerate(slew_positions):
        row = []
        for j, q in enumerate(load_positions):
            values = [characterise.bilinear(slews, loads, table, at_position(slews, p), at_position(loads, q))
                      for slews, loads, table in grids]
            row.append(logarithmic(supplies, values, vdd, f"{what} [{i}][{j}]"))
        rows.append(row)
    return rows


def matching(items, key, what):
    """Items of every supply matched by key; every supply must hold the same keys."""
    keys = [sorted(key(item) for item in found) for found in items]
    if any(found != keys[0] for found in keys):
        raise SupplyError(f"{what}: the simulated supplies differ in {keys}")
    return [[next(item for item in found if key(item) == wanted) for found in items] for wanted in keys[0]]


def cell_at(datas, supplies, vdd, corner):
    """One cell's Liberty data at vdd from its data at every simulated supply, given in the order of supplies.

    The common grid is the union of the normalised positions of the two supplies around vdd, so that a
    point that refinement added to either of them stays. Delays, slews, capacitance and leakage follow
    ln(value) and the indices ln(index); setup and hold may be negative, so constraints follow the value."""
    cell = datas[0]["cell"]
    if any(data["cell"] != cell for data in datas):
        raise SupplyError(f"cell data of {[data['cell'] for data in datas]} given as one cell")
    upper = next(number for number, supply in enumerate(supplies) if supply > vdd)
    around = (datas[upper - 1], datas[upper])
    slew_positions = common_positions([data["index"]["slew"] for data in around], f"{cell} slew index")
    load_positions = common_positions([data["index"]["load"] for data in around], f"{cell} load index")
    index = {"slew": index_at([data["index"]["slew"] for data in datas], supplies, vdd, slew_positions),
             "load": index_at([data["index"]["load"] for data in datas], supplies, vdd, load_positions)}

    # Arcs
    arcs = []
    for found in matching([data["arcs"] for data in datas], lambda arc: (arc["related_pin"], arc["pin"]),
                          f"{cell} arcs"):
        what = f"{cell} {found[0]['related_pin']}->{found[0]['pin']}"
        tables = {}
        for name in found[0]["tables"]:
            grids = [(data["index"]["slew"], data["index"]["load"], arc["tables"][name])
                     for data, arc in zip(datas, found)]
            tables[name] = table_at(grids, supplies, vdd, slew_positions, load_positions, f"{what} {name}")
        arc = {key: value for key, value in found[upper].items() if key not in ("tables", "settle")}
        arc["tables"] = tables
        # The settling time sizes the window of a Monte Carlo run at vdd
        if all("settle" in entry for entry in found):
            arc["settle"] = table_at([(data["index"]["slew"], data["index"]["load"], entry["settle"])
                                      for data, entry in zip(datas, found)], supplies, vdd, slew_positions,
                                     load_positions, f"{what} settle")
        arcs.append(arc)

    # Pins
    pins = {}
    for pin, fields in datas[upper]["pins"].items():
        pins[pin] = dict(fields)
        for name in ("rise_capacitance", "fall_capacitance"):
            if name in fields:
                pins[pin][name] = logarithmic(supplies, [data["pins"][pin][name] for data in datas], vdd,
                                              f"{cell} pin {pin} {name}")
        if fields["direction"] == "output":
            # The yield-level rule of liberty.level_cell holds at vdd too
            value = logarithmic(supplies, [data["pins"][pin]["max_capacitance"] for data in datas], vdd,
                                f"{cell} pin {pin} max_capacitance")
            limit = liberty.load_limit([arc for arc in arcs if arc["pin"] == pin], index["slew"][-1], index["load"])
            if limit is None:
                raise SupplyError(f"{cell} pin {pin}: slews at {vdd:g} V pass the last slew index at every load")
            pins[pin]["max_capacitance"] = min(value, limit, index["load"][-1])

    # Leakage per state and pin
    leakage = []
    for found in matching([data["leakage"] for data in datas], lambda state: state["when"], f"{cell} leakage"):
        state = {"when": found[0]["when"], "state": found[0].get("state")}
        for field in ("current", "power"):
            state[field] = {pin: logarithmic(supplies, [entry[field][pin] for entry in found], vdd,
                                             f"{cell} leakage {state['when']} {pin} {field}")
                            for pin in found[0][field]}
        leakage.append(state)

    result = {key: value for key, value in datas[upper].items()
              if key not in ("arcs", "pins", "leakage", "index", "constraints", "settle", "pilot", "refinement",
                             "misses", "constraint_deck", "constraint_note", "constraint_left_out")}
    result.update({"corner": corner, "index": index, "arcs": arcs, "pins": pins, "leakage": leakage,
                   "misses": [], "supply_interpolation": {"supplies": list(supplies), "vdd": vdd}})

    # Constraints that lack the margin at a simulated supply lack it at vdd too
    notes = [data["constraint_note"] for data in datas if data.get("constraint_note")]
    if notes:
        result["constraint_note"] = notes[0]

    # A table left out between index points at any simulated supply is left out at vdd with its reason
    left = {}
    for data in datas:
        for entry in data.get("constraint_left_out", []):
            left.setdefault(entry["table"], entry)
    if left:
        result["constraint_left_out"] = list(left.values())

    # Constraints on the constraint index of the interpolated slews
    if datas[upper].get("constraints") is not None:
        groups = [constraint.without_tables(data["constraints"], left) for data in datas]
        result["constraints"] = constraints_at(groups, supplies, vdd, index["slew"], cell)
    return result


def constraints_at(groups, supplies, vdd, slews, cell):
    """Setup, hold and pulse width at vdd, entry by entry along the monotone cubic of the value.

    Each supply's constraint index holds the first slew, the mean and the last, so an entry sits at the
    same place of its index at every supply."""
    found = []
    index = constraint.constraint_index(slews)
    for matched in matching(groups, lambda group: group["timing_type"], f"{cell} constraints"):
        group = {key: value for key, value in matched[0].items() if not key.endswith("_constraint")}
        if any(len(entry["index_1"]) != len(index) for entry in matched):
            found.append(grown_at(matched, group, supplies, vdd, f"{cell} {group['timing_type']}"))
            continue
        group.update({key: index for key in ("index_1", "index_2") if key in matched[0]})
        for name in ("rise_constraint", "fall_constraint"):
            if name not in matched[0]:
                continue
            rows = [entry[name] for entry in matched]
            if any(value is None for table in rows for value in np.ravel(table)):
                raise SupplyError(f"{cell} {group['timing_type']} {name}: a simulated supply has no value")
            values = np.asarray(rows, dtype=float)
            shape = values.shape[1:]
            flat = values.reshape(len(matched), -1)
            out = [monotone(supplies, flat[:, k], vdd) for k in range(flat.shape[1])]
            group[name] = np.asarray(out).reshape(shape).tolist()
        found.append(group)
    return found


def grown_at(matched, group, supplies, vdd, what):
    """A pulse-width table whose index gained points at some supply, at vdd: each supply's table is read
    linearly at the common positions of every index, and the index and the value follow the monotone
    cubic there."""
    indices = [entry["index_1"] for entry in matched]
    found_positions = common_positions(indices, f"{what} index")
    values = []
    for position in found_positions:
        reads = [between.read(between.Table("min_pulse_width", "rise", index, None, entry["rise_constraint"]),
                              at_position(index, position))
                 for index, entry in zip(indices, matched)]
        values.append(monotone(supplies, reads, vdd))
    return {**group, "index_1": index_at(indices, supplies, vdd, found_positions), "rise_constraint": values}

