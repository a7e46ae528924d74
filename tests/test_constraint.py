"""Setup, hold and pulse-width searches of the latch: the bisection, the pass rule and a second simulation."""

import pytest

from palsub import characterise, constraint, spice

CELL = "lpflow_inputisolatch_1"
SLEWS = [3.6, 3277.8]
WINDOW = 10e-6
LOAD = 0.0005


@pytest.fixture(scope="module")
def latch_conventions(ci_kit):
    from palsub.conventions import read_conventions
    return read_conventions(str(ci_kit.shipped), ["sky130_fd_sc_hd__" + CELL])


@pytest.fixture(scope="module")
def corner(typical):
    return typical("tt")


def search(tag):
    return next(found for found in constraint.searches(SLEWS) if found.tag == tag)


def run_group(ci_kit, corner, conventions, tags, steps, folder):
    group = [search(tag) for tag in tags]
    deck = constraint.deck(ci_kit.cell(CELL), corner, group, WINDOW, LOAD, conventions, 1, 1, steps)
    result = spice.run(spice.Job("constraint", deck), folder)
    assert result.errors == []
    return result, constraint.read(result, group, 1)


# Grid and decks

def test_searches_and_decks():
    found = constraint.searches(SLEWS)
    assert len(found) == 2 * 2 * 9 + 2 * 3
    assert constraint.constraint_index(SLEWS) == [3.6, (3.6 + 3277.8) / 2, 3277.8]
    decks = constraint.groups(found)
    assert list(decks) == ["setup_0", "setup_1", "setup_2", "hold_0", "hold_1", "hold_2", "pulse"]
    assert sorted(item.tag for items in decks.values() for item in items) == sorted(item.tag for item in found)
    assert {item.related for item in decks["hold_1"]} == {(3.6 + 3277.8) / 2}


def test_tables_by_hand():
    found = {item.tag: {"search": item, "boundaries": [float(number)], "reasons": []}
             for number, item in enumerate(constraint.searches(SLEWS))}
    tables, misses = constraint.tables(found, SLEWS)
    assert misses == []
    setup, hold, pulse = tables
    # setup_rise_i_j is the (3 i + j)th search, setup_fall follows after nine
    assert setup["rise_constraint"][1][2] == 5.0 and setup["fall_constraint"][0][0] == 9.0
    assert hold["rise_constraint"][2][1] == 18 + 7
    # The longer of writing a 1 (36 to 38) and a 0 (39 to 41)
    assert pulse["rise_constraint"] == [39.0, 40.0, 41.0]
    assert (pulse["timing_type"], pulse["related_output_pin"]) == ("min_pulse_width", "Q")


def test_tables_with_a_miss():
    found = {item.tag: {"search": item, "boundaries": [1.0], "reasons": []} for item in constraint.searches(SLEWS)}
    found["hold_fall_2_0"] = {"search": search("hold_fall_2_0"), "boundaries": [None],
                              "reasons": ["instance 0: fails even at 5000 ns"]}
    tables, misses = constraint.tables(found, SLEWS)
    assert tables is None
    assert misses == ["hold_fall_2_0: instance 0: fails even at 5000 ns"]


@pytest.mark.parametrize("values, reason", [
    ({"low": -1e-7, "high": 2e-7, "undisturbed": 1e-7, "passing": 1.0, "failing": 1.0}, None),
    ({"low": -1e-7, "high": 2e-7, "undisturbed": -1.0, "passing": 0.0, "failing": 1.0},
     "instance 0: fails at both ends of its range, and its bisection ended between -100 and 200 ns, no reference delay"),
    ({"low": -1e-7, "high": 2e-7, "undisturbed": 1e-7, "passing": 0.0, "failing": 0.0},
     "instance 0: fails even at 200 ns"),
    ({"low": -1e-7, "high": 2e-7, "undisturbed": 1e-7, "passing": 1.0, "failing": 0.0},
     "instance 0: passes even at -100 ns, the end of its range"),
    ({"low": -1e-7, "undisturbed": 1e-7, "passing": 1.0, "failing": 1.0}, "instance 0: no high printed")])
def test_read(values, reason):
    item = search("setup_rise_0_0")
    result = spice.Result("constraint", {f"result_{name}_{item.tag}_0": value for name, value in values.items()})
    found = constraint.read(result, [item], 1)[item.tag]
    if reason is None:
        assert found["boundaries"] == [pytest.approx(200.0)] and found["reasons"] == []
    else:
        assert found["boundaries"] == [None] and found["reasons"] == [reason]


def test_read_a_pulse_at_its_ramp():
    # A pulse that writes even as a triangle one ramp long has that width as its boundary
    item = search("pulse_rise_2")
    values = {"low": 5.5e-6, "high": 9e-6, "undisturbed": 1.0, "passing": 1.0, "failing": 0.0}
    result = spice.Result("constraint", {f"result_{name}_{item.tag}_0": value for name, value in values.items()})
    found = constraint.read(result, [item], 1)[item.tag]
    assert found["boundaries"] == [pytest.approx(5500.0)] and found["reasons"] == []


# Bisection in the deck, bounded by count

@pytest.mark.parametrize("steps", [3, 5])
def test_bisection_steps(ci_kit, corner, latch_conventions, tmp_path, steps):
    result, found = run_group(ci_kit, corner, latch_conventions, ["hold_rise_0_0"], steps, tmp_path)
    low = result.get("result_low_hold_rise_0_0_0")
    high = result.get("result_high_hold_rise_0_0_0")
    times = constraint.schedule("hold", WINDOW, 0, 0)
    assert high - low == pytest.approx((times["pass"] - times["fail"]) / 2 ** steps, rel=1e-9)
    assert found["hold_rise_0_0"]["boundaries"] == [pytest.approx(high * 1e9)]


# The push-out rule on a made-up output

PUSH = """* push-out rule on a made-up output
vout out 0 pwl(0 0 {cross_start:.12e} 0 {cross_end:.12e} 0.6)
.control
let dstart_t = {dstart:.12e}
let du_t = {undisturbed:.12e}
let deadline_t = 0
let pass_t = 0
tran 1n 20u
{verdict}
let result_t = pass_t
print result_t
.endc
.end
"""


@pytest.mark.parametrize("share, passes", [(1.29, True), (1.31, False)])
def test_push_out(ngspice, tmp_path, share, passes):
    # Q crosses 50% at share times the undisturbed delay after the D edge's 50% point
    undisturbed, dstart, data_ramp = 1e-6, 2e-6, 0.0
    crossing = dstart + share * undisturbed
    item = search("setup_rise_0_0")
    times = {"end": 20e-6}
    verdict = "\n".join(constraint.verdict_lines(item, "t", "out", 0.6, times, data_ramp))
    deck = PUSH.format(cross_start=crossing - 1e-9, cross_end=crossing + 1e-9, dstart=dstart,
                       undisturbed=undisturbed, verdict=verdict)
    assert ngspice(deck, tmp_path)["result_t"] == (1.0 if passes else 0.0)


# A second simulation at the written setup time and 30% short of it

SECOND = """* plain transient of the latch: D rises {offset:.6e} s before SLEEP_B falls
.lib "{models}" tt
.include "{netlist}"
.temp 25
vvpwr vpwr 0 0.6
vvpb vpb 0 0.6
vvgnd vgnd 0 0
vvnb vnb 0 0
vd d 0 pwl(0 0 {dstart:.12e} 0 {dend:.12e} 0.6)
ven en 0 pwl(0 0.6 {close:.12e} 0.6 {closeend:.12e} 0)
xcell d en vgnd vnb vpb vpwr q sky130_fd_sc_hd__lpflow_inputisolatch_1
cq q 0 0.5f
.control
tran 2n {stop:.6e}
meas tran qend find v(q) at={last:.6e}
meas tran qcross when v(q)=0.3 rise=1
.endc
.end
"""


@pytest.mark.long
def test_setup_against_a_plain_transient(ci_kit, corner, latch_conventions, ngspice, tmp_path):
    result, found = run_group(ci_kit, corner, latch_conventions, ["setup_rise_2_2"], 10, tmp_path / "search")
    setup = found["setup_rise_2_2"]["boundaries"][0] * 1e-9
    undisturbed = result.get("result_undisturbed_setup_rise_2_2_0")
    ramp = characterise.ramp_time(SLEWS[-1], latch_conventions)
    times = constraint.schedule("setup", WINDOW, ramp, ramp)
    close_middle = times["close"] + ramp / 2
    assert ci_kit.cell(CELL).ports == ["D", "SLEEP_B", "VGND", "VNB", "VPB", "VPWR", "Q"]

    def plain(offset, folder):
        dstart = close_middle - offset - ramp / 2
        deck = SECOND.format(offset=offset, models=ci_kit.models, netlist=ci_kit.netlist, dstart=dstart,
                             dend=dstart + ramp, close=times["close"], closeend=times["close"] + ramp,
                             stop=times["end"], last=times["end"] * 0.999)
        printed = ngspice(deck, tmp_path / folder)
        crossing = printed.get("qcross")
        delay = None if crossing is None else crossing - (dstart + ramp / 2)
        return printed["qend"], delay

    # At the written setup Q takes the new data within 1.3 times its undisturbed delay
    end, delay = plain(setup, "written")
    assert end > 0.54 and delay is not None and delay <= 1.3 * undisturbed * 1.001
    # 30% short of it the latch is disturbed: Q keeps the old data or arrives later than the rule allows
    end, delay = plain(setup - 0.3 * abs(setup), "short")
    assert end < 0.06 or delay is None or delay > 1.3 * undisturbed


# The functional-yield margin of one setup, checked on a separate seed list

# Slews and window of the latch's constraint decks at ss_n40C_1v28 in the CI build
SLOW_SLEWS = [0.01074435, 6.467834]
SLOW_WINDOW = 33.74564346e-9

# At tt_025C_0v60 one of these ten samples needs more than a tenth of the window beyond its nominal setup,
# which blocks the margin, and with a wider bracket the three-parameter log-normal writes about 72 us,
# beyond the reference edge. Listed in signoff/pending as latch-margin-tt-tail.
MARGIN_CASES = [pytest.param("ss", id="ss"),
                pytest.param("tt", id="tt", marks=pytest.mark.xfail(
                    strict=True, reason="listed miss latch-margin-tt-tail: no margin at tt from ten samples"))]


@pytest.mark.long
@pytest.mark.parametrize("process", MARGIN_CASES)
def test_setup_margin_on_a_separate_list(ci_kit, typical, slow, latch_conventions, tmp_path, process):
    corners, slews, window = (slow, SLOW_SLEWS, SLOW_WINDOW) if process == "ss" else (typical, SLEWS, WINDOW)
    group = [next(found for found in constraint.searches(slews) if found.tag == "setup_rise_1_1")]
    deck = constraint.deck(ci_kit.cell(CELL), corners(process), group, window, LOAD, latch_conventions, 1, 1, 10)
    result = spice.run(spice.Job("constraint", deck), tmp_path / "nominal")
    assert result.errors == []
    nominal = constraint.read(result, group, 1)["setup_rise_1_1"]["boundaries"][0]
    tables = [{"timing_type": "setup_falling", "rise_constraint": [[nominal] * 3] * 3}]
    settings = {"instances": 10, "seed": 3001, "check_seed": 3002, "steps": 7, "bracket_share": 0.1}
    records, misses = constraint.margins(ci_kit.cell(CELL), corners(f"{process}_mm"), slews, LOAD, window, tables,
                                         latch_conventions, settings, tmp_path / "margin", 8, ("setup_rise_1_1",))
    assert "setup_rise_1_1" in records, misses
    record = records["setup_rise_1_1"]
    assert record["check_yield"] == 1.0, \
        f"functional yield {record['check_yield']:.2f} of the written setup on the separate seed list"
    assert record["margin"] >= record["counted"] >= nominal


def test_shifted_tables():
    # Each table moves by its centre's margin over its nominal boundary; the pulse by the longer of its two
    tables = [{"timing_type": "setup_falling", "rise_constraint": [[1.0, 2.0, 3.0]] * 3,
               "fall_constraint": [[4.0, 5.0, 6.0]] * 3},
              {"timing_type": "min_pulse_width", "rise_constraint": [7.0, 8.0, 9.0]}]
    records = {"setup_rise_1_1": {"shift": 0.5}, "setup_fall_1_1": {"shift": -0.25},
               "pulse_rise_1": {"margin": 6.0, "nominal": 5.0}, "pulse_fall_1": {"margin": 9.5, "nominal": 8.0}}
    setup, pulse = constraint.shifted(tables, records)
    assert setup["rise_constraint"][2] == [1.5, 2.5, 3.5]
    assert setup["fall_constraint"][0] == [3.75, 4.75, 5.75]
    assert pulse["rise_constraint"] == [8.5, 9.5, 10.5]
    assert tables[0]["rise_constraint"][0] == [1.0, 2.0, 3.0]


# A sample outside its bracket

@pytest.mark.parametrize("outside", ["passing", "failing"])
def test_sample_outside_its_bracket_blocks_the_margin(ci_kit, corner, latch_conventions, outside):
    tables = [{"timing_type": "setup_falling", "rise_constraint": [[10.0] * 3] * 3}]
    settings = {"instances": 20, "seed": 3001, "check_seed": 3002, "steps": 7, "bracket_share": 0.1}
    steps = constraint.margin_steps(ci_kit.cell(CELL), corner, SLEWS, LOAD, WINDOW, tables, latch_conventions,
                                    settings, ("setup_rise_1_1",))
    jobs = next(steps)
    values = {}
    for number in range(20):
        tag = f"setup_rise_1_1_{number}"
        values.update({f"result_low_{tag}": 9e-9 + number * 1e-11, f"result_high_{tag}": 1e-8 + number * 1e-11,
                       f"result_undisturbed_{tag}": 1e-8, f"result_passing_{tag}": 1.0,
                       f"result_failing_{tag}": 1.0})
    # Instance 7 fails at the passing end of its bracket, or passes at its failing end
    values[f"result_{outside}_setup_rise_1_1_7"] = 0.0
    checks = steps.send([spice.Result(jobs[0].name, values)])
    assert checks == []
    with pytest.raises(StopIteration) as done:
        steps.send([])
    records, misses = done.value.value
    assert records == {}
    assert any("1 of 20 samples have no boundary inside the bracket" in line for line in misses)


# The push-out rule in a real deck, against a reference delay of its own transient

@pytest.fixture(scope="module")
def fine_setup(ci_kit, corner, latch_conventions, tmp_path_factory):
    """The nominal setup of D rising at the fastest transitions, bisected to 30 ps inside -60 to 60 ns."""
    item = search("setup_rise_0_0")
    deck = constraint.deck(ci_kit.cell(CELL), corner, [item], WINDOW, LOAD, latch_conventions, 1, 1, 12,
                           {item.tag: (-60e-9, 60e-9)})
    result = spice.run(spice.Job("constraint", deck), tmp_path_factory.mktemp("fine"))
    assert result.errors == []
    found = constraint.read(result, [item], 1)[item.tag]
    assert found["reasons"] == []
    return found["boundaries"][0] * 1e-9, result.get("result_undisturbed_setup_rise_0_0_0")


@pytest.mark.long
def test_push_out_fails_short_of_the_boundary(ci_kit, corner, latch_conventions, fine_setup, ngspice, tmp_path):
    boundary, reference = fine_setup
    item = search("setup_rise_0_0")
    short = boundary - 2e-9
    deck = constraint.deck(ci_kit.cell(CELL), corner, [item], WINDOW, LOAD, latch_conventions, 1, 1, 0,
                           {item.tag: (short, short)})
    result = spice.run(spice.Job("constraint", deck), tmp_path / "short")
    found = constraint.read(result, [item], 1)[item.tag]
    assert found["boundaries"] == [None] and "fails at both ends" in found["reasons"][0]
    assert result.get("result_undisturbed_setup_rise_0_0_0") == pytest.approx(reference, rel=1e-6)

    # A plain transient 2 ns short: Q takes the data, later than 1.3 times the reference
    ramp = characterise.ramp_time(SLEWS[0], latch_conventions)
    times = constraint.schedule("setup", WINDOW, ramp, ramp)
    dstart = times["close"] + ramp / 2 - short - ramp / 2
    printed = ngspice(SECOND.format(offset=short, models=ci_kit.models, netlist=ci_kit.netlist, dstart=dstart,
                                    dend=dstart + ramp, close=times["close"], closeend=times["close"] + ramp,
                                    stop=times["end"], last=times["end"] * 0.999), tmp_path / "plain")
    delay = printed["qcross"] - (dstart + ramp / 2)
    assert printed["qend"] > 0.54 and delay > 1.3 * reference


@pytest.mark.long
def test_bracket_on_the_failing_side_fails_at_both_ends(ci_kit, corner, latch_conventions, fine_setup, tmp_path):
    boundary, _ = fine_setup
    item = search("setup_rise_0_0")
    deck = constraint.deck(ci_kit.cell(CELL), corner, [item], WINDOW, LOAD, latch_conventions, 1, 1, 3,
                           {item.tag: (boundary - 30e-9, boundary - 14e-9)})
    result = spice.run(spice.Job("constraint", deck), tmp_path)
    found = constraint.read(result, [item], 1)[item.tag]
    assert found["boundaries"] == [None]
    assert found["reasons"][0].startswith("instance 0: fails at both ends of its range")


@pytest.mark.long
def test_each_data_transition_has_its_own_reference(ci_kit, corner, latch_conventions, tmp_path):
    # Both searches run at the reference edge itself, a full window before the closing edge
    items = [search("setup_rise_0_0"), search("setup_rise_0_2")]
    deck = constraint.deck(ci_kit.cell(CELL), corner, items, WINDOW, LOAD, latch_conventions, 1, 1, 0,
                           {item.tag: (WINDOW, WINDOW) for item in items})
    result = spice.run(spice.Job("constraint", deck), tmp_path)
    fastest, slowest = (result.get(f"result_undisturbed_{item.tag}_0") for item in items)
    assert 0 < fastest and 2 * fastest < slowest
    # Undisturbed capture at the slowest transition passes the rule
    assert result.get("result_passing_setup_rise_0_2_0") == 1.0


@pytest.mark.parametrize("step, blocked", [(1e-6, True), (-1e-6, False)])
def test_written_value_beyond_the_reference_edge_blocks_the_margin(ci_kit, corner, latch_conventions, monkeypatch,
                                                                    step, blocked):
    # The reference edge of a setup search is a full window before the closing edge
    reach = WINDOW * 1e9
    monkeypatch.setattr(constraint.margin, "margin", lambda values, what: {
        "margin": reach + step, "rule": "lognormal", "counted": max(values)})
    tables = [{"timing_type": "setup_falling", "rise_constraint": [[10.0] * 3] * 3}]
    settings = {"instances": 3, "seed": 3001, "check_seed": 3002, "steps": 7, "bracket_share": 0.1}
    steps = constraint.margin_steps(ci_kit.cell(CELL), corner, SLEWS, LOAD, WINDOW, tables, latch_conventions,
                                    settings, ("setup_rise_1_1",))
    jobs = next(steps)
    values = {}
    for number in range(3):
        tag = f"setup_rise_1_1_{number}"
        values.update({f"result_low_{tag}": 9e-9, f"result_high_{tag}": 1e-8, f"result_undisturbed_{tag}": 1e-8,
                       f"result_passing_{tag}": 1.0, f"result_failing_{tag}": 1.0})
    checks = steps.send([spice.Result(jobs[0].name, values)])
    assert len(checks) == (0 if blocked else 1)
    if blocked:
        with pytest.raises(StopIteration) as done:
            steps.send([])
        records, misses = done.value.value
        assert records == {} and "lies beyond the reference edge at 1e+04 ns" in misses[0]
