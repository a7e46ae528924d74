"""Constant-current thresholds, V_T,ref and the supply points built on it."""

import tomllib
from pathlib import Path

import pytest

from palsub import config, kit, spice, threshold

ROOT = Path(__file__).parents[1]


@pytest.mark.parametrize("process, temp, vdd, name", [
    ("tt", 25, 0.6, "tt_025C_0v60"),
    ("ss", -40, 1.28, "ss_n40C_1v28"),
    ("ff", 100, 1.95, "ff_100C_1v95"),
    ("tt", 25.0, 0.45, "tt_025C_0v45"),
])
def test_corner_name(process, temp, vdd, name):
    assert threshold.corner_name(process, temp, vdd) == name


# Supply points

TABLE = {"tt_25": {"process": "tt", "temp": 25, "vt_ref": 0.7446},
         "ss_-40": {"process": "ss", "temp": -40, "vt_ref": None}}


@pytest.mark.parametrize("k, vdd, name", [
    # 0.7446 x 0.7990 = 0.59494 V and 0.7446 x 0.7992 = 0.59508 V, either side of the 0.595 V edge
    (0.7990, 0.59, "tt_025C_0v59"),
    (0.7992, 0.60, "tt_025C_0v60"),
    # 0.7446 x 0.6043 = 0.44996 V and 0.7446 x 0.6045 = 0.45011 V, either side of the 0.45 V point
    (0.6043, 0.45, "tt_025C_0v45"),
    (0.6045, 0.45, "tt_025C_0v45"),
])
def test_supply_rounding(k, vdd, name):
    [point] = threshold.supplies(TABLE, [{"process": "tt", "temp": 25, "k": k}])
    assert point["vdd"] == vdd
    assert point["corner"] == name
    assert point["k"] == k
    assert point["vt_ref"] == 0.7446


def test_fixed_supply():
    # A fixed vdd needs no V_T,ref and is not rounded
    [point] = threshold.supplies(TABLE, [{"process": "ss", "temp": -40, "vdd": 1.28}])
    assert point == {"corner": "ss_n40C_1v28", "process": "ss", "temp": -40, "k": None, "vdd": 1.28,
                     "vt_ref": None}


def test_k_without_reference():
    with pytest.raises(kit.KitError, match="corner ss -40 C: no V_T,ref"):
        threshold.supplies(TABLE, [{"process": "ss", "temp": -40, "k": 0.8}])


# V_T,ref from made-up sweep results

def fake_measure(monkeypatch, found):
    """threshold.measure on results that give each device the threshold in found (None: never met)."""
    def run_all(jobs, root, workers):
        results = []
        for job in jobs:
            device = next(name for name in sorted(found, key=len, reverse=True) if job.name.endswith(name))
            value = found[device]
            values = {"current_end": 1e-9} if value is None else {"threshold": value}
            results.append(spice.Result(job.name, values, folder=f"/runs/{job.name}"))
        return results
    monkeypatch.setattr(spice, "run_all", run_all)
    return threshold.measure("/models/sky130.lib.spice", [("tt", 25)], "/runs", 1)


@pytest.mark.parametrize("nfet, pfet, reference", [
    (0.70, -0.74, 0.74),
    (0.74, -0.70, 0.74),
])
def test_reference_is_larger(monkeypatch, nfet, pfet, reference):
    # The hvt and special devices are larger still, and must not set the reference
    table, misses = fake_measure(monkeypatch, {"nfet_01v8": nfet, "pfet_01v8": pfet,
                                               "pfet_01v8_hvt": -0.90, "special_nfet_01v8": 0.95})
    assert misses == []
    entry = table["tt_25"]
    assert entry["vt_ref"] == reference
    assert entry["devices"] == {"nfet_01v8": abs(nfet), "pfet_01v8": abs(pfet), "pfet_01v8_hvt": 0.90,
                                "special_nfet_01v8": 0.95}


def test_reference_needs_both(monkeypatch):
    table, misses = fake_measure(monkeypatch, {"nfet_01v8": None, "pfet_01v8": -0.74,
                                               "pfet_01v8_hvt": -0.90, "special_nfet_01v8": 0.95})
    assert table["tt_25"]["vt_ref"] is None
    assert [miss["what"] for miss in misses] == ["threshold nfet_01v8 at tt_25"]
    assert "never met 2.800e-07 A" in misses[0]["reason"]


# Second simulation: the current at the reported threshold

HAND_CHECK = """\
* drain current of both reference devices at their reported thresholds, |VDS| = 50 mV
.lib "{models}" tt
.temp 25

vnd ndrain 0 0.05
vng ngate 0 {nfet}
xn ndrain ngate 0 0 sky130_fd_pr__nfet_01v8 w=420000u l=150000u

vpd pdrain 0 -0.05
vpg pgate 0 -{pfet}
xp pdrain pgate 0 0 sky130_fd_pr__pfet_01v8 w=420000u l=150000u

.control
set num_threads=1
op
let nfet_current = -i(vnd)
let pfet_current = i(vpd)
print nfet_current
print pfet_current
.endc
.end
"""


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    return tmp_path_factory.mktemp("threshold")


@pytest.fixture(scope="module")
def measured(ci_kit, runs):
    """Both corners of the configurations, whose tt entry the hand checks take."""
    return threshold.measure(str(ci_kit.models), [("tt", 25), ("ss", -40)], runs, 8)


def test_measured_reference(measured):
    table, misses = measured
    assert misses == []
    devices = table["tt_25"]["devices"]
    assert set(devices) == set(threshold.GEOMETRY)
    assert table["tt_25"]["vt_ref"] == max(devices["nfet_01v8"], devices["pfet_01v8"])


def test_current_at_threshold(measured, ci_kit, ngspice, tmp_path):
    # 100 nA x W/L with the cells' minimum devices, W = 0.42 um and L = 0.15 um
    criterion = 100e-9 * 0.42 / 0.15
    devices = measured[0]["tt_25"]["devices"]
    found = ngspice(HAND_CHECK.format(models=ci_kit.models, nfet=devices["nfet_01v8"],
                                      pfet=devices["pfet_01v8"]), tmp_path)
    assert found["nfet_current"] == pytest.approx(criterion, rel=0.02)
    assert found["pfet_current"] == pytest.approx(criterion, rel=0.02)


def test_current_at_sweep_end(measured, runs):
    # The current at the end of the sweep is what a miss reports when the criterion is never met
    for device in ("nfet_01v8", "pfet_01v8"):
        values, failed, _ = spice.parse((runs / f"threshold_tt_25_{device}" / "ngspice.log").read_text())
        assert "current_end" not in failed
        assert values["current_end"] > 100e-9 * 0.42 / 0.15


# Supply points of the configurations against signoff's corners

@pytest.mark.parametrize("configuration, signoff", [("ci.toml", "ci.toml"), ("lpflow.toml", "palsub.toml")])
def test_supplies_match_signoff(measured, configuration, signoff):
    # The ss corner has a fixed vdd, but supplies() looks its entry up all the same
    table, misses = measured
    assert misses == []
    corners = config.load(ROOT / "configs" / configuration)["corners"]
    points = {point["corner"]: point["vdd"] for point in threshold.supplies(table, corners)}
    wanted = {corner["name"]: corner["vdd"]
              for corner in tomllib.loads((ROOT / "signoff" / signoff).read_text())["corner"]}
    assert points == pytest.approx(wanted, abs=1e-9)
