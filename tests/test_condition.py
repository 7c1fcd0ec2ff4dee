import pytest

from heath import condition
from heath.condition import Condition, ConditionError


def test_overrides_move_temperature_supply_and_passives(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    moved = Condition("ss", {"temp": 0, "rscale": 0.8, "cscale": 0.8})
    text = moved.header()
    assert ".temp 0\n" in text and ".temp 105" not in text
    assert ".param rscale=0.8\n" in text and ".param cscale=0.8\n" in text
    assert ".param vdd=0.665\n" in text
    values = moved.values()
    assert values["temp"] == 0 and values["vdd"] == 0.665 and values["rscale"] == 0.8


def test_plain_corner_is_the_corner_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert condition.at("ff").header() == Condition("ff").header()
    assert ".temp 0\n" in condition.at("ff").header()


@pytest.mark.parametrize("overrides", [{"process": 1}, {"temp": "hot"}, {"vdd": float("nan")}, {"cscale": True}])
def test_bad_overrides_fail(overrides):
    with pytest.raises(ConditionError):
        Condition("tt", overrides)


def test_overrides_under_signoff_fail(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 25\n.param vdd=0.7\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(ConditionError, match="--at"):
        Condition(None, {"temp": 0})
    assert Condition(None).header() == header.read_text()


def test_at_rejects_other_types():
    with pytest.raises(ConditionError):
        condition.at(3)
