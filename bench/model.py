#!/usr/bin/env python3
"""Receiver model bench: transistor block runs of this corner fit the Verilog-A model, which then sweeps the band."""

import concurrent.futures
import json
import math
import os
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from festoon import MeasurementError  # noqa: E402
from festoon import drift, model_fit, model_sweep  # noqa: E402
from festoon.bench import emf_of  # noqa: E402
from festoon.iip3 import two_tone_iip3_dbm  # noqa: E402
from festoon.phasor import phasors, read_wrdata  # noqa: E402
from festoon.rf import conversion_gain_db, image_rejection_db, largest_abs_difference  # noqa: E402

FIT_GHZ = (24, 27, 30)
PATHS = ("I", "Q")

# Mixer fit: tones 100 MHz apart, read over 10 ns after 4 ns, two levels.
# With the LO on the gain drifts for tens of ns, and the drift's skirts
# around each tone land on the IM3 bins. Runs with each tone alone at the
# lower level hold exactly those skirts, scaled by the level, so they are
# subtracted from the two-tone runs' bins before IM3 is read. The products
# are read at the output, because at the IF nodes the LO's feedthrough
# leaves a numerical floor near -60 dBc on the IM3 bins.
MIXER_SPACING = 100e6
MIXER_SETTLE = 4e-9
MIXER_WINDOW = 10e-9
MIXER_LEVELS = (-24.0, -18.0)
MIXER_OPTIONS = "method=gear reltol=1e-3 klu"

# IF chain in test mode with the LO off, one level, at the mixers' spacing.
# Its products are referred to the IF node through the chain's own gain at
# their frequency.
IF_LEVEL = -30.0
IF_TONES = (2.0e9, 2.1e9)
IF_SETTLE = 4e-9
IF_WINDOW = 10e-9
IF_OPTIONS = "method=gear reltol=1e-4 klu"

# Whole receiver between fit points (rxtone), against the model, at the
# corners listed. Tones 100 MHz apart over 20 ns after 4 ns, read through
# festoon.drift with no single-tone run: the drift is fitted out of the
# record and the bin midway between the tones is the guard.
RXTONE_GHZ = 28.5
RXTONE_CORNERS = ("tt", "slow_cold")
RXTONE_SPACING = 100e6
RXTONE_SETTLE = 4e-9
RXTONE_WINDOW = 20e-9
RXTONE_LEVELS = (-21.0, -16.0)
RXTONE_OPTIONS = "method=gear reltol=1e-4 klu"

# conversion gain between fit points at every corner, one tone read over the last ns of 5 ns
BETWEEN_LEVEL = -40.0

# chain gain from the IF node to the output, on a 25 MHz grid that holds
# every tone and product of the two-tone plans
AC_START = 1.625e9
AC_STOP = 2.5e9
AC_POINTS = 36

# ngspice saves from a little before the window so that it starts inside the record
LEAD = 0.1e-9

WORKERS = int(os.environ.get("MODEL_WORKERS", "4"))

IF_NODES = {"I": ("xdut.xana.iip", "xdut.xana.iin"), "Q": ("xdut.xana.qip", "xdut.xana.qin")}
PORTS = {"I": "xdut.xana.rfi", "Q": "xdut.xana.rfq"}


def fail(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.exit(1)


def harness_text(cells):
    """The harness with the listed cells taken from signoff's netlist rather than ip/."""
    lines = []
    for line in (ROOT / "bench/lib/harness.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].replace("$ROOT", str(ROOT)))
            if path.parent == ROOT / "ip" and path.stem in cells:
                continue
            line = f".include {path}"
        lines.append(line)
    return "\n".join(lines)


def write_deck(work, name, control, options):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    cells = {"rx_core", "rx_coupler", "rx_lo", "rx_ifload", "rx_hybrid", "rx_bias", "rx_testpath"}
    deck = "\n".join([
        f"festoon-rx model bench, {name}",
        f".include {header}",
        f".include {netlist}",
        harness_text(cells),
        f".include {ROOT / 'build/rx_ctrl_logic.spice'}",
        f".options {options}",
        ".control",
        "set num_threads=1",
        control.strip(),
        "rusage all",
        ".endc",
        ".end",
        ""])
    path = work / f"{name}.sp"
    path.write_text(deck)
    return path


def run_deck(path):
    started = time.perf_counter()
    log = path.with_suffix(".log")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=stream,
                                stderr=subprocess.STDOUT, env=environment)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasurementError(f"{path.name}: ngspice exited with {result.returncode}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered or "timestep too small" in lowered:
            raise MeasurementError(f"{path.name}: {line.strip()}")
    return path, time.perf_counter() - started


def normal_control(name, fdes_ghz, level, spacing, settle, window, tones, saved):
    """Normal mode, tones 'both', 'first' or 'second' at level dBm each."""
    first, second = {"both": (1, 1), "first": (1, 0), "second": (0, 1)}[tones]
    vectors = " ".join(f"v({node})" for node in saved)
    return f"""
alterparam fdes_ghz = {fdes_ghz}
alterparam prf = {level}
alterparam rf_on = {first}
alterparam rf2_on = {second}
alterparam df2 = {spacing:.6g}
reset
save {vectors}
tran 2p {settle + window:.6g} {settle - LEAD:.6g} 2p
wrdata {name}.txt {vectors}
"""


MIXER_SAVED = ["rf_emf", PORTS["I"], PORTS["Q"], *IF_NODES["I"], *IF_NODES["Q"], "if_p", "if_n"]
RXTONE_SAVED = ["if_p", "if_n"]
IMAGE_SAVED = ["rf_emf", PORTS["I"], PORTS["Q"], "if_p", "if_n"]
IMAGE_WINDOW = (4e-9, 5e-9)


def if_control(path, name):
    index = PATHS.index(path) + 1
    vectors = "v(if_p) v(if_n) " + " ".join(f"v({node})" for node in IF_NODES[path])
    return f"""
alterparam rf_on = 0
alterparam lo_on = 0
alterparam test_en = 1
alterparam test_tones = 1
alterparam path = {index}
alterparam ptest = {IF_LEVEL}
alterparam ftest1 = {IF_TONES[0]:.6g}
alterparam ftest2 = {IF_TONES[1]:.6g}
reset
save {vectors}
tran 2p {IF_SETTLE + IF_WINDOW:.6g} {IF_SETTLE - LEAD:.6g} 2p
wrdata {name}.txt {vectors}
ac lin {AC_POINTS} {AC_START:.6g} {AC_STOP:.6g}
let gain = (v(if_p) - v(if_n)) / (v({IF_NODES[path][0]}) - v({IF_NODES[path][1]}))
wrdata {name}_ac.txt real(gain) imag(gain)
"""


def single_control(fdes_ghz, image, level, name):
    """One tone at level dBm, the desired one or its image, read over the last ns of 5 ns."""
    vectors = " ".join(f"v({node})" for node in IMAGE_SAVED)
    return f"""
alterparam fdes_ghz = {fdes_ghz}
alterparam prf = {level}
alterparam image = {image}
reset
save {vectors}
tran 1p 5n {IMAGE_WINDOW[0] - LEAD:.6g} 1p
wrdata {name}.txt {vectors}
"""


def level_name(prefix, level):
    return f"{prefix}_{int(-level)}"


def jobs(corner):
    """(name, control, options) of every transistor run of this corner."""
    listed = []
    if corner in RXTONE_CORNERS:
        for level in RXTONE_LEVELS:
            name = level_name("rxtone", level)
            listed.append((name, normal_control(name, RXTONE_GHZ, level, RXTONE_SPACING, RXTONE_SETTLE,
                                                RXTONE_WINDOW, "both", RXTONE_SAVED), RXTONE_OPTIONS))
    for fdes_ghz in FIT_GHZ:
        low = MIXER_LEVELS[0]
        for tones, level in (("first", low), ("second", low), ("both", MIXER_LEVELS[0]),
                             ("both", MIXER_LEVELS[1])):
            name = f"mixer_{fdes_ghz}_{tones}_{int(-level)}"
            listed.append((name, normal_control(name, fdes_ghz, level, MIXER_SPACING, MIXER_SETTLE,
                                                MIXER_WINDOW, tones, MIXER_SAVED), MIXER_OPTIONS))
    for path in PATHS:
        name = f"iftone_{path}"
        listed.append((name, if_control(path, name), IF_OPTIONS))
    for fdes_ghz in FIT_GHZ:
        name = f"image_{fdes_ghz}"
        listed.append((name, single_control(fdes_ghz, 1, -40, name), MIXER_OPTIONS))
    listed.append(("between", single_control(RXTONE_GHZ, 0, BETWEEN_LEVEL, "between"), MIXER_OPTIONS))
    return listed


# records

def lines_of(times, signal, frequencies, start, stop):
    return dict(zip(frequencies, phasors(times, signal, frequencies, start, stop)))


def tone_plan(fdes_ghz, spacing):
    """RF tones, their IF images and the two IM3 products at the IF, low-side LO."""
    f1 = fdes_ghz * 1e9
    f2 = f1 + spacing
    flo = f1 - 2e9
    return {"rf": (f1, f2), "if": (f1 - flo, f2 - flo),
            "im3": (2 * f1 - f2 - flo, 2 * f2 - f1 - flo)}


def normal_lines(work, name, saved, plan, settle, window):
    """Phasors of a normal-mode run: ports at RF, IF nodes and output at the IF."""
    times, signals = read_wrdata(work / f"{name}.txt", len(saved))
    trace = dict(zip(saved, signals))
    start, stop = settle, settle + window
    bins = list(plan["if"]) + list(plan["im3"])
    lines = {"out": lines_of(times, trace["if_p"] - trace["if_n"], bins, start, stop)}
    if "rf_emf" in trace:
        lines["emf"] = lines_of(times, trace["rf_emf"], list(plan["rf"]), start, stop)
    for path in PATHS:
        plus, minus = IF_NODES[path]
        if plus in trace:
            lines[path] = lines_of(times, trace[plus] - trace[minus], bins, start, stop)
            lines[path + "_port"] = lines_of(times, trace[PORTS[path]], list(plan["rf"]), start, stop)
    return lines


def drift_lines(work, name, saved, plan):
    """Two-tone readings of an rxtone run through the drift: output at the IF."""
    times, signals = read_wrdata(work / f"{name}.txt", len(saved))
    trace = dict(zip(saved, signals))
    start, stop = RXTONE_SETTLE, RXTONE_SETTLE + RXTONE_WINDOW
    return {"out": drift.two_tone(times, trace["if_p"] - trace["if_n"], start, stop, *plan["if"])}


def spectrum_rows(work, name, saved, reading, plan):
    """Plain DFT and drift-read lines of a run's output from 1.6 to 2.5 GHz, for reading by eye."""
    times, signals = read_wrdata(work / f"{name}.txt", len(saved))
    trace = dict(zip(saved, signals))
    start, stop = RXTONE_SETTLE, RXTONE_SETTLE + RXTONE_WINDOW
    bins = [1.6e9 + 50e6 * k for k in range(19)]
    plain = phasors(times, trace["if_p"] - trace["if_n"], bins, start, stop)
    fitted = {plan["if"][0]: reading.f1, plan["if"][1]: reading.f2, plan["im3"][0]: reading.low,
              plan["im3"][1]: reading.high, reading.frequencies["guard"]: reading.guard}
    rows = ["# bin_ghz plain_dbv drift_read_dbv"]
    for frequency, value in zip(bins, plain):
        read_value = fitted.get(frequency)
        read_text = f"{20 * math.log10(abs(read_value)):.2f}" if read_value is not None else "-"
        rows.append(f"{frequency / 1e9:.2f} {20 * math.log10(max(abs(value), 1e-30)):.2f} {read_text}")
    (work / f"{name}_spectrum.txt").write_text("\n".join(rows) + "\n")


def two_tone_levels(work, prefix, saved, plan, levels):
    """Readings at each level, their guard margin and the products' slopes."""
    runs = [{"level": level, "lines": drift_lines(work, level_name(prefix, level), saved, plan)}
            for level in levels]
    for run in runs:
        spectrum_rows(work, level_name(prefix, run["level"]), saved, run["lines"]["out"], plan)
    outputs = [run["lines"]["out"] for run in runs]
    margin = drift.checked_guard(outputs, f"{prefix} at {plan['rf'][0] / 1e9:g} GHz")
    slopes = []
    if len(runs) > 1:
        for product in ("low", "high"):
            slopes.append(model_fit.checked_slope(
                runs[0]["level"], getattr(outputs[0], product), runs[1]["level"],
                getattr(outputs[1], product), f"{prefix} IM3 ({product})"))
    return runs, margin, slopes


def chain_gains(work, path):
    """V_out / V_ifnode of one path in test mode, by frequency."""
    frequency, (real, imaginary) = read_wrdata(work / f"iftone_{path}_ac.txt", 2)
    return {float(f): complex(re, im) for f, re, im in zip(frequency, real, imaginary)}


def gain_at(gains, target):
    matches = [f for f in gains if abs(f - target) < 1e3]
    if len(matches) != 1:
        raise MeasurementError(f"the chain's AC run holds no single point at {target:.6g} Hz")
    return gains[matches[0]]


def if_fit(work, path):
    """Gain at 2 GHz (AC) and a3 at the IF node of one path's chain, test mode."""
    times, (out_p, out_n, plus, minus) = read_wrdata(work / f"iftone_{path}.txt", 4)
    start, stop = IF_SETTLE, IF_SETTLE + IF_WINDOW
    low, high = 2 * IF_TONES[0] - IF_TONES[1], 2 * IF_TONES[1] - IF_TONES[0]
    node = lines_of(times, plus - minus, list(IF_TONES), start, stop)
    out = lines_of(times, out_p - out_n, [low, *IF_TONES, high], start, stop)
    gains = chain_gains(work, path)
    x1, x2 = node[IF_TONES[0]], node[IF_TONES[1]]
    ratio = gain_at(gains, 2e9)
    a3, amplitude = model_fit.cubic_a3(x1, x2, out[low] / gain_at(gains, low),
                                       out[high] / gain_at(gains, high))
    return {"ratio": ratio, "a3": a3, "amplitude": amplitude, "gains": gains}


def drift_free_levels(work, prefix, saved, plan, settle, window, levels):
    """Output and IF-node phasors at both levels, the output's IM3 bins drift-free."""
    low = levels[0]
    first = normal_lines(work, f"{prefix}_first_{int(-low)}", saved, plan, settle, window)
    second = normal_lines(work, f"{prefix}_second_{int(-low)}", saved, plan, settle, window)
    runs = []
    for level in levels:
        both = normal_lines(work, f"{prefix}_both_{int(-level)}", saved, plan, settle, window)
        scale = 10 ** ((level - low) / 20)
        products = {key: both["out"][key] for key in plan["im3"]}
        clean = model_fit.without_single_tones(products, first["out"], second["out"], scale)
        skirt = max(abs(products[key] - clean[key]) for key in plan["im3"])
        runs.append({"level": level, "lines": both, "im3": clean,
                     "skirt_dbc": 20 * math.log10(skirt / abs(both["out"][plan["if"][0]]))})
    return runs, first


def mixer_fit(work, fdes_ghz, chains, coupler):
    """Both mixers' ratio r = V_if / V_port, port impedance and shared a3, one frequency."""
    plan = tone_plan(fdes_ghz, MIXER_SPACING)
    runs, first = drift_free_levels(work, f"mixer_{fdes_ghz}", MIXER_SAVED, plan, MIXER_SETTLE,
                                    MIXER_WINDOW, MIXER_LEVELS)
    (i1, i2), (low, high) = plan["if"], plan["im3"]
    slopes = [model_fit.checked_slope(runs[0]["level"], runs[0]["im3"][key], runs[1]["level"],
                                      runs[1]["im3"][key], f"receiver IM3 at {key / 1e9:g} GHz IF")
              for key in (low, high)]
    fits = []
    for run in runs:
        lines = run["lines"]
        tones = {path: (lines[path][i1], lines[path][i2]) for path in PATHS}
        chain_a3 = {path: chains[path]["a3"] for path in PATHS}
        candidates = []
        for key, order in ((low, (0, 1)), (high, (1, 0))):
            gains = {path: gain_at(chains[path]["gains"], key) for path in PATHS}
            pairs = {path: (tones[path][order[0]], tones[path][order[1]]) for path in PATHS}
            candidates.append(model_fit.mixer_a3_at_output(run["im3"][key], gains, pairs, chain_a3))
        fits.append(max(candidates, key=abs))
    a3 = max(fits, key=abs)
    both = runs[0]["lines"]
    ratios = {path: model_fit.linear_ratio([both[path][i1], both[path][i2]],
                                           [both[path + "_port"][plan["rf"][0]],
                                            both[path + "_port"][plan["rf"][1]]])
              for path in PATHS}
    cg = conversion_gain_db(abs(first["out"][i1]), 100.0, emf_of(MIXER_LEVELS[0], 50.0), 50.0)
    f1 = plan["rf"][0]
    ports = dict(zip(PATHS, model_fit.port_impedances(coupler[f1], first["emf"][f1],
                                                     first["I_port"][f1], first["Q_port"][f1])))
    out_per_emf = first["out"][i1] / first["emf"][f1]
    return {"ratios": ratios, "a3": a3, "slopes": slopes, "cg_db": cg, "ports": ports,
            "out_per_emf": out_per_emf,
            "skirt_dbc": max(run["skirt_dbc"] for run in runs)}


def image_fit(work, fdes_ghz, coupler):
    """Port impedances at the image tone, and its output per volt of EMF."""
    f_image = fdes_ghz * 1e9 - 4e9
    times, signals = read_wrdata(work / f"image_{fdes_ghz}.txt", len(IMAGE_SAVED))
    trace = dict(zip(IMAGE_SAVED, signals))
    start, stop = IMAGE_WINDOW
    rf = {node: lines_of(times, trace[node], [f_image], start, stop)[f_image]
          for node in ("rf_emf", PORTS["I"], PORTS["Q"])}
    (out,) = lines_of(times, trace["if_p"] - trace["if_n"], [2e9], start, stop).values()
    ports = dict(zip(PATHS, model_fit.port_impedances(coupler[f_image], rf["rf_emf"],
                                                     rf[PORTS["I"]], rf[PORTS["Q"]])))
    return {"ports": ports, "out_per_emf": out / rf["rf_emf"]}


def between_gain(work):
    """Transistors' conversion gain at RXTONE_GHZ from one tone at BETWEEN_LEVEL."""
    times, signals = read_wrdata(work / "between.txt", len(IMAGE_SAVED))
    trace = dict(zip(IMAGE_SAVED, signals))
    (out,) = lines_of(times, trace["if_p"] - trace["if_n"], [2e9], *IMAGE_WINDOW).values()
    return conversion_gain_db(abs(out), 100.0, emf_of(BETWEEN_LEVEL, 50.0), 50.0)


def rxtone(work):
    """Whole receiver at 28.50 and 28.60 GHz, read through the drift: IIP3, slopes and guard."""
    plan = tone_plan(RXTONE_GHZ, RXTONE_SPACING)
    runs, margin, slopes = two_tone_levels(work, "rxtone", RXTONE_SAVED, plan, RXTONE_LEVELS)
    iip3 = min(two_tone_iip3_dbm(run["level"], run["lines"]["out"].lines()) for run in runs)
    return {"iip3_dbm": iip3, "slopes": slopes, "guard_db": margin}


def main():
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    work = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, work / ".spiceinit")

    decks = [write_deck(work, name, control, options) for name, control, options in jobs(corner)]
    # by hand only: --reuse reads the records of an earlier run in the same folder
    if "--reuse" in sys.argv[1:]:
        decks = [deck for deck in decks if not deck.with_suffix(".txt").exists()]
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for done, seconds in pool.map(run_deck, decks):
            print(f"ran {done.name} in {seconds:.0f} s")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"transistor runs: {used.ru_utime + used.ru_stime:.0f} s of CPU")

    # IF chains first: the mixers' products are referred back through them
    chains = {}
    for path in PATHS:
        chains[path] = if_fit(work, path)
        print(f"if chain {path}: gain {abs(chains[path]['ratio']):.3f}, "
              f"IIP3 {chains[path]['amplitude']:.3f} V peak at the IF node")

    # the mixers' ports as the coupler sees them, for the model's port impedances
    (work / "model").mkdir(exist_ok=True)
    coupler = model_sweep.coupler_admittance(Path(os.environ["SIGNOFF_HEADER"]),
                                             Path(os.environ["SIGNOFF_NETLIST"]), work / "model",
                                             [ghz * 1e9 for ghz in FIT_GHZ])
    coupler.update(model_sweep.coupler_admittance(Path(os.environ["SIGNOFF_HEADER"]),
                                                  Path(os.environ["SIGNOFF_NETLIST"]), work / "model",
                                                  [ghz * 1e9 - 4e9 for ghz in FIT_GHZ]))
    mixers = {}
    for fdes_ghz in FIT_GHZ:
        fit = mixer_fit(work, fdes_ghz, chains, coupler)
        fit["image"] = image_fit(work, fdes_ghz, coupler)
        mixers[fdes_ghz] = fit
        print(f"mixers at {fdes_ghz} GHz: IIP3 {model_fit.intercept_amplitude(fit['a3']):.3f} V peak "
              f"at the IF node, IM3 slopes {fit['slopes'][0]:.2f} {fit['slopes'][1]:.2f}, "
              f"drift skirts taken out up to {fit['skirt_dbc']:.1f} dBc, cg {fit['cg_db']:.3f} dB, "
              f"ports {fit['ports']['I']:.1f} and {fit['ports']['Q']:.1f} ohm")

    # Between fit points: the gain at every corner, and rxtone's IIP3 at the
    # corners listed. A refused product leaves rxtone's figures unprinted,
    # which fails its row, and keeps the model's.
    between = {"cg_db": between_gain(work), "iip3_dbm": None}
    if corner in RXTONE_CORNERS:
        try:
            between.update(rxtone(work))
        except MeasurementError as error:
            print(f"rxtone refused: {error}", file=sys.stderr)

    paths = {path: model_sweep.PathFit(
        if_ratio=chains[path]["ratio"], if_a3=chains[path]["a3"],
        mixer_ratio={ghz * 1e9: mixers[ghz]["ratios"][path] for ghz in FIT_GHZ},
        mixer_a3={ghz * 1e9: mixers[ghz]["a3"] for ghz in FIT_GHZ}) for path in PATHS}
    ports = {path: {ghz * 1e9: mixers[ghz]["ports"][path] for ghz in FIT_GHZ} for path in PATHS}
    images = {path: {ghz * 1e9: mixers[ghz]["image"]["ports"][path] for ghz in FIT_GHZ}
              for path in PATHS}
    parameters = model_sweep.ModelParameters(paths=paths, header=Path(os.environ["SIGNOFF_HEADER"]),
                                             netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                                             work=work / "model", port_desired=ports,
                                             port_image=images)
    (work / "model" / "parameters.json").write_text(
        json.dumps(model_sweep.parameters_to_json(parameters), indent=1) + "\n")
    checks = []
    if between["iip3_dbm"] is not None:
        checks.append((RXTONE_GHZ * 1e9, RXTONE_SPACING, RXTONE_LEVELS))
    result = model_sweep.sweep(parameters, log=print, checks=checks)
    model_at = {round(point.freq_ghz, 3): point for point in result.points}
    shutil.copy(result.csv_path, work / "model_sweep.csv")

    errors = []
    for ghz in FIT_GHZ:
        errors.append(model_at[ghz].cg_db - mixers[ghz]["cg_db"])
        irr = image_rejection_db(mixers[ghz]["out_per_emf"], mixers[ghz]["image"]["out_per_emf"])
        print(f"{ghz} GHz: cg transistors {mixers[ghz]['cg_db']:.3f} dB, model "
              f"{model_at[ghz].cg_db:.3f} dB; irr transistors {irr:.2f} dB, model "
              f"{model_at[ghz].irr_db:.2f} dB; image ports {mixers[ghz]['image']['ports']['I']:.1f} "
              f"and {mixers[ghz]['image']['ports']['Q']:.1f} ohm")
    errors.append(model_at[RXTONE_GHZ].cg_db - between["cg_db"])
    print(f"{RXTONE_GHZ} GHz: cg transistors {between['cg_db']:.3f} dB, model "
          f"{model_at[RXTONE_GHZ].cg_db:.3f} dB")
    slopes = [slope for ghz in FIT_GHZ for slope in mixers[ghz]["slopes"]]
    print(f"rx_iip3_dbm = {min(point.iip3_dbm for point in result.points):.4f}")
    print(f"cg_error_db = {largest_abs_difference(errors):.4f}")
    print(f"model_cg_db = {min(point.cg_db for point in result.points):.4f}")
    print(f"model_irr_db = {min(point.irr_db for point in result.points):.4f}")
    print(f"mixer_slope_min = {min(slopes):.4f}")
    print(f"mixer_slope_max = {max(slopes):.4f}")

    if between["iip3_dbm"] is not None:
        model_iip3, _ = result.checks[(RXTONE_GHZ * 1e9, RXTONE_SPACING)]
        print(f"rxtone_guard_db = {between['guard_db']:.4f}")
        print(f"rxtone_iip3_dbm = {between['iip3_dbm']:.4f}")
        print(f"rxtone_slope_low = {between['slopes'][0]:.4f}")
        print(f"rxtone_slope_high = {between['slopes'][1]:.4f}")
        print(f"rxtone_error_db = {abs(between['iip3_dbm'] - model_iip3):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        fail(str(error))
