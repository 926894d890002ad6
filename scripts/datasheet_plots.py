"""The datasheet's plots, drawn from the trim, chop and startup benches' run folders."""

import argparse
import csv
import sys
from pathlib import Path

import numpy
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

# run as a file from make, so the project's root is not on the path
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from bgr import chop, measure, startup, trim

LOW_LIMIT, HIGH_LIMIT = 0.99 * trim.NOMINAL, 1.01 * trim.NOMINAL
VIEWS = {
    "schematic": "schematic",
    "extracted": "extracted core, other blocks schematic",
    "model": "model",
}
SIZE = (8, 5)
DPI = 100
NAMES = {
    "temperature": "datasheet_vref_temperature.png",
    "code": "datasheet_vref_code.png",
    "startup": "datasheet_startup.png",
    "ripple": "datasheet_ripple.png",
    "modes": "datasheet_vref_curvature.png",
}
COLOURS = {1.62: "tab:blue", 1.8: "tab:green", 1.98: "tab:red"}
RIPPLE_PERIODS = chop.PERIODS


def read_csv(path, header):
    """Rows of a CSV file of numbers, which must open with exactly the given header."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasurementError(f"{path} is missing")
    with path.open(newline="") as stream:
        rows = [row for row in csv.reader(stream) if row]
    if not rows or [name.strip() for name in rows[0]] != header:
        raise measure.MeasurementError(f"{path} does not open with the header {','.join(header)}")
    if len(rows) < 3:
        raise measure.MeasurementError(f"{path} holds fewer than two rows")
    try:
        table = numpy.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError as error:
        raise measure.MeasurementError(f"{path}: a row is not numeric ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header):
        raise measure.MeasurementError(f"{path}: rows do not match the header {','.join(header)}")
    if not numpy.all(numpy.isfinite(table)):
        raise measure.MeasurementError(f"{path}: a value is not finite")
    return table


def read_curves(path):
    """{supply: (temperatures, volts)} of the trimmed curves, for every supply of the trim bench."""
    table = read_csv(path, ["supply_v", "temperature_c", "vref_v"])
    curves = {}
    for supply in trim.SUPPLIES:
        rows = table[numpy.isclose(table[:, 0], supply)]
        if len(rows) < 2:
            raise measure.MeasurementError(f"{path} holds no curve at {supply:g} V")
        if numpy.any(numpy.diff(rows[:, 1]) <= 0):
            raise measure.MeasurementError(f"{path}: the temperatures at {supply:g} V are not increasing")
        curves[supply] = (rows[:, 1], rows[:, 2])
    return curves


def read_taps(path, target=trim.TARGET):
    """Vref at each trim code, 27 C and 1.8 V, and the code the trim bench picks from them."""
    table = read_csv(path, ["code", "vref_v"])
    if not numpy.array_equal(table[:, 0], numpy.arange(trim.CODES)):
        raise measure.MeasurementError(f"{path}: the codes are not 0 to {trim.CODES - 1} in order")
    volts = table[:, 1]
    return volts, trim.choose(volts, target)


def read_startup(path):
    """The start-up waveform, its final value and its settling time, as the startup post takes them."""
    wave = measure.read_table(path, ["v(vref)", "r1", "v(xtop.pi1)"])
    time, reference = wave["time"], wave["v(vref)"]
    final = measure.period_means(time, reference, startup.PERIODS)[-1]
    settle = measure.settle_time(time, reference, final, startup.TOLERANCE)
    if not numpy.isfinite(settle):
        raise measure.MeasurementError(f"{path}: Vref has not settled by the end of the run")

    # PI1 follows the supply while the generator is held in reset, so its first fall marks the release.
    phase = wave["v(xtop.pi1)"]
    falls = measure.edges(time, phase, phase.max() / 2, rising=False)
    if len(falls) == 0:
        raise measure.MeasurementError(f"{path}: the input phase never fell, so the generator did not start")
    return {"time": time, "vref": reference, "final": final, "settle": settle, "chopping": float(falls[0])}


def read_ripple(path):
    """Vref over the chop bench's last periods, its peak-to-peak as the bench takes it, and the bypass release.

    The filter is still settling from the bypass release over those periods, so a quadratic fitted to the
    window is also taken out to show the chopper's own ripple. A straight line would leave a bow of about
    the ripple's size.
    """
    wave = measure.read_table(path, ["v(vref)", "v(xtop.pi1)", "v(xtop.bypass_n)"])
    time, reference = wave["time"], wave["v(vref)"]
    bypass = wave["v(xtop.bypass_n)"]
    release = chop.bypass_release(time, bypass, bypass.max())
    start = time[-1] - RIPPLE_PERIODS * measure.CHOP_PERIOD
    if start < release:
        raise measure.MeasurementError(f"{path}: the last {RIPPLE_PERIODS} chop periods start before the bypass opened")
    inside = time >= start
    centred = (time[inside] - time[inside].mean()) / measure.CHOP_PERIOD
    residue = reference[inside] - numpy.polyval(numpy.polyfit(centred, reference[inside], 2), centred)
    return {
        "time": time,
        "vref": reference,
        "phase": wave["v(xtop.pi1)"],
        "release": release,
        "start": start,
        "mean": measure.window_mean(time, reference, start, time[-1]),
        "ripple": measure.peak_to_peak(time, reference, start, time[-1]),
        "residue": residue,
        "chopper_ripple": float(residue.max() - residue.min()),
    }


def footer(figure, bench, folder, view, run):
    figure.text(0.01, 0.01, f"signoff sim {bench}, {Path(folder).name}, {VIEWS[view]}, {run}",
                fontsize=7, color="0.35", ha="left", va="bottom")


def new_figure(rows=1, **options):
    figure = Figure(figsize=SIZE, dpi=DPI)
    FigureCanvasAgg(figure)
    axes = figure.subplots(rows, 1, **options)
    figure.subplots_adjust(left=0.11, right=0.97, top=0.91, bottom=0.15)
    return figure, axes


def limit_lines(axes):
    """The 1% limits, labelled just above their lines at the right, and the nominal 1.200 V."""
    for value, sign in ((LOW_LIMIT, "-"), (HIGH_LIMIT, "+")):
        axes.axhline(value, color="0.3", linestyle="--", linewidth=1)
        axes.text(0.99, value, f"{sign}1% ({value:.3f} V)", transform=axes.get_yaxis_transform(), fontsize=8,
                  color="0.3", ha="right", va="bottom")
    axes.axhline(trim.NOMINAL, color="0.6", linestyle=":", linewidth=1)


def draw_temperature(curves, code, folder, view, run, path):
    figure, axes = new_figure()
    for supply, (temperatures, volts) in curves.items():
        axes.plot(temperatures, volts, marker="o", markersize=4, color=COLOURS.get(supply), label=f"VDD {supply:.2f} V")
    limit_lines(axes)
    supply, (temperatures, volts) = max(curves.items(), key=lambda item: numpy.abs(item[1][1] - trim.NOMINAL).max())
    worst = int(numpy.argmax(numpy.abs(volts - trim.NOMINAL)))
    error = (volts[worst] - trim.NOMINAL) / trim.NOMINAL * 100
    axes.text(0.02, 0.8, f"largest error {error:+.2f}% ({volts[worst]:.4f} V at {supply:.2f} V, "
              f"{temperatures[worst]:g} C)", transform=axes.transAxes, fontsize=8)
    axes.set_xlim(-50, 135)
    axes.set_ylim(LOW_LIMIT - 0.003, HIGH_LIMIT + 0.003)
    axes.set_xticks(numpy.arange(-40, 126, 20))
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Vref (V)")
    axes.set_title(f"Vref against temperature, trimmed at 27 C and 1.8 V (code {code}), mean of both static phases",
                   fontsize=10)
    axes.grid(color="0.9")
    axes.legend(loc="lower center", fontsize=8, frameon=False, ncol=3)
    footer(figure, "trim", folder, view, run)
    figure.savefig(path)


def draw_modes(modes, folder, view, run, path):
    """Vref against temperature with the curvature correction off and on, each trimmed on its own."""
    figure, panels = new_figure(rows=2, sharex=True)
    figure.subplots_adjust(hspace=0.3)
    for axes, (title, (curves, code)) in zip(panels, modes.items()):
        for supply, (temperatures, volts) in curves.items():
            axes.plot(temperatures, volts, marker="o", markersize=3, color=COLOURS.get(supply),
                      label=f"VDD {supply:.2f} V")
        axes.axhline(trim.NOMINAL, color="0.6", linestyle=":", linewidth=1)
        axes.set_ylim(trim.NOMINAL - 0.004, trim.NOMINAL + 0.006)
        axes.set_ylabel("Vref (V)")
        axes.set_title(f"{title}, code {code}", fontsize=9)
        axes.grid(color="0.9")
    panels[0].legend(loc="upper right", fontsize=8, frameon=False, ncol=3)
    panels[-1].set_xlim(-50, 135)
    panels[-1].set_xticks(numpy.arange(-40, 126, 20))
    panels[-1].set_xlabel("Temperature (C)")
    footer(figure, "trim", folder, view, run)
    figure.savefig(path)


def draw_code(taps, code, folder, view, run, path):
    figure, axes = new_figure()
    codes = numpy.arange(len(taps))
    axes.plot(codes, taps, marker="o", markersize=4, color="tab:blue", label="Vref")
    limit_lines(axes)
    axes.axhline(trim.TARGET, color="tab:orange", linewidth=1, label=f"trim target {trim.TARGET:.4f} V")
    axes.plot([code], [taps[code]], marker="o", markersize=9, markerfacecolor="none", markeredgecolor="tab:red",
              linestyle="none", label=f"chosen code {code}, {taps[code]:.4f} V")
    axes.set_xlim(-1, len(taps))
    axes.set_xticks([*range(0, len(taps) - 1, 4), len(taps) - 1])
    axes.set_xlabel("Trim code TRIM[4:0]")
    axes.set_ylabel("Vref (V)")
    step = (taps[-1] - taps[0]) / (len(taps) - 1) * 1e3
    axes.set_title(f"Vref against trim code at 27 C and 1.8 V, mean of both static phases, {step:.2f} mV a step",
                   fontsize=10)
    axes.grid(color="0.9")
    axes.legend(loc="upper left", fontsize=8, frameon=False)
    footer(figure, "trim", folder, view, run)
    figure.savefig(path)


def draw_startup(wave, folder, view, run, path):
    figure, (whole, close) = new_figure(2, sharex=True)
    figure.subplots_adjust(hspace=0.12)
    time_us = wave["time"] * 1e6
    settle_us = wave["settle"] * 1e6
    chopping_us = wave["chopping"] * 1e6
    whole.plot(time_us, wave["vref"], color="tab:blue", linewidth=1)
    whole.set_ylabel("Vref (V)")
    whole.set_ylim(-0.05, 1.35)
    whole.set_title(f"Start-up from 0 V supply, Vref within 0.1% of its final value from {settle_us:.2f} us", fontsize=10)

    # The close view scales to the chopped wave after release, not the ramp.
    deviation = (wave["vref"] - wave["final"]) * 1e3
    band = startup.TOLERANCE * wave["final"] * 1e3
    close.plot(time_us, deviation, color="tab:blue", linewidth=0.6)
    close.axhspan(-band, band, color="tab:green", alpha=0.15, label=f"final value {wave['final']:.4f} V, +/-0.1%")
    after = wave["time"] >= wave["chopping"] + measure.CHOP_PERIOD
    reach = max(3 * band, 1.2 * numpy.abs(deviation[after]).max())
    close.set_ylim(-reach, reach)
    close.set_ylabel("Vref - final (mV)")
    close.set_xlabel("Time (us)")
    for axes in (whole, close):
        axes.axvline(chopping_us, color="0.4", linestyle="--", linewidth=1)
        axes.axvline(settle_us, color="tab:red", linestyle="--", linewidth=1)
        axes.grid(color="0.9")
    whole.text(chopping_us, 0.45, f" chopping starts at {chopping_us:.1f} us\n (RST_N released)", fontsize=8, color="0.3")
    whole.text(settle_us, 0.45, f"settled at \n{settle_us:.2f} us ", fontsize=8, color="tab:red", ha="right")
    close.legend(loc="lower right", fontsize=8, frameon=False)
    close.set_xlim(0, time_us[-1])
    footer(figure, "startup", folder, view, run)
    figure.savefig(path)


def draw_ripple(wave, folder, view, run, path):
    figure, (wide, close) = new_figure(2)
    figure.subplots_adjust(hspace=0.45)
    time_us = wave["time"] * 1e6
    release_us = wave["release"] * 1e6
    start_us = wave["start"] * 1e6

    # from two periods before the release
    shown = wave["time"] >= wave["release"] - 2 * measure.CHOP_PERIOD
    wide.plot(time_us[shown], (wave["vref"][shown] - wave["mean"]) * 1e6, color="tab:blue", linewidth=1)
    wide.axvline(release_us, color="0.3", linestyle="--", linewidth=1)
    # the chop bench starts late in the bypass count, so the record's time is not the time from reset
    wide.text(release_us, 0.9, "bypass opens ", transform=wide.get_xaxis_transform(),
              fontsize=8, color="0.3", va="top", ha="right")
    wide.axvspan(start_us, time_us[-1], color="tab:orange", alpha=0.12)
    wide.text(start_us, 0.1, f" last {RIPPLE_PERIODS} periods, {wave['ripple'] * 1e6:.1f} uVpp",
              transform=wide.get_xaxis_transform(), fontsize=8, color="tab:red", va="bottom")
    wide.set_xlim(time_us[shown][0], time_us[-1])
    wide.set_ylabel("Vref - mean (uV)")
    wide.set_title(f"Vref about its mean over the last {RIPPLE_PERIODS} chop periods ({wave['mean']:.4f} V)", fontsize=10)

    inside = wave["time"] >= wave["start"]
    close.plot(time_us[inside], wave["residue"] * 1e6, color="tab:blue", linewidth=1)
    high = wave["phase"][inside] > wave["phase"].max() / 2
    close.fill_between(time_us[inside], 0, 1, where=high, transform=close.get_xaxis_transform(), color="0.9",
                       step="post", label="input phase 1")
    reach = 0.75 * max(wave["chopper_ripple"] * 1e6, 0.1)
    close.set_ylim(-reach, reach)
    close.set_xlim(start_us, time_us[-1])
    close.set_xlabel("Time (us)")
    close.set_ylabel("Ripple (uV)")
    close.set_title(f"Chopper ripple in the last {RIPPLE_PERIODS} periods with the settling taken out (quadratic fit), "
                    f"{wave['chopper_ripple'] * 1e6:.2f} uVpp", fontsize=10)
    close.legend(loc="upper right", fontsize=8, frameon=True, framealpha=0.9)
    for axes in (wide, close):
        axes.grid(color="0.85")
    footer(figure, "chop", folder, view, run)
    figure.savefig(path)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--trim", required=True, type=Path, help="the trim bench's run folder (.../spec/trim/CORNER)")
    parser.add_argument("--chop", required=True, type=Path, help="the chop bench's run folder")
    parser.add_argument("--startup", required=True, type=Path, help="the startup bench's run folder")
    parser.add_argument("--run", required=True, help="the run's text for the footer, for example 'commit abc1234'")
    parser.add_argument("--view", choices=sorted(VIEWS), default="extracted", help="what the benches simulated")
    parser.add_argument("-o", "--output", type=Path, default=Path("doc"))
    options = parser.parse_args(arguments)

    # every input is read before anything is drawn
    try:
        curves = read_curves(options.trim / "curves.csv")
        taps, code = read_taps(options.trim / "taps.csv")
        corrected = read_curves(options.trim / "curve_curves.csv")
        _, corrected_code = read_taps(options.trim / "curve_taps.csv", trim.CURVE_TARGET)
        started = read_startup(options.startup / "startup_wave.txt")
        ripple = read_ripple(options.chop / "chop_wave.txt")
    except measure.MeasurementError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1

    options.output.mkdir(parents=True, exist_ok=True)
    common = (options.view, options.run)
    draw_temperature(curves, code, options.trim, *common, options.output / NAMES["temperature"])
    draw_code(taps, code, options.trim, *common, options.output / NAMES["code"])
    modes = {"curvature correction off (CURVE_EN low)": (curves, code),
             "curvature correction on (CURVE_EN high)": (corrected, corrected_code)}
    draw_modes(modes, options.trim, *common, options.output / NAMES["modes"])
    draw_startup(started, options.startup, *common, options.output / NAMES["startup"])
    draw_ripple(ripple, options.chop, *common, options.output / NAMES["ripple"])
    for name in NAMES.values():
        print(options.output / name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
