"""Measurement script tests."""

import subprocess
import sys
from pathlib import Path

import matplotlib.image
import numpy as np
import pytest
from scipy.optimize import brentq

from leapfrog import measure, target
from leapfrog.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FC = target.FC_NOMINAL
BAD_RECORDS = [
    "meas_empty.txt",
    "meas_ac_short.txt",
    "meas_ac_garbled.txt",
    "meas_ac_nan.txt",
    "meas_ac_headerless.txt",
    "meas_no_such_file.txt",
]


def linear_grid(fc=FC, points=400):
    return np.arange(1, points + 1) * (2 * fc / points)


def run(module, *arguments):
    return subprocess.run(
        [sys.executable, "-m", module, *map(str, arguments)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )


def call(main, capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def figures(stdout):
    pairs = [line.split(" = ") for line in stdout.splitlines()]
    return {name: float(value) for name, value in pairs}


# target response


def test_target_numerator_weights():
    assert np.allclose(target.numerator(), [-1.0, 0.0, 1.0], atol=1e-6)
    units = target.numerator(target.ALPHA5_UNITS, target.ALPHA7_UNITS)
    assert units[0] == pytest.approx(-1.0, abs=1e-12)
    assert units[2] == pytest.approx(1.0062, abs=1e-4)


def test_target_levels():
    assert target.denominator()[0] == pytest.approx(1.0)
    assert target.ht(0.0) == pytest.approx(1.0)
    assert 20 * np.log10(abs(target.ht(1j))) == pytest.approx(3.01, abs=0.01)
    assert 20 * np.log10(abs(target.ht(1.4j))) == pytest.approx(3.40, abs=0.01)


def test_target_group_delay_ripple():
    frequency = np.arange(1, 4001) * (2 * FC / 4000)
    ripple = measure.gd_ripple_pct(frequency, target.ht_at(frequency, FC), FC)
    print(f"ideal group delay ripple {ripple:.3f}%")
    assert ripple == pytest.approx(0.477, abs=0.005)


# cut-off fit


@pytest.mark.parametrize("pole, expected", [(12.6, -2.4), (8.0, -3.77), (4.0, -7.14)])
def test_fit_output_pole(pole, expected):
    frequency = linear_grid()
    response = target.ht_at(frequency, FC) / (1 + 1j * frequency / (pole * FC))
    fc, _ = measure.fit_cutoff(frequency, response)
    print(f"pole at {pole} fc: {100 * (fc / FC - 1):.3f}%")
    assert 100 * (fc / FC - 1) == pytest.approx(expected, abs=0.05)


def test_fit_log_sweep_matches_linear():
    fits = []
    for frequency in (linear_grid(), np.logspace(5, 8, 121)):
        response = target.ht_at(frequency, FC) / (1 + 1j * frequency / (8 * FC))
        fits.append(measure.fit_cutoff(frequency, response)[0])
    assert 100 * (fits[1] / fits[0] - 1) == pytest.approx(0.0, abs=0.005)


@pytest.mark.parametrize("actual", [23.5e6, 26.3e6])
def test_fit_scale_and_gain(actual):
    frequency = linear_grid()
    fc, gain = measure.fit_cutoff(frequency, 0.9 * target.ht_at(frequency, actual))
    assert fc == pytest.approx(actual, rel=1e-5)
    assert gain == pytest.approx(0.9, rel=1e-5)


def test_fit_rejects_short_sweep():
    frequency = np.linspace(1e5, 30e6, 200)
    with pytest.raises(MeasureError):
        measure.fit_cutoff(frequency, target.ht_at(frequency, FC))


def test_sparse_band_fails():
    frequency = np.linspace(2e6, 50e6, 9)
    response = target.ht_at(frequency, FC)
    with pytest.raises(MeasureError):
        measure.fit_cutoff(frequency, response)
    with pytest.raises(MeasureError):
        measure.gd_ripple_pct(frequency, response, FC)


def test_dc_gain_counts_in_shape_error():
    frequency = linear_grid()
    results = measure.measure_ac(frequency, 0.9 * target.ht_at(frequency, 24e6))
    assert results["fc_error_pct"] == pytest.approx(-4.0, abs=1e-3)
    assert results["dc_gain_db"] == pytest.approx(20 * np.log10(0.9), abs=1e-3)
    assert results["shape_error_db"] == pytest.approx(-20 * np.log10(0.9), abs=1e-3)


# shape error


def bumps(frequency, fc, levels):
    """Gaussian dB bumps at (centre over fc, width over fc, dB)."""
    return sum(
        level * np.exp(-(((frequency / fc - centre) / width) ** 2)) for centre, width, level in levels
    )


@pytest.mark.parametrize("first, second", [(0.5, -0.8), (-0.8, 0.5), (0.8, -0.5), (-0.5, 0.8)])
def test_shape_error_picks_worst(first, second):
    frequency = linear_grid()

    # the 3 dB bumps lie above 1.4 fc and must not count
    levels = [(0.5, 0.05, first), (1.1, 0.05, second), (1.45, 0.01, 3.0), (1.75, 0.05, 3.0)]
    response = target.ht_at(frequency, FC) * 10 ** (bumps(frequency, FC, levels) / 20)
    assert measure.shape_error_db(frequency, response, FC) == pytest.approx(0.8, abs=1e-6)


# group delay


def one_pole_ripple(low, high):
    delays = 1 / (1 + np.array([low, high]) ** 2)
    mean = (np.arctan(high) - np.arctan(low)) / (high - low)
    return 100 * (delays[0] - delays[1]) / mean


@pytest.mark.parametrize("pole", [FC, 2 * FC])
def test_group_delay_one_pole(pole):
    frequency = np.arange(1, 4001) * (2 * FC / 4000)
    response = 1 / (1 + 1j * frequency / pole)
    delay = measure.group_delay(frequency, response)
    assert delay[0] == pytest.approx(1 / (2 * np.pi * pole), rel=1e-3)

    expected = one_pole_ripple(0.2 * FC / pole, 1.4 * FC / pole)
    assert measure.gd_ripple_pct(frequency, response, FC) == pytest.approx(expected, rel=2e-3)


# distortion


def tone(harmonics, periods=6.37, f0=5e6, seed=3, density=400):
    """Non-uniform record of a 200 mV tone with (order, dBc) harmonics and a start spike."""
    rng = np.random.default_rng(seed)
    time = np.sort(np.concatenate([[0.0], rng.uniform(0, periods / f0, int(periods * density))]))
    value = 1.8 + 0.2 * np.sin(2 * np.pi * f0 * time)
    for order, level in harmonics:
        value += 0.2 * 10 ** (level / 20) * np.sin(2 * np.pi * order * f0 * time + 0.4 * order)

    # junk in the first part period must fall outside the whole periods
    value += np.where(time < 0.3 / f0, 0.5, 0.0)
    return time, value


@pytest.mark.parametrize(
    "harmonics, expected",
    [
        ([(2, -30.0), (3, -50.0)], 10 * np.log10(1e-3 + 1e-5)),
        ([(2, -50.0), (3, -30.0)], 10 * np.log10(1e-3 + 1e-5)),
        ([(3, -50.0)], -50.0),
        ([(9, -50.0), (10, -20.0)], -50.0),
    ],
)
def test_thd_known_harmonics(harmonics, expected):
    time, value = tone(harmonics)
    assert measure.thd_dbc(time, value, 5e6) == pytest.approx(expected, abs=0.05)


def test_thd_needs_four_periods():
    time, value = tone([(2, -30.0)], periods=3.9)
    with pytest.raises(MeasureError):
        measure.thd_dbc(time, value, 5e6)


# phase margin


def two_pole_margin(gain, first, second):
    def magnitude(f):
        return gain / abs((1 + 1j * f / first) * (1 + 1j * f / second))

    crossing = brentq(lambda f: magnitude(f) - 1, first, 1e3 * second)
    return 180 - np.degrees(np.arctan(crossing / first) + np.arctan(crossing / second))


@pytest.mark.parametrize("second", [5e6, 50e6])
def test_pm_two_pole(second):
    frequency = np.logspace(2, 10, 801)
    loop = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / second))
    expected = two_pole_margin(1000, 1e4, second)
    assert measure.pm_deg(frequency, loop) == pytest.approx(expected, abs=0.05)


def test_pm_past_180_degrees():
    frequency = np.logspace(3, 9, 601)
    loop = 100 / (1 + 1j * frequency / 1e5) ** 3
    crossing = np.sqrt(100 ** (2 / 3) - 1)
    expected = 180 - 3 * np.degrees(np.arctan(crossing))
    assert measure.pm_deg(frequency, loop) == pytest.approx(expected, abs=0.1)
    assert expected < 0


@pytest.mark.parametrize("first, last", [(-130.0, -150.0), (-150.0, -130.0)])
def test_pm_picks_worst_crossing(first, last):
    log_frequency = np.linspace(0, 5, 2001)
    magnitude_db = np.interp(log_frequency, [0, 3, 3.5, 4, 5], [60, -10, 10, -10, -60])
    crossings = [60 / 70 * 3, 3.25, 3.75]
    phase = np.interp(log_frequency, [0, *crossings, 5], [0, first, -140.0, last, -200])
    loop = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    assert measure.pm_deg(10**log_frequency, loop) == pytest.approx(30.0, abs=0.05)


def test_pm_from_start_reads_local_loop():
    # a slow coupling puts the phase at -180 below 10 kHz; the local loop has a known margin
    frequency = np.logspace(0, 9, 181)
    local = 1000 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e6))
    slow = (1j * frequency / 100 - 1) / (1j * frequency / 100 + 1)
    def gain(f):
        return abs(1000 / ((1 + 1j * f / 1e4) * (1 + 1j * f / 5e6))) - 1

    crossing = brentq(gain, 1e5, 1e9)
    expected = 180 - np.degrees(np.arctan(crossing / 1e4)) - np.degrees(np.arctan(crossing / 5e6))
    assert 30 < expected < 45
    with pytest.raises(MeasureError):
        measure.pm_deg(frequency, local * slow)
    assert measure.pm_deg(frequency, local * slow, start=1e5) == pytest.approx(expected, abs=1.0)


def test_pm_from_start_needs_gain_above_unity():
    frequency = np.logspace(2, 9, 141)
    loop = 10 / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e6))
    with pytest.raises(MeasureError):
        measure.pm_deg(frequency, loop, start=1e6)


@pytest.mark.parametrize("gain", [0.5, -1000.0])
def test_pm_rejects_bad_loop(gain):
    frequency = np.logspace(2, 9, 141)
    loop = gain / ((1 + 1j * frequency / 1e4) * (1 + 1j * frequency / 5e6))
    with pytest.raises(MeasureError):
        measure.pm_deg(frequency, loop)


# settling


@pytest.mark.parametrize("step", [0.5, -0.5])
def test_settle_exponential(step):
    time = np.arange(4001) * 1e-9
    tau = 0.2e-6
    value = np.where(time < 1e-6, 0.0, step * (1 - np.exp(-(time - 1e-6) / tau)))
    expected = tau * np.log(0.5 / 1e-3) * 1e6
    assert measure.settle_us(time, value, 1e-6, 1e-3) == pytest.approx(expected, rel=2e-3)
    assert measure.settle_us(time, value, 1e-6, 1e-3, final=step) == pytest.approx(expected, rel=2e-3)


def test_settle_takes_last_exit():
    time = np.arange(4001) * 1e-9
    value = 1 - np.exp(-time / 0.1e-6)
    value[(time > 2.5e-6) & (time < 2.6e-6)] += 0.01
    assert measure.settle_us(time, value, 0.0, 1e-3) == pytest.approx(2.6, abs=0.002)


def test_settle_limits():
    time = np.arange(1001) * 1e-9
    assert measure.settle_us(time, np.ones_like(time), 0.0, 1e-3) == 0.0
    with pytest.raises(MeasureError):
        measure.settle_us(time, time * 1e6, 0.0, 1e-3, final=0.0)


# records and command line


def test_read_pairs_complex_columns():
    record = measure.read_wrdata(CASES / "meas_ac_24mhz.txt")
    assert record.scale_name == "frequency"
    assert list(record.vectors) == ["v(out)"]
    assert np.iscomplexobj(record.vector())
    record = measure.read_wrdata(CASES / "meas_cal.txt")
    assert list(record.vectors) == [f"code{bit}" for bit in range(6)] + ["vrep"]
    assert not np.iscomplexobj(record.vector("vrep"))


@pytest.mark.parametrize("name", BAD_RECORDS)
def test_read_rejects_bad_record(name):
    with pytest.raises(MeasureError):
        measure.read_wrdata(CASES / name)


def test_cli_ac():
    result = run("leapfrog.measure", "ac", CASES / "meas_ac_24mhz.txt")
    print(result.stdout)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == ["fc_error_pct", "gd_ripple_pct", "shape_error_db", "dc_gain_db"]
    assert values["fc_error_pct"] == pytest.approx(-4.0, abs=1e-3)
    assert values["gd_ripple_pct"] == pytest.approx(0.477, abs=0.03)
    assert values["shape_error_db"] == pytest.approx(0.5, abs=1e-3)
    assert values["dc_gain_db"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize(
    "arguments, name, expected, tolerance",
    [
        (["thd", "meas_tone.txt", "--f0", "5e6"], "thd_dbc", 10 * np.log10(1e-3 + 1e-5), 0.05),
        (["pm", "meas_loop.txt"], "pm_deg", two_pole_margin(1000, 1e4, 5e6), 0.05),
        (["settle", "meas_settle.txt", "--start", "1e-6", "--tol", "1e-3"], "settle_us", 0.2 * np.log(500), 0.005),
    ],
)
def test_cli_figures(arguments, name, expected, tolerance, capsys):
    command, file, *options = arguments
    code, stdout, stderr = call(measure.main, capsys, command, CASES / file, *options)
    assert code == 0, stderr
    assert figures(stdout)[name] == pytest.approx(expected, abs=tolerance)


@pytest.mark.parametrize("name", BAD_RECORDS + ["meas_ac_narrow.txt", "meas_tone.txt"])
def test_cli_fails_without_figure(name, capsys):
    code, stdout, stderr = call(measure.main, capsys, "ac", CASES / name)
    assert code != 0
    assert stdout == ""
    assert "error" in stderr


def test_cli_exit_status_on_bad_record():
    result = run("leapfrog.measure", "settle", CASES / "meas_ac_garbled.txt", "--start", "0", "--tol", "1e-3")
    assert result.returncode != 0
    assert result.stdout == ""


# plots


@pytest.mark.parametrize("kind, file", [("response", "meas_ac_24mhz.txt"), ("calibration", "meas_cal.txt")])
def test_plot_writes_png(kind, file, tmp_path):
    png = tmp_path / f"{kind}.png"
    result = run("leapfrog.plots", kind, CASES / file, png)
    assert result.returncode == 0, result.stderr
    assert matplotlib.image.imread(png).shape[:2] == (500, 800)


def test_plot_fails_on_bad_record(tmp_path, capsys):
    from leapfrog import plots

    png = tmp_path / "response.png"
    code, stdout, _ = call(plots.main, capsys, "response", CASES / "meas_ac_nan.txt", png)
    assert code != 0
    assert not png.exists()


def test_code_from_bit_columns():
    from leapfrog.plots import code_trace

    code = code_trace(measure.read_wrdata(CASES / "meas_cal.txt"))
    assert code[0] == 32
    assert code[-1] == 37
    assert sorted(set(code)) == [32, 36, 37, 38, 40, 48]


def test_side_conductance_known_answer():
    # 1 uS a side: 0.5 uA leaves the source at +0.5 V and enters it at -0.5 V
    assert measure.side_conductance(-0.5e-6, 0.5e-6, 0.5) == pytest.approx(1e-6, rel=1e-9)
    # twice the drive, same currents: half the conductance
    assert measure.side_conductance(-0.5e-6, 0.5e-6, 1.0) == pytest.approx(0.5e-6, rel=1e-9)


@pytest.mark.parametrize("i_pos, i_neg, drive", [
    (0.5e-6, -0.5e-6, 0.5),       # sides swapped: a negative conductance
    (-0.5e-6, 0.5e-6, 0.0),       # no drive
    (-0.5e-6, 0.5e-6, -0.5),      # drive of the wrong sign
    (float("nan"), 0.5e-6, 0.5),  # garbled current
    (0.0, 0.0, 0.5),              # no current at all
])
def test_side_conductance_rejects(i_pos, i_neg, drive):
    with pytest.raises(MeasureError):
        measure.side_conductance(i_pos, i_neg, drive)


def test_search_shift_sign_and_size():
    # a swing 1% short at one g makes the search stop at a g 1/0.99 times higher
    assert measure.search_shift_pct(1.0, 0.99) == pytest.approx(100 * (1 / 0.99 - 1), rel=1e-12)
    assert measure.search_shift_pct(1.0, 0.99) > 0
    assert measure.search_shift_pct(0.99, 1.0) == pytest.approx(-1.0, rel=1e-12)
    assert measure.search_shift_pct(0.5, 0.5) == 0.0
    # a swing half as large: the search doubles g, the cut-off moves by +100%
    assert measure.search_shift_pct(2.0, 1.0) == pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("nominal, perturbed", [(0.0, 1.0), (1.0, 0.0), (-0.4, -0.4), (float("inf"), 1.0)])
def test_search_shift_rejects(nominal, perturbed):
    with pytest.raises(MeasureError):
        measure.search_shift_pct(nominal, perturbed)


@pytest.mark.parametrize("values, worst", [
    ([0.07, -0.2], -0.2), ([-0.2, 0.07], -0.2), ([0.3, -0.1], 0.3), ([-0.1, 0.3], 0.3)])
def test_worst_abs_in_both_orders(values, worst):
    assert measure.worst_abs(values) == worst


@pytest.mark.parametrize("values", [[], [float("nan"), 0.1]])
def test_worst_abs_rejects(values):
    with pytest.raises(MeasureError):
        measure.worst_abs(values)


# static HD3 of a transfer curve
def cubic_curve(a3, points=121):
    voltage = np.linspace(-0.3, 0.3, points)
    return voltage, 1e-4 * (voltage + a3 * voltage**3)


@pytest.mark.parametrize("a3", [0.5, -0.5, 1.0])
def test_static_hd3_known_cubic(a3):
    voltage, current = cubic_curve(a3)
    amplitude = 0.2
    expected = 20 * np.log10(abs(a3) * amplitude**3 / 4 / (amplitude + 3 * a3 * amplitude**3 / 4))
    assert measure.static_hd3_dbc(voltage, current, amplitude) == pytest.approx(expected, abs=0.02)


def test_static_hd3_ignores_even_order():
    voltage = np.linspace(-0.3, 0.3, 121)
    assert measure.static_hd3_dbc(voltage, voltage + 0.5 * voltage**2, 0.2) < -200


def test_static_hd3_grows_with_amplitude():
    voltage, current = cubic_curve(0.5)
    assert measure.static_hd3_dbc(voltage, current, 0.2) - measure.static_hd3_dbc(voltage, current, 0.1) == pytest.approx(
        12.0, abs=0.2)


@pytest.mark.parametrize("case", ["short", "nan", "descending", "narrow", "mismatched"])
def test_static_hd3_rejects_bad_curves(case):
    voltage, current = cubic_curve(0.5)
    if case == "short":
        voltage, current = voltage[:4], current[:4]
    elif case == "nan":
        current = current.copy()
        current[10] = np.nan
    elif case == "descending":
        voltage, current = voltage[::-1], current[::-1]
    elif case == "narrow":
        voltage, current = voltage[30:-30], current[30:-30]
    else:
        current = current[:-1]
    with pytest.raises(MeasureError):
        measure.static_hd3_dbc(voltage, current, 0.2)


# loop gain from the two injections
@pytest.mark.parametrize("forward", [-100.0, -3.0 + 2.0j, 0.5j])
def test_injection_loop_of_a_unilateral_loop(forward):
    # a voltage source between the two sides of an ideal loop x -> forward * x gives v1 = A/(1 - A),
    # and with no loading the current run reads nothing
    v1 = np.array([forward / (1 - forward)])
    assert measure.injection_loop(v1, np.zeros(1))[0] == pytest.approx(-forward)


def test_injection_loop_rejects_bad_records():
    with pytest.raises(MeasureError):
        measure.injection_loop(np.ones(3), np.ones(2))
    with pytest.raises(MeasureError):
        measure.injection_loop(np.array([-1.0]), np.zeros(1))


def test_first_crossing_is_the_first_fall_below_unity():
    frequency = np.array([1e6, 2e6, 3e6, 4e6, 5e6])
    loop = np.array([10, 3, 0.5, 2, 0.1], dtype=complex)
    assert measure.first_crossing_hz(frequency, loop) == 2e6
    assert measure.first_crossing_hz(frequency, loop[::-1]) == 2e6


def test_first_crossing_fails_without_one():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing_hz([1e6, 2e6], [3, 2])
