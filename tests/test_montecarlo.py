"""The Monte Carlo sample deck: one silicon draw per instance, kept across alter, and no sample dropped."""

import concurrent.futures
import math
import threading

import numpy as np
import pytest

from palsub import characterise, montecarlo, spice

CELL = "lpflow_inputiso1p_1"
SEED = 7
SLEW = 27.0            # ns, a fast input edge at 0.6 V
LOAD = 0.003           # pF, near the centre of the kit's load index for this cell
SETTLE = 500.0         # ns, above the settling time of an instance with LOAD
SLOW = 2               # the instance with ten times the load
LOADS = [LOAD, LOAD, 10 * LOAD, LOAD]
EDGES = ("delay1", "slew1", "delay2", "slew2")


@pytest.fixture(scope="module")
def cell(ci_kit):
    return ci_kit.cell(CELL)


@pytest.fixture(scope="module")
def corner(typical):
    return typical("tt_mm")


@pytest.fixture(scope="module")
def plan(cell):
    """Arc A, then SLEEP, then A again, each in the window that the pilot deck would use."""
    nominal = {"index": {"slew": [SLEW], "load": [LOAD]},
               "arcs": [{"related_pin": pin, "settle": [[SETTLE]]} for pin in ("A", "SLEEP")]}
    pilot = montecarlo.plan_of(cell, nominal, (0, 0), {})
    # Without a load each instance keeps the one it was written with, which SLOW needs
    arcs = {entry.arc["related_pin"]: (entry.arc, entry.slew, entry.window) for entry in pilot}
    return [("first_A", *arcs["A"]), ("sleep", *arcs["SLEEP"]), ("again_A", *arcs["A"])]


@pytest.fixture(scope="module")
def result(cell, corner, plan, kit_conventions, tmp_path_factory):
    deck = montecarlo.sample_deck(cell, corner, SEED, LOADS, plan, kit_conventions)
    assert f"seed={SEED}" in deck and "tt_mm" in deck
    done = spice.run(spice.Job("sample", deck), tmp_path_factory.mktemp("sample"))
    assert done.errors == []
    return done


def test_window(plan):
    # The pilot's window is the settling time times exp(4.5 x 0.7)
    assert [tag for tag, *_ in plan] == ["first_A", "sleep", "again_A"]
    for _, _, slew, window in plan:
        assert slew == SLEW
        assert window == pytest.approx(SETTLE * 1e-9 * 23.336, rel=1e-4)


def test_same_after_alter(result):
    # The mismatch of an instance is drawn once, so a transient repeated after alter gives the same edges
    for number in range(len(LOADS)):
        for edge in EDGES:
            first = result.get(f"{edge}_first_A_{number}")
            assert first is not None and first > 0
            assert result.get(f"{edge}_again_A_{number}") == pytest.approx(first, rel=1e-6), (edge, number)


def test_instances_differ(result):
    # Instances with equal loads differ only by their mismatch draws
    for edge in EDGES:
        values = [result.get(f"{edge}_first_A_{number}") for number in range(len(LOADS)) if number != SLOW]
        assert max(values) / min(values) > 1.05, edge
        assert len(set(values)) == len(values), edge


def test_slow_instance_measured(result, cell, corner, plan, kit_conventions):
    found, short, reasons = montecarlo.read_sample(result, cell, corner, plan, len(LOADS), kit_conventions)
    assert short == set()
    assert reasons == []
    for key in ("first_A", "sleep", "again_A"):
        for name, values in found["edges"][key].items():
            assert len(values) == len(LOADS) and np.isfinite(values).all(), (key, name)
            others = np.delete(values, SLOW)
            assert values[SLOW] > others.max(), (key, name, values)


def test_leakage_of_every_instance(result, cell, corner, plan, kit_conventions):
    found, _, _ = montecarlo.read_sample(result, cell, corner, plan, len(LOADS), kit_conventions)
    assert list(found["leakage"]) == ["!A&!SLEEP", "!A&SLEEP", "A&!SLEEP", "A&SLEEP"]
    for when, pins in found["leakage"].items():
        assert set(pins) == {"VPWR", "VPB", "VGND"}
        for pin, values in pins.items():
            assert len(values) == len(LOADS) and np.isfinite(values).all(), (when, pin)


def test_short_window_flagged(result, cell, corner, plan, kit_conventions):
    # An instance that has not settled when the window ends marks its transient short, so the
    # deck runs again with a doubled window, and the instance is named in the reasons
    values = dict(result.values)
    values[f"mid_again_a_{SLOW}"] = 0.58
    found, short, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan,
                                                   len(LOADS), kit_conventions)
    assert short == {"again_A"}
    assert [text for text in reasons if "window" in text] == [
        f"A->X again_A instance {SLOW}: window: output at 0.58 V, not settled within 1% of 0.6 V"]
    for name, values in found["edges"]["again_A"].items():
        assert np.isnan(values[SLOW]) and np.isfinite(np.delete(values, SLOW)).all(), name


@pytest.mark.parametrize("order", [1, -1])
def test_window_spread_takes_widest_table(order):
    # The window follows the widest of an arc's tables, whichever comes first
    rng = np.random.default_rng(5)
    narrow, wide = np.exp(0.1 * rng.standard_normal(40)), np.exp(0.6 * rng.standard_normal(40))
    tables = dict([("cell_rise", narrow), ("cell_fall", wide)][::order])
    spread = montecarlo.window_spread({"A->X": tables})
    assert spread["A"] == pytest.approx(np.std(np.log(wide), ddof=1))


def test_leakage_off_rail(result, cell, corner, plan, kit_conventions):
    # An instance whose output is off its rail at every gmin is a failure of that state alone
    values = dict(result.values)
    for step in range(len(characterise.GMIN_LADDER)):
        values[f"level1_{step}_1"] = 0.3
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == ["leakage !A&SLEEP instance 1: output at 0.3 V"]
    assert found["failed"]["!A&SLEEP"] == {"VPB": 1, "VPWR": 1, "VGND": 1}
    assert len(found["leakage"]["!A&SLEEP"]["VPWR"]) == len(LOADS) - 1
    assert len(found["leakage"]["A&SLEEP"]["VPWR"]) == len(LOADS)


def test_leakage_off_rail_at_one_gmin(result, cell, corner, plan, kit_conventions):
    # An instance off its rail at one gmin only keeps its sample, read at a gmin where all hold the state
    values = dict(result.values)
    values["level1_2_1"] = 0.3
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == []
    assert len(found["leakage"]["!A&SLEEP"]["VPWR"]) == len(LOADS)


def test_leakage_that_never_settles(result, cell, corner, plan, kit_conventions):
    # One instance whose n-well current moves by 2% at every gmin step leaves no value for the state
    values = dict(result.values)
    for step in range(len(characterise.GMIN_LADDER)):
        values[f"leak0_{step}_vpb_2"] = 3e-14 * (1.02 if step % 2 else 1.0)
    found, _, reasons = montecarlo.read_sample(spice.Result("sample", values), cell, corner, plan, len(LOADS),
                                               kit_conventions)
    assert reasons == ["leakage !A&!SLEEP: currents never settle with gmin down to 1e-21"]
    assert found["failed"]["!A&!SLEEP"]["VPB"] == len(LOADS)
    assert len(found["leakage"]["!A&!SLEEP"]["VPB"]) == 0


# The load of a transient and the silicon of a seed across decks

@pytest.fixture(scope="module")
def load_decks(cell, corner, plan, kit_conventions):
    """Three decks of seed SEED: loads altered between transients, loads as written, and another plan."""
    _, arc, slew, window = plan[0]
    return {
        "altered": montecarlo.sample_deck(cell, corner, SEED, [LOAD] * 3, [
            montecarlo.Transient("small", arc, slew, window, LOAD),
            montecarlo.Transient("large", arc, slew, 2 * window, 10 * LOAD)], kit_conventions, leakage=False),
        "written": montecarlo.sample_deck(cell, corner, SEED, [10 * LOAD] * 3, [("large", arc, slew, 2 * window)],
                                          kit_conventions, leakage=False),
        "other": montecarlo.sample_deck(cell, corner, SEED, [LOAD] * 3, [("small", arc, slew, window)],
                                        kit_conventions, leakage=False),
    }


@pytest.fixture(scope="module")
def load_runs(load_decks, tmp_path_factory):
    """The three decks one after another, each run alone."""
    root = tmp_path_factory.mktemp("loads")
    return {name: spice.run(spice.Job(name, deck), root) for name, deck in load_decks.items()}


def test_same_values_with_three_workers(load_decks, load_runs, tmp_path):
    # The worker count of a build only sizes the pool, so three decks side by side print what each printed alone
    jobs = [spice.Job(name, deck) for name, deck in load_decks.items()]
    for result in spice.run_all(jobs, tmp_path, 3):
        assert result.errors == [] and result.values, result.name
        assert result.values == load_runs[result.name].values, result.name


def test_load_altered_between_transients(load_runs):
    # A transient with a load alters every instance's load, as if the deck had been written with it
    for number in range(3):
        for edge in EDGES:
            altered = load_runs["altered"].get(f"{edge}_large_{number}")
            assert altered == pytest.approx(load_runs["written"].get(f"{edge}_large_{number}"), rel=1e-6)
            assert altered > load_runs["altered"].get(f"{edge}_small_{number}")


def test_same_silicon_in_two_decks(load_runs):
    # Decks with the same seed and loads hold the same draws whatever their plans
    for number in range(3):
        for edge in EDGES:
            assert load_runs["other"].get(f"{edge}_small_{number}") == pytest.approx(
                load_runs["altered"].get(f"{edge}_small_{number}"), rel=1e-6)


@pytest.mark.parametrize("count, size, expected", [(0, 4, [0]), (4, 4, [4]), (5, 4, [4, 1]), (9, 4, [4, 4, 1])])
def test_chunks(count, size, expected):
    found = montecarlo.chunks(list(range(count)), size)
    assert [len(part) for part in found] == expected
    assert [entry for part in found for entry in part] == list(range(count))


@pytest.mark.parametrize("weights, expected", [([3, 1, 1, 3], [[3, 1], [1, 3]]), ([1, 3, 3, 1], [[1, 3], [3, 1]]),
                                               ([5, 1], [[5], [1]]), ([1, 1, 1, 1, 1], [[1, 1, 1, 1], [1]])])
def test_chunks_by_weight(weights, expected):
    # A deck holds transients up to the size in weight, and a transient heavier than that alone
    found = montecarlo.chunks(weights, 4, lambda entry: entry)
    assert found == expected


def test_enable_transient_weighs_three(ci_kit):
    latch_cell = ci_kit.cell("lpflow_inputisolatch_1")
    nominal = {"index": {"slew": [1.0], "load": [0.001]}}
    arcs = {arc["related_pin"]: arc for arc in montecarlo.arcs_of(latch_cell, nominal)}
    assert montecarlo.weight(montecarlo.Transient("a", arcs["SLEEP_B"], 1.0, 1e-6)) == 3
    assert montecarlo.weight(montecarlo.Transient("a", arcs["D"], 1.0, 1e-6)) == 1


# Rounds of the lattice run, with the decks replaced by log-normal draws

SLEWS = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0, 64.0]
GRID_LOADS = [0.001, 0.003, 0.009, 0.027, 0.081, 0.243, 0.729]
CHECKS = [(1, 4), (4, 1)]
SETTINGS = {"seeds": [1001, 1002], "extra_seeds": [1011, 1012], "instances": 30, "pilot_seed": 901,
            "pilot_instances": 10, "window_doublings": 2, "transients_per_deck": 4, "lattice_rounds": 2,
            "bootstrap_draws": 500, "bootstrap_seed": 4001}


# First-round worst midpoint intervals, as positions of the index: A's in the last interval of both axes,
# whose third check point is [5][5] next to the last lattice line, and SLEEP's in the second, at [1][1]
WORST = {"A": (5, 5), "SLEEP": (1, 1)}


def worst_midpoint(slew, load):
    record = {"round": 0, "failed": [], "slew": SLEWS[slew:slew + 2], "load": GRID_LOADS[load:load + 2],
              "table": "cell_rise", "error_pct": 6.0, "share": 1.2}
    return {"first": record, "last": {**record, "round": 1, "error_pct": 3.0, "share": 0.6}}


def fake_nominal():
    tables = {name: [[1.0 + i + 0.1 * j for j in range(7)] for i in range(7)] for name in
              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    return {"index": {"slew": SLEWS, "load": GRID_LOADS},
            "arcs": [{"related_pin": pin, "pin": "X", "tables": tables, "settle": [[10.0] * 7 for _ in range(7)],
                      "worst_midpoint": worst_midpoint(*WORST[pin])} for pin in ("A", "SLEEP")]}


def fake_decks(calls, bent=CHECKS):
    """A stand-in for the sample decks: A's surface is bent by 16% at the bent points with every instance
    shared between points, and SLEEP's is flat but noisy, with only a tenth of each instance shared.

    It is a flow that returns at once, so the pool never sees it."""
    def run(requests, doublings, conventions, root, label, size):
        found = {}
        for key, request in requests.items():
            name = label if isinstance(label, str) else label[key]
            calls.append((name, key, [montecarlo.Transient(*entry).tag for entry in request.plan]))
            rng = np.random.default_rng(request.seed)
            common = rng.standard_normal(request.count)
            edges = {}
            for entry in request.plan:
                tag = montecarlo.Transient(*entry).tag
                if name == "spread":
                    continue
                if name == "lists":
                    edges[tag] = {table: np.exp(0.3 * common) for table in
                                  ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
                    continue
                pin, i, j = tag[1:].rsplit("_", 2)
                point = (int(i), int(j))
                own = np.random.default_rng([request.seed, int(i), int(j)]).standard_normal(request.count)
                if pin == "A":
                    z = common * (0.35 if point in bent else 0.3)
                else:
                    z = 0.3 * (0.1 * common + math.sqrt(1 - 0.01) * own)
                base = 1.0 + int(i) + 0.1 * int(j)
                edges[tag] = {name: base * np.exp(z) for name in
                              ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
            leakage = ({}, {}) if request.leakage else None
            found[key] = (edges, leakage, [], {tag: 1e-8 for tag in edges})
        return found
        yield
    return run


@pytest.fixture
def threads(monkeypatch):
    """The pool as threads with a stand-in for each ngspice run, which a process pool could not see."""
    def use(run):
        monkeypatch.setattr(spice, "pool", lambda workers: concurrent.futures.ThreadPoolExecutor(workers))
        monkeypatch.setattr(spice, "run", run)
    return use


def stand_in(log=None):
    def run(job, root):
        if log is not None:
            log.append(job.name)
        return spice.Result(job.name, {"stand_in": 1.0})
    return run


def test_rounds(cell, corner, monkeypatch):
    calls = []
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks(calls))
    monkeypatch.setattr(montecarlo, "window_spread", lambda arcs: {})
    limits = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
    found = montecarlo.run_cells([(cell, corner, fake_nominal())], SETTINGS, [3.0], limits, {}, "unused", 1)
    samples = found[(corner.name, cell.full)]
    first, sleep = samples["arcs"]["A->X"], samples["arcs"]["SLEEP->X"]

    # Each arc has the two fixed check points and its third
    assert first["checks"] == [[1, 4], [4, 1], [5, 5]] and sleep["checks"] == [[1, 4], [4, 1], [1, 1]]

    # A misses at its fixed check points, which no sample list can mend, and gains the lattice lines next
    # to them until none is left between the check point and its lattice lines. The slew line at 5 that
    # [4][1] would take is never drawn, because with the load line at 5 it would put A's third check
    # point [5][5] on the lattice.
    assert samples["rounds"] == [
        "round 0 A->X: lattice lines slew [2], load [2, 5], seed 1011",
        "round 0 SLEEP->X: lattice lines slew [2, 5], load [2], seed 1011",
        "round 1 SLEEP->X: seed 1012",
        "round 2 SLEEP->X: lattice lines slew [], load [5]"]
    assert first["lattice"] == {"slew": [0, 2, 3, 6], "load": [0, 2, 3, 5, 6]}

    # SLEEP is noisy and takes every extra seed list, and lattice lines once no list is left
    assert sleep["paired"] == [1001, 1011, 1012]
    assert sleep["lattice"] == {"slew": [0, 2, 3, 5, 6], "load": [0, 2, 3, 5, 6]}

    # Every point has exactly the lists it needs, and no transient of a seed ran twice
    for arc in (first, sleep):
        for point, data in arc["points"].items():
            expected = arc["paired"] + ([1002] if point == (3, 3) else [])
            assert data["seeds"] == expected, point
    runs = [(key[2], tag) for label, key, tags in calls if label != "spread" for tag in tags]
    assert len(runs) == len(set(runs))


def test_third_point_refined_like_the_others(cell, corner, monkeypatch):
    # A's surface is bent at its third check point only, which gains the lattice lines next to it
    calls = []
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks(calls, bent=[WORST["A"]]))
    monkeypatch.setattr(montecarlo, "window_spread", lambda arcs: {})
    limits = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
    found = montecarlo.run_cells([(cell, corner, fake_nominal())], SETTINGS, [3.0], limits, {}, "unused", 1)
    samples = found[(corner.name, cell.full)]
    first = samples["arcs"]["A->X"]
    assert [line for line in samples["rounds"] if "A->X" in line] == [
        "round 0 A->X: lattice lines slew [4], load [4], seed 1011"]
    assert first["lattice"] == {"slew": [0, 3, 4, 6], "load": [0, 3, 4, 6]}
    assert first["points"][(5, 5)]["seeds"][:len(first["paired"])] == first["paired"]


def test_third_point_on_a_fixed_point_not_doubled(cell, corner, monkeypatch):
    # A's worst first-round interval is the one around its fixed check point [1][4]
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks([]))
    monkeypatch.setattr(montecarlo, "window_spread", lambda arcs: {})
    nominal = fake_nominal()
    nominal["arcs"][0]["worst_midpoint"] = worst_midpoint(1, 4)
    states = montecarlo.start_states([(cell, corner, nominal)], SETTINGS, {}, "unused", 1)
    arcs = states[(corner.name, cell.name)]["arcs"]
    assert arcs["A->X"]["checks"] == [(1, 4), (4, 1)]
    assert arcs["SLEEP->X"]["checks"] == [(1, 4), (4, 1), (1, 1)]


@pytest.mark.parametrize("record", [None, {"first": None, "last": None},
                                    {"first": {"round": 0, "failed": [{"reason": "functional"}]}, "last": None}])
def test_third_point_without_its_record_fails(cell, corner, monkeypatch, record):
    # Nominal data of an older build, or an arc whose first-round midpoints all failed, stops the step
    # with the arc's name before any deck runs
    calls = []
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks(calls))
    nominal = fake_nominal()
    if record is None:
        del nominal["arcs"][1]["worst_midpoint"]
    else:
        nominal["arcs"][1]["worst_midpoint"] = record
    limits = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
    with pytest.raises(montecarlo.lattice.LatticeError, match=f"{corner.name} {cell.full} arc SLEEP->X: "):
        montecarlo.run_cells([(cell, corner, nominal)], SETTINGS, [3.0], limits, {}, "unused", 1)
    assert calls == []


def test_lists_start_with_the_first_round(cell, corner, monkeypatch):
    # The separate lists run once each, started with the first round, and reach the samples of every arc
    calls = []
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks(calls))
    monkeypatch.setattr(montecarlo, "window_spread", lambda arcs: {})
    limits = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
    found = montecarlo.run_cells([(cell, corner, fake_nominal())], SETTINGS, [3.0], limits, {}, "unused", 1,
                                 {corner.name: (2001, 2002)})
    listed = [(label, key[2], tags) for label, key, tags in calls if label == "lists"]
    assert sorted(seed for _, seed, _ in listed) == [2001, 2002]
    assert all(tags == ["list_A", "list_SLEEP"] for _, _, tags in listed)
    labels = [label for label, _, _ in calls]
    assert max(number for number, label in enumerate(labels) if label == "lists") < labels.index("sample1")
    lists = found[(corner.name, cell.full)]["lists"]
    assert lists["A->X"]["seeds"] == [2001, 2002] and len(lists["SLEEP->X"]["tables"]["cell_rise"]) == 60


def side_steps(name, log):
    """A margin run of two batches, each job of which is logged with its batch when it runs."""
    first = yield [spice.Job(f"{name}_a", ""), spice.Job(f"{name}_b", "")]
    log.append((name, [result.name for result in first]))
    second = yield [spice.Job(f"{name}_check", "")]
    log.append((name, [result.name for result in second]))
    return f"{name} done"


def test_side_work_shares_the_rounds(cell, corner, monkeypatch, threads):
    # Two margin runs share the pool of the rounds, each handed its own results
    calls, log = [], []
    threads(stand_in())
    monkeypatch.setattr(montecarlo, "requests_flow", fake_decks(calls))
    monkeypatch.setattr(montecarlo, "window_spread", lambda arcs: {})
    side = montecarlo.Side({"one": side_steps("one", log), "two": side_steps("two", log)})
    limits = {"arc_error_pct": 5.0, "arc_error_ps": 2.0}
    montecarlo.run_cells([(cell, corner, fake_nominal())], SETTINGS, [3.0], limits, {}, "unused", 1, side=side)
    assert log == [("one", ["one_a", "one_b"]), ("two", ["two_a", "two_b"]), ("one", ["one_check"]),
                   ("two", ["two_check"])]
    assert side.done == {"one": "one done", "two": "two done"}


def test_side_work_left_runs_alone(threads):
    # The margins step runs its generators in a pool of their own until every one has returned
    started, log = [], []
    threads(stand_in(started))
    side = montecarlo.Side({"one": side_steps("one", log)})
    side.finish("/runs", 2)
    assert started == ["one_a", "one_b", "one_check"] and side.done == {"one": "one done"}


def test_side_jobs_start_first(ci_kit, corner, kit_conventions, threads, tmp_path):
    # A margin deck outlasts the sample decks that are ready with it, so it starts ahead of them
    started, log = [], []
    threads(stand_in(started))
    buffer = ci_kit.cell("lpflow_inputiso1p_1")
    plain = montecarlo.arcs_of(buffer, {"index": {"slew": [1.0], "load": [0.001]}})[0]
    requests = {"buffer": montecarlo.Request(buffer, corner, 7, 2, 0.001, [montecarlo.Transient("b", plain, 1.0, 1e-6)],
                                             False)}
    side = montecarlo.Side({"one": side_steps("one", log)})
    flows = {"samples": montecarlo.requests_flow(requests, 0, kit_conventions, tmp_path, "order", 4),
             **side.flows()}
    spice.run_flows(flows, tmp_path, 1)
    assert started[:2] == ["one_a", "one_b"] and started[2].startswith("order_")


def test_next_round_starts_while_another_cell_runs(cell, corner, kit_conventions, threads, tmp_path):
    # Cell one's second round is started while cell two's first deck still runs, so no worker idles at the
    # end of a round; cell two's deck waits until it sees that start, or gives up after a bound
    second_started = threading.Event()
    started = []

    def run(job, root):
        started.append(job.name)
        if job.name == "one_2":
            second_started.set()
        if job.name == "two_1":
            second_started.wait(timeout=30)
        return spice.Result(job.name, {"seen": float(second_started.is_set())})

    def flow(name, rounds):
        seen = []
        for number in range(1, rounds + 1):
            results = yield [spice.Job(f"{name}_{number}", "")]
            seen += [result.get("seen") for result in results]
        return seen

    threads(run)
    done = spice.run_flows({"one": flow("one", 2), "two": flow("two", 1)}, tmp_path, 2)
    assert done == {"one": [0.0, 1.0], "two": [1.0]}


@pytest.mark.parametrize("order", [1, -1])
def test_flows_start_heaviest_first(threads, tmp_path, order):
    # Jobs ready together start by weight, whichever flow yields them first
    started = []
    threads(stand_in(started))

    def flow(name, weight):
        yield [spice.Job(name, "", weight=weight)]

    flows = dict([("light", flow("light", 1.0)), ("heavy", flow("heavy", 5.0))][::order])
    spice.run_flows(flows, tmp_path, 1)
    assert started == ["heavy", "light"]


def test_flow_failure_stops_the_pool(threads, tmp_path):
    # A failed run raises out of the pool, and the flows queued behind it do not start
    started = []

    def run(job, root):
        started.append(job.name)
        if job.name == "bad":
            raise spice.SpiceError("bad deck")
        return spice.Result(job.name, {})

    def flow(name, weight):
        yield [spice.Job(name, "", weight=weight)]

    threads(run)
    flows = {"bad": flow("bad", 9.0), **{f"after{number}": flow(f"after{number}", 1.0) for number in range(20)}}
    with pytest.raises(spice.SpiceError, match="bad deck"):
        spice.run_flows(flows, tmp_path, 1)
    assert started[0] == "bad" and len(started) < 21


@pytest.mark.parametrize("order", [1, -1])
def test_sample_decks_longest_first(ci_kit, corner, kit_conventions, threads, tmp_path, order):
    # The latch's deck of one enable transient outweighs a deck of one buffer transient, whichever comes first
    started = []
    threads(stand_in(started))
    latch_cell, buffer = ci_kit.cell("lpflow_inputisolatch_1"), ci_kit.cell("lpflow_inputiso1p_1")
    nominal = {"index": {"slew": [1.0], "load": [0.001]}}
    enable = next(arc for arc in montecarlo.arcs_of(latch_cell, nominal) if arc["related_pin"] == "SLEEP_B")
    plain = montecarlo.arcs_of(buffer, nominal)[0]
    requests = dict([("buffer", montecarlo.Request(buffer, corner, 7, 2, 0.001,
                                                   [montecarlo.Transient("b", plain, 1.0, 1e-6)], False)),
                     ("latch", montecarlo.Request(latch_cell, corner, 7, 2, 0.001,
                                                  [montecarlo.Transient("e", enable, 1.0, 1e-6)], False))][::order])
    montecarlo.run_requests(requests, 0, kit_conventions, tmp_path, 1, "order", 4)
    assert ["inputisolatch" in name for name in started] == [True, False]
