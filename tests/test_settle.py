import numpy as np
import pytest

from festoon import MeasurementError
from festoon.settle import (check_within, latest_of_ramps, latest_settle, read_print, settle_time,
                            sum_units)

CASES = "tests/cases"
START = 10e-6


def first_order(time, final, tau, begin=START, initial=0.0):
    """A node at initial until begin, then approaching final with time constant tau."""
    elapsed = np.clip(time - begin, 0.0, None)
    return final + (initial - final) * np.exp(-elapsed / tau)


TIME = np.linspace(0.0, 60e-6, 60001)


def test_rising_first_order_settles_at_log_100_tau():
    signal = first_order(TIME, 0.55, 2e-6)
    expected = 2e-6 * np.log(100.0)
    assert settle_time(TIME, signal, 0.55, START) == pytest.approx(expected, rel=2e-3)


def test_falling_first_order_settles_at_same_time():
    signal = first_order(TIME, 0.40, 2e-6, initial=0.80)
    expected = 2e-6 * np.log(0.40 / (0.01 * 0.40))
    assert settle_time(TIME, signal, 0.40, START) == pytest.approx(expected, rel=2e-3)


def test_overshoot_counts_the_last_exit_from_the_band():
    signal = first_order(TIME, 0.55, 0.2e-6)
    signal = signal + 0.05 * np.exp(-((TIME - 30e-6) / 1e-6) ** 2)
    leaves = 30e-6 + 1e-6 * np.sqrt(np.log(0.05 / 0.0055))
    assert settle_time(TIME, signal, 0.55, START) == pytest.approx(leaves - START, rel=2e-3)


def test_settled_before_start_gives_zero():
    signal = first_order(TIME, 0.55, 0.1e-6, begin=1e-6)
    assert settle_time(TIME, signal, 0.55, START) == 0.0


def test_record_ending_outside_band_fails():
    signal = first_order(TIME, 0.50, 2e-6)
    with pytest.raises(MeasurementError, match="ends"):
        settle_time(TIME, signal, 0.55, START)


def test_start_outside_record_fails():
    signal = first_order(TIME, 0.55, 2e-6)
    with pytest.raises(MeasurementError, match="outside the record"):
        settle_time(TIME, signal, 0.55, 70e-6)


def test_non_finite_record_fails():
    signal = first_order(TIME, 0.55, 2e-6)
    signal[100] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        settle_time(TIME, signal, 0.55, START)


def test_latest_of_two_in_both_orders():
    fast = first_order(TIME, 0.55, 1e-6)
    slow = first_order(TIME, 0.33, 3e-6)
    references = {"fast": 0.55, "slow": 0.33}
    for order in (["fast", "slow"], ["slow", "fast"]):
        signals = {name: {"fast": fast, "slow": slow}[name] for name in order}
        name, seconds = latest_settle(TIME, signals, references, START)
        assert name == "slow"
        assert seconds == pytest.approx(3e-6 * np.log(100.0), rel=2e-3)


def test_one_unsettled_node_fails_the_set():
    signals = {"vbm": first_order(TIME, 0.55, 1e-6), "vba3": first_order(TIME, 0.30, 1e-6)}
    with pytest.raises(MeasurementError, match="vba3"):
        latest_settle(TIME, signals, {"vbm": 0.55, "vba3": 0.33}, START)


def test_missing_reference_fails():
    signals = {"vbm": first_order(TIME, 0.55, 1e-6)}
    with pytest.raises(MeasurementError, match="differ"):
        latest_settle(TIME, signals, {"vba1": 0.43}, START)


def test_read_print_reads_names_and_values():
    values = read_print(f"{CASES}/settle_reference.txt")
    assert values["vbm"] == pytest.approx(0.5517888)
    assert values["@n.xdut.xnc2.nsg13_lv_nmos[ids]"] == pytest.approx(20.07862e-6)


def test_read_print_garbled_fails():
    with pytest.raises(MeasurementError, match="parse"):
        read_print(f"{CASES}/settle_reference_garbled.txt")


def test_read_print_missing_fails():
    with pytest.raises(MeasurementError, match="cannot read"):
        read_print(f"{CASES}/no_such_file.txt")


def test_current_check_refuses_the_zero_state():
    assert check_within("cgm", 20e-6, 20e-6, 0.5, 1.6) == 20e-6
    with pytest.raises(MeasurementError):
        check_within("cgm", 1e-9, 20e-6, 0.5, 1.6)
    with pytest.raises(MeasurementError):
        check_within("cgm", 40e-6, 20e-6, 0.5, 1.6)


# two supply ramps, judged each from its own end
SLOW_END, FAST_END = 10e-6, 100e-9
CGM_UNITS = [f"@n.xdut.xnc2{unit}.nsg13_lv_nmos[ids]" for unit in "abcd"]


def ramp_records(slow_tau, fast_tau):
    slow = {"vbm": first_order(TIME, 0.55, slow_tau, begin=SLOW_END)}
    fast = {"vbm": first_order(TIME, 0.55, fast_tau, begin=FAST_END)}
    return [("10 us", TIME, slow, SLOW_END), ("100 ns", TIME, fast, FAST_END)]


def test_fast_ramp_sets_the_figure_in_both_orders():
    records = ramp_records(0.5e-6, 2e-6)
    for order in (records, records[::-1]):
        ramp, name, seconds = latest_of_ramps(order, {"vbm": 0.55})
        assert (ramp, name) == ("100 ns", "vbm")
        assert seconds == pytest.approx(2e-6 * np.log(100.0), rel=2e-3)


def test_slow_ramp_wins_when_it_settles_later():
    ramp, _, seconds = latest_of_ramps(ramp_records(3e-6, 1e-6), {"vbm": 0.55})
    assert ramp == "10 us"
    assert seconds == pytest.approx(3e-6 * np.log(100.0), rel=2e-3)


def test_each_ramp_counts_from_its_own_end():
    # a node that settles 4 us after the fast ramp's end, read from the slow
    # ramp's end, would give zero
    fast = {"vbm": first_order(TIME, 0.55, 4e-6 / np.log(100.0), begin=FAST_END)}
    records = [("100 ns", TIME, fast, FAST_END)]
    assert latest_of_ramps(records, {"vbm": 0.55})[2] == pytest.approx(4e-6, rel=2e-3)


def test_unsettled_fast_ramp_fails_with_its_label():
    records = ramp_records(1e-6, 1e-6)
    records[1][2]["vbm"] = first_order(TIME, 0.50, 1e-6, begin=FAST_END)
    with pytest.raises(MeasurementError, match="100 ns"):
        latest_of_ramps(records, {"vbm": 0.55})


def test_no_ramps_fails():
    with pytest.raises(MeasurementError, match="no ramps"):
        latest_of_ramps([], {"vbm": 0.55})


def test_cgm_units_are_summed():
    values = read_print(f"{CASES}/settle_reference_units.txt")
    assert sum_units(values, CGM_UNITS) == pytest.approx(21.28e-6, rel=1e-6)


def test_missing_cgm_unit_fails():
    values = read_print(f"{CASES}/settle_reference_unit_missing.txt")
    with pytest.raises(MeasurementError, match="xnc2c"):
        sum_units(values, CGM_UNITS)


def test_no_units_named_fails():
    with pytest.raises(MeasurementError):
        sum_units({"vbm": 0.55}, [])
