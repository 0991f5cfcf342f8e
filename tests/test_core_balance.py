import os
import subprocess
import sys

import numpy as np
import pytest

CASES = "tests/cases"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "bench/core_balance_post.py"], env=environment,
                          capture_output=True, text=True)


def write_record(folder, q_gain, q_phase_deg, p_gain_i=1.0, p_gain_q=1.0):
    time = np.linspace(0, 5e-9, 20001)
    i_path = 0.05 * np.cos(2 * np.pi * 2e9 * time + 0.4)
    q_path = q_gain * 0.05 * np.cos(2 * np.pi * 2e9 * time + 0.4 + np.radians(q_phase_deg))
    columns = []
    for signal in (p_gain_i * i_path / 2, -i_path / 2, p_gain_q * q_path / 2, -q_path / 2):
        columns += [time, signal]
    np.savetxt(folder / "core_balance.txt", np.column_stack(columns))


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


def test_post_reads_a_known_phase_error(tmp_path):
    write_record(tmp_path, 1.0, 2.0)
    figures = figures_of(run_post(tmp_path))
    assert figures["iq_share"] == pytest.approx(np.tan(np.radians(1.0)), rel=1e-3)
    assert figures["iq_phase_deg"] == pytest.approx(2.0, abs=1e-3)
    assert figures["iq_amplitude_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["pn_share_i"] == pytest.approx(0.0, abs=1e-6)
    assert figures["share"] == pytest.approx(figures["iq_share"], abs=1e-6)


@pytest.mark.parametrize("p_gain_i, p_gain_q", [(1.04, 1.02), (1.02, 1.04)])
def test_post_takes_the_worst_side_share_in_either_path(tmp_path, p_gain_i, p_gain_q):
    # a P side 4 % high leaves a common-mode share of 0.02 / 1.02 on that path
    write_record(tmp_path, 1.0, 0.0, p_gain_i, p_gain_q)
    figures = figures_of(run_post(tmp_path))
    assert figures["pn_share_i"] == pytest.approx((p_gain_i - 1) / (p_gain_i + 1), rel=1e-3)
    assert figures["pn_share_q"] == pytest.approx((p_gain_q - 1) / (p_gain_q + 1), rel=1e-3)
    assert figures["share"] == pytest.approx(0.04 / 2.04, rel=1e-3)


def test_post_reads_a_known_gain_error(tmp_path):
    write_record(tmp_path, 0.98, 0.0)
    figures = figures_of(run_post(tmp_path))
    assert figures["iq_share"] == pytest.approx(0.02 / 1.98, rel=1e-3)
    assert figures["iq_amplitude_db"] == pytest.approx(20 * np.log10(0.98), abs=1e-3)


def test_post_refuses_paths_in_antiphase(tmp_path):
    # a crossed output pair cancels the sum, so no share can be formed
    write_record(tmp_path, 1.0, 180.0)
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "iq_share" not in result.stdout


def test_post_reads_a_small_lag_as_a_negative_phase(tmp_path):
    write_record(tmp_path, 1.0, -3.0)
    figures = figures_of(run_post(tmp_path))
    assert figures["iq_phase_deg"] == pytest.approx(-3.0, abs=1e-3)
    assert figures["iq_share"] == pytest.approx(np.tan(np.radians(1.5)), rel=1e-3)


def test_post_refuses_a_missing_record(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "iq_share" not in result.stdout


def test_post_refuses_a_garbled_record(tmp_path):
    (tmp_path / "core_balance.txt").write_text(open(f"{CASES}/garbled_wrdata.txt").read())
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "iq_share" not in result.stdout
