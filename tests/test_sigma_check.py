"""The second simulation of sigma: reading both figures, and the factor of 1.5 in both directions."""

import json

import pytest

import sigma_check


@pytest.mark.parametrize("value, other, within", [
    (0.30, 0.201, True), (0.30, 0.1987, False), (0.201, 0.30, True), (0.1987, 0.30, False), (0.0, 0.28, False)])
def test_factor(value, other, within):
    assert sigma_check.judge(value, other)[1] is within


def fit_file(tmp_path, centre=(3, 7)):
    folder = tmp_path / "fit" / sigma_check.CORNER
    folder.mkdir(parents=True)
    point = {"slew_index": 3, "load_index": 7, "tables": {"cell_rise": {"mean": 300.0, "sigma": 90.0, "samples": 200}}}
    other = {"slew_index": 0, "load_index": 0, "tables": {"cell_rise": {"mean": 100.0, "sigma": 1.0, "samples": 150}}}
    fitted = {"centre": list(centre), "arcs": [{"related_pin": "A", "pin": "X", "points": [other, point]}]}
    (folder / f"{sigma_check.CELL}.json").write_text(json.dumps(fitted))


def test_ours_at_the_centre(tmp_path):
    fit_file(tmp_path)
    assert sigma_check.ours(tmp_path) == (pytest.approx(0.3), 200)


def test_ours_refuses_a_missing_centre(tmp_path):
    fit_file(tmp_path, centre=(4, 4))
    with pytest.raises(sigma_check.SigmaError, match=r"no cell_rise fit at the centre \[4, 4\]"):
        sigma_check.ours(tmp_path)
    with pytest.raises(sigma_check.SigmaError, match="missing"):
        sigma_check.ours(tmp_path / "absent")


def test_signoffs_figure(tmp_path):
    report = tmp_path / "report.json"
    report.write_text(json.dumps({"figures": {sigma_check.ROW: 0.2011}}))
    assert sigma_check.signoffs(report) == 0.2011
    report.write_text(json.dumps({"figures": {}}))
    with pytest.raises(sigma_check.SigmaError, match=f"no figure {sigma_check.ROW}"):
        sigma_check.signoffs(report)
    with pytest.raises(sigma_check.SigmaError, match="missing"):
        sigma_check.signoffs(tmp_path / "absent.json")
