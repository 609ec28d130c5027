#!/usr/bin/env python3
import argparse
import glob
import io
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import results_table  # noqa: E402

SIZE = (6.4, 4.0)
DPI = 100
MAX_BYTES = 60000
RANGE_NAMES = {"0": "LP", "1": "fast"}
CORNER_COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ff_hot": "tab:red", "ff_hot_low": "tab:purple",
                  "ss_hot": "tab:orange"}
READ_RUN = "tt_fast_range_1"


class PlotError(Exception):
    pass


# INPUTS
def require(path, what):
    if not os.path.exists(path):
        raise PlotError(f"missing {what}: {path}")
    return path


def read_table(path):
    """Column name to array from an ngspice wrdata table with one scale and a header of names."""
    require(path, "table")
    with open(path) as handle:
        header = handle.readline().split()
    if not header:
        raise PlotError(f"{path}: no header line")
    names = [name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name for name in header]
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise PlotError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, header has {len(names)} names")
    return names, {name: data[:, index] for index, name in enumerate(names)}


def read_figures(path):
    try:
        return results_table.read_figures(require(path, "bench log"))
    except results_table.ResultsError as error:
        raise PlotError(str(error)) from None


def run_label(folder_name):
    """Corner, range and sample of a run folder, as words."""
    match = re.fullmatch(r"(.+?)_fast_range_([01])(?:\.0)?(?:_sample_(\d+))?", folder_name)
    if not match:
        return folder_name
    words = f"{match.group(1)} {RANGE_NAMES[match.group(2)]}"
    return words + (f" sample {match.group(3)}" if match.group(3) else "")


def corner_of(folder_name):
    return folder_name.split("_fast_range_")[0]


def load_values(signoff, config_path):
    try:
        config = results_table.load_config(config_path)
        folder = os.path.join(signoff, config.name)
        values = results_table.read_values(require(os.path.join(folder, "spec", "values.csv"), "values file"),
                                           config)
    except results_table.ResultsError as error:
        raise PlotError(str(error)) from None
    return config, folder, values


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    # a palette of 128 colours keeps every plot well under the size limit
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    size = os.path.getsize(path)
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    return path


# RESIDUAL OFFSET
def residual_plot(signoff, run, out, main="signoff/puf16.toml", crossings="signoff/crossings.toml"):
    series = []
    for config_path, row_name in ((main, "residual_offset"), (crossings, "residual_offset_hot_low")):
        config, _, values = load_values(signoff, config_path)
        if not values.get(row_name):
            raise PlotError(f"{config.name} has no values of {row_name}")
        series.append((config, values[row_name]))
    main_corners = series[0][0].corners
    largest = max(abs(value.number) for _, values in series for value in values)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, range_value, range_name in ((axes[0], "0", "LP"), (axes[1], "1", "fast")):
        points = {}
        for config, values in series:
            for value in values:
                corner, parameters, sample, _ = results_table.parse_where(value.where, config.corners)
                if str(int(float(parameters.get("fast_range", "-1")))) != range_value:
                    continue
                points.setdefault(corner, []).append((sample or 0, value.number))
        if not points:
            raise PlotError(f"no residual offset in the {range_name} range")
        for corner, pairs in points.items():
            pairs.sort()
            label = corner if corner in main_corners else f"{corner} (crossing)"
            axis.plot([p[0] for p in pairs], [p[1] for p in pairs], "o", markersize=4,
                      color=CORNER_COLOURS.get(corner), label=label)
        for level in (-1.0, 1.0):
            axis.axhline(level, color="black", linewidth=0.8, linestyle="--")
        axis.axhline(0.0, color="grey", linewidth=0.5)
        axis.set_title(f"{range_name} range", fontsize=10)
        axis.set_xlabel("mismatch sample")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7, loc="lower right")
    axes[0].set_ylabel("residual offset at STROBE (mV)")
    axes[0].set_ylim(-max(1.2, 1.1 * largest), max(1.2, 1.1 * largest))
    figure.suptitle(f"Residual offset, limits dashed, {run}", fontsize=10)
    figure.tight_layout()
    return save(figure, out)


# ONE READ
def read_plot(folder, run, out):
    names, columns = read_table(os.path.join(folder, "read.txt"))
    for name in ("time", "en", "done", "isupply"):
        if name not in columns:
            raise PlotError(f"{folder}/read.txt has no column {name}")
    average = read_figures(os.path.join(folder, "post.log")).get("i_avg_ua")
    time = columns["time"]
    vdd = max(np.max(columns["en"]), 1e-3)
    done = np.nonzero(columns["done"] > 0.5 * vdd)[0]
    end = time[done[0]] * 1.03 if done.size else time[-1]
    keep = time <= end
    micro = time[keep] * 1e6

    selects = [columns[name] for name in names if re.fullmatch(r"sel\d+", name)]
    controls = [("EN", columns["en"])]
    if selects:
        controls.append(("SEL", np.max(np.vstack(selects), axis=0)))
    for name in ("split", "comp", "strobe", "bit", "done"):
        if name in columns:
            controls.append((name.upper(), columns[name]))
    analog = [(label, columns[name]) for label, name in (("VY", "xdut.vy"), ("VOFF", "xdut.voff")) if name in columns]

    figure, axes = plt.subplots(3 if analog else 2, 1, figsize=SIZE, sharex=True,
                                gridspec_kw={"height_ratios": [3, 2, 2] if analog else [3, 2]})
    for index, (label, trace) in enumerate(reversed(controls)):
        axes[0].plot(micro, index * 1.2 + trace[keep] / vdd, linewidth=0.6)
        axes[0].text(-0.01, index * 1.2 + 0.3, label, fontsize=6, ha="right", va="center",
                     transform=axes[0].get_yaxis_transform())
    axes[0].set_yticks([])
    if analog:
        for label, trace in analog:
            axes[1].plot(micro, trace[keep], linewidth=0.6, label=label)
        axes[1].set_ylim(-0.05 * vdd, 1.05 * vdd)
        axes[1].set_ylabel("V")
        axes[1].legend(fontsize=6, loc="lower right", bbox_to_anchor=(1.0, 1.0), ncol=2, frameon=False,
                       borderaxespad=0.0)
    current = columns["isupply"][keep] * 1e6
    period = clock_period(time, columns.get("clk"))
    centres, smooth = window_average(micro, current, period * 1e6)
    axes[-1].plot(micro, current, linewidth=0.4, color="0.75", label="supply")
    axes[-1].plot(centres, smooth, linewidth=0.8, color="tab:blue", label=f"over {period * 1e6:.3g} us")
    if average is not None:
        axes[-1].axhline(average, color="tab:red", linewidth=0.8, label=f"read average {average:.3g} uA")
    axes[-1].legend(fontsize=6, loc="lower right", bbox_to_anchor=(1.0, 1.0), ncol=3, frameon=False,
                    borderaxespad=0.0)
    axes[-1].set_ylim(min(0.0, float(np.min(smooth))), 2.5 * float(np.max(smooth)))
    axes[-1].set_ylabel("supply (uA)")
    axes[-1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    shown = "controls, VY, VOFF and supply current" if analog else "controls and supply current (VY, VOFF not recorded)"
    figure.suptitle(f"One read, {run_label(os.path.basename(os.path.normpath(folder)))}: {shown}, {run}",
                    fontsize=8)
    figure.tight_layout()
    figure.subplots_adjust(hspace=0.3)
    return save(figure, out)


def clock_period(time, clock):
    """Median period between rising edges of the clock column, or 1 us without one."""
    if clock is None:
        return 1e-6
    high = clock > 0.5 * np.max(clock)
    edges = time[1:][high[1:] & ~high[:-1]]
    return float(np.median(np.diff(edges))) if edges.size > 2 else 1e-6


def window_average(time, values, window):
    """Average of VALUES over consecutive windows of WINDOW, from the running integral."""
    charge = np.concatenate(([0.0], np.cumsum(0.5 * (values[1:] + values[:-1]) * np.diff(time))))
    starts = np.arange(time[0], time[-1] - window, window)
    if not starts.size:
        raise PlotError("the record is shorter than one averaging window")
    totals = np.interp(starts + window, time, charge) - np.interp(starts, time, charge)
    return starts + 0.5 * window, totals / window


# LOOP
def loop_gain(path):
    """Frequencies and T = H / (1 - H) from the loop bench's table of H."""
    require(path, "loop table")
    with open(path) as handle:
        header = handle.readline().split()
    if len(header) != 3 or header[0] != "frequency":
        raise PlotError(f"{path}: expected 'frequency h h', found {header}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: unreadable table ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 3:
        raise PlotError(f"{path}: expected rows of three numbers")
    closed = data[:, 1] + 1j * data[:, 2]
    if np.any(closed == 1):
        raise PlotError(f"{path}: H of exactly one gives no loop gain")
    return data[:, 0], closed / (1 - closed)


def crossover(frequencies, loop):
    """Frequency and phase in degrees where |T| first falls through one, interpolated on log scales."""
    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    for k in range(1, len(loop)):
        if magnitude[k] <= 1 < magnitude[k - 1]:
            share = np.log(magnitude[k - 1]) / (np.log(magnitude[k - 1]) - np.log(magnitude[k]))
            log_f = np.log(frequencies[k - 1]) + share * (np.log(frequencies[k]) - np.log(frequencies[k - 1]))
            return float(np.exp(log_f)), float(phase[k - 1] + share * (phase[k] - phase[k - 1]))
    raise PlotError("|T| never falls through one in the swept range")


def loop_plot(signoff, run, out, config="puf16"):
    folders = sorted(glob.glob(os.path.join(signoff, config, "spec", "loop", "*", "")))
    if not folders:
        raise PlotError(f"missing loop runs: {os.path.join(signoff, config, 'spec', 'loop')}")
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    for folder in folders:
        name = os.path.basename(os.path.normpath(folder))
        frequencies, loop = loop_gain(os.path.join(folder, "loop.txt"))
        unity, phase_at = crossover(frequencies, loop)
        phase = np.degrees(np.unwrap(np.angle(loop)))
        style = "-" if name.split("_fast_range_")[-1].startswith("1") else "--"
        colour = CORNER_COLOURS.get(corner_of(name))
        label = f"{run_label(name)}, {180 + phase_at:.1f} deg"
        gain_axis.semilogx(frequencies, 20 * np.log10(np.abs(loop)), style, color=colour, linewidth=0.8, label=label)
        phase_axis.semilogx(frequencies, phase, style, color=colour, linewidth=0.8)
        gain_axis.plot([unity], [0.0], "o", color=colour, markersize=3)
        phase_axis.plot([unity], [phase_at], "o", color=colour, markersize=3)
    gain_axis.axhline(0.0, color="black", linewidth=0.6)
    phase_axis.axhline(-180.0, color="black", linewidth=0.6)
    gain_axis.set_ylabel("|T| (dB)")
    phase_axis.set_ylabel("phase of T (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    gain_axis.legend(fontsize=6, ncol=2, title="crossover dots, phase margin", title_fontsize=6)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, linewidth=0.3)
    figure.suptitle(f"Compensation loop, T = H/(1-H), {run}", fontsize=10)
    figure.tight_layout()
    return save(figure, out)


# BIAS SETTLING
def worst_folder(values, row_name, config):
    found = values.get(row_name)
    if not found:
        raise PlotError(f"{config.name} has no values of {row_name}")
    row = config_row(config, row_name)
    best = found[results_table.worst_index([value.number for value in found], row.low, row.high)]
    return results_table.run_folder(best.where)


def config_row(config, name):
    for row in config.rows:
        if row.name == name:
            return row
    raise PlotError(f"{config.name} has no row {name}")


def settling(folder):
    """Time from the enable edge in us, and each output's deviation from its final value in percent."""
    names, columns = read_table(os.path.join(folder, "bias_settle.txt"))
    if "en" not in columns:
        raise PlotError(f"{folder}/bias_settle.txt has no column en")
    time, enable = columns[names[0]], columns["en"]
    rising = np.nonzero(enable >= 0.5 * enable[-1])[0]
    if enable[-1] <= 0 or not rising.size:
        raise PlotError(f"{folder}: enable never rises")
    edge = time[rising[0]]
    start = time[-1] - 0.02 * (time[-1] - time[0])
    tail = time >= start
    outputs = {}
    for name in names[1:]:
        if name in ("en",) or "boost" in name:
            continue
        piece, span = columns[name][tail], time[tail]
        final = np.sum(0.5 * (piece[1:] + piece[:-1]) * np.diff(span)) / (span[-1] - span[0])
        if final == 0:
            continue
        outputs[name] = 100.0 * (columns[name] / final - 1.0)
    if not outputs:
        raise PlotError(f"{folder}: no output column")
    return (time - edge) * 1e6, outputs


def bias_plot(signoff, run, out, config_path="signoff/puf16.toml"):
    config, folder, values = load_values(signoff, config_path)
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for axis, row_name, range_name in ((axes[0], "bias_settling_fast", "fast"), (axes[1], "bias_settling_lp", "LP")):
        name = worst_folder(values, row_name, config)
        run_path = require(os.path.join(folder, "spec", "bias", name), "bias run")
        settle = read_figures(os.path.join(run_path, "post.log")).get("t_settle_us")
        micro, outputs = settling(run_path)
        for label, deviation in outputs.items():
            axis.plot(micro, np.clip(deviation, -6, 6), linewidth=0.7, label=label)
        axis.axhspan(-1, 1, color="tab:green", alpha=0.15)
        if settle is not None:
            axis.axvline(settle, color="black", linewidth=0.8, linestyle="--")
            axis.text(settle, 5.2, f" {settle:.3g} us", fontsize=7)
        axis.set_xlim(0, max(3 * (settle or 0), micro[-1] * 0.6))
        axis.set_title(f"{range_name}, {run_label(name)}", fontsize=9)
        axis.set_xlabel("time after EN (us)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("from final value (%), clipped at 6")
    axes[0].set_ylim(-6, 6)
    axes[1].legend(fontsize=6, loc="lower right")
    figure.suptitle(f"Bias settling, 1% band shaded, {run}", fontsize=10)
    figure.tight_layout()
    return save(figure, out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from one sign-off output")
    parser.add_argument("signoff", nargs="?", default="build/signoff", help="sign-off output folder")
    parser.add_argument("--run", required=True, help='the run that made the output, e.g. "CI run of commit 1234567"')
    parser.add_argument("--read-run", default=READ_RUN, help=f"read run folder to draw (default {READ_RUN})")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    if not os.path.isdir(args.signoff):
        print(f"plots: no sign-off output {args.signoff}", file=sys.stderr)
        return 1
    os.makedirs(args.out, exist_ok=True)
    jobs = (("residual.png", lambda path: residual_plot(args.signoff, args.run, path)),
            ("read.png", lambda path: read_plot(os.path.join(args.signoff, "puf16", "spec", "read", args.read_run),
                                                args.run, path)),
            ("loop.png", lambda path: loop_plot(args.signoff, args.run, path)),
            ("bias.png", lambda path: bias_plot(args.signoff, args.run, path)))
    failed = 0
    for name, job in jobs:
        try:
            print(f"plots: wrote {job(os.path.join(args.out, name))}")
        except PlotError as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
