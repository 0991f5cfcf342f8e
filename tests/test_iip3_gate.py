import numpy as np
import pytest

from festoon import MeasurementError
from festoon.iip3 import counted_levels, floor_margin_db, gate_levels


def lines(level, im3_at_minus_40=1e-5, slope=3.0, floor=1e-9, empty_order=1):
    """Output lines of a two-tone run whose products grow `slope` dB a dB."""
    product = im3_at_minus_40 * 10 ** (slope * (level + 40.0) / 20)
    empty = [floor, floor / 10, floor / 3][::empty_order]
    return {"f1": 0.1, "f2": 0.1, "low": product, "high": -1j * product, "empty": empty}


def test_clean_cubic_counts_both_levels():
    checks = gate_levels({-40.0: lines(-40.0), -30.0: lines(-30.0)})
    assert [check.counted for check in checks] == [True, True]
    assert checks[0].margin_db == pytest.approx(80.0)
    assert checks[0].slopes[-30.0]["low"] == pytest.approx(3.0)
    assert counted_levels(checks, "path I") == [-40.0, -30.0]


def test_product_on_the_floor_is_not_counted():
    # at -40 dBm the products stand 6 dB above the empty bins, at -30 dBm 36 dB
    floor = 1e-5 / 10 ** (6 / 20)
    runs = {level: lines(level, floor=floor) for level in (-40.0, -30.0)}
    checks = gate_levels(runs)
    assert checks[0].margin_db == pytest.approx(6.0)
    assert not checks[0].counted and "6.0 dB above the empty bins" in checks[0].reason
    # the upper level has no other level above the floor to give its slope
    assert not checks[1].counted and "no other level" in checks[1].reason
    with pytest.raises(MeasurementError, match="no level counts"):
        counted_levels(checks, "path Q")


def test_strongest_empty_bin_sets_the_floor_in_either_order():
    for order in (1, -1):
        record = lines(-40.0, floor=1e-6, empty_order=order)
        assert floor_margin_db(record) == pytest.approx(20.0)


def test_weaker_product_sets_the_margin_in_either_order():
    record = lines(-40.0, floor=1e-7)
    record["low"] = 1e-5 / 2
    assert floor_margin_db(record) == pytest.approx(33.98, abs=0.01)
    record["low"], record["high"] = record["high"], record["low"]
    assert floor_margin_db(record) == pytest.approx(33.98, abs=0.01)


def test_slope_of_two_is_not_counted():
    checks = gate_levels({level: lines(level, slope=2.0) for level in (-40.0, -30.0)})
    assert not any(check.counted for check in checks)
    assert "2.00" in checks[0].reason and "outside 2.5 to 3.5" in checks[0].reason
    with pytest.raises(MeasurementError, match="slopes"):
        counted_levels(checks, "path I")


@pytest.mark.parametrize("slope, counted", [(2.45, False), (2.55, True), (3.45, True), (3.55, False)])
def test_slope_window_edges(slope, counted):
    checks = gate_levels({level: lines(level, slope=slope) for level in (-40.0, -30.0)})
    assert all(check.counted == counted for check in checks)


def test_one_product_off_slope_refuses_the_pair():
    runs = {level: lines(level) for level in (-40.0, -30.0)}
    runs[-30.0]["high"] = runs[-30.0]["high"] * 10 ** (-10 / 20)
    checks = gate_levels(runs)
    assert not any(check.counted for check in checks)


def test_third_level_keeps_the_pair_that_holds():
    # -24 dBm has left the cubic law; -40 and -30 still count
    runs = {level: lines(level) for level in (-40.0, -30.0)}
    runs[-24.0] = lines(-24.0, slope=3.0)
    runs[-24.0]["low"] = runs[-24.0]["high"] = 1e-5 * 10 ** (3.0 * 10 / 20) * 10 ** (1.0 * 6 / 20)
    checks = gate_levels(runs)
    assert [check.counted for check in checks] == [True, True, False]


def test_record_without_empty_bins_fails():
    record = lines(-40.0)
    del record["empty"]
    with pytest.raises(MeasurementError, match="empty bins"):
        gate_levels({-40.0: record, -30.0: lines(-30.0)})


def test_one_level_is_refused():
    with pytest.raises(MeasurementError, match="two levels"):
        gate_levels({-30.0: lines(-30.0)})


def test_zero_product_is_refused():
    record = lines(-40.0)
    record["low"] = 0.0
    with pytest.raises(MeasurementError):
        gate_levels({-40.0: record, -30.0: lines(-30.0)})


def test_margin_is_in_db_of_amplitude():
    record = lines(-40.0, floor=1e-5 / 10)
    assert floor_margin_db(record) == pytest.approx(20.0)
    assert np.isclose(floor_margin_db(lines(-40.0, floor=1e-5 / 100)), 40.0)
