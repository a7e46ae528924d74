"""Deck templates and the reader of ngspice output."""

import pytest

from palsub import spice, threshold

TEMPLATE = "* small deck\nr1 {{top}} {{bottom}} {{value}}\n.tran {{step}} {{value}}\n.end\n"

# Output of a finished run as ngspice 45 prints it, one measurement failed
OUTPUT = """\
Circuit: * palsub arc
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
No. of Data Rows : 2020
d0                  =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09
Error: measure  d1  trig(TARG) : out of interval
 meas tran d1 trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!
v5                  =  9.685288e-01
leak0_vpwr = -0.0000000000e+00
Level0 = 5.9999992713e-01
Error: unknown subckt: xcell in out sky130_fd_sc_hd__nokit
Note: Simulation executed from .control section
"""


@pytest.fixture
def decks(tmp_path, monkeypatch):
    (tmp_path / "small.sp").write_text(TEMPLATE)
    monkeypatch.setattr(spice, "DECKS", tmp_path)
    return tmp_path


def test_render_fills(decks):
    text = spice.render("small.sp", {"top": "in", "bottom": 0, "value": 1.5e3, "step": "1n", "unused": 1})
    assert text == "* small deck\nr1 in 0 1500.0\n.tran 1n 1500.0\n.end\n"


@pytest.mark.parametrize("values, missing", [
    ({"top": "in", "bottom": 0, "value": 1}, "step"),
    ({"top": "in", "value": 1}, "bottom, step"),
])
def test_render_missing(decks, values, missing):
    with pytest.raises(spice.SpiceError, match=f"small.sp: no value for {missing}$"):
        spice.render("small.sp", values)


def test_render_missing_template(decks):
    with pytest.raises(FileNotFoundError):
        spice.render("absent.sp", {})


def test_shipped_template_filled():
    text = threshold.deck("/models/sky130.lib.spice", "tt", 25, "pfet_01v8")
    assert "{{" not in text and "}}" not in text
    assert "sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in text


def test_parse():
    values, failed, errors = spice.parse(OUTPUT)
    assert values == {"d0": 7.344776e-10, "v5": 0.9685288, "leak0_vpwr": 0.0, "level0": 0.59999992713}
    assert failed == ["d1"]
    assert errors == ["Error: unknown subckt: xcell in out sky130_fd_sc_hd__nokit"]


@pytest.mark.parametrize("order", ["value first", "failure first"])
def test_failed_is_no_value(order):
    # A failed measurement never becomes a number, even when a line of that name was printed too
    lines = ["d1 = 1.0e-09", " meas tran d1 when v(out)=0.3 rise=1 failed!"]
    if order == "failure first":
        lines.reverse()
    values, failed, _ = spice.parse("\n".join(lines))
    assert values == {}
    assert failed == ["d1"]


def test_result_get():
    values, failed, errors = spice.parse(OUTPUT)
    result = spice.Result("arc", values, failed, errors)
    assert result.get("Level0") == pytest.approx(0.59999992713, rel=1e-12)
    assert result.get("d1") is None
    assert result.get("absent") is None


@pytest.mark.parametrize("line", [
    "d0 = nan",
    "d0 = 12abc",
    "d0 =",
    "d0 = -",
    "d0 = 0x12",
    "d0 = 3.1234Warning: singular matrix",
    "d0 = 1.5e-09x",
    "d0 = 1,5e-09",
    "d0 = 1.2.3e-09",
])
def test_garbled_is_no_value(line):
    values, _, _ = spice.parse(line)
    assert "d0" not in values
