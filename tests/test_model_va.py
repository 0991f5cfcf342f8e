import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from festoon.model_fit import cubic_a3, linear_ratio, mixer_gain_phase
from festoon.phasor import phasors, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
PORT = 0.05 * np.exp(1j * 0.6)
IF_INPUT = 0.1 * np.exp(-1j * 0.4)
TONE = 0.001
WINDOW = (4e-9, 24e-9)

# mixers and IF amplifiers with no kit device, each driven by an ideal source
DECK = f"""festoon-rx model check
.model mixer rx_mixer_va
.model amplifier rx_ifamp_va
VRF rf 0 dc 0 sin(0 {abs(PORT)} 27e9 0 0 {90 + math.degrees(np.angle(PORT))})
NPLUS rf plus_p plus_n 0 mixer flo=25e9 gain=0.8 phase=30
NMINUS rf minus_p minus_n 0 mixer flo=25e9 gain=1.3 phase=-70
VIF ifin 0 dc 0 sin(0 {abs(IF_INPUT)} 2e9 0 0 {90 + math.degrees(np.angle(IF_INPUT))})
NAMPA ifin 0 amp_ap amp_an 0 amplifier gm=0.02 theta=0.5
NAMPB ifin 0 amp_bp amp_bn 0 amplifier gm=0.05 theta=-0.8 r_out=300
VT1 tone1 0 dc 0 sin(0 {TONE} 27e9)
VT2 tones tone1 dc 0 sin(0 {TONE} 27.05e9)
NCUBE tones cube_p cube_n 0 mixer flo=25e9 gain=1 a3c=-500 a3s=250
VS1 if1 0 dc 0 sin(0 {TONE} 2e9)
VS2 ifs if1 dc 0 sin(0 {TONE} 2.05e9)
NIFCUBE ifs 0 ifcube_p ifcube_n 0 amplifier gm=0.01 theta=0 r_out=200 a3c=800 a3s=-400
.options method=gear
.control
pre_osdi {{mixer}}
pre_osdi {{amplifier}}
set num_threads=1
tran 1p 24n 0 1p
wrdata va.txt v(plus_p,plus_n) v(minus_p,minus_n) v(amp_ap,amp_an) v(amp_bp,amp_bn)
+ v(cube_p,cube_n) v(ifcube_p,ifcube_n) v(tones) v(ifs)
.endc
.end
"""


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model_va")
    compiled = {}
    for name in ("rx_mixer_va", "rx_ifamp_va"):
        compiled[name] = folder / f"{name}.osdi"
        subprocess.run(["openvaf", str(ROOT / "model" / f"{name}.va"), "-o", str(compiled[name])],
                       check=True, capture_output=True)
    deck = DECK.replace("{mixer}", str(compiled["rx_mixer_va"]))
    deck = deck.replace("{amplifier}", str(compiled["rx_ifamp_va"]))
    (folder / "va.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "va.sp"], cwd=folder, capture_output=True, text=True)
    assert run.returncode == 0 and "error" not in (run.stdout + run.stderr).lower(), run.stdout
    return read_wrdata(folder / "va.txt", 8)


def line(record, column, frequencies):
    time, columns = record
    return phasors(time, columns[column], frequencies, *WINDOW)


@pytest.mark.parametrize("column, gain, phase", [(0, 0.8, 30.0), (1, 1.3, -70.0)])
def test_mixer_gain_and_phase_convention(record, column, gain, phase):
    (output,) = line(record, column, [2e9])
    fitted_gain, fitted_phase = mixer_gain_phase(output / PORT)
    assert fitted_gain == pytest.approx(gain, rel=0.005)
    assert fitted_phase == pytest.approx(phase, abs=0.3)


@pytest.mark.parametrize("column, gain", [(2, 0.02 * 400 * np.exp(0.5j)),
                                          (3, 0.05 * 300 * np.exp(-0.8j))])
def test_amplifier_gain_and_sign_unloaded(record, column, gain):
    (output,) = line(record, column, [2e9])
    assert output / IF_INPUT == pytest.approx(gain, rel=0.005)


def test_mixer_a3_referred_to_if_node(record):
    # the IF node is the cubic's input here, read from its own fundamentals
    low, one, two, high = line(record, 4, [1.95e9, 2e9, 2.05e9, 2.1e9])
    a3, _ = cubic_a3(one, two, low, high)
    assert a3 == pytest.approx(-500 + 250j * 2.1 / 2.0, rel=0.03)


def test_amplifier_a3_referred_to_input(record):
    low, one, two, high = line(record, 5, [1.95e9, 2e9, 2.05e9, 2.1e9])
    x1, x2 = line(record, 7, [2e9, 2.05e9])
    ratio = linear_ratio([one, two], [x1, x2])
    a3, _ = cubic_a3(x1, x2, low / ratio, high / ratio)
    assert ratio == pytest.approx(0.01 * 200, rel=0.01)
    assert a3 == pytest.approx(800 - 400j * 2.1 / 2.0, rel=0.03)
