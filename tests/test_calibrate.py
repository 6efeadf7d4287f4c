import json
import math

import pytest

from pecrel import calibrate as cal

STEP = 2e-3
# ideal codes five apart, so that two comparators swapped or a factor of 2 can't pass
IDEAL = {name: -27 + 5 * index for index, name in enumerate(cal.COMPARATORS)}


def offsets_for(ideal, step=STEP):
    return {name: -code * step for name, code in ideal.items()}


def test_codes_follow_each_offset():
    codes, failed = cal.calibrate(offsets_for(IDEAL), STEP, seed=4)
    assert set(codes) == set(cal.COMPARATORS) and set(failed) == set(cal.COMPARATORS)
    for name in cal.COMPARATORS:
        assert abs(codes[name] - IDEAL[name]) <= 2, (name, codes[name], IDEAL[name])
        assert failed[name] is False


def test_steps_per_tap_scale_the_codes():
    # the same offsets with the hi tap's step doubled need half the hi codes
    ideal = {name: (8 if name.endswith("_hi") else -8) for name in cal.COMPARATORS}
    steps = {"lo": STEP, "mid": STEP, "hi": 2 * STEP}
    offsets = offsets_for({name: code * (2 if name.endswith("_hi") else 1) for name, code in ideal.items()})
    codes, failed = cal.calibrate(offsets, steps, seed=5)
    for name in cal.COMPARATORS:
        expected = 8 if name.endswith("_hi") else -8
        assert abs(codes[name] - expected) <= 2, (name, codes[name])
    assert not any(failed.values())


def test_offset_beyond_range_fails_at_the_end():
    ideal = {name: 0 for name in cal.COMPARATORS}
    ideal["q_mid"] = -40
    ideal["ib_lo"] = 36
    codes, failed = cal.calibrate(offsets_for(ideal), STEP, seed=6)
    assert failed["q_mid"] and codes["q_mid"] == -32
    assert failed["ib_lo"] and codes["ib_lo"] == 31
    assert not any(failed[name] for name in cal.COMPARATORS if name not in ("q_mid", "ib_lo"))


def test_ideal_codes_sign_and_scale():
    ideal = cal.ideal_codes(offsets_for(IDEAL), STEP)
    assert all(math.isclose(ideal[name], IDEAL[name]) for name in cal.COMPARATORS)


@pytest.mark.parametrize("change", ["missing", "unknown", "garbled"])
def test_bad_offsets_are_refused(change):
    offsets = offsets_for(IDEAL)
    if change == "missing":
        del offsets["qb_hi"]
    elif change == "unknown":
        offsets["qc_hi"] = 0.0
    else:
        offsets["i_mid"] = float("nan")
    with pytest.raises(ValueError):
        cal.calibrate(offsets, STEP, seed=1)


@pytest.mark.parametrize("step", [0.0, -1e-3, {"lo": 1e-3, "mid": 1e-3}, float("nan")])
def test_bad_steps_are_refused(step):
    with pytest.raises(ValueError):
        cal.calibrate(offsets_for(IDEAL), step, seed=1)


def test_a_simulation_that_cannot_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cal, "SOURCE", tmp_path / "missing.sv")
    with pytest.raises(RuntimeError):
        cal.calibrate(offsets_for(IDEAL), STEP, seed=1)


def test_command_line(tmp_path, capsys):
    ideal = {name: 0 for name in cal.COMPARATORS}
    ideal["i_hi"] = 40
    source = tmp_path / "offsets.json"
    source.write_text(json.dumps(offsets_for(ideal)))
    output = tmp_path / "codes.json"
    status = cal.main([str(source), "--trim-step", str(STEP), "--seed", "3", "--output", str(output)])
    assert status == 1
    result = json.loads(output.read_text())
    assert result["failed"]["i_hi"] is True and result["codes"]["i_hi"] == 31
    assert "i_hi" in capsys.readouterr().out

    source.write_text("{not json")
    with pytest.raises(json.JSONDecodeError):
        cal.main([str(source), "--trim-step", str(STEP)])


def test_step_per_tap_on_the_command_line():
    assert cal.parse_step("0.002") == 0.002
    assert cal.parse_step("lo=0.001,mid=0.002,hi=0.003") == {"lo": 0.001, "mid": 0.002, "hi": 0.003}
    with pytest.raises(ValueError):
        cal.parse_step("lo=0.001,mid=two")
    with pytest.raises(ValueError):
        cal.step_array(cal.parse_step("lo=0.001,hi=0.003"))
