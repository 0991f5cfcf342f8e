import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

from festoon import MeasurementError
from festoon.bench import emf_of

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
spec = importlib.util.spec_from_file_location("if_iip3_post", ROOT / "bench" / "if_iip3_post.py")
if_iip3_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(if_iip3_post)

GAIN = 0.2


def write_path(folder, number, level, im3_dbc):
    """One path's two-tone record and a flat passband, products im3_dbc under each tone."""
    time = np.linspace(0, 24e-9, 48001)
    emf = emf_of(level, 100.0)
    tester = emf * (np.cos(2 * np.pi * 1.95e9 * time) + np.cos(2 * np.pi * 2.05e9 * time))
    product = GAIN * emf * 10 ** (im3_dbc / 20)
    out = GAIN * tester + product * (np.cos(2 * np.pi * 1.85e9 * time) + np.cos(2 * np.pi * 2.15e9 * time))
    columns = []
    for signal in (out / 2, -out / 2, tester / 2, -tester / 2):
        columns += [time, signal]
    np.savetxt(folder / f"tone_{number}_{-level:.0f}.txt", np.column_stack(columns))
    frequencies = np.linspace(1.85e9, 2.15e9, 7)
    np.savetxt(folder / f"ac_{number}.txt",
               np.column_stack([frequencies, np.full(7, GAIN), frequencies, np.zeros(7)]))


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


@pytest.mark.parametrize("worse", [1, 2])
def test_one_level_takes_the_worse_path(tmp_path, capsys, worse):
    # -80 dBc at -40 dBm a tone is an IIP3 of 0 dBm, -60 dBc one of -10 dBm
    for number in (1, 2):
        write_path(tmp_path, number, -40.0, -60.0 if number == worse else -80.0)
    if_iip3_post.main(str(tmp_path), (-40.0,))
    values = figures(capsys.readouterr().out)
    assert values["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    better = "q" if worse == 1 else "i"
    assert values[f"iip3_{better}_40_dbm"] == pytest.approx(0.0, abs=0.1)
    assert not any(name.startswith("im3_slope") for name in values)


def test_one_level_refuses_a_missing_record(tmp_path):
    write_path(tmp_path, 1, -40.0, -80.0)
    with pytest.raises(MeasurementError):
        if_iip3_post.main(str(tmp_path), (-40.0,))
