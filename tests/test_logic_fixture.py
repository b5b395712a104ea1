import json

import pytest

from model.fit import typical
from tests.logic.fixture import FIXTURE, GENERATOR, FixtureError, describe, load_fit, read_record


def record(**changes):
    fit = json.loads(typical().to_json())
    fit["source"] = "measured at tt on the block schematics"
    fit["icp_up"], fit["icp_down"] = 66.0e-6, 65.4e-6
    fit["temp_coeff"] = [-6.0e-4, 1.0e-7]
    data = {"generated": True, "generator": GENERATOR,
            "command": "signoff sim signoff/sscg.toml model_fit --corner tt --out build/logic_fit",
            "commit": "0" * 40, "date": "2025-01-01", "corner": "tt", "made_from": "schematic",
            "figures": [], "fit": fit}
    data.update(changes)
    return data


def write(tmp_path, data, name="fit.json"):
    path = tmp_path / name
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return path


def test_measured_fit_reads_back(tmp_path):
    fit = load_fit(write(tmp_path, record()))
    assert fit.icp == pytest.approx(65.7e-6)
    assert fit.temp_coeff == pytest.approx((-6.0e-4, 1.0e-7))
    assert fit.band_hz == typical().band_hz


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(FixtureError, match="no fit fixture"):
        load_fit(tmp_path / "absent.json")


def test_garbled_file_is_refused(tmp_path):
    text = json.dumps(record())
    with pytest.raises(FixtureError, match="not JSON"):
        load_fit(write(tmp_path, text[:len(text) // 2]))
    with pytest.raises(FixtureError, match="not a JSON object"):
        load_fit(write(tmp_path, "[1, 2]"))


@pytest.mark.parametrize("field", ["generated", "generator", "command", "commit", "date", "fit"])
def test_missing_field_is_refused(tmp_path, field):
    data = record()
    del data[field]
    with pytest.raises(FixtureError, match=f"no {field}"):
        load_fit(write(tmp_path, data))


@pytest.mark.parametrize("changes", [{"generated": False}, {"generator": "hand"}, {"corner": "slow"},
                                     {"made_from": "model"}, {"date": "yesterday"}, {"fit": [1]}])
def test_hand_made_or_wrong_record_is_refused(tmp_path, changes):
    with pytest.raises(FixtureError):
        load_fit(write(tmp_path, record(**changes)))


def test_typed_in_fit_is_refused(tmp_path):
    data = record()
    data["fit"]["source"] = typical().source
    with pytest.raises(FixtureError, match="not measured"):
        load_fit(write(tmp_path, data))


def test_garbled_fit_is_refused(tmp_path):
    short = record()
    short["fit"]["band_hz"] = short["fit"]["band_hz"][:31]
    with pytest.raises(FixtureError, match="does not read"):
        load_fit(write(tmp_path, short))
    unknown = record()
    unknown["fit"]["no_such_field"] = "x"
    with pytest.raises(FixtureError, match="does not read"):
        load_fit(write(tmp_path, unknown))
    negative = record()
    negative["fit"]["icp_up"] = -1.0
    with pytest.raises(FixtureError, match="does not read"):
        load_fit(write(tmp_path, negative))


def test_committed_fixture_is_a_measured_tt_fit():
    data = read_record()
    fit = load_fit()
    assert data["generated"] is True and data["generator"] == GENERATOR
    assert fit.corner == "tt" and fit.source.startswith("measured")
    assert FIXTURE.name in describe()


def test_a_fit_with_the_extracted_ring_is_read(tmp_path):
    path = write(tmp_path, record(made_from="schematic, ring extracted"))
    assert read_record(path)["made_from"] == "schematic, ring extracted"
