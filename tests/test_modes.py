import numpy as np
import pytest

from festoon import MeasurementError
from festoon.modes import MONITORED, PINS, Expected, expected, judge, step_ends, walk

VDD = 1.2
TESTER = 0.1
BIASES = {"vbm": 0.55, "vba1": 0.43, "vba2": 0.38, "vba3": 0.33, "vb2a1": 0.41, "vb2a2": 0.36, "vb2a3": 0.31,
          "vbc": 0.85, "vbmi": 0.45, "vbmq": 0.45}


def pins(rst_n=1, test_en=0, path_sel=0, aux_en=1, mon_sel=0):
    bits = [rst_n, test_en, path_sel >> 1 & 1, path_sel & 1, aux_en, mon_sel >> 2 & 1, mon_sel >> 1 & 1, mon_sel & 1]
    return {name: VDD * bit for name, bit in zip(PINS, bits)}


def good_sample(**pin_values):
    """Node voltages that a correct circuit gives for these pins."""
    sample = pins(**pin_values)
    want = expected(1 if sample["rst_n"] else 0, 1 if sample["test_en"] else 0,
                    pin_values.get("path_sel", 0), 1 if sample["aux_en"] else 0, pin_values.get("mon_sel", 0))
    sample.update(BIASES)
    if not want.mixers_on:
        sample["vbmi"] = sample["vbmq"] = 0.001
    if not want.aux_on:
        for name in ("vba1", "vba2", "vba3", "vb2a1", "vb2a2", "vb2a3"):
            sample[name] = 0.003
    for path, closed in (("i", want.test_i), ("q", want.test_q)):
        sample[f"{path}ip"] = 0.099 if closed else 0.0
        sample[f"{path}in"] = -0.099 if closed else 0.0
    sample["mon"] = sample[MONITORED[want.monitor - 1]] if want.monitor else 0.0
    return sample


def test_mode_table_rows():
    assert expected(0, 1, 0b01, 0, 5) == Expected(True, True, False, False, 0)
    assert expected(1, 0, 0b00, 0, 3) == Expected(True, False, False, False, 3)
    assert expected(1, 1, 0b00, 1, 0) == Expected(False, True, True, True, 0)
    assert expected(1, 1, 0b01, 1, 0) == Expected(False, True, True, False, 0)
    assert expected(1, 1, 0b10, 1, 0) == Expected(False, True, False, True, 0)
    assert expected(1, 1, 0b11, 1, 0) == Expected(False, True, True, True, 0)


def test_correct_samples_give_no_error():
    for values in [dict(rst_n=0, test_en=1, mon_sel=3), dict(mon_sel=5), dict(test_en=1, path_sel=1),
                   dict(test_en=1, path_sel=2, aux_en=0)]:
        errors, _ = judge(good_sample(**values), VDD, TESTER)
        assert errors == []


def test_each_wrong_state_is_counted():
    sample = good_sample(test_en=1, path_sel=1)
    sample["vbmq"] = 0.45
    sample["qip"], sample["qin"] = 0.099, -0.099
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["vbmq on", "q switch closed"]


def test_if2_auxiliary_lines_are_judged():
    sample = good_sample(aux_en=0)
    sample["vb2a2"] = 0.36
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["vb2a2 on"]
    sample = good_sample(aux_en=1)
    sample["vb2a3"] = 0.003
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["vb2a3 off"]
    del sample["vb2a1"]
    with pytest.raises(MeasurementError):
        judge(sample, VDD, TESTER)


def test_swapped_switch_polarity_is_an_error():
    sample = good_sample(test_en=1, path_sel=0)
    sample["iip"], sample["iin"] = -0.099, 0.099
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["i switch open"]


def test_monitor_error_is_the_difference_to_the_selected_bias():
    sample = good_sample(mon_sel=4)
    sample["mon"] = BIASES["vba3"] - 0.0015
    errors, monitor_error = judge(sample, VDD, TESTER)
    assert errors == []
    assert monitor_error == pytest.approx(0.0015)


def test_monitor_on_the_wrong_bias_is_an_error():
    sample = good_sample(mon_sel=2)
    sample["mon"] = BIASES["vba2"]
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["monitor does not follow vba1"]


def test_monitor_closed_during_reset_is_an_error():
    sample = good_sample(rst_n=0, mon_sel=5)
    sample["mon"] = BIASES["vbc"]
    errors, _ = judge(sample, VDD, TESTER)
    assert errors == ["monitor follows vbc while it should be open"]


def test_pin_between_levels_fails():
    sample = good_sample()
    sample["test_en"] = 0.6
    with pytest.raises(MeasurementError, match="between"):
        judge(sample, VDD, TESTER)


def test_missing_node_fails():
    sample = good_sample()
    del sample["qin"]
    with pytest.raises(MeasurementError, match="qin"):
        judge(sample, VDD, TESTER)


def record(steps, dwell=4e-6, points=400):
    """A stepped record: each step holds its sample's values for dwell seconds."""
    time = np.linspace(0, dwell * len(steps), points * len(steps) + 1)
    index = np.minimum((time / dwell).astype(int), len(steps) - 1)
    return time, {name: np.array([steps[k][name] for k in index]) for name in steps[0]}


def test_step_ends_just_before_each_change():
    time, signals = record([good_sample(mon_sel=1), good_sample(mon_sel=2), good_sample(mon_sel=3)])
    ends = step_ends(time, signals, VDD)
    assert ends == pytest.approx([3.9e-6, 7.9e-6, 11.9e-6], abs=2e-8)


def test_short_step_fails():
    time, signals = record([good_sample(mon_sel=1), good_sample(mon_sel=2)], dwell=0.5e-6)
    with pytest.raises(MeasurementError, match="too short"):
        step_ends(time, signals, VDD)


def test_walk_takes_the_largest_monitor_error_in_both_orders():
    small, large = good_sample(mon_sel=1), good_sample(mon_sel=5)
    small["mon"] += 0.001
    large["mon"] -= 0.004
    for steps in ([small, large], [large, small]):
        time, signals = record(steps)
        errors, worst, count = walk(time, signals, VDD, TESTER)
        assert errors == []
        assert worst == pytest.approx(0.004)
        assert count == 2


def test_walk_without_a_selected_bias_fails():
    time, signals = record([good_sample(mon_sel=0), good_sample(rst_n=0, mon_sel=0)])
    with pytest.raises(MeasurementError, match="no step"):
        walk(time, signals, VDD, TESTER)


def test_record_without_pins_fails():
    time, signals = record([good_sample(mon_sel=1)])
    del signals["aux_en"]
    with pytest.raises(MeasurementError, match="aux_en"):
        step_ends(time, signals, VDD)
