"""Band sweeps of the receiver model in ngspice: CG, image rejection and IIP3."""

import argparse
import csv
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from festoon import MeasurementError
from festoon.bench import emf_of
from festoon.iip3 import iip3_dbm
from festoon.model_fit import (FIT_HZ, IF_HZ, amplifier_setting, checked_slope, finite,
                               interpolate, interpolate_polar, mixer_gain_phase)
from festoon.phasor import phasors, read_wrdata
from festoon.rf import conversion_gain_db, image_rejection_db

ROOT = Path(__file__).resolve().parent.parent
MODEL_NETLIST = ROOT / "model" / "rx_model.spice"
OSDI_FOLDER = ROOT / "build" / "model"
OSDI_NAMES = ("rx_mixer_va.osdi", "rx_ifamp_va.osdi")
KIT = "ihp-sg13g2"

# every GHz of the band, and 28.5 GHz between fit points
SWEEP_HZ = tuple(sorted([1e9 * ghz for ghz in range(24, 31)] + [28.5e9]))
PATHS = ("I", "Q")
RF_DBM = -40.0
TWO_TONE_DBM = (-30.0, -20.0)
SPACING_HZ = 50e6
IMAGE_OFFSET_HZ = 4e9
SOURCE_OHM = 50.0
LOAD_OHM = 100.0

# Mixer port impedance that the coupler was fitted against, at the run's RF frequency
PORT_DESIRED = complex(35.0, -50.0)
PORT_IMAGE = complex(85.0, -15.0)

MAX_STEP = 1e-12
SINGLE_TONE_WINDOW = (4e-9, 6e-9)
TWO_TONE_WINDOW = (4e-9, 24e-9)

# ngspice prints errors and carries on with exit code 0
FAILURE = re.compile(r"error|abort|timestep too small|singular|cannot|could not|not found",
                     re.IGNORECASE)


@dataclass
class PathFit:
    """One path's fitted blocks, complex values at 2 GHz, a3 referred to its IF node."""
    if_ratio: complex
    if_a3: complex
    mixer_ratio: dict
    mixer_a3: dict


@dataclass
class ModelParameters:
    paths: dict
    header: Path
    netlist: Path
    work: Path
    port_desired: complex = PORT_DESIRED
    port_image: complex = PORT_IMAGE
    max_step: float = MAX_STEP
    frequencies: tuple = SWEEP_HZ
    osdi_folder: Path = OSDI_FOLDER


@dataclass
class SweepPoint:
    freq_ghz: float
    cg_db: float
    irr_db: float
    iip3_dbm: float
    im3_slope: float
    output: complex = 0j
    if_node: dict = field(default_factory=dict)


@dataclass
class SweepResult:
    points: list
    amplifiers: dict
    cpu_seconds: float
    csv_path: Path
    checks: dict = field(default_factory=dict)


def _complex(value, what):
    """A complex number from its JSON form [real, imag] or a plain number."""
    if isinstance(value, (list, tuple)) and len(value) == 2:
        try:
            value = complex(float(value[0]), float(value[1]))
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{what} is not a complex number ({value!r})") from error
    return finite(value, what)


def parameters_from_json(data, header, netlist, work):
    """A parameter set from its JSON form, complex values as [real, imag], keys in GHz."""
    try:
        paths = {}
        for name in PATHS:
            entry = data[name]
            mixer = entry["mixer"]
            paths[name] = PathFit(
                if_ratio=_complex(entry["if_ratio"], f"{name} if_ratio"),
                if_a3=_complex(entry["if_a3"], f"{name} if_a3"),
                mixer_ratio={float(ghz) * 1e9: _complex(mixer[ghz]["ratio"], f"{name} {ghz} GHz ratio")
                             for ghz in mixer},
                mixer_a3={float(ghz) * 1e9: _complex(mixer[ghz]["a3"], f"{name} {ghz} GHz a3")
                          for ghz in mixer})
        extra = {}
        for key in ("port_desired", "port_image"):
            if isinstance(data.get(key), dict):
                extra[key] = {
                    name: {float(ghz) * 1e9: _complex(value, f"{name} {ghz} GHz {key}")
                           for ghz, value in data[key][name].items()}
                    for name in PATHS}
            elif key in data:
                extra[key] = _complex(data[key], key)
    except (KeyError, TypeError, AttributeError, ValueError) as error:
        raise MeasurementError(f"model parameters lack or garble {error}") from error
    return ModelParameters(paths=paths, header=Path(header), netlist=Path(netlist),
                           work=Path(work), **extra)


def parameters_to_json(parameters):
    """The JSON form of a parameter set's fits, for the command line."""
    def pair(value):
        return [complex(value).real, complex(value).imag]
    data = {}
    for name, path in parameters.paths.items():
        data[name] = {
            "if_ratio": pair(path.if_ratio),
            "if_a3": pair(path.if_a3),
            "mixer": {f"{hz / 1e9:g}": {"ratio": pair(path.mixer_ratio[hz]),
                                        "a3": pair(path.mixer_a3[hz])}
                      for hz in sorted(path.mixer_ratio)}}
    for key in ("port_desired", "port_image"):
        ports = getattr(parameters, key)
        if isinstance(ports, dict):
            data[key] = {name: {f"{hz / 1e9:g}": pair(value) for hz, value in
                                sorted(ports[name].items())} for name in ports}
        else:
            data[key] = pair(ports)
    return data


def _check_parameters(parameters):
    if set(parameters.paths) != set(PATHS):
        raise MeasurementError(f"paths {sorted(parameters.paths)}, expected {list(PATHS)}")
    for name, path in parameters.paths.items():
        for table, what in ((path.mixer_ratio, "mixer ratio"), (path.mixer_a3, "mixer a3")):
            missing = [hz for hz in FIT_HZ if not any(abs(hz - key) < 1.0 for key in table)]
            if missing:
                raise MeasurementError(
                    f"path {name} has no {what} at {[f'{hz / 1e9:g} GHz' for hz in missing]}")
    for item, what in ((parameters.header, "header"), (parameters.netlist, "netlist")):
        if not Path(item).is_file():
            raise MeasurementError(f"{what} {item} is missing")


def port_elements(impedance, frequency):
    """Series R and C presenting a capacitive impedance at one frequency."""
    impedance = complex(impedance)
    if impedance.real <= 0 or impedance.imag >= 0:
        raise MeasurementError(f"port impedance {impedance} is not a lossy capacitive one")
    return impedance.real, -1.0 / (2.0 * math.pi * frequency * impedance.imag)


def mixer_at(path, frequency):
    """Gain, LO phase (degrees) and a3 of one mixer at a sweep frequency.

    Gain and phase are interpolated rather than the complex ratio, because the
    ratio's phase can turn by tens of degrees across the band (the LO network),
    and a straight line between two such points would shrink its magnitude.
    The a3 is interpolated the same way.
    """
    gains, phases = {}, {}
    for hz in sorted(path.mixer_ratio):
        gains[hz], phases[hz] = mixer_gain_phase(path.mixer_ratio[hz])
    points = sorted(phases)
    unwrapped = np.degrees(np.unwrap(np.radians([phases[hz] for hz in points])))
    gain = interpolate(frequency, gains).real
    phase = interpolate(frequency, dict(zip(points, unwrapped))).real
    a3 = interpolate_polar(frequency, path.mixer_a3)
    return gain, phase, a3


class Simulator:
    """Writes and runs one ngspice deck a run in the work folder."""

    def __init__(self, parameters):
        self.work = Path(parameters.work).resolve()
        self.header = Path(parameters.header).resolve()
        self.netlist = Path(parameters.netlist).resolve()
        self.osdi = [Path(parameters.osdi_folder).resolve() / name for name in OSDI_NAMES]
        missing = [str(path) for path in self.osdi if not path.is_file()]
        if missing:
            raise MeasurementError(f"compiled model missing: {missing} (run make)")
        self.work.mkdir(parents=True, exist_ok=True)
        pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
        init = pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
        if not init.is_file():
            raise MeasurementError(f"kit's {init} is missing")
        shutil.copyfile(init, self.work / ".spiceinit")
        # The kit's .spiceinit finds its OSDI models through $PDK, which may name another kit here.
        self.environment = dict(os.environ, PDK_ROOT=str(pdk_root), PDK=KIT)
        self.cpu_seconds = 0.0

    def run(self, name, title, circuit, analysis, vectors, saved=None):
        deck = self.work / f"{name}.sp"
        record = self.work / f"{name}.txt"
        log = self.work / f"{name}.log"
        record.unlink(missing_ok=True)
        lines = [f"festoon-rx model: {title}",
                 f".include {self.header}",
                 f".include {self.netlist}",
                 f".include {MODEL_NETLIST}",
                 *circuit,
                 ".options method=gear klu",
                 ".control",
                 *[f"pre_osdi {path}" for path in self.osdi],
                 "set num_threads=1",
                 "save " + " ".join(saved or vectors),
                 analysis,
                 f"wrdata {record.name} " + " ".join(vectors),
                 "rusage all",
                 ".endc",
                 ".end"]
        deck.write_text("\n".join(lines) + "\n")

        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log, "w") as output:
            completed = subprocess.run(["ngspice", "-b", deck.name], cwd=self.work,
                                       env=self.environment, stdout=output,
                                       stderr=subprocess.STDOUT, check=False)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu_seconds += (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        failures = [line.strip() for line in log.read_text(errors="replace").splitlines()
                    if FAILURE.search(line)]
        if completed.returncode != 0 or failures or not record.is_file():
            reason = failures[0] if failures else f"exit code {completed.returncode}, no {record.name}"
            raise MeasurementError(f"ngspice failed on {deck}: {reason}")
        return record


def _model_line(settings):
    return "XRX rf_in if_p if_n 0 rx_model " + " ".join(
        f"{key}={value:.9g}" for key, value in settings.items())


def _tran(step, stop):
    return f"tran {step:.4g} {stop:.4g} 0 {step:.4g}"


def calibrate_amplifiers(simulator, parameters):
    """gm and theta of each IF amplifier so that the model gives the measured H."""
    settings = {}
    for driven in PATHS:
        drive = {name: (1.0 if name == driven else 0.0) for name in PATHS}
        circuit = [
            f"VIP iip 0 dc 0 ac {drive['I'] / 2}",
            f"VIN iin 0 dc 0 ac {drive['I'] / 2} 180",
            f"VQP qip 0 dc 0 ac {drive['Q'] / 2}",
            f"VQN qin 0 dc 0 ac {drive['Q'] / 2} 180",
            "NAMPI iip iin oip oin 0 rx_ifamp_card gm=1 theta=0",
            "NAMPQ qip qin oqp oqn 0 rx_ifamp_card gm=1 theta=0",
            "XHYB oqp oqn oip oin if_p if_n 0 rx_hybrid",
            "RLP if_p 0 50",
            "RLN if_n 0 50"]
        record = simulator.run(f"calibrate_{driven.lower()}", f"IF chain transfer, {driven} driven",
                               circuit, f"ac lin 1 {IF_HZ:g} {IF_HZ:g}", ["v(if_p)-v(if_n)"],
                               ["v(if_p)", "v(if_n)"])
        try:
            data = np.loadtxt(record, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"cannot read {record}: {error}") from error
        if data.shape != (1, 3) or not np.all(np.isfinite(data)) or abs(data[0, 0] - IF_HZ) > 1.0:
            raise MeasurementError(f"{record}: expected one point at {IF_HZ:g} Hz, got {data}")
        transfer = complex(data[0, 1], data[0, 2])
        gm, theta = amplifier_setting(parameters.paths[driven].if_ratio, transfer)
        settings[driven] = {"gm": gm, "theta": theta, "transfer": transfer}
    return settings


def coupler_admittance(header, netlist, work, frequencies, osdi_folder=OSDI_FOLDER):
    """Y matrix of rx_coupler (ports IN, THRU, CPL) at each frequency, from one AC run.

    Three copies each drive one port with 1 V and short the others, so the
    sources' currents give one column each.
    """
    simulator = Simulator(ModelParameters(paths={}, header=header, netlist=netlist, work=work,
                                          osdi_folder=osdi_folder))
    circuit, vectors = [], []
    for column in range(3):
        nodes = [f"c{column}p{port}" for port in range(3)]
        circuit.append(f"XC{column} {' '.join(nodes)} 0 rx_coupler")
        for port, node in enumerate(nodes):
            drive = "ac 1" if port == column else "ac 0"
            circuit.append(f"VC{column}P{port} {node} 0 dc 0 {drive}")
            vectors.append(f"i(vc{column}p{port})")
    points = sorted(frequencies)
    count = len(points)
    analysis = (f"ac lin {count} {points[0]:.9g} {points[-1]:.9g}" if count > 1
                else f"ac lin 1 {points[0]:.9g} {points[0]:.9g}")
    saved = [f"vc{column}p{port}#branch" for column in range(3) for port in range(3)]
    record = simulator.run("coupler_y", "coupler admittance", circuit, analysis, vectors, saved)
    try:
        data = np.loadtxt(record, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"cannot read {record}: {error}") from error
    if data.shape != (count, 27) or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{record}: expected {count} rows of 27 columns, got {data.shape}")
    matrices = {}
    for row, frequency in zip(data, points):
        if abs(row[0] - frequency) > 1.0:
            raise MeasurementError(f"{record}: point at {row[0]:.9g} Hz, expected {frequency:.9g}")
        matrix = np.zeros((3, 3), dtype=complex)
        for column in range(3):
            for port in range(3):
                k = 3 * (3 * column + port)
                # the source's current flows into its + node, out of the port
                matrix[port, column] = -complex(row[k + 1], row[k + 2])
        matrices[frequency] = matrix
    return matrices


def port_impedance(parameters, path, frequency, image):
    """A mixer port's impedance at the desired tone of this frequency, or at its image.

    port_desired and port_image are each one impedance for both ports, or for
    each path a table of impedances by desired fit frequency, interpolated
    between them.
    """
    desired = parameters.port_image if image else parameters.port_desired
    if isinstance(desired, dict):
        if path not in desired:
            raise MeasurementError(f"no desired port impedance for path {path}")
        return interpolate(frequency, desired[path])
    return complex(desired)


def port_settings(parameters, frequency, image):
    """Series R and C of both ports for a run at the desired frequency (or its image)."""
    rf = frequency - IMAGE_OFFSET_HZ if image else frequency
    return {name: port_elements(port_impedance(parameters, name, frequency, image), rf)
            for name in PATHS}


def model_settings(parameters, amplifiers, frequency, ports):
    """Instance parameters of rx_model at one desired frequency and port impedances."""
    settings = {"flo": frequency - IF_HZ}
    for name in PATHS:
        suffix = name.lower()
        settings[f"r_port_{suffix}"], settings[f"c_port_{suffix}"] = ports[name]
        gain, phase, a3 = mixer_at(parameters.paths[name], frequency)
        if_a3 = parameters.paths[name].if_a3
        settings.update({
            f"mix_gain_{suffix}": gain, f"mix_phase_{suffix}": phase,
            f"mix_a3c_{suffix}": a3.real, f"mix_a3s_{suffix}": a3.imag,
            f"if_gm_{suffix}": amplifiers[name]["gm"], f"if_theta_{suffix}": amplifiers[name]["theta"],
            f"if_a3c_{suffix}": if_a3.real, f"if_a3s_{suffix}": if_a3.imag})
    return settings


def _bench(tones):
    """RF tones, each (frequency, peak EMF), in series behind 50 ohm, and the 100 ohm load."""
    lines, node = [], "0"
    for index, (frequency, emf) in enumerate(tones):
        upper = "rf_emf" if index == len(tones) - 1 else f"rf_tone{index}"
        lines.append(f"VRF{index} {upper} {node} dc 0 sin(0 {emf:.9g} {frequency:.9g})")
        node = upper
    lines.append(f"RRF rf_emf rf_in {SOURCE_OHM:g}")
    lines.append(f"RLP if_p 0 {LOAD_OHM / 2:g}")
    lines.append(f"RLN if_n 0 {LOAD_OHM / 2:g}")
    return lines


def single_tone(simulator, parameters, amplifiers, frequency, image, if_nodes=False):
    """Output phasor at 2 GHz of one -40 dBm tone (the desired one or its image)."""
    rf = frequency - IMAGE_OFFSET_HZ if image else frequency
    ports = port_settings(parameters, frequency, image)
    circuit = _bench([(rf, emf_of(RF_DBM, SOURCE_OHM))])
    circuit.append(_model_line(model_settings(parameters, amplifiers, frequency, ports)))
    vectors = ["v(if_p)", "v(if_n)"]
    if if_nodes:
        vectors += ["v(xrx.iip)", "v(xrx.iin)", "v(xrx.qip)", "v(xrx.qin)"]
    name = f"{'image' if image else 'desired'}_{frequency / 1e9:g}"
    record = simulator.run(name, f"{'image' if image else 'desired'} tone for {frequency / 1e9:g} GHz",
                           circuit, _tran(parameters.max_step, SINGLE_TONE_WINDOW[1]), vectors)
    time, columns = read_wrdata(record, len(vectors))
    start, stop = SINGLE_TONE_WINDOW
    (output,) = phasors(time, columns[0] - columns[1], [IF_HZ], start, stop)
    nodes = {}
    if if_nodes:
        nodes = {"I": phasors(time, columns[2] - columns[3], [IF_HZ], start, stop)[0],
                 "Q": phasors(time, columns[4] - columns[5], [IF_HZ], start, stop)[0]}
    return output, nodes


def two_tone(simulator, parameters, amplifiers, frequency, level_dbm, spacing=SPACING_HZ):
    """Output lines (low, f1, f2, high) of tones at f and f + spacing, each at level_dbm."""
    ports = port_settings(parameters, frequency, False)
    emf = emf_of(level_dbm, SOURCE_OHM)
    circuit = _bench([(frequency, emf), (frequency + spacing, emf)])
    circuit.append(_model_line(model_settings(parameters, amplifiers, frequency, ports)))
    name = f"two_tone_{frequency / 1e9:g}_{spacing / 1e6:g}_{-level_dbm:g}"
    record = simulator.run(name, f"two tones at {frequency / 1e9:g} GHz, {spacing / 1e6:g} MHz "
                           f"apart, {level_dbm:g} dBm each",
                           circuit, _tran(parameters.max_step, TWO_TONE_WINDOW[1]),
                           ["v(if_p)", "v(if_n)"])
    time, (out_p, out_n) = read_wrdata(record, 2)
    f1, f2 = IF_HZ, IF_HZ + spacing
    low, one, two, high = phasors(time, out_p - out_n, [2 * f1 - f2, f1, f2, 2 * f2 - f1],
                                  *TWO_TONE_WINDOW)
    return {"low": low, "f1": one, "f2": two, "high": high}


def receiver_iip3(levels):
    """Lowest IIP3 over both levels and products, once both products rise at 3 dB/dB.

    levels maps the per-tone level in dBm to the output lines. Returns the
    IIP3 and the slope of the product that set it.
    """
    if len(levels) != 2:
        raise MeasurementError("IIP3 needs exactly two levels")
    low_dbm, high_dbm = sorted(levels)
    slopes = {product: checked_slope(low_dbm, levels[low_dbm][product],
                                     high_dbm, levels[high_dbm][product],
                                     f"receiver IM3 ({product})")
              for product in ("low", "high")}
    candidates = []
    for level, lines in levels.items():
        candidates.append((iip3_dbm(level, lines["f1"], lines["low"]), slopes["low"]))
        candidates.append((iip3_dbm(level, lines["f2"], lines["high"]), slopes["high"]))
    iip3, slope = min(candidates)
    return float(iip3), float(slope)


def write_csv(points, path, source):
    with open(path, "w", newline="") as output:
        output.write(f"# {source}\n")
        writer = csv.writer(output)
        writer.writerow(["freq_ghz", "cg_db", "irr_db", "iip3_dbm", "im3_slope"])
        for point in points:
            writer.writerow([f"{point.freq_ghz:g}", f"{point.cg_db:.3f}", f"{point.irr_db:.3f}",
                             f"{point.iip3_dbm:.3f}", f"{point.im3_slope:.3f}"])


def sweep(parameters, log=print, checks=()):
    """Calibrate the IF amplifiers, then CG, IRR and IIP3 at every sweep frequency.

    checks are further two-tone plans (frequency, spacing, levels) whose IIP3
    is wanted with the tones of a transistor run; each gives (IIP3, slope).
    """
    _check_parameters(parameters)
    simulator = Simulator(parameters)
    amplifiers = calibrate_amplifiers(simulator, parameters)
    for name in PATHS:
        log(f"model IF amplifier {name}: gm {amplifiers[name]['gm']:.6g} S, "
            f"theta {math.degrees(amplifiers[name]['theta']):.3f} deg")

    emf = emf_of(RF_DBM, SOURCE_OHM)
    points = []
    for frequency in parameters.frequencies:
        desired, nodes = single_tone(simulator, parameters, amplifiers, frequency, False, True)
        image, _ = single_tone(simulator, parameters, amplifiers, frequency, True)
        levels = {level: two_tone(simulator, parameters, amplifiers, frequency, level)
                  for level in TWO_TONE_DBM}
        iip3, slope = receiver_iip3(levels)
        point = SweepPoint(freq_ghz=frequency / 1e9,
                           cg_db=float(conversion_gain_db(desired, LOAD_OHM, emf, SOURCE_OHM)),
                           irr_db=float(image_rejection_db(desired, image)),
                           iip3_dbm=iip3, im3_slope=slope, output=complex(desired),
                           if_node=nodes)
        log(f"model {point.freq_ghz:g} GHz: cg_db {point.cg_db:.3f} irr_db {point.irr_db:.3f} "
            f"iip3_dbm {point.iip3_dbm:.3f} im3_slope {point.im3_slope:.3f}")
        points.append(point)

    results = {}
    for frequency, spacing, levels in checks:
        lines = {level: two_tone(simulator, parameters, amplifiers, frequency, level, spacing)
                 for level in levels}
        results[(frequency, spacing)] = receiver_iip3(lines)
        log(f"model {frequency / 1e9:g} GHz, tones {spacing / 1e6:g} MHz apart at "
            f"{', '.join(f'{level:g}' for level in levels)} dBm: iip3_dbm "
            f"{results[(frequency, spacing)][0]:.3f} im3_slope {results[(frequency, spacing)][1]:.3f}")

    csv_path = simulator.work / "model_sweep.csv"
    write_csv(points, csv_path,
              f"festoon.model_sweep, {parameters.header}, max step {parameters.max_step:g} s")
    log(f"model sweep CPU time {simulator.cpu_seconds:.1f} s (ngspice)")
    return SweepResult(points=points, amplifiers=amplifiers, cpu_seconds=simulator.cpu_seconds,
                       csv_path=csv_path, checks=results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m festoon.model_sweep",
                                     description="Band sweep of the festoon-rx receiver model")
    parser.add_argument("params", help="JSON of the fitted blocks")
    parser.add_argument("header", help="deck header: kit models, corner, .temp, .param vdd")
    parser.add_argument("netlist", help="netlist holding rx_coupler and rx_hybrid")
    parser.add_argument("work", help="work folder")
    parser.add_argument("--max-step", type=float, default=MAX_STEP)
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.params) as source:
            data = json.load(source)
        parameters = parameters_from_json(data, arguments.header, arguments.netlist,
                                          arguments.work)
        parameters.max_step = arguments.max_step
        sweep(parameters)
    except (OSError, ValueError, MeasurementError) as error:
        sys.exit(f"model_sweep: {error}")


if __name__ == "__main__":
    main()
