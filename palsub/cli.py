"""palsub: one subcommand per step, each reading what the step before wrote in build/."""

import argparse
import json
import sys
import time
from pathlib import Path

from . import (bench, between, characterise, checks, config, constraint, conventions, fit, junction, kit, liberty,
               montecarlo, provenance, spice, supply, threshold)

STEPS = ("thresholds", "conventions", "nominal", "junction", "montecarlo", "fit", "checks", "liberty")


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: missing; run the step that writes it first")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON, {error}") from None


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=1, allow_nan=False) + "\n")


def corners_of(setup, build):
    """Characterisation corners from the supply points of the thresholds step."""
    points = read_json(build / "thresholds.json")["supplies"]
    found = []
    for point in points:
        nominal, mismatch = kit.SECTIONS[point["process"]]
        models, netlist = str(setup["kit"].models), str(setup["kit"].netlist)
        found.append((characterise.Corner(point["corner"], point["process"], point["temp"], point["vdd"],
                                          models, netlist, nominal),
                      characterise.Corner(point["corner"], point["process"], point["temp"], point["vdd"],
                                          models, netlist, mismatch)))
    return found


def write_misses(build, step, lines):
    """Misses of a step, printed and kept in build/reports/misses-STEP.txt."""
    path = build / "reports" / f"misses-{step}.txt"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(line + "\n" for line in lines))
    for line in lines:
        print(f"miss: {line}")


def step_thresholds(setup, build, workers):
    pairs = sorted({(c["process"], c["temp"]) for c in setup["corners"]})
    table, misses = threshold.measure(str(setup["kit"].models), pairs, build / "runs", workers)
    if misses:
        threshold.write(build / "thresholds.json", table, [], misses)
        raise spice.SpiceError(f"threshold misses: {misses}")
    points = threshold.supplies(table, setup["corners"])
    unseen = threshold.supplies(table, setup["unseen"])
    threshold.write(build / "thresholds.json", table, points, misses, unseen)
    for key, entry in table.items():
        print(f"thresholds {key}: " + ", ".join(f"{d} {v:.4f} V" for d, v in entry["devices"].items())
              + f"; V_T,ref {entry['vt_ref']} V")
    print("supplies: " + ", ".join(point["corner"] for point in points))
    if unseen:
        print("supplies by interpolation: " + ", ".join(point["corner"] for point in unseen))


def step_conventions(setup, build, workers):
    # Every cell of the first release, because all of them set the slew index
    found = conventions.read_conventions(str(setup["kit"].shipped), [kit.PREFIX + name for name in kit.CELLS])
    conventions.write_conventions(found, build / "conventions.json")


def step_nominal(setup, build, workers):
    found = read_json(build / "conventions.json")
    corners = [nominal for nominal, _ in corners_of(setup, build)]
    index_cells = [setup["kit"].cell(name) for name in kit.CELLS]
    grid = setup["grid"]
    results = characterise.characterise(setup["cells"], corners, found, setup["limits"], build / "runs", workers,
                                        grid["window_doublings"], lambda name: kit.area(setup["kit"].lef, name),
                                        index_cells, grid["deck_instances"], grid["deck_memory_mb"],
                                        grid["deck_slews"])
    lines = []
    for (corner, cell), data in results.items():
        write_json(build / "nominal" / corner / f"{cell}.json", data)
        lines += [f"{corner} {miss['what']}: {miss['reason']}" for miss in data["misses"]]
    write_misses(build, "nominal", lines)


def step_junction(setup, build, workers):
    corners = [nominal for nominal, _ in corners_of(setup, build)]
    netlists, plans = {}, []
    for corner in corners:
        for cell, data in characterised(setup, build, corner.name).values():
            if cell.name not in netlists:
                netlists[cell.name] = junction.extract(cell, setup["kit"], build / "junction" / cell.name)
            plans.append((corner, cell, data, junction.jobs(cell, corner, netlists[cell.name])))
    results = spice.run_all([job for *_, jobs in plans for job in jobs], build / "runs", workers)

    compared, lines, start = {}, [], 0
    for corner, cell, data, jobs in plans:
        found = results[start:start + len(jobs)]
        start += len(jobs)
        for result in found:
            if result.errors:
                raise spice.SpiceError(f"{result.name}: {result.errors[:2]} in {result.folder}")
        states, misses = junction.read(cell, corner, found)
        lines += [f"{corner.name} {miss['what']} with junction geometry: {miss['reason']}" for miss in misses]
        compared[(corner.name, cell.full)] = junction.compare(data, states, cell)
    write_misses(build, "junction", lines)
    junction.write(build, compared, provenance.text(build))


def taken(setup, cell, corner, libraries):
    """Whether some of the named libraries of a corner may take a cell, as far as the configuration says."""
    entry = setup["leave_out"].get((cell.name, corner))
    return entry is None or any(library not in entry["libraries"] for library in libraries)


def sampled_at(setup, cell, corner):
    """Whether a cell has its Monte Carlo run at a corner. The configuration may leave it unsampled there, or
    leave it out of every yield-level library, where its run would be spent for nothing."""
    return (cell.name, corner) not in setup["unsampled"] and taken(setup, cell, corner, libraries_of(setup)[1:])


def margined_at(setup, cell, corner):
    """Whether a latch has its functional-yield margins at a corner, which every library that takes it needs."""
    return (cell.name, corner) not in setup["unsampled"] and taken(setup, cell, corner, libraries_of(setup))


def characterised(setup, build, corner, sampled=False):
    """Cells whose nominal step produced tables at a corner; the others were left out with their misses.

    With sampled, only the cells that have their Monte Carlo run there."""
    found = {}
    for cell in setup["cells"]:
        if sampled and not sampled_at(setup, cell, corner):
            continue
        data = read_json(build / "nominal" / corner / f"{cell.full}.json")
        if "index" in data:
            found[cell.full] = (cell, data)
    return found


def step_montecarlo(setup, build, workers):
    found = read_json(build / "conventions.json")
    settings = setup["montecarlo"]
    items = [(cell, corner, data) for _, corner in corners_of(setup, build)
             for cell, data in characterised(setup, build, corner.name, sampled=True).values()]
    side = montecarlo.Side(latch_margins(setup, build, found))
    merged = montecarlo.run_cells(items, settings, setup["levels"], setup["limits"], found, build / "runs", workers,
                                  separate_seeds(setup, build), side)
    for (corner, cell), samples in merged.items():
        path = build / "samples" / corner / f"{cell}.npz"
        path.parent.mkdir(parents=True, exist_ok=True)
        fit.save_samples(path, samples)
        write_json(path.with_suffix(".json"), {"pilot_sigma_ln": samples["pilot_sigma_ln"],
                                               "windows_ns": samples["windows_ns"],
                                               "rounds": samples["rounds"], "reasons": samples["reasons"]})
        for line in samples["rounds"]:
            print(f"{corner} {cell} {line}")
    write_misses(build, "montecarlo", write_margins(setup, build, side.done))


def separate_seeds(setup, build):
    """Per corner the seeds of its separate lists, the first of the quantile seeds that its list count takes.

    The supply points of the thresholds step follow the configuration's corners in order."""
    checks, instances = setup["checks"], setup["montecarlo"]["instances"]
    each = checks["list_samples"] // instances
    points = read_json(build / "thresholds.json")["supplies"]
    if len(points) != len(setup["corners"]):
        raise ValueError(f"{build / 'thresholds.json'}: {len(points)} supply points for {len(setup['corners'])} "
                         "corners of the configuration")
    seeds = checks["quantile_seeds"]
    return {point["corner"]: seeds[:each * corner["lists"]] if "lists" in corner else list(seeds)
            for corner, point in zip(setup["corners"], points)}


def latch_margins(setup, build, conventions_found):
    """The margin steps of every latch with whole constraint tables, by (corner, cell), to share the pool
    of the Monte Carlo rounds."""
    steps = {}
    for _, corner in corners_of(setup, build):
        for cell, data in characterised(setup, build, corner.name).values():
            if not cell.latch or not data.get("constraints") or not margined_at(setup, cell, corner.name):
                continue
            deck = data["constraint_deck"]
            steps[(corner.name, cell.full)] = constraint.margin_steps(
                cell, corner, data["index"]["slew"], deck["load"], deck["window_ns"] * 1e-9, data["constraints"],
                conventions_found, setup["margin"], constraint.centre_tags(data["constraints"]))
    return steps


def step_margins(setup, build, workers):
    """The latch margins alone, in pools of their own, for a run that needs no Monte Carlo lattice."""
    side = montecarlo.Side(latch_margins(setup, build, read_json(build / "conventions.json")))
    if not side.steps:
        raise ValueError(f"configuration {setup['name']}: no latch has constraint tables to take a margin at any "
                         "corner of its nominal step")
    side.finish(build / "runs", workers)
    write_misses(build, "margins", write_margins(setup, build, side.done))


def write_margins(setup, build, done):
    """The margins of every latch and their report; returns the miss lines."""
    lines, found = [], {}
    for (corner, cell), (records, misses) in sorted(done.items()):
        write_json(build / "samples" / corner / f"{cell}.margins.json",
                   {"records": records, "misses": misses, "settings": setup["margin"]})
        lines += [f"{corner} {cell} margin {text}" for text in misses]
        found[(corner, cell)] = records
    if found:
        (build / "reports").mkdir(parents=True, exist_ok=True)
        (build / "reports" / "latch-margins.md").write_text(constraint.margins_text(found, provenance.text(build)))
    return lines


def step_fit(setup, build, workers):
    lines, checks, fits = [], [], []
    for _, corner in corners_of(setup, build):
        for cell, _ in characterised(setup, build, corner.name, sampled=True).values():
            fitted = fit.fit_cell(build / "samples" / corner.name / f"{cell.full}.npz",
                                  build / "nominal" / corner.name / f"{cell.full}.json", setup["levels"],
                                  setup["limits"], setup["montecarlo"])
            fit.write_fit(fitted, build)
            fits.append(fitted)
            lines += [f"{corner.name} {cell.full} {miss['what']}: {miss['value']}, {miss['reason']}"
                      for miss in fitted["misses"]]
            checks += [{"corner": corner.name, "cell": cell.full, "arc": f"{arc['related_pin']}->{arc['pin']}",
                        **record} for arc in fitted["arcs"] for record in arc["checks"]]
    write_misses(build, "fit", lines)
    (build / "reports" / "check-points.csv").write_text(fit.checks_text(checks))
    (build / "reports" / "points.csv").write_text(fit.points_text(fits))


def step_checks(setup, build, workers):
    """The seed and quantile checks per corner, per arc and per class, and the verdict on each yield-level
    library, which the liberty step follows."""
    level = setup["levels"][0]
    found, lines, report = {}, [], []
    for _, corner in corners_of(setup, build):
        cells = {cell.full: (fit.load_samples(build / "samples" / corner.name / f"{cell.full}.npz"),
                             read_json(build / "fit" / corner.name / f"{cell.full}.json"))
                 for cell, _ in characterised(setup, build, corner.name, sampled=True).values()}
        if not cells:
            continue
        result = checks.corner_checks(cells, level, setup["checks"])
        found[corner.name] = result
        lines += checks.open_items(corner.name, result)
        report.append(checks.corner_text(corner.name, result, level))
    write_json(build / "checks" / "checks.json", found)
    (build / "reports" / "checks.md").write_text(checks.report_text(report, provenance.text(build)))
    (build / "reports" / "checks-open.txt").write_text("".join(line + "\n" for line in lines))
    for corner, result in found.items():
        for library, verdict in sorted(result["libraries"].items()):
            left = ", ".join(cell.removeprefix("sky130_fd_sc_hd__") for cell in verdict["left_out"]) or "no cell"
            state = "written" if verdict["written"] else f"not written, {verdict['reason']}"
            print(f"{corner} {library}: {left} left out by its arcs, {state}")
    for line in lines:
        print(line)


def checked_cells(setup, build, corner, library):
    """Cells that the statistical checks leave out of a yield-level library of the corner with their
    reasons, and the reason the whole library is not written or None. A corner with sampled cells and no
    checks cannot write its yield-level libraries."""
    if library == "nominal" or not characterised(setup, build, corner, sampled=True):
        return {}, None
    path = build / "checks" / "checks.json"
    found = read_json(path)
    if corner not in found:
        raise ValueError(f"{path}: no statistical checks of {corner}, which has sampled cells")
    return checks.library_reasons(found[corner], library)


def with_margin(build, corner, name, data):
    """A latch's nominal data with its constraints shifted by the margin, or the reason it has none.

    Every written constraint carries the margin, and a margin whose written value failed a sample of the
    separate seed list is no margin."""
    path = build / "samples" / corner / f"{name}.margins.json"
    if not path.is_file():
        return None, "latch: no functional-yield margin of its constraints"
    records = read_json(path)["records"]
    tags = constraint.centre_tags(data["constraints"])
    lacking = [tag for tag in tags if "check_yield" not in records.get(tag, {})]
    if lacking:
        return None, f"latch: no margin or no separate-list check of {', '.join(lacking)}"
    failing = [f"{tag} {records[tag]['check_yield']:.3f} of {records[tag]['check_samples']}"
               for tag in tags if records[tag]["check_yield"] < 1.0]
    if failing:
        return None, f"latch: the written margin fails samples of the separate seed list ({', '.join(failing)})"
    return {**data, "constraints": constraint.shifted(data["constraints"], records)}, None


def library_cells(setup, build, corner, library="nominal"):
    """Nominal data of the cells that one library of the corner may hold, the latch with its margin, and the
    reason of every cell that it may not. library is the level part of the library name.

    A latch that the configuration leaves unsampled at the corner has no margin, so the nominal library
    takes its constraints at their nominal boundaries and says so in a comment."""
    nominal, without = {}, {}
    missed, unwritten = checked_cells(setup, build, corner, library)
    for name, (cell, data) in characterised(setup, build, corner).items():
        entry = setup["leave_out"].get((cell.name, corner))
        if entry and library in entry["libraries"]:
            without[name] = f"left out by the configuration: {entry['reason']}"
            continue
        unsampled = setup["unsampled"].get((cell.name, corner))
        if unsampled and library != "nominal":
            without[name] = f"not sampled at {corner} by the configuration: {unsampled}"
            continue
        if name in missed:
            without[name] = missed[name]
            continue
        if unwritten:
            without[name] = f"the library is not written, because {unwritten}"
            continue
        if cell.latch and data.get("constraints"):
            if unsampled:
                data = {**data, "constraint_note": f"{NOMINAL_CONSTRAINTS}, because the configuration leaves it "
                                                   f"unsampled at {corner}: {unsampled}"}
            else:
                data, reason = with_margin(build, corner, name, data)
                if reason:
                    without[name] = reason
                    continue
        nominal[name] = data
    return nominal, without


# What the liberty step says of a latch whose constraints carry no margin
NOMINAL_CONSTRAINTS = "written with nominal constraints and no functional-yield margin"


def variants_of(setup):
    """(level, early) of every library of a corner, the nominal first."""
    return [(None, False)] + [(n, early) for n in setup["levels"] for early in (False, True)]


def library_of(level, early):
    """The level part of a library's name."""
    return "nominal" if level is None else config.level_name(level, early)


def libraries_of(setup):
    return [library_of(level, early) for level, early in variants_of(setup)]


def noted(stem, cells):
    """Report lines of the written cells whose constraints carry no margin, and of each constraint table
    left out between index points, each of which needs a pending row."""
    lines = []
    for name, data in sorted(cells.items()):
        if data.get("constraint_note"):
            lines.append(f"{stem}: {name} {data['constraint_note']}")
        lines += [f"{stem}: {name}/{entry['table'].replace(' ', '/')} left out, {entry['reason']}"
                  for entry in data.get("constraint_left_out", [])]
    return lines


def interpolated(setup, build, point, comment):
    """Libraries at a supply that no deck simulated, from every simulated supply of its process and
    temperature. Returns the stems written and the left-out lines; a supply outside the simulated range or
    below the functional floor, or neighbour data that cannot be read, raises."""
    vdd = point["vdd"]
    family = sorted((corner for corner, _ in corners_of(setup, build)
                     if (corner.process, corner.temp) == (point["process"], point["temp"])), key=lambda c: c.vdd)
    supplies = [corner.vdd for corner in family]

    # Functional limit from the fits of every supply
    fits_of = {}
    for corner in family:
        fits_of[corner.name] = {name: read_json(build / "fit" / corner.name / f"{name}.json")
                                for name in characterised(setup, build, corner.name, sampled=True)}
    supply.neighbours(supplies, vdd, *supply.functional_floor({corner.vdd: fits_of[corner.name] for corner in family}))

    name = threshold.corner_name(point["process"], point["temp"], vdd)
    corner = {"name": name, "process": point["process"], "temp": point["temp"], "vdd": vdd}
    found = {(item.name, library): library_cells(setup, build, item.name, library)
             for item in family for library in libraries_of(setup)}
    names = sorted({cell for nominal, without in found.values() for cell in list(nominal) + list(without)})
    conventions_found = read_json(build / "conventions.json")
    points = conventions_found["index_shape"]["points"]
    comment = f"{comment}; interpolated to {vdd:g} V from {', '.join(item.name for item in family)}"
    stems, left = [], []
    for level, early in variants_of(setup):
        library = library_of(level, early)
        stem = f"palsub_lpflow__{name}__{library}"
        cells, without = {}, {}
        for cell in names:
            datas = []
            for item in family:
                nominal, reasons = found[(item.name, library)]
                if cell not in nominal:
                    without[cell] = f"at {item.name}: {reasons.get(cell, 'no nominal tables')}"
                    break
                data = nominal[cell]
                if level is not None:
                    fitted = fits_of[item.name].get(cell)
                    if fitted is None:
                        without[cell] = f"at {item.name}: no fit"
                        break
                    data, reason = liberty.level_cell(data, fitted, level, early, points)
                    if reason:
                        without[cell] = f"at {item.name}: {reason}"
                        break
                datas.append(data)
            else:
                try:
                    cells[cell] = supply.cell_at(datas, supplies, vdd, corner)
                except supply.SupplyError as error:
                    raise supply.SupplyError(f"{stem}: {error}") from None
        left += [f"{stem}: {'not written, ' if not cells else ''}{cell} left out, {reason}"
                 for cell, reason in without.items()]
        left += noted(stem, cells)
        if cells:
            liberty.write_library(build / "lib" / name / f"{stem}.lib", stem, corner, cells, None, None, False,
                                  build / "conventions.json", comment)
            stems.append(stem)
    return stems, left


def supply_libraries(setup, build, vdd, process=None, temp=None):
    """palsub liberty --vdd: the libraries at one unseen supply, and their left-out cells in
    build/reports/left_out_CORNER.txt. Returns the lines to print."""
    families = sorted({(corner.process, corner.temp) for corner, _ in corners_of(setup, build)
                       if (process is None or corner.process == process) and (temp is None or corner.temp == temp)})
    if len(families) != 1:
        raise supply.SupplyError(f"{vdd:g} V: the build has supplies of {families or 'no'} process and temperature "
                                 f"of that choice; name one with --process and --temp")
    point = {"process": families[0][0], "temp": families[0][1], "vdd": vdd}
    stems, left = interpolated(setup, build, point, provenance.text(build))
    name = threshold.corner_name(point["process"], point["temp"], vdd)
    report = build / "reports" / f"left_out_{name}.txt"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text("".join(line + "\n" for line in left))
    return "".join(f"written {build / 'lib' / name / stem}.lib\n" for stem in stems) + \
        "".join(line + "\n" for line in left)


def step_liberty(setup, build, workers):
    comment = provenance.text(build)
    coverage, left, written, failures = [], [], [], []
    for corner, _ in corners_of(setup, build):
        fits = {name: read_json(build / "fit" / corner.name / f"{name}.json")
                for name, (cell, _) in characterised(setup, build, corner.name, sampled=True).items()}
        for level, early in variants_of(setup):
            library = library_of(level, early)
            nominal, without = library_cells(setup, build, corner.name, library)
            stem = f"palsub_lpflow__{corner.name}__{library}"
            path = build / "lib" / corner.name / f"{stem}.lib"
            # A library of which no cell can be written is left out with its cells' reasons, and the others go on
            try:
                done = liberty.write_library(path, stem, corner.describe(), nominal,
                                             fits if level is not None else None, level, early,
                                             build / "conventions.json", comment)
            except liberty.EmptyLibrary as error:
                left += [f"{stem}: not written, {cell} left out, {reason}"
                         for cell, reason in {**error.left_out, **without}.items()]
                continue
            written.append(stem)
            coverage += done["coverage"]
            left += [f"{stem}: {cell} left out, {reason}" for cell, reason in {**done["left_out"], **without}.items()]
            left += noted(stem, {name: nominal[name] for name in done["written"]})
            # Accuracy gate on what was written: every check point of a written yield-level cell passes
            if level is not None:
                failures += [f"{stem}: {text}" for text in liberty.gate_written(path, fits, level, early)]
    # Supplies that no deck simulated
    for point in read_json(build / "thresholds.json").get("unseen", []):
        stems, lines = interpolated(setup, build, point, comment)
        written += stems
        left += lines
    report = build / "reports" / "coverage.csv"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(liberty.coverage_text(coverage))
    (build / "reports" / "left_out.txt").write_text("".join(line + "\n" for line in left))
    for line in left:
        print(line)
    if failures:
        raise liberty.LibertyError("written entries miss the check-point gate: " + "; ".join(failures[:4]))
    if not written:
        raise liberty.LibertyError("no library can be written, see build/reports/left_out.txt")


def between_gate(setup, build, workers):
    """Every constraint table of every written nominal library against direct runs at the geometric middle
    of each index interval, with the report. Returns the lines of the points that did not pass."""
    conventions_found = read_json(build / "conventions.json")
    cells = {cell.full: cell for cell in setup["cells"]}
    simulated = {corner.name: corner for corner, _ in corners_of(setup, build)}
    paths = sorted((build / "lib").glob("*/palsub_lpflow__*__nominal.lib"))
    if not paths:
        raise between.BetweenError(f"{build / 'lib'}: no nominal library of configuration {setup['name']}")
    plans = []
    for path in paths:
        found = between.tables_of_library(path)
        # A supply written by interpolation has no deck window of its own, so its tables cannot be judged yet
        corner = simulated.get(path.parent.name)
        if found and corner is None:
            raise between.BetweenError(f"{path}: {path.parent.name} is no simulated supply of the build, so its "
                                       "constraint tables have no deck window to be judged with")
        for name, tables in found.items():
            if name not in cells:
                raise between.BetweenError(f"{path}: cell {name} is not in configuration {setup['name']}")
            deck = read_json(build / "nominal" / corner.name / f"{name}.json")["constraint_deck"]
            planned_points, searches = between.points(tables, between.geometric_middles)
            planned = between.jobs(cells[name], corner, searches, deck["window_ns"] * 1e-9, deck["load"],
                                   conventions_found, "between")
            plans.append((path.stem, name, planned_points, planned))
    results = spice.run_all([job for *_, planned in plans for job, _ in planned], build / "runs", workers)
    rows, failures, start = [], [], 0
    for stem, name, planned_points, planned in plans:
        found = between.boundaries(results[start:start + len(planned)], planned)
        start += len(planned)
        records = between.judge(planned_points, found, setup["limits"])
        rows += [(stem, name, record) for record in records]
        failures += [f"{stem} {name} {between.describe(record)}" for record in between.missing(records)]
    report = build / "reports" / "constraint-between.md"
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(between.report_text(rows, provenance.text(build)))
    print(f"{len(rows)} points of constraint tables judged, {len(failures)} did not pass ({report})")
    return failures


def bench_montecarlo(setup, build, workers, revision):
    """The benchmark at the lowest supply of the build, on the cell with the most arcs there."""
    conventions_found = read_json(build / "conventions.json")
    _, corner = min(corners_of(setup, build), key=lambda pair: pair[1].vdd)
    found = characterised(setup, build, corner.name, sampled=True)
    if not found:
        raise bench.BenchError(f"no cell has nominal tables at {corner.name}")
    cell, nominal = max(found.values(), key=lambda pair: (len(pair[1]["arcs"]), pair[0].devices, pair[0].name))
    spread = build / "samples" / corner.name / f"{cell.full}.json"
    sigma_ln = read_json(spread)["pilot_sigma_ln"] if spread.is_file() else None
    result = bench.montecarlo_bench(cell, corner, nominal, setup["montecarlo"]["instances"], conventions_found,
                                    build / "runs", workers, sigma_ln)
    text = bench.montecarlo_text(result, f"configuration {setup['name']} at revision {revision}")
    bench.write(build, "montecarlo", result, text)
    print(text, end="")


def bench_nominal(setup, build, workers, revision):
    """The benchmark at the lowest supply of the build, on the first arc of the cell with the most transistors."""
    conventions_found = read_json(build / "conventions.json")
    corner, _ = min(corners_of(setup, build), key=lambda pair: pair[0].vdd)
    found = characterised(setup, build, corner.name)
    if not found:
        raise bench.BenchError(f"no cell has nominal tables at {corner.name}")
    cell, nominal = max(found.values(), key=lambda pair: (pair[0].devices, pair[0].name))
    window = nominal["pilot"]["window_ns"] * 1e-9
    unit = characterise.units_of(cell, corner, nominal["index"]["slew"], nominal["index"]["load"], window, "bench")[0]
    result = bench.nominal_bench(unit, conventions_found, build / "runs", workers, setup["grid"]["deck_instances"],
                                 setup["grid"]["deck_slews"])
    text = bench.nominal_text(result, f"configuration {setup['name']} at revision {revision}")
    bench.write(build, "nominal", result, text)
    print(text, end="")


BENCHES = {"montecarlo": bench_montecarlo, "nominal": bench_nominal}


FUNCTIONS = {"thresholds": step_thresholds, "conventions": step_conventions, "nominal": step_nominal,
             "junction": step_junction, "montecarlo": step_montecarlo, "fit": step_fit, "checks": step_checks,
             "liberty": step_liberty, "margins": step_margins}


def main(argv=None):
    # --build may stand before or after the subcommand
    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--build", default=argparse.SUPPRESS, help="output folder (default build)")
    parser = argparse.ArgumentParser(prog="palsub", description="near- and subthreshold lpflow characterisation")
    parser.add_argument("--build", default="build", help="output folder (default build)")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("run",) + STEPS:
        command = commands.add_parser(name, parents=[common],
                                      help="every step in order" if name == "run" else f"the {name} step")
        command.add_argument("config")
        command.add_argument("--workers", type=int,
                             help="parallel ngspice runs (default one per usable core, at most the configuration's)")
        if name == "liberty":
            command.add_argument("--vdd", type=float, help="write only the libraries at this supply, which no run "
                                 "simulated, by interpolation between the simulated supplies")
            command.add_argument("--process", help="process of the simulated supplies, where several have the range")
            command.add_argument("--temp", type=float, help="temperature of the simulated supplies, likewise")
    command = commands.add_parser("margins", parents=[common],
                                  help="the latch margins alone, after the nominal step, as the montecarlo step runs them")
    command.add_argument("config")
    command.add_argument("--workers", type=int,
                         help="parallel ngspice runs (default one per usable core, at most the configuration's)")
    command = commands.add_parser("between", parents=[common],
                                  help="the written constraint tables against direct runs between their index points")
    command.add_argument("config")
    command.add_argument("--workers", type=int,
                         help="parallel ngspice runs (default one per usable core, at most the configuration's)")
    command = commands.add_parser("bench", parents=[common], help="a benchmark of the deck layout on a built configuration")
    command.add_argument("kind", choices=sorted(BENCHES))
    command.add_argument("config")
    command.add_argument("--workers", type=int,
                         help="parallel ngspice runs (default one per usable core, at most the configuration's)")
    arguments = parser.parse_args(argv)

    try:
        setup = config.load(arguments.config)
    except (config.ConfigError, kit.KitError) as error:
        print(f"palsub: {error}", file=sys.stderr)
        return 2
    build = Path(arguments.build)
    workers = arguments.workers or setup["workers"]
    setup["workers"] = workers
    steps = STEPS if arguments.command == "run" else (arguments.command,)
    # A whole run starts a new record, so that no step of an earlier run is named in it. The code of this
    # process was loaded at its start, so every step it runs is of the revision found then.
    if arguments.command == "run":
        (build / provenance.FILE).unlink(missing_ok=True)
    try:
        revision = provenance.revision()
    except provenance.ProvenanceError as error:
        print(f"palsub: {error}", file=sys.stderr)
        return 1
    if getattr(arguments, "vdd", None) is not None:
        try:
            print(supply_libraries(setup, build, arguments.vdd, arguments.process, arguments.temp), end="")
        except (supply.SupplyError, FileNotFoundError, liberty.LibertyError, ValueError) as error:
            print(f"palsub: liberty --vdd {arguments.vdd:g} failed: {error}", file=sys.stderr)
            return 1
        return 0
    if arguments.command == "between":
        try:
            failures = between_gate(setup, build, workers)
        except (spice.SpiceError, FileNotFoundError, between.BetweenError, ValueError, KeyError) as error:
            print(f"palsub: between failed: {error}", file=sys.stderr)
            return 1
        for line in failures:
            print(f"miss: {line}", file=sys.stderr)
        return 1 if failures else 0
    if arguments.command == "bench":
        try:
            BENCHES[arguments.kind](setup, build, workers, revision)
        except (spice.SpiceError, FileNotFoundError, bench.BenchError, ValueError) as error:
            print(f"palsub: bench {arguments.kind} failed: {error}", file=sys.stderr)
            return 1
        return 0
    timing = {}
    for step in steps:
        start = time.time()
        print(f"palsub: {step}", flush=True)
        try:
            provenance.record(build, setup, step, revision)
            FUNCTIONS[step](setup, build, workers)
        except (spice.SpiceError, FileNotFoundError, liberty.LibertyError, conventions.ConventionsError,
                kit.KitError, junction.JunctionError, provenance.ProvenanceError, ValueError,
                NotImplementedError, supply.SupplyError) as error:
            print(f"palsub: {step} failed: {error}", file=sys.stderr)
            return 1
        timing[step] = round(time.time() - start, 1)
        print(f"palsub: {step} took {timing[step]} s", flush=True)
    previous = build / "reports" / "step_seconds.json"
    recorded = json.loads(previous.read_text()) if previous.is_file() else {}
    write_json(previous, {**recorded, **timing})
    return 0


if __name__ == "__main__":
    sys.exit(main())
