import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from festoon.bench import emf_of

ROOT = Path(__file__).resolve().parent.parent
LEVELS = (-34.0, -30.0)


def write_tone(path, level, gain, im3_dbc_at_minus_40, slope=3.0, floor=1e-9):
    """Differential output of a chain of gain `gain` with IM3 growing `slope` dB a dB."""
    time = np.linspace(0, 24e-9, 24001)
    emf = emf_of(level, 100.0)
    tester = emf * (np.cos(2 * np.pi * 1.95e9 * time) + np.cos(2 * np.pi * 2.05e9 * time))
    tone = gain * emf
    product = tone * 10 ** ((im3_dbc_at_minus_40 + (slope - 1) * (level + 40.0)) / 20)
    out = (gain * tester + product * np.cos(2 * np.pi * 1.85e9 * time)
           + product * np.cos(2 * np.pi * 2.15e9 * time) + floor * np.cos(2 * np.pi * 2.0e9 * time))
    np.savetxt(path, np.column_stack([time, out / 2, time, -out / 2, time, tester / 2, time, -tester / 2]))


def write_ac(path, gain):
    frequencies = np.linspace(1.85e9, 2.15e9, 7)
    ones = np.full(frequencies.size, gain)
    np.savetxt(path, np.column_stack([frequencies, ones, frequencies, 0 * ones]))


def run_post(script, folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / script)], capture_output=True, text=True,
                            env=environment, cwd=ROOT)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def test_if_iip3_post_known_intercept(tmp_path):
    # IM3 at -80 dBc for -40 dBm a tone gives +0 dBm; the Q path is 4 dB worse
    for number, dbc in ((1, -80.0), (2, -72.0)):
        for level in LEVELS:
            write_tone(tmp_path / f"tone_{number}_{-level:.0f}.txt", level, 3.0, dbc)
        write_ac(tmp_path / f"ac_{number}.txt", 3.0)
    result, figures = run_post("if_iip3_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["iip3_dbm"] == pytest.approx(-4.0, abs=0.05)
    assert figures["counted_q_34"] == 1 and figures["counted_i_30"] == 1
    assert figures["im3_slope_i_low"] == pytest.approx(3.0, abs=0.01)


def test_if_iip3_post_refuses_a_path_on_the_floor(tmp_path):
    # the Q path's -34 dBm products (-68 dBc) sit 4 dB above the empty bins
    for number in (1, 2):
        for level in LEVELS:
            floor = 3.0 * emf_of(-34.0, 100.0) * 10 ** (-72.0 / 20) if number == 2 else 1e-9
            write_tone(tmp_path / f"tone_{number}_{-level:.0f}.txt", level, 3.0, -80.0, floor=floor)
        write_ac(tmp_path / f"ac_{number}.txt", 3.0)
    result, figures = run_post("if_iip3_post.py", tmp_path)
    assert result.returncode != 0
    assert "path Q: no level counts" in result.stderr and "above the empty bins" in result.stderr
    assert "iip3_dbm" not in figures


def test_mgtr_post_gain_and_slope_refusal(tmp_path):
    for aux, dbc in ((1, -80.0), (0, -66.0)):
        for level in LEVELS:
            write_tone(tmp_path / f"aux{aux}_{-level:.0f}.txt", level, 3.0, dbc)
    result, figures = run_post("mgtr_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["iip3_gain_db"] == pytest.approx(7.0, abs=0.05)

    for level in LEVELS:
        write_tone(tmp_path / f"aux1_{-level:.0f}.txt", level, 3.0, -80.0, slope=2.0)
    result, figures = run_post("mgtr_post.py", tmp_path)
    assert result.returncode != 0 and "auxiliaries on: no level counts" in result.stderr
    assert "iip3_gain_db" not in figures


def test_if_iip3_post_fails_on_a_missing_record(tmp_path):
    result, _ = run_post("if_iip3_post.py", tmp_path)
    assert result.returncode != 0 and "cannot read" in result.stderr
