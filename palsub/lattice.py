"""The Monte Carlo lattice of a slew-load table, its ratio surface and the paired gate at the check points."""

import math

import numpy as np

from . import lognormal
from .characterise import bilinear

# Share of the table in ln(slew) and ln(load) of the lattice lines and the two fixed check points
LATTICE_SHARES = (0.0, 0.5, 1.0)
CHECK_SHARES = ((0.25, 0.75), (0.75, 0.25))
INTERVAL = (2.5, 97.5)
TIE = 1e-3
VERDICTS = ("pass", "undecided", "miss", "functional")


class LatticeError(ValueError):
    pass


def snap(values, share, taken=()):
    """Index position nearest in ln to the given share of the index's ln span, not one of taken.

    Points within a thousandth of the span of the nearest count as a tie, which goes to the lower
    position, so the choice never depends on the digits an index was written with."""
    if len(values) < 2 or not all(value > 0 for value in values):
        raise LatticeError(f"index {values} has fewer than two points or a point that is not positive")
    first, last = math.log(values[0]), math.log(values[-1])
    target = first + share * (last - first)
    free = [k for k in range(len(values)) if k not in taken]
    if not free:
        raise LatticeError(f"index {values} has no free point near share {share}")
    distance = {k: abs(math.log(values[k]) - target) / (last - first) for k in free}
    nearest = min(distance.values())
    return min(k for k in free if distance[k] <= nearest + TIE)


def lattice_of(index):
    """Lattice lines as index positions per axis: the first, centre and last point in ln."""
    found = {}
    for axis in ("slew", "load"):
        lines = sorted({snap(index[axis], share) for share in LATTICE_SHARES})
        if len(lines) != len(LATTICE_SHARES):
            raise LatticeError(f"{axis} index {index[axis]} is too short for a lattice of three lines")
        found[axis] = lines
    return found


def check_points(index):
    """The two fixed off-lattice points, one with slew low and load high and one the other way round."""
    lines = lattice_of(index)
    return [(snap(index["slew"], slew, lines["slew"]), snap(index["load"], load, lines["load"]))
            for slew, load in CHECK_SHARES]


def third_point(index, arc):
    """The check point at the nominal table's largest bend, as index positions.

    Per axis it is the index point nearest in ln to the geometric middle of the interval whose midpoint lay
    furthest from its bilinear estimate, in shares of the arc bound, in the first round of nominal refinement,
    and not on a lattice line. Refinement adds the middle of a missed interval to the index, so the point
    usually lies strictly inside it."""
    name = f"{arc.get('related_pin')}->{arc.get('pin')}"
    record = (arc.get("worst_midpoint") or {}).get("first")
    if not record or "table" not in record:
        raise LatticeError(f"arc {name}: the nominal data has no measured worst midpoint of the first "
                           f"refinement round, which the third check point needs. Run the nominal step again")
    lines = lattice_of(index)
    point = []
    for axis in ("slew", "load"):
        values = index[axis]
        try:
            low, high = (float(value) for value in record[axis])
        except (KeyError, TypeError, ValueError):
            raise LatticeError(f"arc {name}: worst midpoint {axis} interval {record.get(axis)!r} is not "
                               f"two numbers") from None
        ends = [any(math.isclose(end, value, rel_tol=1e-9) for value in values) for end in (low, high)]
        if not (0 < low < high and all(ends)):
            raise LatticeError(f"arc {name}: worst midpoint {axis} interval [{low}, {high}] is not an "
                               f"interval of the index {values}")
        first, last = math.log(values[0]), math.log(values[-1])
        middle = (math.log(low) + math.log(high)) / 2
        point.append(snap(values, (middle - first) / (last - first), lines[axis]))
    return tuple(point)


def arc_checks(index, arc):
    """The check points of an arc: the two fixed ones, then the third unless it is one of them."""
    fixed = check_points(index)
    third = third_point(index, arc)
    return fixed + ([third] if third not in fixed else [])


def lattice_points(lines):
    return [(i, j) for i in lines["slew"] for j in lines["load"]]


def points_of(arc):
    """Every simulated point of an arc: its lattice, then its check points."""
    return lattice_points(arc["lattice"]) + [tuple(point) for point in arc["checks"]]


def refine(lines, missed, index, checks=()):
    """Lattice lines with one more line per axis next to each missed check point, or None if none fits.

    The new line lies between the two lattice lines around the point, on the index point nearest to
    it that is neither the point nor a line already. Nor does it make any of checks a lattice point,
    because a check point on the lattice would meet its own fit and pass whatever it held."""
    found = {axis: list(values) for axis, values in lines.items()}
    guarded = {tuple(point) for point in list(missed) + list(checks)}
    added = False
    for point in sorted({tuple(point) for point in missed}):
        for number, (axis, position) in enumerate(zip(("slew", "load"), point)):
            other = found["load" if axis == "slew" else "slew"]
            below = max(p for p in found[axis] if p < position)
            above = min(p for p in found[axis] if p > position)
            logs = [math.log(value) for value in index[axis]]
            free = [k for k in range(below + 1, above) if k != position and k not in found[axis]
                    and not any(check[number] == k and check[1 - number] in other for check in guarded)]
            if free:
                found[axis].append(min(free, key=lambda k: (abs(logs[k] - logs[position]), k)))
                added = True
    return {axis: sorted(values) for axis, values in found.items()} if added else None


def surface_at(index, lines, ratios, point):
    """ln(ratio) at a grid point, bilinear in ln(slew) and ln(load) between the lattice points.

    ratios maps each lattice point to ln(value / nominal), a number or an array of bootstrap draws."""
    slews = [math.log(index["slew"][i]) for i in lines["slew"]]
    loads = [math.log(index["load"][j]) for j in lines["load"]]
    table = [[ratios[(i, j)] for j in lines["load"]] for i in lines["slew"]]
    return bilinear(slews, loads, table, math.log(index["slew"][point[0]]), math.log(index["load"][point[1]]))


def level_table(nominal_rows, index, lines, ratios):
    """A whole table at a yield level: each nominal entry times exp of the interpolated ln(ratio)."""
    return [[nominal_rows[i][j] * math.exp(surface_at(index, lines, ratios, (i, j)))
             for j in range(len(index["load"]))] for i in range(len(index["slew"]))]


def verdict(interval, bound):
    """pass when the interval lies inside the bound, miss when outside it, undecided otherwise."""
    low, high = interval
    if not (math.isfinite(low) and math.isfinite(high) and low <= high):
        raise LatticeError(f"interval {interval} is not a finite interval")
    if -bound <= low and high <= bound:
        return "pass"
    if high < -bound or low > bound:
        return "miss"
    return "undecided"


def judge(arc, nominal_arc, index, levels, limits, settings):
    """Check-point records of one arc: written entry against fitted quantile, per table, level and kind.

    arc holds "lattice", "checks", "paired" and "points", each point with "seeds" and per table one value
    per sample, paired seed lists first. The paired lists are resampled alike at every point, the centre's
    other lists on their own, and the whole written entry and fit are repeated in every draw. A record
    numbers its check point from 1 in the order of the arc's checks."""
    lines = {axis: list(values) for axis, values in arc["lattice"].items()}
    paired = list(arc["paired"])
    points = {tuple(point): data for point, data in arc["points"].items()}
    checks = [tuple(point) for point in arc["checks"]]
    on_lattice = [point for point in checks if point in lattice_points(lines)]
    if on_lattice or len(set(checks)) != len(checks):
        raise LatticeError(f"check points {checks} repeat a point or lie on the lattice {lines}")
    needed = lattice_points(lines) + checks
    absent = [point for point in needed if point not in points]
    if absent:
        raise LatticeError(f"points {absent} have no samples")

    # Paired samples: the paired lists come first at every point, equally long
    count = None
    for point in needed:
        seeds = list(points[point]["seeds"])
        if seeds[:len(paired)] != paired:
            raise LatticeError(f"point {point} has seed lists {seeds}, the paired lists are {paired}")
        size = {len(values) for values in points[point]["tables"].values()}
        if len(size) != 1 or size.pop() % len(seeds):
            raise LatticeError(f"point {point}: tables of unequal length or not a whole number of lists")
        each = len(next(iter(points[point]["tables"].values()))) // len(seeds)
        if count is None:
            count = each
        elif each != count:
            raise LatticeError(f"point {point} has {each} instances a list, other points {count}")
    paired_count = count * len(paired)

    rng = np.random.default_rng(settings["bootstrap_seed"])
    draws = settings["bootstrap_draws"]
    picks = rng.integers(0, paired_count, size=(draws, paired_count))
    others = {}
    for point in needed:
        extra = len(next(iter(points[point]["tables"].values()))) - paired_count
        if extra:
            others[point] = rng.integers(0, extra, size=(draws, extra))

    records = []
    tables = sorted(set.intersection(*(set(points[point]["tables"]) for point in needed)))
    for table in tables:
        values = {point: np.asarray(points[point]["tables"][table], dtype=float) for point in needed}
        failed = {point: int(np.sum(~np.isfinite(found))) for point, found in values.items()}
        nominal_rows = nominal_arc["tables"][table]

        # Each point's resampled lists and its quantiles are found once and shared by every check point
        resampled, estimates, estimate_draws = {}, {}, {}

        def draws_of(point):
            if point not in resampled:
                found = values[point]
                chosen = found[:paired_count][picks]
                if point in others:
                    chosen = np.concatenate([chosen, found[paired_count:][others[point]]], axis=1)
                resampled[point] = chosen
            return resampled[point]

        def estimate(point, level, kind):
            if (point, level, kind) not in estimates:
                estimates[(point, level, kind)] = float(lognormal.quantiles(values[point], level, kind)[0])
                estimate_draws[(point, level, kind)] = lognormal.quantiles(draws_of(point), level, kind)
            return estimates[(point, level, kind)], estimate_draws[(point, level, kind)]

        for number, check in enumerate(checks, 1):
            used = lattice_points(lines) + [check]
            lost = {point: failed[point] for point in used if failed[point]}
            for level in levels:
                for kind in ("upper", "early"):
                    record = {"point": list(check), "check": number, "table": table, "level": level,
                              "kind": kind, "samples": paired_count,
                              "lattice": {axis: list(v) for axis, v in lines.items()}}
                    if lost:
                        worst = max(lost, key=lambda point: (lost[point], point))
                        record.update({"verdict": "functional",
                                       "reason": f"{lost[worst]} of {len(values[worst])} samples at "
                                                 f"[{worst[0]}][{worst[1]}] did not switch within the "
                                                 f"largest window"})
                        records.append(record)
                        continue

                    # Point estimate and the paired bootstrap of the whole comparison
                    ratios, ratio_draws = {}, {}
                    for point in lattice_points(lines):
                        value, drawn = estimate(point, level, kind)
                        ratios[point] = math.log(value / nominal_rows[point[0]][point[1]])
                        ratio_draws[point] = np.log(drawn / nominal_rows[point[0]][point[1]])
                    nominal = nominal_rows[check[0]][check[1]]
                    written = nominal * math.exp(surface_at(index, lines, ratios, check))
                    fitted, fitted_draws = estimate(check, level, kind)
                    written_draws = nominal * np.exp(surface_at(index, lines, ratio_draws, check))
                    differences = written_draws / fitted_draws - 1.0
                    interval = [float(value) for value in np.percentile(differences, INTERVAL)]
                    bound = max(limits["arc_error_pct"] / 100, limits["arc_error_ps"] / 1000 / fitted)
                    record.update({"nominal": nominal, "written": written, "fitted": fitted,
                                   "difference": written / fitted - 1.0, "interval": interval, "bound": bound,
                                   "verdict": verdict(interval, bound)})
                    records.append(record)
    return records


def worst(records):
    """The record that decides an arc: the worst verdict, then the largest difference outside its bound."""
    if not records:
        raise LatticeError("no check-point record to judge")

    def rank(record):
        excess = abs(record.get("difference", math.inf)) - record.get("bound", 0.0)
        return (VERDICTS.index(record["verdict"]), excess)
    return max(records, key=rank)
