"""Hand estimate of the mismatch spread of inputiso1p_1 A to X."""

import math
import re
from pathlib import Path

import pytest

from palsub import mismatch

# Per-device Vth matching constant as the kit writes it in continuous/models_global.spice
OWN_SEARCH = r"^\+\s*sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*([0-9.eE+-]+)\s*;"


def own_coefficient(models, device):
    """The coefficient by a plain search of the one file that sets it."""
    text = (Path(models).parent / "continuous" / "models_global.spice").read_text()
    found = re.findall(OWN_SEARCH.format(device=device), text, re.MULTILINE)
    assert len(found) == 1, f"{device}: {len(found)} definitions in continuous/models_global.spice"
    return float(found[0])


def kit_factor_nfet(w, l):
    """Geometry factors that multiply the nfet_01v8 draw in its delvto, continuous/models_fet.spice."""
    return (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)


def thermal_voltage():
    return 1.380649e-23 * (25 + 273.15) / 1.602176634e-19


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8_hvt"])
def test_coefficient_from_the_kit(ci_kit, device):
    value, path = mismatch.coefficient(ci_kit.models, device)
    assert value > 0
    assert path.name == "models_global.spice"
    assert value == own_coefficient(ci_kit.models, device)


def test_scale_of_the_netlist(ci_kit):
    assert mismatch.scale(ci_kit.models) == pytest.approx(1e-6)
    sizes = {device.name: (device.model, device.w_um, device.l_um)
             for device in mismatch.cell_devices(ci_kit.netlist, ci_kit.models, "lpflow_inputiso1p_1")}
    assert sizes["X2"] == ("nfet_01v8", pytest.approx(0.42), pytest.approx(0.15))
    assert sizes["X5"] == ("pfet_01v8_hvt", pytest.approx(1.0), pytest.approx(0.15))


def test_sigma_vth_by_hand(ci_kit):
    nfet = own_coefficient(ci_kit.models, "nfet_01v8")
    term = mismatch.mismatch_term(ci_kit.models, "nfet_01v8", 0.42, 0.15)
    assert term["area_sigma"] == pytest.approx(nfet / math.sqrt(0.42 * 0.15), rel=1e-12)
    assert term["kit_factor"] == pytest.approx(kit_factor_nfet(0.42, 0.15), rel=1e-9)
    assert mismatch.sigma_vth(ci_kit.models, "nfet_01v8", 0.42, 0.15) == pytest.approx(
        nfet / math.sqrt(0.42 * 0.15) * kit_factor_nfet(0.42, 0.15), rel=1e-9)

    # The hvt pfet adds its draw outside the geometry factors
    pfet = own_coefficient(ci_kit.models, "pfet_01v8_hvt")
    assert mismatch.sigma_vth(ci_kit.models, "pfet_01v8_hvt", 1.0, 0.15) == pytest.approx(
        pfet / math.sqrt(1.0 * 0.15), rel=1e-9)


@pytest.mark.parametrize("edge, expected", [
    ("rise", [("a_68_297#", "fall", ["X2"]), ("X", "rise", ["X5"])]),
    ("fall", [("a_68_297#", "rise", ["X0", "X4"]), ("X", "fall", ["X1"])]),
])
def test_devices_of_each_stage(ci_kit, edge, expected):
    estimate = mismatch.hand_estimate(ci_kit.netlist, ci_kit.models, edge=edge)
    assert [(stage["node"], stage["edge"], [device["name"] for device in stage["devices"]])
            for stage in estimate["stages"]] == expected


@pytest.mark.parametrize("shares", [None, (0.3, 0.7)])
def test_estimate_by_hand(ci_kit, shares):
    estimate = mismatch.hand_estimate(ci_kit.netlist, ci_kit.models, "lpflow_inputiso1p_1", temp=25.0,
                                      slope=1.4, shares=shares)
    first, second = shares or (0.5, 0.5)
    swing = 1.4 * thermal_voltage()
    plain = own_coefficient(ci_kit.models, "nfet_01v8") / math.sqrt(0.42 * 0.15)
    nfet = plain * kit_factor_nfet(0.42, 0.15)
    pfet = own_coefficient(ci_kit.models, "pfet_01v8_hvt") / math.sqrt(1.0 * 0.15)
    # The plan's estimate takes the coefficient over sqrt(W L); the kit's delvto scales the nfet's draw
    variance = (first * plain / swing) ** 2 + (second * pfet / swing) ** 2
    kit_variance = (first * nfet / swing) ** 2 + (second * pfet / swing) ** 2

    assert estimate["table"] == "cell_rise" and estimate["arc"] == "A->X"
    assert estimate["thermal_voltage"] == pytest.approx(0.025693, abs=1e-6)
    assert [stage["share"] for stage in estimate["stages"]] == pytest.approx([first, second])
    assert [stage["devices"][0]["sigma_vth"] for stage in estimate["stages"]] == pytest.approx([nfet, pfet])
    assert estimate["sigma_ln"] == pytest.approx(math.sqrt(variance), rel=1e-9)
    assert estimate["sigma_over_mean"] == pytest.approx(math.sqrt(math.exp(variance) - 1), rel=1e-9)
    assert estimate["kit_sigma_over_mean"] == pytest.approx(math.sqrt(math.exp(kit_variance) - 1), rel=1e-9)
    assert 0.05 < estimate["sigma_over_mean"] < estimate["kit_sigma_over_mean"] < 1.0


def test_shares_must_split_the_delay(ci_kit):
    with pytest.raises(mismatch.MismatchError, match="shares"):
        mismatch.hand_estimate(ci_kit.netlist, ci_kit.models, shares=(0.5, 0.6))


def test_parallel_paths_are_refused(ci_kit):
    with pytest.raises(mismatch.MismatchError, match="channel paths"):
        mismatch.hand_estimate(ci_kit.netlist, ci_kit.models, cell="lpflow_clkinvkapwr_8")


def test_section_without_mismatch_fails(ci_kit):
    with pytest.raises(mismatch.MismatchError, match="no threshold mismatch"):
        mismatch.sigma_vth(ci_kit.models, "nfet_01v8", 0.42, 0.15, section="tt")


def test_missing_model_file_is_named(tmp_path):
    models = tmp_path / "nokit" / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(mismatch.MismatchError, match=re.escape(str(models))):
        mismatch.coefficient(models, "nfet_01v8")


def test_garbled_model_file_is_named(tmp_path):
    models = tmp_path / "sky130.lib.spice"
    models.write_text("this is not a model library\n\x00\x01\n")
    with pytest.raises(mismatch.MismatchError, match=re.escape(str(models))):
        mismatch.coefficient(models, "nfet_01v8")


def test_model_file_without_the_coefficient_is_named(tmp_path):
    models = tmp_path / "sky130.lib.spice"
    (tmp_path / "global.spice").write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ; Pmos VT\n")
    models.write_text(".lib tt_mm\n.param MC_MM_SWITCH=1\n.include global.spice\n.endl tt_mm\n")
    with pytest.raises(mismatch.MismatchError, match=re.escape(str(models))):
        mismatch.coefficient(models, "nfet_01v8")
