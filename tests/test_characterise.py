"""Nominal characterisation: table interpolation, edge reading and arc preparation."""

import pytest

from palsub import characterise, spice

# Interpolation

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0, 80.0]
TABLE = [[1.0, 2.0, 4.0, 7.0],
         [3.0, 5.0, 8.0, 13.0],
         [6.0, 11.0, 17.0, 30.0]]


@pytest.mark.parametrize("slew, load, expected", [
    # First interval of both axes, slew a quarter along and load half along:
    # 1.5 at slew 1 and 4.0 at slew 2, then 1.5 x 0.75 + 4.0 x 0.25
    (1.25, 15.0, 2.125),
    # Slew in its last interval at 0.75, load in its first at 0.25:
    # 3 x 0.75 + 5 x 0.25 = 3.5 at slew 2 and 6 x 0.75 + 11 x 0.25 = 7.25 at slew 4, then 3.5 x 0.25 + 7.25 x 0.75
    (3.5, 12.5, 6.3125),
    # Slew in its first interval at 0.5, load in its last at 0.25:
    # 4 x 0.75 + 7 x 0.25 = 4.75 at slew 1 and 8 x 0.75 + 13 x 0.25 = 9.25 at slew 2, then their mean
    (1.5, 50.0, 7.0),
    # Last interval of both axes, slew at 0.5 and load at 0.75:
    # 8 x 0.25 + 13 x 0.75 = 11.75 at slew 2 and 17 x 0.25 + 30 x 0.75 = 26.75 at slew 4, then their mean
    (3.0, 70.0, 19.25),
    # On the middle slew and half along the middle load interval: 5 x 0.5 + 8 x 0.5
    (2.0, 30.0, 6.5),
])
def test_bilinear_off_grid(slew, load, expected):
    assert characterise.bilinear(SLEWS, LOADS, TABLE, slew, load) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i", range(len(SLEWS)))
@pytest.mark.parametrize("j", range(len(LOADS)))
def test_bilinear_on_grid(i, j):
    assert characterise.bilinear(SLEWS, LOADS, TABLE, SLEWS[i], LOADS[j]) == pytest.approx(TABLE[i][j], rel=1e-12)


# Reading the edges of one instance

VDD = 0.6
TIMES = characterise.timing(100e-9, 1e-9)


def measured(out_start, **changes):
    """A result whose instance t switched cleanly, with the given measurements replaced or removed."""
    high, low = VDD * out_start, VDD * (1 - out_start)
    values = {"pre_t": high, "mid_t": low, "end_t": high,
              "delay1_t": 2e-9, "slew1_t": 1e-9, "delay2_t": 3e-9, "slew2_t": 1.5e-9,
              "settle1_t": TIMES["first"] + 5e-9, "settle2_t": TIMES["second"] + 6e-9}
    for key, value in changes.items():
        if value is None:
            values.pop(f"{key}_t")
        else:
            values[f"{key}_t"] = value
    return spice.Result("arc", values)


@pytest.mark.parametrize("out_start", [0, 1])
def test_read_edges(out_start):
    edges, reason = characterise.read_edges(measured(out_start), "t", VDD, out_start, TIMES)
    assert reason is None
    assert edges == pytest.approx({"delay1": 2.0, "slew1": 1.0, "delay2": 3.0, "slew2": 1.5,
                                   "settle1": 5.0, "settle2": 6.0}, rel=1e-9)


@pytest.mark.parametrize("out_start, check, value, reason", [
    # Before the first edge: within 10% of the rail, or a functional failure
    (0, "pre", 0.059, None),
    (0, "pre", 0.061, "functional: output at 0.061 V, not within 10% of 0 V"),
    (1, "pre", 0.541, None),
    (1, "pre", 0.539, "functional: output at 0.539 V, not within 10% of 0.6 V"),
    # After each edge: settled within 1% of the rail, or the window was short
    (0, "mid", 0.5941, None),
    (0, "mid", 0.5939, "window: output at 0.5939 V, not settled within 1% of 0.6 V"),
    (0, "mid", 0.539, "window: output at 0.539 V, not within 10% of 0.6 V"),
    (1, "mid", 0.0059, None),
    (1, "mid", 0.0061, "window: output at 0.0061 V, not settled within 1% of 0 V"),
    (0, "end", 0.0059, None),
    (0, "end", 0.0061, "window: output at 0.0061 V, not settled within 1% of 0 V"),
    (1, "end", 0.5941, None),
    (1, "end", 0.5939, "window: output at 0.5939 V, not settled within 1% of 0.6 V"),
])
def test_read_edges_rails(out_start, check, value, reason):
    edges, found = characterise.read_edges(measured(out_start, **{check: value}), "t", VDD, out_start, TIMES)
    assert found == reason
    assert (edges is None) == (reason is not None)


@pytest.mark.parametrize("key, reason", [
    ("pre", "pre: no voltage measured"),
    ("mid", "mid: no voltage measured"),
    ("end", "end: no voltage measured"),
    ("delay1", "delay1: measurement failed"),
    ("slew1", "slew1: measurement failed"),
    ("delay2", "delay2: measurement failed"),
    ("slew2", "slew2: measurement failed"),
    ("settle1", "settle1: measurement failed"),
    ("settle2", "settle2: measurement failed"),
])
def test_read_edges_missing(key, reason):
    assert characterise.read_edges(measured(0, **{key: None}), "t", VDD, 0, TIMES) == (None, reason)


def test_read_edges_failed_measurement():
    # A measurement that ngspice reports as failed is absent from the parsed values
    output = "\n".join(f"{key} = {value!r}" for key, value in measured(1).values.items() if key != "delay2_t")
    output += "\n meas tran delay2_t trig v(in_t) val=0.3 fall=1 targ v(out_t) val=0.3 rise=1 failed!"
    result = spice.Result("arc", *spice.parse(output))
    assert characterise.read_edges(result, "t", VDD, 1, TIMES) == (None, "delay2: measurement failed")


# Table names and arcs

def test_table_names():
    assert characterise.table_names(0) == (("cell_rise", "rise_transition"), ("cell_fall", "fall_transition"))
    assert characterise.table_names(1) == (("cell_fall", "fall_transition"), ("cell_rise", "rise_transition"))


@pytest.mark.parametrize("name, expected", [
    # X = A & !SLEEP
    ("lpflow_isobufsrc_4", {"A": ("positive_unate", [{"SLEEP": 0}], [0]),
                            "SLEEP": ("negative_unate", [{"A": 1}], [1])}),
    # X = A | SLEEP
    ("lpflow_inputiso1p_1", {"A": ("positive_unate", [{"SLEEP": 0}], [0]),
                             "SLEEP": ("positive_unate", [{"A": 0}], [0])}),
])
def test_prepare_arcs(ci_kit, name, expected):
    arcs = characterise.prepare_arcs(ci_kit.cell(name))
    found = {arc["related_pin"]: (arc["timing_sense"], arc["sides"], arc["start"]) for arc in arcs}
    assert found == expected
    assert {arc["pin"] for arc in arcs} == {"X"}


# Pilot: slews and the slowest settling time

@pytest.mark.parametrize("order", [1, -1])
def test_read_pilot(ci_kit, typical, order):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    units = characterise.pilot_units(cell, typical("tt"), [0.001, 0.1])
    settles = {"A": [(5.0, 9.0), (4.0, 3.0)], "SLEEP": [(7.0, 4.0), (2.0, 1.0)]}
    for unit in units:
        pairs = zip(unit.points, settles[unit.arc["related_pin"]])
        unit.measured = {tag: {"slew1": load * 10, "slew2": load * 20, "settle1": first, "settle2": second}
                         for (tag, _, load), (first, second) in pairs}
    found = characterise.read_pilot(units[::order])
    assert found["settle"] == 9.0
    assert sorted(found["small"]) == pytest.approx([0.01, 0.01, 0.02, 0.02])
    assert sorted(found["large"]) == pytest.approx([1.0, 1.0, 2.0, 2.0])
    assert found["misses"] == []


def test_read_pilot_miss(ci_kit, typical):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    units = characterise.pilot_units(cell, typical("tt"), [0.001, 0.1])
    for unit in units:
        unit.measured = {tag: {"slew1": 1.0, "slew2": 1.0, "settle1": 1.0, "settle2": 1.0}
                         for tag, _, _ in unit.points}
    tag = units[1].points[1][0]
    units[1].measured[tag] = "functional: output at 0.3 V, not within 10% of 0 V"
    found = characterise.read_pilot(units)
    assert found["misses"] == [{"what": f"{cell.full} SLEEP->X pilot at 0.1 pF",
                                "reason": "functional: output at 0.3 V, not within 10% of 0 V"}]
    assert len(found["large"]) == 2


# Capacitance: charge over swing

def test_read_capacitance(ci_kit):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    # 1.2 fC into A on the rising edge at 0.6 V is 2 fF; 0.9 fC back on the falling edge is 1.5 fF
    result = spice.Result("capacitance", {"charge_rise_a": -1.2e-15, "charge_fall_a": 0.9e-15,
                                          "charge_rise_sleep": -0.6e-15, "end_a": 0.0, "end_sleep": 0.0})
    pins, misses = characterise.read_capacitance(result, cell, VDD)
    assert pins == {"A": pytest.approx({"rise_capacitance": 0.002, "fall_capacitance": 0.0015}, rel=1e-9)}
    assert misses == [{"what": f"{cell.full} SLEEP capacitance", "reason": "charges -6e-16, None"}]


@pytest.mark.parametrize("rise, fall", [(1.2e-15, 0.9e-15), (-1.2e-15, -0.9e-15), (0.0, 0.9e-15)])
def test_read_capacitance_wrong_sign(ci_kit, rise, fall):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    result = spice.Result("capacitance", {"charge_rise_a": rise, "charge_fall_a": fall, "end_a": 0.0,
                                          "charge_rise_sleep": -1e-15, "charge_fall_sleep": 1e-15, "end_sleep": 0.0})
    pins, misses = characterise.read_capacitance(result, cell, VDD)
    assert set(pins) == {"SLEEP"}
    assert [miss["what"] for miss in misses] == [f"{cell.full} A capacitance"]


@pytest.mark.parametrize("end, kept", [(0.059, True), (0.061, False), (None, False)])
def test_read_capacitance_needs_output_back_at_rail(ci_kit, end, kept):
    # The output must be back within 10% of its rail after both edges, or the charge is no capacitance
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    values = {"charge_rise_a": -1.2e-15, "charge_fall_a": 0.9e-15, "charge_rise_sleep": -1.2e-15,
              "charge_fall_sleep": 0.9e-15, "end_sleep": 0.0}
    if end is not None:
        values["end_a"] = end
    pins, misses = characterise.read_capacitance(spice.Result("capacitance", values), cell, VDD)
    assert ("A" in pins) == kept
    if not kept:
        assert misses[0]["reason"].startswith("functional: output at")


@pytest.mark.parametrize("order", [1, -1])
def test_slew_index_ends(order):
    # The fastest slew at the smallest load and the slowest at the largest, in either order
    small, large = [0.3, 0.1, 0.2][::order], [40.0, 10.0, 20.0][::order]
    index = characterise.slew_index(small, large, 7)
    assert index[0] == pytest.approx(0.1) and index[-1] == pytest.approx(40.0)
    assert index[3] == pytest.approx((0.1 * 40.0) ** 0.5)


def test_slew_index_refuses_empty_range():
    with pytest.raises(Exception, match="no slew index"):
        characterise.slew_index([5.0], [5.0], 7)


# Midpoint check against the guarded arc bound

GRID_SLEWS = [1.0, 2.0]
GRID_LOADS = [0.01, 0.02]
# Bilinear estimate at the middle of each table is the mean of its four entries
GRID = {"delay1": [[0.10, 0.14], [0.18, 0.22]], "slew1": [[0.20, 0.26], [0.30, 0.36]],
        "delay2": [[0.012, 0.016], [0.014, 0.018]], "slew2": [[0.030, 0.040], [0.050, 0.060]]}
ESTIMATES = {key: sum(map(sum, table)) / 4 for key, table in GRID.items()}


def midpoint_units(ci_kit, typical, key, simulated):
    """Grid and midpoint units of the A arc, measured by hand; key is simulated at the given value."""
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    arc = next(arc for arc in characterise.prepare_arcs(cell) if arc["related_pin"] == "A")
    grid = characterise.Unit(cell, typical("tt"), arc, GRID_SLEWS, GRID_LOADS, 1e-6, "grid")
    mid = characterise.Unit(cell, typical("tt"), arc, characterise.midpoints(GRID_SLEWS),
                            characterise.midpoints(GRID_LOADS), 1e-6, "mid")
    grid.measured = {f"grid_{i}_{j}_0": {**{name: table[i][j] for name, table in GRID.items()},
                                         "settle1": 1.0, "settle2": 1.0}
                     for i in range(2) for j in range(2)}
    mid.measured = {"mid_0_0_0": {**ESTIMATES, key: simulated, "settle1": 1.0, "settle2": 1.0}}
    return grid, mid


@pytest.mark.parametrize("key, name", [
    # A rises X on the first edge, so the first edge fills the rise tables.
    # The cell_fall value of 0.015 ns takes the 2 ps floor and the others the 5% bound.
    ("delay1", "cell_rise"),
    ("slew1", "rise_transition"),
    ("delay2", "cell_fall"),
    ("slew2", "fall_transition"),
])
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("share, misses", [(0.99, False), (1.01, True)])
def test_midpoint_bound(ci_kit, typical, ci_limits, key, name, sign, share, misses):
    # The guarded bound is 80% of the specification's 5% or 2 ps, so 4% or 1.6 ps
    estimate = ESTIMATES[key]
    percent = 0.04
    floor = 0.0016

    # Simulated value v with |estimate - v| = share x bound(v). Note that the bound is taken on v, not on the estimate.
    simulated = estimate / (1 + sign * share * percent)
    if percent * simulated < floor:
        simulated = estimate - sign * share * floor
    assert (percent * simulated < floor) == (key == "delay2")

    grid, mid = midpoint_units(ci_kit, typical, key, simulated)
    found = characterise.midpoint_errors([grid], [mid], ci_limits)
    if not misses:
        assert found == []
        return
    [(unit, a, b, table, text)] = found
    assert (unit, a, b, table) == (grid, 0, 0, name)
    assert text.startswith(f"{estimate:.5g} ns estimated, {simulated:.5g} ns simulated")


def test_limits_of_the_configuration(ci_limits):
    # The arc bound of the specification, read from the locked limits file that configs/ci.toml names
    assert ci_limits == {"arc_error_pct": 5.0, "arc_error_ps": 2.0}


def test_midpoint_failed(ci_kit, typical, ci_limits):
    # A midpoint that did not switch is an error of its own, with no table named
    grid, mid = midpoint_units(ci_kit, typical, "delay1", ESTIMATES["delay1"])
    mid.measured["mid_0_0_0"] = "functional: output at 0.3 V, not within 10% of 0 V"
    assert characterise.midpoint_errors([grid], [mid], ci_limits) == [
        (grid, 0, 0, None, "functional: output at 0.3 V, not within 10% of 0 V")]


# Labels of an output that stays off its rail

def run_off_rail(monkeypatch, ci_kit, typical, kit_conventions, mid, doublings):
    """run_units on a made-up result whose output sits at mid before the falling edge, and the window of each run."""
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    arc = next(arc for arc in characterise.prepare_arcs(cell) if arc["related_pin"] == "A")
    unit = characterise.Unit(cell, typical("tt"), arc, [50.0], [0.005], 1e-6, "grid")
    windows = []
    arc_deck = characterise.arc_deck

    def recorded(cell, corner, arc, points, window, conventions):
        windows.append(window)
        return arc_deck(cell, corner, arc, points, window, conventions)

    def run_all(jobs, root, workers):
        values = {"pre_grid_0_0_0": 0.0, "mid_grid_0_0_0": mid, "end_grid_0_0_0": 0.0}
        return [spice.Result(job.name, values, folder=f"/runs/{job.name}") for job in jobs]

    monkeypatch.setattr(characterise, "arc_deck", recorded)
    monkeypatch.setattr(spice, "run_all", run_all)
    characterise.run_units([unit], kit_conventions, "/runs", 1, doublings)
    return unit.measured["grid_0_0_0"], windows


@pytest.mark.parametrize("doublings", [0, 2])
def test_never_reached_rail(monkeypatch, ci_kit, typical, kit_conventions, doublings):
    reason, windows = run_off_rail(monkeypatch, ci_kit, typical, kit_conventions, 0.3, doublings)
    assert reason == ("functional: never reached its rail within the largest window, "
                      "output at 0.3 V, not within 10% of 0.6 V")
    assert windows == pytest.approx([1e-6 * 2 ** k for k in range(doublings + 1)])


def test_not_settled_stays_window(monkeypatch, ci_kit, typical, kit_conventions):
    # Within 10% of the rail but not within 1% is a short window still, never functional
    reason, windows = run_off_rail(monkeypatch, ci_kit, typical, kit_conventions, 0.58, 2)
    assert reason == "window: output at 0.58 V, not settled within 1% of 0.6 V"
    assert len(windows) == 3


# Nominal decks on one time scale

WIDE_SLEWS = [3.6, 114.0, 3600.0]        # ns, 1,000 to 1 as at tt_025C_0v60
WIDE_LOADS = [0.0005, 0.005, 0.05]


def wide_unit(ci_kit, corner, slews=WIDE_SLEWS, loads=WIDE_LOADS, label="grid"):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    arc = next(arc for arc in characterise.prepare_arcs(cell) if arc["related_pin"] == "A")
    return characterise.Unit(cell, corner, arc, slews, loads, 1e-6, label)


def test_split_by_slew(ci_kit, typical):
    # Every point lands in exactly one deck, and each deck holds one slew
    unit = wide_unit(ci_kit, typical("tt"))
    decks = characterise.split(unit, unit.points, 16)
    placed = [point for deck in decks for point in deck.points]
    assert sorted(placed) == sorted(unit.points) and len(placed) == len(set(placed))
    assert [sorted({slew for _, slew, _ in deck.points}) for deck in decks] == [[slew] for slew in WIDE_SLEWS]
    assert len({deck.name for deck in decks}) == len(decks)


def test_deck_time_scale(ci_kit, typical, kit_conventions):
    # A deck of the fastest slew stops long before one of the slowest, so its time step is its own
    unit = wide_unit(ci_kit, typical("tt"))
    fast, _, slow = characterise.split(unit, unit.points, 16)
    _, fast_times = characterise.deck_text(unit, fast.points, fast.window, kit_conventions)
    _, slow_times = characterise.deck_text(unit, slow.points, slow.window, kit_conventions)
    fast_times, slow_times = fast_times[fast.points[0][0]], slow_times[slow.points[0][0]]
    ramp = characterise.ramp_time(WIDE_SLEWS[-1], kit_conventions)
    assert slow_times["stop"] - fast_times["stop"] == pytest.approx(2 * (ramp - characterise.ramp_time(
        WIDE_SLEWS[0], kit_conventions)))


@pytest.mark.parametrize("most, sizes", [(3, [3, 3, 3]), (2, [2, 1, 2, 1, 2, 1]), (1, [1] * 9)])
def test_split_at_instance_bound(ci_kit, typical, most, sizes):
    # A slew whose loads pass the bound is cut into decks of at most that many instances
    unit = wide_unit(ci_kit, typical("tt"))
    decks = characterise.split(unit, unit.points, most)
    assert [len(deck.points) for deck in decks] == sizes
    assert len({deck.name for deck in decks}) == len(decks)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_deck_first(ci_kit, typical, kit_conventions, monkeypatch, order):
    # Two decks of unequal work start with the larger, whichever unit comes first
    small = wide_unit(ci_kit, typical("tt"), [3.6], [0.0005], "small")
    large = wide_unit(ci_kit, typical("tt"), [3.6], WIDE_LOADS, "large")
    started = []

    def run_all(jobs, root, workers):
        started.extend(job.name for job in jobs)
        return [spice.Result(job.name, {}, folder=f"/runs/{job.name}") for job in jobs]

    monkeypatch.setattr(spice, "run_all", run_all)
    characterise.run_units([small, large][::order], kit_conventions, "/runs", 1, 0)
    assert started == [f"{large.name}_0", f"{small.name}_0"]


def test_deck_over_memory_bound(ci_kit, typical, kit_conventions, monkeypatch):
    # A deck just past the memory bound stops the step, one at the bound does not
    def run_with(peak):
        def run_all(jobs, root, workers):
            return [spice.Result(job.name, {}, folder=f"/runs/{job.name}", peak_mb=peak) for job in jobs]
        monkeypatch.setattr(spice, "run_all", run_all)
        characterise.run_units([wide_unit(ci_kit, typical("tt"), [3.6], [0.0005])], kit_conventions, "/runs", 1, 0,
                               memory_mb=600)

    run_with(600.0)
    with pytest.raises(spice.SpiceError, match="600.1 MB|over the bound of 600 MB"):
        run_with(600.1)


def test_known_points_not_run_again(ci_kit, typical, kit_conventions, monkeypatch):
    # A refinement round runs only the points that no round before measured
    started = []

    def run_all(jobs, root, workers):
        started.extend(job.name for job in jobs)
        return [spice.Result(job.name, {}, folder=f"/runs/{job.name}") for job in jobs]

    monkeypatch.setattr(spice, "run_all", run_all)
    known = {}
    first = wide_unit(ci_kit, typical("tt"), [3.6, 3600.0], [0.0005])
    characterise.run_units([first], kit_conventions, "/runs", 1, 0, known=known)
    assert len(known) == 2
    refined = wide_unit(ci_kit, typical("tt"), [3.6, 114.0, 3600.0], [0.0005])
    started.clear()
    characterise.run_units([refined], kit_conventions, "/runs", 1, 0, known=known)
    assert started == [f"{refined.name}_1"]
    assert set(refined.measured) == {tag for tag, _, _ in refined.points}


@pytest.mark.parametrize("slews, names", [(2, ["grid_0", "grid_2"]), (3, ["grid_0"]), (1, ["grid_0", "grid_1",
                                                                                          "grid_2"])])
def test_split_into_decks_of_several_slews(ci_kit, typical, slews, names):
    # Consecutive slews share a deck up to the bound, each deck holding every load of its slews
    unit = wide_unit(ci_kit, typical("tt"))
    decks = characterise.split(unit, unit.points, 16, slews)
    assert [deck.name.split("_", 1)[0] + "_" + deck.name.rsplit("_", 1)[1] for deck in decks] == names
    placed = [point for deck in decks for point in deck.points]
    assert sorted(placed) == sorted(unit.points) and len(placed) == len(set(placed))
    assert all(len(deck.points) == 3 * len({slew for _, slew, _ in deck.points}) for deck in decks)


def test_slews_of_unequal_loads_take_their_own_decks(ci_kit, typical):
    # A refinement round adds a slew with every load beside old slews with only the new load
    unit = wide_unit(ci_kit, typical("tt"))
    points = [point for point in unit.points if point[0].split("_")[1] == "1" or point[0].split("_")[2] == "2"]
    decks = characterise.split(unit, points, 16, 3)
    assert [[slew for slew in dict.fromkeys(slew for _, slew, _ in deck.points)] for deck in decks] == [
        [WIDE_SLEWS[0], WIDE_SLEWS[2]], [WIDE_SLEWS[1]]]
    assert [len(deck.points) for deck in decks] == [2, 3]


def test_cut_slews_share_decks_by_part(ci_kit, typical):
    # Each slew cut at two instances gives a part of two loads and one of one, and like parts share a deck
    unit = wide_unit(ci_kit, typical("tt"))
    decks = characterise.split(unit, unit.points, 2, 3)
    assert [deck.name.split("lpflow_inputiso1p_1_A_")[1] for deck in decks] == ["0_0", "0_1"]
    assert [sorted({load for _, _, load in deck.points}) for deck in decks] == [WIDE_LOADS[:2], WIDE_LOADS[2:]]
    assert all(len({slew for _, slew, _ in deck.points}) == 3 for deck in decks)


def test_enable_arc_keeps_one_slew_a_deck(ci_kit, typical):
    cell = ci_kit.cell("lpflow_inputisolatch_1")
    units = characterise.units_of(cell, typical("tt"), WIDE_SLEWS, WIDE_LOADS, 1e-6, "grid")
    enable = next(unit for unit in units if unit.arc.get("timing_type") == "rising_edge")
    assert len(characterise.split(enable, enable.points, 16, 3)) == 3


def test_unequal_slews_in_one_arc_deck_refused(ci_kit, typical, kit_conventions):
    unit = wide_unit(ci_kit, typical("tt"))
    points = unit.points[:3] + unit.points[3:5]
    with pytest.raises(spice.SpiceError, match="do not hold the same loads and side states"):
        characterise.arc_deck(unit.cell, unit.corner, unit.arc, points, unit.window, kit_conventions)


def test_short_slew_runs_again_alone(ci_kit, typical, kit_conventions, monkeypatch):
    # Of a deck of two slews only the one whose output has not settled runs again, with its window doubled
    unit = wide_unit(ci_kit, typical("tt"), [3.6, 114.0], [0.0005])
    runs = []

    def run_all(jobs, root, workers):
        found = []
        for job in jobs:
            runs.append((job.name, sorted(set(line.split()[1] for line in job.deck.splitlines()
                                              if line.startswith("tran ")))))
            values = {}
            for tag in ("grid_0_0_0", "grid_1_0_0"):
                settled = tag == "grid_0_0_0" or "window" in job.name
                values.update({f"pre_{tag}": 0.0, f"mid_{tag}": 0.6 if settled else 0.3, f"end_{tag}": 0.0,
                               **{f"{key}_{tag}": 1e-9 for key in ("delay1", "slew1", "delay2", "slew2",
                                                                   "settle1", "settle2")}})
            found.append(spice.Result(job.name, values, folder=f"/runs/{job.name}"))
        return found

    monkeypatch.setattr(spice, "run_all", run_all)
    characterise.run_units([unit], kit_conventions, "/runs", 1, 2, slews=2)
    assert [name for name, _ in runs] == [f"{unit.name}_0", f"{unit.name}_0_window1"]
    assert len(runs[0][1]) == 2 and len(runs[1][1]) == 1
    assert all(isinstance(value, dict) for value in unit.measured.values())


@pytest.mark.long
def test_tables_same_in_decks_of_several_slews(ci_kit, slow, kit_conventions, tmp_path):
    # One arc's grid with three slews a deck, one after another, against decks of one slew each
    corner = slow("ss")
    slews, loads = [0.01, 0.3, 10.0], [0.0005, 0.01, 0.1]
    apart, together = wide_unit(ci_kit, corner, slews, loads), wide_unit(ci_kit, corner, slews, loads)
    apart.window = together.window = 20e-9
    characterise.run_units([apart], kit_conventions, tmp_path / "apart", 4, 2)
    characterise.run_units([together], kit_conventions, tmp_path / "together", 4, 2, slews=3)
    assert len([path for path in (tmp_path / "together").glob("grid_*") if "_window" not in path.name]) == 1
    for tag, _, _ in apart.points:
        assert isinstance(apart.measured[tag], dict), (tag, apart.measured[tag])
        for name in ("delay1", "slew1", "delay2", "slew2"):
            assert together.measured[tag][name] == pytest.approx(apart.measured[tag][name], rel=1e-6), (tag, name)
