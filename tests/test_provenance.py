"""The record of the run that made a build, and the refusal of a build from uncommitted changes."""

import json

import pytest

from palsub import provenance

SETUP = {"name": "ci", "montecarlo": {"seeds": [1001, 1002]}}


def written(tmp_path, steps, configuration="ci"):
    (tmp_path / provenance.FILE).write_text(json.dumps({"configuration": configuration, "seeds": [1001, 1002],
                                                        "steps": steps}))
    return tmp_path


def test_record(tmp_path):
    provenance.record(tmp_path, SETUP, "nominal", "abc1234")
    provenance.record(tmp_path, SETUP, "liberty", "abc1234")
    assert provenance.read(tmp_path)["steps"] == {"nominal": "abc1234", "liberty": "abc1234"}
    assert provenance.text(tmp_path) == "palsub run of configuration ci, revision abc1234, seeds 1001,1002"


def test_record_of_another_configuration(tmp_path):
    written(tmp_path, {"nominal": "abc1234"}, configuration="lpflow")
    with pytest.raises(provenance.ProvenanceError, match="configuration lpflow, not ci"):
        provenance.record(tmp_path, SETUP, "liberty", "abc1234")


def test_clean_revision(tmp_path):
    assert provenance.clean_revision(written(tmp_path, {"nominal": "abc1234", "liberty": "abc1234"})) == "abc1234"


@pytest.mark.parametrize("steps, wanted, message", [
    ({"nominal": "abc1234-dirty", "liberty": "abc1234-dirty"}, None, "uncommitted changes"),
    ({"nominal": "abc1234", "liberty": "abc1234-dirty"}, None, "uncommitted changes"),
    ({"nominal": "abc1234-dirty", "liberty": "abc1234"}, None, "uncommitted changes"),
    ({"nominal": "abc1234", "liberty": "def5678"}, None, "mixes the revisions"),
    ({"nominal": "def5678", "liberty": "abc1234"}, None, "mixes the revisions"),
    ({"nominal": "abc1234"}, ["nominal", "liberty"], "no record of the steps"),
])
def test_refused(tmp_path, steps, wanted, message):
    with pytest.raises(provenance.ProvenanceError, match=message):
        provenance.clean_revision(written(tmp_path, steps), wanted)


def test_steps_read_only(tmp_path):
    # A step that the report does not read may come from another revision
    build = written(tmp_path, {"nominal": "abc1234", "liberty": "def5678-dirty"})
    assert provenance.clean_revision(build, ["nominal"]) == "abc1234"


def test_missing_record(tmp_path):
    with pytest.raises(provenance.ProvenanceError, match="missing"):
        provenance.clean_revision(tmp_path)


def test_revision_of_this_tree():
    assert provenance.revision()
