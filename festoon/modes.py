"""Controller modes judged from the analog nodes they set."""

from dataclasses import dataclass

import numpy as np

from festoon import MeasurementError

PINS = ["rst_n", "test_en", "path_sel1", "path_sel0", "aux_en", "mon_sel2", "mon_sel1", "mon_sel0"]
MONITORED = ["vbm", "vba1", "vba2", "vba3", "vbc", "vbmi", "vbmq"]
# IF1's auxiliary lines, which the monitor also reaches, and IF2's own
AUXILIARIES = ["vba1", "vba2", "vba3", "vb2a1", "vb2a2", "vb2a3"]
MIXERS = ["vbmi", "vbmq"]

# An input pin counts as a level within this share of the supply from a rail.
PIN_MARGIN = 0.1

# Bias lines: on above ON, pulled to VSS below OFF, anything between is wrong.
BIAS_ON = 0.15
BIAS_OFF = 0.05

# The monitor follows its bias within FOLLOW and stays OPEN_AWAY from it when open.
FOLLOW = 0.02
OPEN_AWAY = 0.05


@dataclass(frozen=True)
class Expected:
    mixers_on: bool
    aux_on: bool
    test_i: bool
    test_q: bool
    monitor: int


def expected(rst_n, test_en, path_sel, aux_en, mon_sel):
    """The mode table: what the pins ask of the mixers, auxiliaries, switches and monitor."""
    if not rst_n:
        return Expected(True, True, False, False, 0)
    test = bool(test_en)
    return Expected(
        mixers_on=not test,
        aux_on=bool(aux_en),
        test_i=test and path_sel != 0b10,
        test_q=test and path_sel != 0b01,
        monitor=mon_sel,
    )


def level(value, vdd):
    """Logic level of a pin voltage, or None between the margins."""
    if value >= (1 - PIN_MARGIN) * vdd:
        return 1
    if value <= PIN_MARGIN * vdd:
        return 0
    return None


def step_ends(time, pins, vdd, guard=0.1e-6, least_dwell=1e-6):
    """Sample times just before each change of the input pins, and at the end.

    A step shorter than least_dwell cannot have settled and is refused.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasurementError("time must increase")
    missing = [name for name in PINS if name not in pins]
    if missing:
        raise MeasurementError(f"record lacks pins {missing}")
    word = np.zeros(time.size, dtype=int)
    for index, name in enumerate(PINS):
        values = np.asarray(pins[name], dtype=float)
        if values.shape != time.shape:
            raise MeasurementError(f"pin {name} differs in length from time")
        word |= (values > vdd / 2).astype(int) << index
    changes = time[1:][np.diff(word) != 0]
    boundaries = [time[0]]
    for change in changes:
        if change - boundaries[-1] > guard:
            boundaries.append(change)
    boundaries.append(time[-1])
    ends = []
    for start, stop in zip(boundaries[:-1], boundaries[1:]):
        if stop - start < least_dwell:
            raise MeasurementError(f"step from {start:.4g} s to {stop:.4g} s is too short to settle")
        ends.append(stop - guard)
    return ends


def judge(sample, vdd, tester):
    """Wrong states at one sample, and the monitor error where a bias is selected.

    sample maps pin and node names to voltages. tester is the tester's open
    circuit voltage a side, so a closed switch puts about +tester on the P
    node and -tester on the N node.
    """
    levels = {}
    for name in PINS:
        if name not in sample:
            raise MeasurementError(f"sample lacks pin {name}")
        levels[name] = level(sample[name], vdd)
    if None in levels.values():
        bad = [name for name, value in levels.items() if value is None]
        raise MeasurementError(f"pins {bad} sit between the logic levels")
    want = expected(
        levels["rst_n"], levels["test_en"],
        2 * levels["path_sel1"] + levels["path_sel0"],
        levels["aux_en"],
        4 * levels["mon_sel2"] + 2 * levels["mon_sel1"] + levels["mon_sel0"],
    )
    nodes = MONITORED + [name for name in AUXILIARIES if name not in MONITORED] + ["mon", "iip", "iin", "qip", "qin"]
    missing = [name for name in nodes if name not in sample]
    if missing:
        raise MeasurementError(f"sample lacks nodes {missing}")

    errors = []
    for name in MIXERS:
        if not _bias_state(sample[name], want.mixers_on):
            errors.append(f"{name} {'off' if want.mixers_on else 'on'}")
    for name in AUXILIARIES:
        if not _bias_state(sample[name], want.aux_on):
            errors.append(f"{name} {'off' if want.aux_on else 'on'}")
    for path, closed in (("i", want.test_i), ("q", want.test_q)):
        positive, negative = sample[f"{path}ip"], sample[f"{path}in"]
        if closed:
            right = positive > 0.8 * tester and negative < -0.8 * tester
        else:
            right = abs(positive) < 0.1 * tester and abs(negative) < 0.1 * tester
        if not right:
            errors.append(f"{path} switch {'open' if closed else 'closed'}")

    requested = 4 * levels["mon_sel2"] + 2 * levels["mon_sel1"] + levels["mon_sel0"]
    monitor_error = None
    if want.monitor:
        monitor_error = abs(sample["mon"] - sample[MONITORED[want.monitor - 1]])
        if monitor_error > FOLLOW:
            errors.append(f"monitor does not follow {MONITORED[want.monitor - 1]}")
    elif requested and abs(sample["mon"] - sample[MONITORED[requested - 1]]) < OPEN_AWAY:
        errors.append(f"monitor follows {MONITORED[requested - 1]} while it should be open")
    return errors, monitor_error


def _bias_state(value, on):
    return value > BIAS_ON if on else value < BIAS_OFF


def walk(time, signals, vdd, tester):
    """Judge every step of a record: (list of errors, largest monitor error, steps)."""
    ends = step_ends(time, signals, vdd)
    errors, worst = [], None
    for end in ends:
        sample = {name: float(np.interp(end, time, values)) for name, values in signals.items()}
        found, monitor_error = judge(sample, vdd, tester)
        errors += [f"{end * 1e6:.2f} us: {text}" for text in found]
        if monitor_error is not None and (worst is None or monitor_error > worst):
            worst = monitor_error
    if worst is None:
        raise MeasurementError("no step selected a bias for the monitor")
    return errors, worst, len(ends)
