import pytest

from flow import ctrl_flow
from flow.ctrl_flow import FlowError, corner_slack, count_violations, read_timing

CASES = "tests/cases"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return handle.read()


# routed rx_ctrl at the slow corner, where setup is the least
def test_slow_report_picks_setup():
    setup, hold = read_timing(read("ctrl_sta_slow.rpt"))
    assert setup == pytest.approx(4.5510, abs=1e-4)
    assert hold == pytest.approx(4.8436, abs=1e-4)
    assert corner_slack(read("ctrl_sta_slow.rpt")) == pytest.approx(4.5510, abs=1e-4)


# the same design at the fast corner, where hold is the least
def test_fast_report_picks_hold():
    setup, hold = read_timing(read("ctrl_sta_fast.rpt"))
    assert setup == pytest.approx(5.4033, abs=1e-4)
    assert hold == pytest.approx(4.3478, abs=1e-4)
    assert corner_slack(read("ctrl_sta_fast.rpt")) == pytest.approx(4.3478, abs=1e-4)


def test_violated_slack_keeps_its_sign():
    text = read("ctrl_sta_slow.rpt")
    text = text.replace("aux_on (output)                        -2.0000    2.8436    4.8436 (MET)",
                        "aux_on (output)                        -2.0000    2.8436   -0.2500 (VIOLATED)")
    text = text.replace("worst slack min 4.8436", "worst slack min -0.2500")
    assert corner_slack(text) == pytest.approx(-0.25, abs=1e-4)


def test_no_clock_fails_on_check_setup():
    with pytest.raises(FlowError, match="missing set_input_delay"):
        read_timing(read("ctrl_sta_no_clock.rpt"))


def test_empty_path_report_fails():
    with pytest.raises(FlowError, match="no path"):
        read_timing(read("ctrl_sta_no_paths.rpt"))


def test_infinite_slack_fails():
    with pytest.raises(FlowError, match="not finite"):
        read_timing(read("ctrl_sta_inf.rpt"))


def test_no_setup_endpoint_fails():
    with pytest.raises(FlowError, match="no setup endpoint"):
        read_timing(read("ctrl_sta_hold_only.rpt"))


def test_untimed_output_fails():
    with pytest.raises(FlowError, match="19 hold endpoints timed, 20 outputs"):
        read_timing(read("ctrl_sta_missing_endpoint.rpt"))


def test_garbled_row_fails():
    with pytest.raises(FlowError, match="garbled"):
        read_timing(read("ctrl_sta_garbled.rpt"))


def test_garbled_worst_slack_fails():
    text = read("ctrl_sta_slow.rpt").replace("worst slack max 4.5510", "worst slack max 4.55.10")
    with pytest.raises(FlowError, match="not a number"):
        read_timing(text)


def test_worst_slack_disagreeing_with_endpoints_fails():
    text = read("ctrl_sta_slow.rpt").replace("worst slack min 4.8436", "worst slack min 2.4218")
    with pytest.raises(FlowError, match="disagrees"):
        read_timing(text)


def test_missing_output_count_fails():
    text = read("ctrl_sta_slow.rpt").replace("outputs 20\n", "")
    with pytest.raises(FlowError, match="number of outputs"):
        read_timing(text)


ROUTE = {"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": 0}
FINAL = {"finish__timing__drv__max_slew": 0, "finish__timing__drv__max_cap": 0,
         "finish__timing__drv__max_fanout": 0, "finish__timing__drv__setup_violation_count": 0,
         "finish__timing__drv__hold_violation_count": 0}


def test_clean_flow_has_no_violations():
    total, counts = count_violations(ROUTE, FINAL)
    assert total == 0
    assert len(counts) == 7


def test_violations_add_up_across_logs():
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3})
    final = dict(FINAL, **{"finish__timing__drv__max_slew": 2})
    assert count_violations(route, final)[0] == 5


@pytest.mark.parametrize("value", [-1, 1.5, "0", None, True])
def test_a_count_that_is_not_a_count_fails(value):
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": value})
    with pytest.raises(FlowError, match="not a count"):
        count_violations(route, FINAL)


def test_missing_metric_fails():
    final = dict(FINAL)
    del final["finish__timing__drv__max_cap"]
    with pytest.raises(FlowError, match="max_cap is missing"):
        count_violations(ROUTE, final)


def test_flow_without_flow_home_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert ctrl_flow.main() == 1
    assert "=" not in capsys.readouterr().out
