import numpy as np
import pytest

from festoon import MeasurementError
from festoon.bench import ac_gains, emf_of, rf_run, two_tone_run


def write_columns(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_emf_of_minus_40_dbm_in_50_ohm():
    assert emf_of(-40.0, 50.0) == pytest.approx(6.3246e-3, rel=1e-4)


def test_rf_run_known_gain_and_match(tmp_path):
    time = np.linspace(0, 5e-9, 20001)
    emf = emf_of(-40.0, 50.0)
    source = emf * np.cos(2 * np.pi * 27e9 * time)
    port = source * 25.0 / 75.0
    # 0.1 V peak on 100 ohm is 50 uW against 0.1 uW available: +26.99 dB
    out = 0.05 * np.cos(2 * np.pi * 2e9 * time)
    write_columns(tmp_path / "run.txt", time, source, port, out, -out)
    run = rf_run(tmp_path / "run.txt", 27e9, 27e9, emf)
    assert run.cg_db == pytest.approx(26.99, abs=0.02)
    assert run.s11_db == pytest.approx(20 * np.log10(1 / 3), abs=0.02)


def test_rf_run_reads_its_own_window(tmp_path):
    # the IF output doubles at 3 ns, so the window decides the gain
    time = np.linspace(0, 4e-9, 16001)
    emf = emf_of(-40.0, 50.0)
    source = emf * np.cos(2 * np.pi * 27e9 * time)
    out = np.where(time < 3e-9, 0.025, 0.05) * np.cos(2 * np.pi * 2e9 * time)
    write_columns(tmp_path / "run.txt", time, source, source * 25.0 / 75.0, out, -out)
    late = rf_run(tmp_path / "run.txt", 27e9, 27e9, emf, (3e-9, 4e-9))
    early = rf_run(tmp_path / "run.txt", 27e9, 27e9, emf, (2e-9, 3e-9))
    assert late.cg_db == pytest.approx(26.99, abs=0.02)
    assert late.cg_db - early.cg_db == pytest.approx(6.02, abs=0.05)


def test_rf_run_refuses_a_window_past_the_record(tmp_path):
    time = np.linspace(0, 4e-9, 16001)
    emf = emf_of(-40.0, 50.0)
    source = emf * np.cos(2 * np.pi * 27e9 * time)
    write_columns(tmp_path / "run.txt", time, source, source / 2, source, -source)
    with pytest.raises(MeasurementError):
        rf_run(tmp_path / "run.txt", 27e9, 27e9, emf)


def test_rf_run_refuses_wrong_source_level(tmp_path):
    time = np.linspace(0, 5e-9, 20001)
    source = 2 * emf_of(-40.0, 50.0) * np.cos(2 * np.pi * 27e9 * time)
    write_columns(tmp_path / "run.txt", time, source, source / 2, source, -source)
    with pytest.raises(MeasurementError, match="EMF"):
        rf_run(tmp_path / "run.txt", 27e9, 27e9, emf_of(-40.0, 50.0))


def test_rf_run_refuses_a_tone_off_the_plan(tmp_path):
    with pytest.raises(MeasurementError, match="neither"):
        rf_run(tmp_path / "absent.txt", 25e9, 27e9, 1e-3)


def write_two_tone(path, extra_hz, extra):
    """A -30 dBm tester pair, the output at 0.2 of it plus one line of `extra` V a side."""
    time = np.linspace(0, 24e-9, 48001)
    emf = emf_of(-30.0, 100.0)
    tester = emf / 2 * (np.cos(2 * np.pi * 1.95e9 * time) + np.cos(2 * np.pi * 2.05e9 * time))
    out = 0.2 * tester / emf + extra * np.cos(2 * np.pi * extra_hz * time)
    write_columns(path, time, out, -out, tester, -tester)


def test_two_tone_run_reads_lines(tmp_path):
    write_two_tone(tmp_path / "tone.txt", 1.85e9, 1e-4)
    lines = two_tone_run(tmp_path / "tone.txt", -30.0)
    assert abs(lines["f1"]) == pytest.approx(0.2, rel=1e-3)
    assert abs(lines["low"]) == pytest.approx(2e-4, rel=1e-2)
    assert abs(lines["high"]) < 1e-6


def test_two_tone_run_refuses_wrong_level(tmp_path):
    time = np.linspace(0, 24e-9, 48001)
    tester = emf_of(-40.0, 100.0) / 2 * np.cos(2 * np.pi * 1.95e9 * time)
    write_columns(tmp_path / "tone.txt", time, tester, -tester, tester, -tester)
    with pytest.raises(MeasurementError, match="tester tone"):
        two_tone_run(tmp_path / "tone.txt", -30.0)


def test_ac_gains_pick_exact_points(tmp_path):
    frequencies = np.array([1.85e9, 1.9e9, 1.95e9])
    np.savetxt(tmp_path / "ac.txt", np.column_stack([frequencies, [1, 2, 3], frequencies, [0, -1, 0]]))
    gains = ac_gains(tmp_path / "ac.txt", [1.9e9])
    assert gains[1.9e9] == pytest.approx(2 - 1j)
    with pytest.raises(MeasurementError, match="single point"):
        ac_gains(tmp_path / "ac.txt", [2.0e9])


def test_ac_gains_refuse_garbled(tmp_path):
    (tmp_path / "ac.txt").write_text("1 2 3\n")
    with pytest.raises(MeasurementError):
        ac_gains(tmp_path / "ac.txt", [1.0])


def test_two_tone_run_reads_the_empty_bins(tmp_path):
    write_two_tone(tmp_path / "tone.txt", 2.0e9, 3e-5)
    empty = two_tone_run(tmp_path / "tone.txt", -30.0)["empty"]
    assert len(empty) == 5
    assert max(abs(value) for value in empty) == pytest.approx(6e-5, rel=1e-2)
