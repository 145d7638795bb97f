import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def test_typical_case_reads():
    values = params.read_params(CASES / "model_typical.params")
    assert set(params.MODEL_PARAMETERS) <= set(values)
    assert values["rsil"] == 100.35
    assert values["swing_low_fast"] == 0.0912
    assert values["sr_down_fast"] == 4.22e7


def test_write_then_read(tmp_path):
    values = params.read_params(CASES / "model_typical.params")
    values["gm1_fast"] = 1.5e-4
    path = tmp_path / "model" / "tt_3v3_27C.params"
    params.write_params(path, values, ["fitted at tt_3v3_27C"])
    text = path.read_text().splitlines()
    assert text[0] == "# fitted at tt_3v3_27C"
    assert "rsil = 100.35" in text
    assert params.read_params(path) == pytest.approx(values, rel=1e-8)


def test_garbled_line_fails():
    with pytest.raises(MeasureError, match="line 28"):
        params.read_params(CASES / "model_garbled.params")


@pytest.mark.parametrize("line, reason", [
    ("rsil = abc", "no number"),
    ("rsil = nan", "not finite"),
    ("Rsil = 100", "not 'name = value'"),
    ("a0_fast = 10", "given twice"),
])
def test_bad_lines_fail(tmp_path, line, reason):
    path = tmp_path / "bad.params"
    path.write_text((CASES / "model_typical.params").read_text().replace("rsil = 100.35", line))
    with pytest.raises(MeasureError, match=reason):
        params.read_params(path)


def test_missing_parameter_and_file_fail(tmp_path):
    path = tmp_path / "short.params"
    path.write_text((CASES / "model_typical.params").read_text().replace("tau_off_fast = 3.5e-9\n", ""))
    with pytest.raises(MeasureError, match="no tau_off_fast"):
        params.read_params(path)
    with pytest.raises(MeasureError, match="file not found"):
        params.read_params(tmp_path / "none.params")


def test_write_refuses_bad_names_and_values(tmp_path):
    with pytest.raises(MeasureError, match="not a lower-case"):
        params.write_params(tmp_path / "x.params", {"P2": 1.0})
    with pytest.raises(MeasureError, match="not finite"):
        params.write_params(tmp_path / "x.params", {"p2_fast": float("inf")})


def test_model_card_passes_only_model_parameters():
    values = params.read_params(CASES / "model_typical.params")
    card = params.model_card(dict(values, gm1_fast=1.5e-4)).splitlines()
    assert len(card) == len(params.MODEL_PARAMETERS)
    assert "+ rsil=100.35" in card
    assert not any("gm1" in line for line in card)
    del values["vwind_slow"]
    with pytest.raises(MeasureError, match="vwind_slow"):
        params.model_card(values)


def test_model_card_carries_the_load_when_given():
    values = params.read_params(CASES / "model_typical.params")
    assert "cload" not in params.model_card(values)
    card = params.model_card(values, 30e-12).splitlines()
    assert card[-1] == "+ cload=3e-11"
    assert "+ tsel=2.9e-08" in card and "+ cout=2.58e-12" in card
    for load in (0.0, -1e-12):
        with pytest.raises(MeasureError, match="not a capacitance"):
            params.model_card(values, load)
