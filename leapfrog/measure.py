"""Filter measurements from ngspice records."""

import argparse
import sys
from dataclasses import dataclass, field

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import minimize_scalar

from leapfrog.target import FC_NOMINAL, ht_at

MIN_ROWS = 8
MIN_BAND_POINTS = 10
FIT_BAND = 1.4
GD_BAND = (0.2, 1.4)
FIT_RANGE = (0.5, 2.0)
FIT_SCAN_POINTS = 121
THD_HARMONICS = range(2, 10)
THD_MIN_PERIODS = 4
THD_SAMPLES_PER_PERIOD = 128


class MeasureError(Exception):
    """A record or a band that cannot give a figure."""


@dataclass
class Record:
    scale_name: str
    scale: np.ndarray
    vectors: dict = field(default_factory=dict)

    def vector(self, name=None):
        if not self.vectors:
            raise MeasureError("record holds no vector")
        if name is None:
            return next(iter(self.vectors.values()))
        if name not in self.vectors:
            raise MeasureError(f"no vector {name!r} (have {', '.join(self.vectors)})")
        return self.vectors[name]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error

    if not lines:
        raise MeasureError(f"{path} is empty")
    names = lines[0]
    if len(names) < 2:
        raise MeasureError(f"{path}: header names no vector")
    if all(_is_number(name) for name in names):
        raise MeasureError(f"{path}: no header line of vector names")

    # parse the numeric rows
    rows = []
    for number, tokens in enumerate(lines[1:], start=2):
        if len(tokens) != len(names):
            raise MeasureError(f"{path}:{number}: {len(tokens)} columns, header has {len(names)}")
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, need {MIN_ROWS} or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")

    scale = data[:, 0]
    if np.any(np.diff(scale) < 0):
        raise MeasureError(f"{path}: {names[0]} is not ascending")

    # pair repeated names into complex vectors
    record = Record(names[0], scale)
    column = 1
    while column < len(names):
        name = names[column]
        if column + 1 < len(names) and names[column + 1] == name:
            record.vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            record.vectors[name] = data[:, column]
            column += 1
    return record


def ac_response(record, column=None):
    values = record.vector(column)
    if not np.iscomplexobj(values):
        raise MeasureError("an AC measurement needs a complex vector")
    frequency = record.scale
    if np.any(np.diff(frequency) <= 0) or frequency[0] < 0:
        raise MeasureError("frequency must be positive and rising")
    return frequency, values


def transient_signal(record, column=None):
    values = record.vector(column)
    if np.iscomplexobj(values):
        raise MeasureError("a transient measurement needs a real vector")
    return record.scale, values


def _band(frequency, low, high, what):
    mask = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(mask) < MIN_BAND_POINTS:
        raise MeasureError(
            f"{what}: {np.count_nonzero(mask)} points from {low:.4g} to {high:.4g} Hz, "
            f"need {MIN_BAND_POINTS}"
        )
    if frequency[-1] < high * (1 - 1e-9):
        raise MeasureError(f"{what}: sweep ends at {frequency[-1]:.4g} Hz, below {high:.4g} Hz")
    return mask


def _weights(frequency):
    """Trapezoid weights, so a log sweep fits like a linear one."""
    weights = np.zeros_like(frequency)
    steps = np.diff(frequency)
    weights[:-1] += steps / 2
    weights[1:] += steps / 2
    return weights


def _fit_error(frequency, response, weights, fc):
    reference = ht_at(frequency, fc)
    gain = np.sum(weights * np.real(np.conj(reference) * response)) / np.sum(
        weights * np.abs(reference) ** 2
    )
    return np.sum(weights * np.abs(response - gain * reference) ** 2), gain


def fit_cutoff(frequency, response, nominal=FC_NOMINAL):
    """Return (fc, gain) of the least complex error against gain*Ht(j f/fc)."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)

    # band DC to 1.4 x nominal fc, uniform in frequency: -3.77% and -7.14% for poles at 8 and 4 fc
    mask = _band(frequency, 0.0, FIT_BAND * nominal, "cut-off fit")
    frequency, response = frequency[mask], response[mask]
    weights = _weights(frequency)

    def cost(trial):
        return _fit_error(frequency, response, weights, trial)[0]

    # scan coarsely, then refine around the best trial
    trials = np.geomspace(FIT_RANGE[0] * nominal, FIT_RANGE[1] * nominal, FIT_SCAN_POINTS)
    best = int(np.argmin([cost(trial) for trial in trials]))
    lower = trials[max(best - 2, 0)]
    upper = trials[min(best + 2, len(trials) - 1)]
    result = minimize_scalar(
        cost, bounds=(lower, upper), method="bounded", options={"xatol": 1e-7 * nominal}
    )
    fc = float(result.x)
    if min(fc - lower, upper - fc) < 1e-4 * nominal:
        raise MeasureError(f"cut-off fit stopped at a search limit ({fc:.4g} Hz)")

    _, gain = _fit_error(frequency, response, weights, fc)
    return fc, float(gain)


def shape_error_db(frequency, response, fc):
    """Largest |dB| deviation from Ht at 0 dB gain from DC to 1.4 fc."""
    mask = _band(frequency, 0.0, FIT_BAND * fc, "shape error")
    measured = 20 * np.log10(np.abs(response[mask]))
    reference = 20 * np.log10(np.abs(ht_at(frequency[mask], fc)))
    return float(np.max(np.abs(measured - reference)))


def dc_gain_db(frequency, response):
    return float(20 * np.log10(np.abs(response[0])))


def group_delay(frequency, response):
    """Group delay in seconds at every sweep point."""
    phase = np.unwrap(np.angle(response))
    return -np.gradient(phase, 2 * np.pi * np.asarray(frequency, dtype=float))


def gd_ripple_pct(frequency, response, fc):
    """(max - min)/mean of the group delay from fc/5 to 1.4 fc, in percent."""
    mask = _band(frequency, GD_BAND[0] * fc, GD_BAND[1] * fc, "group delay")
    delay = group_delay(frequency, response)[mask]

    # average over frequency, so a log sweep weighs like a linear one
    mean = np.trapezoid(delay, frequency[mask]) / np.ptp(frequency[mask])
    if mean <= 0:
        raise MeasureError("mean group delay is not positive")
    return float(100 * np.ptp(delay) / mean)


def measure_ac(frequency, response, nominal=FC_NOMINAL):
    fc, _ = fit_cutoff(frequency, response, nominal)
    return {
        "fc_error_pct": 100 * (fc / nominal - 1),
        "gd_ripple_pct": gd_ripple_pct(frequency, response, fc),
        "shape_error_db": shape_error_db(frequency, response, fc),
        "dc_gain_db": dc_gain_db(frequency, response),
    }


def _distinct_times(time, value):
    keep = np.concatenate([[True], np.diff(time) > 0])
    return time[keep], value[keep]


def thd_dbc(time, value, f0):
    """THD of harmonics 2 to 9 over the last whole periods of f0, in dBc."""
    if not f0 > 0:
        raise MeasureError("f0 must be positive")
    time, value = _distinct_times(np.asarray(time, float), np.asarray(value, float))
    period = 1.0 / f0
    periods = int(np.floor((time[-1] - time[0]) / period * (1 + 1e-9)))
    if periods < THD_MIN_PERIODS:
        raise MeasureError(f"record holds {periods} periods of f0, need {THD_MIN_PERIODS}")

    # resample the last whole periods coherently, no window
    count = periods * THD_SAMPLES_PER_PERIOD
    start = time[-1] - periods * period
    uniform = start + np.arange(count) * (periods * period / count)
    first = max(np.searchsorted(time, start) - 2, 0)
    if uniform[0] < time[0]:
        uniform[0] = time[0]
    samples = CubicSpline(time[first:], value[first:])(uniform)

    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise MeasureError("no power at f0")
    harmonics = sum(spectrum[k * periods] for k in THD_HARMONICS)
    if harmonics <= 0:
        raise MeasureError("no harmonic power")
    return float(10 * np.log10(harmonics / fundamental))


def static_hd3_dbc(voltage, current, amplitude):
    """HD3 of a DC transfer curve driven by a sine of the given peak, in dBc."""
    voltage = np.asarray(voltage, float)
    current = np.asarray(current, float)
    if voltage.shape != current.shape or voltage.size < MIN_ROWS:
        raise MeasureError(f"transfer curve has {voltage.size} points, need {MIN_ROWS} pairs")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise MeasureError("transfer curve is not finite")
    if np.any(np.diff(voltage) <= 0):
        raise MeasureError("transfer curve is not swept upward")
    if not amplitude > 0 or voltage[0] > -amplitude or voltage[-1] < amplitude:
        raise MeasureError(f"sweep does not cover +-{amplitude} V")

    # sample one period of the sine through the curve
    phase = np.arange(THD_SAMPLES_PER_PERIOD) * 2 * np.pi / THD_SAMPLES_PER_PERIOD
    samples = CubicSpline(voltage, current)(amplitude * np.sin(phase))
    spectrum = np.abs(np.fft.rfft(samples))
    if spectrum[1] <= 0:
        raise MeasureError("no current at the fundamental")
    if spectrum[3] <= 0:
        raise MeasureError("no third harmonic")
    return float(20 * np.log10(spectrum[3] / spectrum[1]))


def injection_loop(v1, i2):
    """Loop gain from a voltage injection (v1 on the driven side) and a current injection (i2 through the source)."""
    v1 = np.asarray(v1, dtype=complex)
    i2 = np.asarray(i2, dtype=complex)
    if v1.shape != i2.shape or v1.size == 0:
        raise MeasureError("the two injection records differ in length")
    total = v1 + i2
    if np.any(total == -1):
        raise MeasureError("the injection records give no loop gain")
    return -total / (1 + total)


def first_crossing_hz(frequency, loop):
    """Frequency of the first point after which the loop gain's magnitude falls below unity, or fail."""
    magnitude = np.abs(np.asarray(loop, dtype=complex))
    crossing = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if not crossing.size:
        raise MeasureError("the loop gain has no unity crossing")
    return float(np.asarray(frequency, dtype=float)[crossing[0]])


def pm_deg(frequency, loop, start=None):
    """Least phase margin over every unity crossing of the loop gain T(f).

    With start, only the record from that frequency on is read, and it must begin
    above unity gain with a phase between -180 and 0 degrees. This serves a loop
    whose phase below start is set by slower couplings outside it.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if start is not None:
        keep = frequency >= start
        if np.count_nonzero(keep) < 2:
            raise MeasureError(f"fewer than two points from {start:.4g} Hz")
        frequency, loop = frequency[keep], loop[keep]
    if np.any(loop == 0):
        raise MeasureError("loop gain is zero at some point")
    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))

    # a negative loop gain at low frequency means the record has the wrong sign
    if start is None and (magnitude[0] <= 0 or abs(phase[0]) >= 90):
        raise MeasureError(f"loop gain at {frequency[0]:.4g} Hz is not large and positive")
    if start is not None:
        if magnitude[0] <= 0 or not -180 < phase[0] < 0:
            raise MeasureError(f"loop gain at {frequency[0]:.4g} Hz is not above unity with a lagging phase")
        phase = phase - 360 * np.floor((phase[0] + 180) / 360)

    # interpolate phase at each crossing of |T| = 1 on log |T|
    margins = []
    for i in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        if magnitude[i] == magnitude[i + 1]:
            continue
        weight = magnitude[i] / (magnitude[i] - magnitude[i + 1])
        crossing_phase = phase[i] + weight * (phase[i + 1] - phase[i])
        margins.append(180.0 + crossing_phase)
    if not margins:
        raise MeasureError(f"loop gain never crosses unity below {frequency[-1]:.4g} Hz")
    return float(min(margins))


def settle_us(time, value, start, tol, final=None):
    """Time after start at which the signal last leaves final +/- tol, in us."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if not tol > 0:
        raise MeasureError("tolerance must be positive")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasureError(f"record ends before the start time {start:g} s")
    time, value = time[after], value[after]
    if final is None:
        final = value[-1]

    outside = np.abs(value - final) > tol
    if outside[-1]:
        raise MeasureError("signal is outside the band at the end of the record")
    if not np.any(outside):
        return 0.0

    # interpolate the last exit to the band edge
    i = int(np.nonzero(outside)[0][-1])
    excess0 = abs(value[i] - final) - tol
    excess1 = abs(value[i + 1] - final) - tol
    exit_time = time[i] + (time[i + 1] - time[i]) * excess0 / (excess0 - excess1)
    return float((exit_time - start) * 1e6)


def side_conductance(i_pos, i_neg, v_side):
    """Output conductance of one side of a differential unit, in S.

    i_pos and i_neg are the currents of the sources that hold the two outputs,
    as ngspice gives them (into the source's positive node), with the outputs
    driven to +v_side and -v_side. A passive output draws current out of the
    source at the positive side, so the result must come out positive.
    """
    values = np.array([i_pos, i_neg, v_side], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("output currents or drive are not finite")
    if not v_side > 0:
        raise MeasureError("the output drive must be positive")
    conductance = -(i_pos - i_neg) / 2 / v_side
    if not conductance > 0:
        raise MeasureError(f"output conductance {conductance:.4g} S is not positive")
    return float(conductance)


def search_shift_pct(swing_nominal, swing_perturbed):
    """Cut-off shift, in %, that a change of the replica's swing at one code makes.

    The search sets g so that the swing in the window meets a fixed threshold,
    and the filter's cut-off follows g. A swing 1% short at a given g makes the
    search end on a g 1% higher, so the cut-off moves by +1%.
    """
    values = np.array([swing_nominal, swing_perturbed], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasureError("swing is not finite")
    if not np.all(values > 0):
        raise MeasureError("the window's swing must be positive")
    return float(100 * (swing_nominal / swing_perturbed - 1))


def worst_abs(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(list(values), dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])


def _print(results):
    for name, number in results.items():
        print(f"{name} = {number:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leapfrog.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    ac = commands.add_parser("ac", help="cut-off, group delay ripple, shape and DC gain")
    ac.add_argument("--nominal", type=float, default=FC_NOMINAL)
    thd = commands.add_parser("thd", help="THD of a transient tone")
    thd.add_argument("--f0", type=float, required=True)
    pm = commands.add_parser("pm", help="phase margin of a loop gain")
    settle = commands.add_parser("settle", help="settling time of a transient")
    settle.add_argument("--start", type=float, required=True)
    settle.add_argument("--tol", type=float, required=True)
    settle.add_argument("--final", type=float)
    for command in (ac, thd, pm, settle):
        command.add_argument("file")
        command.add_argument("--column")
    args = parser.parse_args(argv)

    try:
        record = read_wrdata(args.file)
        if args.command == "ac":
            results = measure_ac(*ac_response(record, args.column), nominal=args.nominal)
        elif args.command == "thd":
            results = {"thd_dbc": thd_dbc(*transient_signal(record, args.column), args.f0)}
        elif args.command == "pm":
            results = {"pm_deg": pm_deg(*ac_response(record, args.column))}
        else:
            time, value = transient_signal(record, args.column)
            results = {"settle_us": settle_us(time, value, args.start, args.tol, args.final)}
        for name, number in results.items():
            if not np.isfinite(number):
                raise MeasureError(f"{name} is not finite")
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    _print(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
