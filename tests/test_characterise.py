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
                                          "charge_rise_sleep": -0.6e-15})
    pins, misses = characterise.read_capacitance(result, cell, VDD)
    assert pins == {"A": pytest.approx({"rise_capacitance": 0.002, "fall_capacitance": 0.0015}, rel=1e-9)}
    assert misses == [{"what": f"{cell.full} SLEEP capacitance", "reason": "charges -6e-16, None"}]


@pytest.mark.parametrize("rise, fall", [(1.2e-15, 0.9e-15), (-1.2e-15, -0.9e-15), (0.0, 0.9e-15)])
def test_read_capacitance_wrong_sign(ci_kit, rise, fall):
    cell = ci_kit.cell("lpflow_inputiso1p_1")
    result = spice.Result("capacitance", {"charge_rise_a": rise, "charge_fall_a": fall,
                                          "charge_rise_sleep": -1e-15, "charge_fall_sleep": 1e-15})
    pins, misses = characterise.read_capacitance(result, cell, VDD)
    assert set(pins) == {"SLEEP"}
    assert [miss["what"] for miss in misses] == [f"{cell.full} A capacitance"]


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
