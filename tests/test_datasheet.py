import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.bench import emf_of

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

_spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(datasheet)


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def make_run(folder, values="datasheet_values.csv"):
    """A run folder holding the tiny cases' tables and a rf run at tt with the extracted core."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    shutil.copy(CASES / values, spec / "values.csv")
    for bench, corner, netlist in (("rf", "tt", "* rx_core, extracted by the project\n.subckt rx_core A B\n"),
                                   ("rf", "tt_sample_1", "* rx_core, extracted by the project\n"),
                                   ("main", "tt", "* rx_core\n.subckt rx_core A B\n"),
                                   ("main", "slow_hot", "* rx_core\n.subckt rx_core A B\n")):
        (spec / bench / corner).mkdir(parents=True)
        (spec / bench / corner / "cells.spice").write_text(netlist)
    return datasheet.Run(folder, CASES / "datasheet_config.toml")


# model sweep

def test_model_sweep_known_values():
    sweep = datasheet.read_model_sweep(CASES / "datasheet_model_sweep.csv")
    assert list(sweep["freq_ghz"]) == [24.0, 27.0, 30.0]
    assert sweep["cg_db"][1] == pytest.approx(11.8)
    assert sweep["irr_db"][2] == pytest.approx(26.0)
    assert sweep["im3_slope"][2] == pytest.approx(2.9)


def test_missing_model_sweep_names_the_model_bench(tmp_path):
    with pytest.raises(MeasurementError, match="missing: the model bench"):
        datasheet.read_model_sweep(tmp_path / "model_sweep.csv")


def test_garbled_model_sweep_fails():
    with pytest.raises(MeasurementError, match="cannot parse"):
        datasheet.read_model_sweep(CASES / "datasheet_model_sweep_garbled.csv")


def test_model_sweep_short_of_the_band_fails():
    with pytest.raises(MeasurementError, match="covers 24 to 27 GHz"):
        datasheet.read_model_sweep(CASES / "datasheet_model_sweep_short.csv")


def test_model_sweep_with_swapped_columns_fails(tmp_path):
    text = (CASES / "datasheet_model_sweep.csv").read_text().replace("cg_db,irr_db", "irr_db,cg_db")
    (tmp_path / "model_sweep.csv").write_text(text)
    with pytest.raises(MeasurementError, match="header"):
        datasheet.read_model_sweep(tmp_path / "model_sweep.csv")


# sign-off tables

def test_values_known_rows():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert len(values) == 7
    assert values[2] == ("main", "slow_hot", 9.25, "dB", "schematic")


def test_garbled_values_fail():
    with pytest.raises(MeasurementError, match="line 2.*not a number"):
        datasheet.read_values(CASES / "datasheet_values_garbled.csv")


def test_rows_with_the_same_words_join_in_order(tmp_path):
    rows = {row.name: row for row in make_run(tmp_path).rows()}
    assert rows["main_tt"].values == [("tt", 11.5)]
    assert rows["main"].values == [("tt", 11.5), ("slow_hot", 9.25)]
    assert rows["main"].worst == "9.25" and rows["main"].where == "slow_hot"
    assert rows["rx_iip3"].values == [] and rows["rx_iip3"].status == "not measured"
    assert rows["gain_samples"].bench == "rf"


def test_table_row_out_of_the_configuration_fails(tmp_path):
    run = make_run(tmp_path)
    table = run.spec / "table.md"
    table.write_text(table.read_text().replace("receiver IIP3", "receiver IIP2"))
    with pytest.raises(MeasurementError, match="matches no row"):
        run.rows()


def test_values_of_an_unmeasured_row_fail(tmp_path):
    run = make_run(tmp_path)
    with open(run.spec / "values.csv", "a") as stream:
        stream.write("rx_iip3,tt,-1.0,dBm,schematic\n")
    with pytest.raises(MeasurementError, match="disagree"):
        run.rows()


@pytest.mark.parametrize("values", [
    [("tt sample 1", 12.0), ("tt sample 2", 10.0), ("slow_hot sample 1", 9.0)],
    [("slow_hot sample 1", 9.0), ("tt sample 2", 10.0), ("tt sample 1", 12.0)],
])
def test_corner_cell_spans_its_samples_in_either_order(values):
    assert datasheet.corner_cell(values, "tt") == "10 to 12 (2 runs)"
    assert datasheet.corner_cell(values, "slow_hot") == "9"
    assert datasheet.corner_cell(values, "fast_cold") == ""


def test_corner_of_a_statistic():
    assert datasheet.corner_of("slow_cold, mean of 5 samples") == "slow_cold"
    assert datasheet.corner_of("slow_cold sample 3") == "slow_cold"


def test_views_from_the_netlists(tmp_path):
    run = make_run(tmp_path)
    assert run.view("rf") == "extracted core"
    assert run.view("main") == "schematic"
    assert run.view("model") == "model"
    assert run.corners("main") == ["tt", "slow_hot"]
    with pytest.raises(MeasurementError, match="no nominal run"):
        run.corners("mgtr")


def test_mixed_views_fail(tmp_path):
    run = make_run(tmp_path)
    (run.spec / "rf" / "tt_sample_1" / "cells.spice").write_text("* rx_core\n.subckt rx_core A B\n")
    with pytest.raises(MeasurementError, match="mix views"):
        run.view("rf")


def test_results_table_rows(tmp_path):
    text = datasheet.results_rst(make_run(tmp_path), "a test run", [("model", "not built")])
    assert text.startswith(".. Generated by doc/datasheet.py")
    assert "     - 9.25 dB at slow_hot\n     - schematic\n     - met\n" in text
    assert "     - 7.5 dB at slow_hot sample 2\n     - extracted core\n     - missed\n" in text
    assert "- ``model``: not built" in text


def test_garbled_worst_figure_fails(tmp_path):
    run = make_run(tmp_path)
    table = run.spec / "table.md"
    table.write_text(table.read_text().replace("| 9.25 |", "| nine |"))
    with pytest.raises(MeasurementError, match="not a number"):
        datasheet.results_rst(run, "a test run", [])


def test_folder_without_records_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no spec folder"):
        datasheet.Run(tmp_path, CASES / "datasheet_config.toml")


def test_garbled_report_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "report.json").write_text('{"name": "festoon_rx", ')
    with pytest.raises(MeasurementError, match="report.json"):
        datasheet.Run(tmp_path, CASES / "datasheet_config.toml")


def test_pending_line_without_reason_fails(tmp_path):
    (tmp_path / "pending").write_text("model  not built\nrxtone\n")
    with pytest.raises(MeasurementError, match="no reason"):
        datasheet.read_pending(tmp_path / "pending")


# bench records

def write_two_tone(path, level, gain, low_dbc, high_dbc):
    """A two-tone record whose products sit low_dbc and high_dbc under the tones."""
    time = np.linspace(0, 24e-9, 48001)
    emf = emf_of(level, 100.0)
    one, two = np.cos(2 * np.pi * 1.95e9 * time), np.cos(2 * np.pi * 2.05e9 * time)
    tester = emf / 2 * (one + two)
    # each side carries half of the differential output
    out = gain * emf / 2 * (one + two + 10 ** (low_dbc / 20) * np.cos(2 * np.pi * 1.85e9 * time)
                            + 10 ** (high_dbc / 20) * np.cos(2 * np.pi * 2.15e9 * time))
    write_columns(path, time, out, -out, tester, -tester)


@pytest.mark.parametrize("worse", ["low", "high"])
def test_two_tone_known_intercept_either_product(tmp_path, worse):
    # -70 dBc at -34 dBm is +1 dBm; -62 dBc at -30 dBm would give +1 too, so -30 gets -64 dBc
    plan = {-34.0: (-80.0, -70.0), -30.0: (-72.0, -64.0)}
    for aux in (1, 0):
        for level, (better, poorer) in plan.items():
            low, high = (poorer, better) if worse == "low" else (better, poorer)
            write_two_tone(tmp_path / f"aux{aux}_{-level:.0f}.txt", level, 20.0, low, high)
    tone = datasheet.two_tone_points(tmp_path)[1]
    assert tone.product == worse and tone.anchor_dbm == -34.0
    assert tone.iip3_dbm == pytest.approx(1.0, abs=0.02)
    # each tone leaves 20 times its EMF across the 100 ohm load
    fundamental = 10 * np.log10((20 * emf_of(-34.0, 100.0)) ** 2 / 200 / 1e-3)
    assert tone.fundamental_dbm[0] == pytest.approx(fundamental, abs=0.02)
    assert tone.fundamental_dbm[1] == pytest.approx(fundamental + 4, abs=0.02)
    assert tone.im3_dbm[0] == pytest.approx(fundamental - 70, abs=0.05)
    assert tone.oip3_dbm == pytest.approx(fundamental + 35, abs=0.05)


def test_two_tone_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.two_tone_points(tmp_path)


def test_rf_points_known_gain_and_rejection(tmp_path):
    time = np.linspace(0, 5e-9, 20001)
    emf = emf_of(-40.0, 50.0)
    for ghz in (24, 27, 30):
        for image, frequency, out in ((0, ghz * 1e9, 0.05), (1, ghz * 1e9 - 4e9, 0.005)):
            source = emf * np.cos(2 * np.pi * frequency * time)
            wave = out * np.cos(2 * np.pi * 2e9 * time)
            write_columns(tmp_path / f"rf_{ghz}_{image}.txt", time, source, source / 3, wave, -wave)
    points = datasheet.rf_points(tmp_path)
    # 0.1 V peak on 100 ohm against 0.1 uW available is +26.99 dB, and the image 20 dB under it
    assert points[27][0] == pytest.approx(26.99, abs=0.02)
    assert points[30][1] == pytest.approx(20.0, abs=0.02)


def test_rf_points_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "garbled_wrdata.txt", tmp_path / "rf_24_0.txt")
    with pytest.raises(MeasurementError, match="cannot read"):
        datasheet.rf_points(tmp_path)


def test_startup_waves_from_each_ramp_end(tmp_path):
    for label, record, end in datasheet.RAMPS:
        time = np.linspace(0, 4 * end, 101)
        write_columns(tmp_path / record, time, *[np.full_like(time, 0.5)] * len(datasheet.BIASES))
    waves = datasheet.startup_waves(tmp_path)
    time, biases = waves["10 us"]
    assert time[0] == pytest.approx(-10e-6) and time[-1] == pytest.approx(30e-6)
    assert sorted(biases) == sorted(datasheet.BIASES)


def test_startup_record_with_a_column_short_fails(tmp_path):
    for label, record, end in datasheet.RAMPS:
        time = np.linspace(0, 4 * end, 101)
        write_columns(tmp_path / record, time, *[np.full_like(time, 0.5)] * (len(datasheet.BIASES) - 1))
    with pytest.raises(MeasurementError, match="expected 16 columns"):
        datasheet.startup_waves(tmp_path)
