"""Response and calibration plots."""

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from leapfrog.measure import (  # noqa: E402
    FIT_BAND,
    GD_BAND,
    MeasureError,
    ac_response,
    fit_cutoff,
    group_delay,
    read_wrdata,
)
from leapfrog.target import FC_NOMINAL, ht_at  # noqa: E402

SIZE_INCHES = (8, 5)
DPI = 100
DENSE_POINTS = 400
CODE_BITS = [f"code{bit}" for bit in range(6)]


def _figure():
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=SIZE_INCHES, dpi=DPI)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.92, bottom=0.11, hspace=0.12)
    return figure, top, bottom


def plot_response(record, png, column=None, nominal=FC_NOMINAL):
    frequency, response = ac_response(record, column)
    fc, _ = fit_cutoff(frequency, response, nominal)
    shown = frequency <= 2 * fc
    megahertz = frequency[shown] / 1e6
    dense = np.linspace(2 * fc / DENSE_POINTS, 2 * fc, DENSE_POINTS)
    reference = ht_at(dense, fc)

    figure, top, bottom = _figure()
    figure.suptitle(f"fitted fc {fc / 1e6:.3f} MHz ({100 * (fc / nominal - 1):+.2f}%)")

    # magnitude against the target at 0 dB gain
    top.plot(megahertz, 20 * np.log10(np.abs(response[shown])), label="measured")
    top.plot(dense / 1e6, 20 * np.log10(np.abs(reference)), "--", label="target")
    top.set_ylabel("magnitude (dB)")
    top.legend(loc="lower center")

    # group delay in the ripple band
    bottom.plot(megahertz, 1e9 * group_delay(frequency, response)[shown], label="measured")
    bottom.plot(dense / 1e6, 1e9 * group_delay(dense, reference), "--", label="target")
    bottom.set_ylabel("group delay (ns)")
    bottom.set_xlabel("frequency (MHz)")

    for axes in (top, bottom):
        for edge in (GD_BAND[0] * fc, FIT_BAND * fc):
            axes.axvline(edge / 1e6, color="grey", linewidth=0.8, linestyle=":")
        axes.grid(True, alpha=0.3)
    bottom.set_xlim(0, 2 * fc / 1e6)

    figure.savefig(png)
    plt.close(figure)


def code_trace(record):
    if "code" in record.vectors:
        return np.rint(np.real(record.vectors["code"])).astype(int)
    if all(name in record.vectors for name in CODE_BITS):
        bits = np.array([np.real(record.vectors[name]) for name in CODE_BITS])

        # read bits as logic levels at half the highest level seen
        threshold = max(float(np.max(bits)), 1.0) / 2
        return sum((bits[bit] > threshold).astype(int) << bit for bit in range(6))
    raise MeasureError("record has neither a code column nor code0..code5")


def plot_calibration(record, png, replica=None):
    code = code_trace(record)
    if replica is None:
        others = [name for name in record.vectors if name != "code" and name not in CODE_BITS]
        if not others:
            raise MeasureError("record has no replica output column")
        replica = others[0]
    output = np.real(record.vector(replica))
    microseconds = record.scale * 1e6

    figure, top, bottom = _figure()
    figure.suptitle(f"calibration search, final code {code[-1]}")

    # code and replica output against time
    top.step(microseconds, code, where="post")
    top.set_ylabel("code")
    top.set_ylim(-2, 65)
    top.set_yticks([0, 16, 32, 48, 63])
    bottom.plot(microseconds, output)
    bottom.set_ylabel(f"{replica} (V)")
    bottom.set_xlabel("time (us)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)

    figure.savefig(png)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m leapfrog.plots")
    commands = parser.add_subparsers(dest="command", required=True)
    response = commands.add_parser("response", help="magnitude and group delay against Ht")
    response.add_argument("--column")
    calibration = commands.add_parser("calibration", help="code and replica output")
    calibration.add_argument("--replica")
    for command in (response, calibration):
        command.add_argument("file")
        command.add_argument("png")
    args = parser.parse_args(argv)

    try:
        record = read_wrdata(args.file)
        if args.command == "response":
            plot_response(record, args.png, args.column)
        else:
            plot_calibration(record, args.png, args.replica)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
