"""The held-out Monte Carlo command: its ratio and intervals, the gate, the written entries and the seeds."""

import copy
import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

import heldout
from palsub import montecarlo
from palsub.conventions import read_conventions
from palsub.kit import TABLES
from palsub.liberty import load_cells, write_library

CASES = Path(__file__).parent / "cases"
LIBERTY = CASES / "liberty"
SHIPPED = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v28.lib"
CORNER = {"name": "tt_025C_0v60", "process": "tt", "temp": 25.0, "vdd": 0.6}
INPUTISO = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
CLKBUF = "sky130_fd_sc_hd__lpflow_clkbufkapwr_2"
ARC = ("A", "X")
# Between the lattice lines of the case fits in both axes, so the entry is interpolated
POINT = (5, 1)
LIMITS = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
LEVEL = 3.0


# Synthetic samples and the hand calculation

def lognormal_samples(count, median, sigma_ln):
    """Values at the normal quantiles of count equal shares, in a fixed shuffled order."""
    z = norm.ppf((np.arange(1, count + 1) - 0.5) / count)
    return np.random.default_rng(3).permutation(median * np.exp(sigma_ln * z))


def by_hand(values, n, sign):
    """Equation 1 and the level-n value, and the delta-method standard error of its ln.

    sign is +1 for the upper quantile and -1 for the early value. The error comes from the influence of
    each sample on the mean and variance, which a bootstrap of many draws reproduces."""
    mean, variance = values.mean(), values.var(ddof=1)
    spread = 1 + variance / mean**2
    sigma_ln = math.sqrt(math.log(spread))
    value = math.exp(math.log(mean) - math.log(spread) / 2 + sign * n * sigma_ln)
    factor = sign * n / (2 * sigma_ln) - 0.5
    by_mean = 1 / mean + factor * (-2 * variance / mean**3) / spread
    by_variance = factor / mean**2 / spread
    influence = by_mean * (values - mean) + by_variance * ((values - mean) ** 2 - variance)
    return value, math.sqrt(np.sum(influence**2)) / values.size


@pytest.mark.parametrize("kind, sign", [("upper", 1), ("early", -1)])
def test_ratio_and_intervals_by_hand(kind, sign):
    values = lognormal_samples(400, 50.0, 0.1)
    own, error = by_hand(values, LEVEL, sign)
    written = {table: 1.02 * own for table in TABLES}
    picks = heldout.bootstrap_picks(values.size, 4000, heldout.BOOTSTRAP_SEED)
    rows = heldout.judge({table: values for table in TABLES}, written, LEVEL, kind, LIMITS, picks)
    assert [row["table"] for row in rows] == list(TABLES)
    for row in rows:
        assert row["fitted"] == pytest.approx(own, rel=1e-9)
        assert row["ratio"] == pytest.approx(1.02, rel=1e-9)

        # Each interval is near ln(1.02) plus or minus z times the hand error, in ln units
        for share, z in (("90", 1.645), ("95", 1.960)):
            low, high = np.log(row["intervals"][share])
            assert (high - low) / 2 == pytest.approx(z * error, rel=0.1), share
            assert (high + low) / 2 == pytest.approx(math.log(1.02), abs=0.3 * error), share
        assert row["intervals"]["95"][0] < row["intervals"]["90"][0] < row["intervals"]["90"][1] \
            < row["intervals"]["95"][1]


def test_upper_and_early_differ():
    # The upper value over the early one is sigma_g to the power 2n, so a swap cannot pass as a small change
    values = lognormal_samples(400, 50.0, 0.1)
    upper, _ = by_hand(values, LEVEL, 1)
    early, _ = by_hand(values, LEVEL, -1)
    picks = heldout.bootstrap_picks(values.size, 200, 1)
    samples = {table: values for table in TABLES}
    ours = {kind: heldout.judge(samples, dict.fromkeys(TABLES, upper), LEVEL, kind, LIMITS, picks)[0]
            for kind in ("upper", "early")}
    assert ours["upper"]["ratio"] == pytest.approx(1.0, rel=1e-9)
    assert ours["early"]["ratio"] == pytest.approx(upper / early, rel=1e-9)
    assert ours["early"]["ratio"] > 1.7


def test_resample_shared_by_tables():
    # Every table takes the same resample, so two equal tables give equal intervals
    values = lognormal_samples(100, 10.0, 0.3)
    picks = heldout.bootstrap_picks(values.size, 500, 5)
    assert picks.shape == (500, 100) and picks.min() >= 0 and picks.max() < 100
    rows = heldout.judge({table: values for table in TABLES}, dict.fromkeys(TABLES, 20.0), LEVEL, "upper", LIMITS,
                         picks)
    assert all(row["intervals"] == rows[0]["intervals"] for row in rows)
    again = heldout.bootstrap_picks(values.size, 500, 5)
    assert np.array_equal(picks, again)


# The gate

@pytest.mark.parametrize("interval, verdict", [
    ((1.0, 1.0499), "pass"), ((1.0, 1.0501), "undecided"), ((1.0501, 1.2), "miss"),
    ((0.9501, 1.0), "pass"), ((0.9499, 1.0), "undecided"), ((0.8, 0.9499), "miss"),
    ((0.9499, 1.0501), "undecided")])
def test_gate_by_percentage(interval, verdict):
    found, bound = heldout.gate(interval, 100.0, LIMITS)
    assert (found, bound) == (verdict, 0.05)


@pytest.mark.parametrize("interval, verdict", [
    ((1.0, 1.0999), "pass"), ((1.0, 1.1001), "undecided"), ((1.1001, 1.2), "miss"),
    ((0.9001, 1.0), "pass"), ((0.8999, 1.0), "undecided"), ((0.8, 0.8999), "miss")])
def test_gate_by_picoseconds(interval, verdict):
    # 2 ps over a fitted 0.02 ns is 10%, above the 5%
    found, bound = heldout.gate(interval, 0.02, LIMITS)
    assert found == verdict
    assert bound == pytest.approx(0.1)


@pytest.mark.parametrize("factor, verdict", [(1.0499, "pass"), (1.0501, "miss"), (0.9501, "pass"),
                                             (0.9499, "miss")])
def test_gate_of_judged_rows(factor, verdict):
    # Equal samples give an interval of one point, so the written entry alone decides
    values = np.full(50, 80.0)
    picks = heldout.bootstrap_picks(values.size, 100, 2)
    for kind in ("upper", "early"):
        rows = heldout.judge({table: values for table in TABLES}, dict.fromkeys(TABLES, 80.0 * factor), LEVEL,
                             kind, LIMITS, picks)
        assert {row["verdict"] for row in rows} == {verdict}
        assert rows[0]["intervals"]["95"] == pytest.approx([factor, factor])


def test_gate_refuses_a_broken_interval():
    with pytest.raises(ValueError):
        heldout.gate((1.02, float("nan")), 100.0, LIMITS)


# Samples beyond the written entries

def test_beyond():
    values = [5.0, 1.0, 4.0, 2.0, 3.0]
    assert heldout.beyond(values, 3.5, "upper") == 2
    assert heldout.beyond(values, 2.5, "early") == 2
    # An equal sample is not beyond, and the sides differ
    assert heldout.beyond(values, 3.0, "upper") == 2
    assert heldout.beyond(values, 3.0, "early") == 2
    assert heldout.beyond(values, 1.5, "upper") == 4
    assert heldout.beyond(values, 1.5, "early") == 1


def test_beyond_in_rows():
    values = lognormal_samples(100, 10.0, 0.3)
    picks = heldout.bootstrap_picks(values.size, 100, 2)
    written = float(np.sort(values)[-3])
    rows = heldout.judge({table: values for table in TABLES}, dict.fromkeys(TABLES, written), LEVEL, "upper",
                         LIMITS, picks)
    assert rows[0]["beyond"] == 2
    rows = heldout.judge({table: values for table in TABLES}, dict.fromkeys(TABLES, written), LEVEL, "early",
                         LIMITS, picks)
    assert rows[0]["beyond"] == 97


def test_chance():
    # The specification's figure: 4 of 100 samples above a true 99.865% point has a chance of 1.2e-5
    assert heldout.chance_of(4, 100, 3.0) == pytest.approx(1.174e-5, rel=1e-3)
    assert heldout.chance_of(0, 100, 3.0) == pytest.approx(1.0)
    assert heldout.chance_of(1, 100, 3.0) == pytest.approx(1 - (1 - 0.0013499) ** 100, rel=1e-3)


def test_lost_sample_fails():
    values = lognormal_samples(10, 10.0, 0.3)
    values[4] = np.nan
    with pytest.raises(heldout.HeldoutError, match="instances without a value"):
        heldout.complete({"cell_rise": values}, [])
    with pytest.raises(heldout.HeldoutError):
        heldout.complete({"cell_rise": lognormal_samples(10, 10.0, 0.3)}, ["seed 6101: A->X instance 3: window"])


# Seeds

def test_default_seeds_are_free():
    heldout.check_seeds(list(heldout.SEEDS), heldout.configuration_seeds())


def test_default_seeds_refused_when_a_configuration_uses_one():
    with pytest.raises(heldout.HeldoutError, match=r"6102 \(uses-default.toml.montecarlo.extra_seeds\)"):
        heldout.check_seeds(list(heldout.SEEDS), heldout.configuration_seeds(CASES / "heldout" / "configs"))


@pytest.mark.parametrize("seeds", [[1001, 6101], [6101, 4201], [6101, 901]])
def test_configuration_seed_refused(seeds):
    with pytest.raises(heldout.HeldoutError, match="seeds a configuration uses"):
        heldout.check_seeds(seeds, heldout.configuration_seeds())


@pytest.mark.parametrize("seeds", [[], [6101, 6101], [0], [6101, True]])
def test_bad_seed_list(seeds):
    with pytest.raises(heldout.HeldoutError):
        heldout.check_seeds(seeds, {})


def test_no_configuration(tmp_path):
    with pytest.raises(heldout.HeldoutError, match="no configuration"):
        heldout.configuration_seeds(tmp_path)


def test_seeds_for_count():
    assert heldout.seeds_for([6101, 6102, 6103], 100, 50) == [6101, 6102]
    with pytest.raises(heldout.HeldoutError, match="whole number"):
        heldout.seeds_for([6101, 6102], 75, 50)
    with pytest.raises(heldout.HeldoutError, match="need 3 seeds"):
        heldout.seeds_for([6101, 6102], 150, 50)


# Written entries

@pytest.fixture(scope="module")
def conventions():
    return read_conventions(SHIPPED, [INPUTISO, CLKBUF])


@pytest.fixture(scope="module")
def cases():
    return load_cells(LIBERTY / "nominal"), load_cells(LIBERTY / "fit")


# A reason in the words of the liberty step's report
REASON = "arc A->X rise_transition check point [1, 4] miss: made up for the test"


def make_build(folder, conventions, cases, cells=(INPUTISO, CLKBUF)):
    """A build of the case tables with n3 and n3_early libraries holding the named cells, and a left-out
    report that gives REASON for the others."""
    nominal, fits = cases
    lines = []
    for name in (INPUTISO, CLKBUF):
        for kind, data in (("nominal", nominal[name]), ("fit", fits[name])):
            path = folder / kind / CORNER["name"] / f"{name}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))
    for early in (False, True):
        stem = f"palsub_lpflow__{CORNER['name']}__n3{'_early' if early else ''}"
        write_library(folder / "lib" / CORNER["name"] / f"{stem}.lib", stem, CORNER,
                      {name: nominal[name] for name in cells}, fits, LEVEL, early, conventions)
        lines += [f"{stem}: {name} left out, {REASON}\n" for name in (INPUTISO, CLKBUF) if name not in cells]
    (folder / "reports").mkdir(exist_ok=True)
    (folder / "reports" / "left_out.txt").write_text("".join(lines))
    return folder


@pytest.fixture(scope="module")
def build(conventions, cases, tmp_path_factory):
    return make_build(tmp_path_factory.mktemp("build"), conventions, cases)


def library(build, early=False):
    return build / "lib" / CORNER["name"] / f"palsub_lpflow__{CORNER['name']}__n3{'_early' if early else ''}.lib"


def point_of(cases):
    index = cases[0][INPUTISO]["index"]
    return index["slew"][POINT[0]], index["load"][POINT[1]]


@pytest.mark.parametrize("early", [False, True])
def test_written_from_library(build, cases, conventions, early):
    found = heldout.written_entries(build, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, early,
                                    conventions["index_shape"]["points"])
    assert found["source"].startswith("the written library")
    assert found["library"] == f"palsub_lpflow__{CORNER['name']}__n3{'_early' if early else ''}"

    # The same entries as the fit gives, and on the right side of the nominal entry
    nominal, fits = cases
    entries, note = heldout.fitted_written(nominal[INPUTISO], fits[INPUTISO], ARC, POINT, LEVEL, early,
                                           conventions["index_shape"]["points"])
    assert note == ""
    arc = next(arc for arc in nominal[INPUTISO]["arcs"] if arc["related_pin"] == "A")
    for table in TABLES:
        assert found["entries"][table] == pytest.approx(entries[table], rel=1e-9)
        side = arc["tables"][table][POINT[0]][POINT[1]]
        assert (found["entries"][table] > side) != early, table


def test_written_by_fit_where_the_library_lacks_the_cell(tmp_path, cases, conventions, build):
    other = make_build(tmp_path, conventions, cases, cells=(CLKBUF,))
    points = conventions["index_shape"]["points"]
    found = heldout.written_entries(other, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False, points)
    assert "holds no cell" in found["source"] and "liberty.level_cell" in found["source"]
    assert found["source"].endswith(REASON) and "set aside" not in found["source"]
    whole = heldout.written_entries(build, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False, points)
    assert found["entries"] == pytest.approx(whole["entries"], rel=1e-9)


def test_fit_with_a_missed_check(cases, conventions):
    # level_cell gives no table where a check point misses, so the verdicts are set aside and said so
    nominal, fits = cases
    fitted = copy.deepcopy(fits[INPUTISO])
    fitted["arcs"][0]["checks"][0]["verdict"] = "miss"
    points = conventions["index_shape"]["points"]
    entries, note = heldout.fitted_written(nominal[INPUTISO], fitted, ARC, POINT, LEVEL, False, points)
    assert "set aside" in note and "miss" in note
    passing, _ = heldout.fitted_written(nominal[INPUTISO], fits[INPUTISO], ARC, POINT, LEVEL, False, points)
    assert entries == pytest.approx(passing, rel=1e-12)


def test_fit_without_a_table_fails(cases, conventions):
    nominal, fits = cases
    fitted = copy.deepcopy(fits[INPUTISO])
    for point in fitted["arcs"][0]["points"]:
        point["tables"]["cell_rise"]["functional_yield"] = 0.9
    with pytest.raises(heldout.HeldoutError, match="the fit gives no table"):
        heldout.fitted_written(nominal[INPUTISO], fitted, ARC, POINT, LEVEL, False,
                               conventions["index_shape"]["points"])


def test_missing_library_fails(tmp_path, build, conventions):
    shutil.copytree(build, tmp_path / "build")
    library(tmp_path / "build", early=True).unlink()
    with pytest.raises(heldout.HeldoutError, match="n3_early.lib: no library"):
        heldout.written_entries(tmp_path / "build", CORNER["name"], INPUTISO, ARC, POINT, LEVEL, True,
                                conventions["index_shape"]["points"])


def test_library_not_written_by_fit(tmp_path, build, conventions):
    # The liberty step wrote no library and said why, so the fit gives the entries
    shutil.copytree(build, tmp_path / "build")
    library(tmp_path / "build", early=True).unlink()
    stem = f"palsub_lpflow__{CORNER['name']}__n3_early"
    (tmp_path / "build" / "reports" / "left_out.txt").write_text(
        f"{stem}: not written, {CLKBUF} left out, another reason\n{stem}: not written, {INPUTISO} left out, "
        f"{REASON}\n")
    points = conventions["index_shape"]["points"]
    found = heldout.written_entries(tmp_path / "build", CORNER["name"], INPUTISO, ARC, POINT, LEVEL, True, points)
    assert "wrote no library" in found["source"] and found["source"].endswith(REASON)
    whole = heldout.written_entries(build, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, True, points)
    assert found["entries"] == pytest.approx(whole["entries"], rel=1e-9)


def test_library_written_but_missing_fails(tmp_path, build, conventions):
    # A library that the report counts as written must be there
    shutil.copytree(build, tmp_path / "build")
    library(tmp_path / "build").unlink()
    stem = f"palsub_lpflow__{CORNER['name']}__n3"
    (tmp_path / "build" / "reports" / "left_out.txt").write_text(f"{stem}: {INPUTISO} left out, {REASON}\n")
    with pytest.raises(heldout.HeldoutError, match="n3.lib: no library"):
        heldout.written_entries(tmp_path / "build", CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False,
                                conventions["index_shape"]["points"])


def test_cell_missing_without_reason_fails(tmp_path, conventions, cases):
    other = make_build(tmp_path, conventions, cases, cells=(CLKBUF,))
    (other / "reports" / "left_out.txt").write_text("")
    with pytest.raises(heldout.HeldoutError, match="holds no cell .* gives no reason"):
        heldout.written_entries(other, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False,
                                conventions["index_shape"]["points"])


def test_missing_left_out_report_fails(tmp_path, build, conventions):
    shutil.copytree(build, tmp_path / "build")
    (tmp_path / "build" / "reports" / "left_out.txt").unlink()
    with pytest.raises(heldout.HeldoutError, match="left_out.txt: missing"):
        heldout.written_entries(tmp_path / "build", CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False,
                                conventions["index_shape"]["points"])


def test_garbled_library_fails(cases):
    slew, load = point_of(cases)
    with pytest.raises(heldout.HeldoutError, match="garbled.lib: not parsed"):
        heldout.read_written(CASES / "heldout" / "garbled.lib", INPUTISO, ARC, slew, load)


def test_missing_fit_fails(tmp_path, cases, conventions):
    other = make_build(tmp_path, conventions, cases, cells=(CLKBUF,))
    (other / "fit" / CORNER["name"] / f"{INPUTISO}.json").unlink()
    with pytest.raises(heldout.HeldoutError, match=f"{INPUTISO}.json: missing"):
        heldout.written_entries(other, CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False,
                                conventions["index_shape"]["points"])


@pytest.mark.parametrize("kind, message", [("missing", "missing"), ("garbled", "not JSON")])
def test_missing_or_garbled_nominal_fails(tmp_path, build, conventions, kind, message):
    shutil.copytree(build, tmp_path / "build")
    path = tmp_path / "build" / "nominal" / CORNER["name"] / f"{INPUTISO}.json"
    if kind == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:200])
    with pytest.raises(heldout.HeldoutError, match=f"{INPUTISO}.json: {message}"):
        heldout.written_entries(tmp_path / "build", CORNER["name"], INPUTISO, ARC, POINT, LEVEL, False,
                                conventions["index_shape"]["points"])


def test_point_outside_the_index_fails(build, conventions):
    with pytest.raises(heldout.HeldoutError, match="slew position 7 outside"):
        heldout.written_entries(build, CORNER["name"], INPUTISO, ARC, (7, 1), LEVEL, False,
                                conventions["index_shape"]["points"])


def test_missing_arc_fails(build, cases):
    slew, load = point_of(cases)
    with pytest.raises(heldout.HeldoutError, match="arc B->X: 0 timing groups"):
        heldout.read_written(library(build), INPUTISO, ("B", "X"), slew, load)


def test_missing_table_fails(tmp_path, build, cases):
    # The first rise_transition group of the file is the inputiso1p_1 A arc's, renamed away
    text = library(build).read_text()
    start = text.index(f'cell ("{INPUTISO}")')
    at = text.index("rise_transition (", start)
    path = tmp_path / "cut.lib"
    path.write_text(text[:at] + "rise_transitions (" + text[at + len("rise_transition ("):])
    slew, load = point_of(cases)
    with pytest.raises(heldout.HeldoutError, match="0 rise_transition tables"):
        heldout.read_written(path, INPUTISO, ARC, slew, load)


def test_missing_index_value_fails(build, cases):
    slew, load = point_of(cases)
    with pytest.raises(heldout.HeldoutError, match="index_1: holds"):
        heldout.read_written(library(build), INPUTISO, ARC, slew * 1.001, load)
    with pytest.raises(heldout.HeldoutError, match="index_2: holds"):
        heldout.read_written(library(build), INPUTISO, ARC, slew, load * 0.999)


def test_short_values_fail(tmp_path, build, cases):
    # A row of values cut short no longer fits its index
    text = library(build).read_text()
    start = text.index("cell_rise (", text.index(f'cell ("{INPUTISO}")'))
    at = text.index("values (", start) + len('values ("')
    row_end = text.index('"', at)
    row = text[at:row_end].split(", ")
    path = tmp_path / "short.lib"
    path.write_text(text[:at] + ", ".join(row[:-1]) + text[row_end:])
    slew, load = point_of(cases)
    with pytest.raises(heldout.HeldoutError, match="arc A->X cell_rise: .*values"):
        heldout.read_written(path, INPUTISO, ARC, slew, load)


def test_missing_cell_is_none(tmp_path, conventions, cases):
    other = make_build(tmp_path, conventions, cases, cells=(CLKBUF,))
    slew, load = point_of(cases)
    assert heldout.read_written(library(other), INPUTISO, ARC, slew, load) is None


# Report

def test_report_text():
    values = lognormal_samples(100, 10.0, 0.3)
    samples = {table: values for table in TABLES}
    picks = heldout.bootstrap_picks(values.size, 200, 2)
    results = [{"library": "palsub_lpflow__tt_025C_0v60__n3", "kind": "upper", "source": "the written library `x`",
                "rows": heldout.judge(samples, dict.fromkeys(TABLES, 25.0), LEVEL, "upper", LIMITS, picks)}]
    text = heldout.report_text({"count": 100, "cell": INPUTISO, "arc": "A to X", "corner": "tt_025C_0v60",
                                "point": (10, 1), "slew": 2165.34, "load": 0.000675, "instances": 50,
                                "seeds": [6101, 6102], "build": "build", "provenance": "palsub run",
                                "tree": "336dc37", "root": "build/heldout", "draws": 200, "bootstrap_seed": 2,
                                "limits": LIMITS, "windows": {6101: 14194.0, 6102: 14194.0}}, samples, results)
    assert "seeds 6101, 6102" in text and "## palsub_lpflow__tt_025C_0v60__n3" in text
    rows = [line for line in text.splitlines() if line.startswith("| cell_rise")]
    assert len(rows) == 2 and "of 100 above" in rows[1]


# One small sample deck

def test_simulate_one_deck(ci_kit, typical, kit_conventions, tmp_path):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    nominal = {"index": {"slew": [27.0], "load": [0.003]},
               "arcs": [{"related_pin": pin, "settle": [[500.0]]} for pin in ("A", "SLEEP")]}
    settings = {"window_doublings": 2, "transients_per_deck": 8}
    samples, windows, reasons = heldout.simulate(cell, typical("tt_mm"), nominal, "A", (0, 0), {}, [6101], 3,
                                                 settings, kit_conventions, tmp_path, 1)
    assert reasons == []
    assert sorted(samples) == sorted(TABLES)
    for table, values in samples.items():
        assert values.shape == (3,) and np.all(np.isfinite(values)) and np.all(values > 0), table
        assert len(set(values)) == 3, table
    assert windows[6101] == pytest.approx(500.0 * math.exp(montecarlo.WINDOW_SIGMAS * montecarlo.PILOT_SIGMA_LN))
    assert "seed=6101" in (tmp_path / "heldout_tt_025C_0v60_lpflow_inputiso1p_1_6101_0" / "deck.sp").read_text()


# The command

def test_command_without_provenance_fails(build, tmp_path, capsys):
    assert heldout.main([str(build), "tt_025C_0v60", "lpflow_inputiso1p_1", "A->X", "5", "1",
                         str(tmp_path / "report.md")]) == 1
    assert "provenance.json: missing" in capsys.readouterr().err
    assert not (tmp_path / "report.md").exists()


def test_command_refuses_a_configuration_seed(build, tmp_path, capsys):
    assert heldout.main([str(build), "tt_025C_0v60", "lpflow_inputiso1p_1", "A->X", "5", "1",
                         str(tmp_path / "report.md"), "--seeds", "6101", "1002"]) == 1
    assert "1002 (" in capsys.readouterr().err
