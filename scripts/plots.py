#!/usr/bin/env python3
"""Datasheet plots"""

import io
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from PIL import Image  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import plot_data as data  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red",
           "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
TRIM_RECORD = "doc/trim_record.csv"

plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7,
                     "lines.linewidth": 1.0, "axes.grid": True, "grid.alpha": 0.3})


def stamp(root, folders):
    """Commit and transmit arm view of the runs behind a plot; every run must agree."""
    views = {data.run_view(os.path.join(folder, "cells.spice")) for folder in folders}
    if len(views) != 1:
        raise data.PlotDataError(f"{root}: runs disagree on the tx_arm view: {sorted(views)}")
    return data.run_commit(root), f"{views.pop()} TX arm"


def save(figure, out, name):
    path = os.path.join(out, name)

    # store a palette image, about a quarter of the size of matplotlib's own RGBA file
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)
    image = Image.open(buffer).convert("RGB")
    image.quantize(colors=128, method=Image.Quantize.FASTOCTREE).save(path, optimize=True)
    print(f"plots: wrote {path}, {os.path.getsize(path) // 1024} kB")


def insertion_loss(runs, out):
    root = os.path.join(runs, "rf_sweep")
    folders = {corner: data.run_folder(root, "rf_sweep", corner) for corner in CORNERS}
    commit, view = stamp(root, folders.values())

    # draw loss and isolation side by side
    figure, (loss, isolation) = plt.subplots(1, 2, figsize=(7, 3))
    for corner, folder in folders.items():
        sweep = data.read_columns(os.path.join(folder, "rf_sweep.dat"), ["freq_ghz", "il_db", "iso_db"])
        loss.plot(sweep["freq_ghz"], sweep["il_db"], color=COLOURS[corner], label=corner)
        isolation.plot(sweep["freq_ghz"], sweep["iso_db"], color=COLOURS[corner], label=corner)
    for axes, label, limit in ((loss, "TX to ANT insertion loss (dB)", 1.5),
                               (isolation, "TX to RX isolation (dB)", 25)):
        axes.axvline(2.45, color="grey", linestyle=":")
        axes.axhline(limit, color="grey", linestyle="--")
        axes.set_xlabel("frequency (GHz)")
        axes.set_ylabel(label)
    loss.legend()
    figure.suptitle(f"rf_sweep, TX mode, VNEG -1.35 V, five corners\n{view}, commit {commit}", fontsize=8)
    figure.tight_layout()
    save(figure, out, "rf_sweep.png")


def harmonics(runs, out):
    root = os.path.join(runs, "harmonics")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    folders = []
    for corner in ("tt", "ss_hot"):
        points = []
        for folder in data.sweep_folders(root, "harmonics", corner):
            power = data.read_parameter(os.path.join(folder, "run.sp"), "pin_dbm")
            figures = data.read_figures(os.path.join(folder, "run.log"), ["h2_dbc", "h3_dbc"])
            if len(figures["h2_dbc"]) != 1 or len(figures["h3_dbc"]) != 1:
                raise data.PlotDataError(f"{folder}: one h2_dbc and one h3_dbc expected")
            points.append((power, figures["h2_dbc"][0], figures["h3_dbc"][0]))
            folders.append(folder)
        points.sort()
        powers, second, third = zip(*points)
        axes.plot(powers, second, "o-", color=COLOURS[corner], markersize=3, label=f"H2, {corner}")
        axes.plot(powers, third, "s--", color=COLOURS[corner], markersize=3, label=f"H3, {corner}")
    commit, view = stamp(root, folders)

    axes.axhline(-45, color="grey", linestyle="--")
    axes.axhline(-55, color="grey", linestyle=":")
    axes.annotate("H2 limit", (0, -45), xytext=(0, -47.5), fontsize=7)
    axes.annotate("H3 stretch limit", (0, -55), xytext=(0, -57.5), fontsize=7)
    axes.axvline(10, color="grey", linestyle=":")
    axes.set_xlabel("available power at TX (dBm)")
    axes.set_ylabel("harmonic at ANT (dBc)")
    axes.legend(ncol=2)
    axes.set_title(f"harmonics, TX mode, VNEG -1.35 V, tt and ss_hot\n{view}, commit {commit}")
    figure.tight_layout()
    save(figure, out, "harmonics.png")


def envelope(folder, transition):
    base = os.path.join(folder, f"envelope_{transition}")
    marks = data.read_marks(base + "_marks.dat", ["t_mode", "t_make", "t90", "final"])
    wave = data.read_columns(base + ".dat", ["time", "value"])
    return marks, wave


def switching(runs, out):
    root = os.path.join(runs, "switching")
    figure, panes = plt.subplots(2, 2, figsize=(7, 5), sharey=True)
    folders = []
    cases = (("switching", "rx-tx", "RX to TX, envelope at ANT"),
             ("switching", "tx-rx", "TX to RX, envelope at RX"))
    for column, (bench, transition, label) in enumerate(cases):
        whole, zoom = panes[0][column], panes[1][column]
        for corner in ("tt", "ss_hot"):
            folder = data.run_folder(root, bench, corner)
            folders.append(folder)
            marks, wave = envelope(folder, transition)
            share = data.normalise(wave["value"], marks["final"])
            colour = COLOURS[corner]

            # whole transition from the MODE edge, in microseconds
            make = (marks["t_make"] - marks["t_mode"]) / 1e-6
            settled = (marks["t90"] - marks["t_mode"]) / 1e-6
            whole.plot(data.shift(wave["time"], marks["t_mode"]), share, color=colour,
                       label=f"{corner}, 90% at {settled:.3f} us")
            whole.axvline(make, color=colour, linestyle="--", linewidth=0.8)
            whole.plot([settled], [0.9], "o", color=colour, markersize=4)

            # the rise from the make edge, in nanoseconds
            zoom.plot(data.shift(wave["time"], marks["t_make"], 1e-9), share, color=colour,
                      label=f"{corner}, 90% {(marks['t90'] - marks['t_make']) / 1e-9:.0f} ns after make")
            zoom.plot([(marks["t90"] - marks["t_make"]) / 1e-9], [0.9], "o", color=colour, markersize=4)
        whole.axvline(0, color="black", linestyle="-.", linewidth=0.8)
        whole.annotate("MODE edge", (0, 0.55), xytext=(0.04, 0.55), fontsize=7)
        whole.annotate("make edge", (make, 0.3), xytext=(make - 0.5, 0.3), fontsize=7)
        whole.set_xlim(-0.1, make + 0.45)
        whole.set_xlabel("time from the MODE edge (us)")
        whole.set_title(f"{bench}: {label}")
        whole.legend(loc="upper left")
        zoom.axvline(0, color="grey", linestyle="--", linewidth=0.8)
        zoom.set_xlim(-20, 260)
        zoom.set_xlabel("time from the make edge (ns)")
        zoom.legend(loc="lower right")
        for axes in (whole, zoom):
            axes.axhline(0.9, color="grey", linestyle=":")
    for row in panes:
        row[0].set_ylabel("2.45 GHz envelope / final")
    commit, view = stamp(root, folders)
    figure.suptitle(f"switching, 0 dBm carrier from 100 ns before the make edge\n"
                    f"{view}, commit {commit}", fontsize=8)
    figure.tight_layout()
    save(figure, out, "switching.png")


def startup(runs, out):
    root = os.path.join(runs, "pump")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    folders = []
    for corner in ("tt", "ss_cold", "ff_hot"):
        folder = data.run_folder(root, "pump", corner)
        folders.append(folder)
        wave = data.read_columns(os.path.join(folder, "pump_vneg.dat"), ["time", "value"])
        figures = data.read_figures(os.path.join(folder, "run.log"),
                                    ["t_clk", "startup_us", "make_us", "vneg_make_v"])
        start, make, rail = (figures[name][-1] for name in ("startup_us", "make_us", "vneg_make_v"))
        axes.plot(data.shift(wave["time"], figures["t_clk"][-1]), wave["value"], color=COLOURS[corner],
                  label=f"{corner}, -1.35 V at {start:.1f} us, TX made at {make:.1f} us")
        axes.plot([make], [rail], "o", color=COLOURS[corner], markersize=4)
    commit, view = stamp(root, folders)

    axes.axhline(-1.35, color="grey", linestyle="--")
    axes.set_xlabel("time from the first CLK edge (us)")
    axes.set_ylabel("VNEG (V)")
    axes.legend(loc="upper right")
    axes.set_title(f"pump, power-up into TX, 0.2 uA on VNEG, tt, ss_cold and ff_hot\n{view}, commit {commit}")
    figure.tight_layout()
    save(figure, out, "vneg_startup.png")


def rail_step(runs, out):
    root = os.path.join(runs, "rail")
    figure, axes = plt.subplots(figsize=(5, 3.2))
    folders = []
    for corner in ("tt", "ss_hot", "ff_cold"):
        folder = data.run_folder(root, "rail_trace", corner)
        folders.append(folder)
        marks = data.read_marks(os.path.join(folder, "rail_marks.dat"), ["t_break_enable", "t_make_enable"])
        wave = data.read_columns(os.path.join(folder, "rail_vneg.dat"), ["time", "value"])
        figures = data.read_figures(os.path.join(folder, "run.log"), ["vneg_v", "vneg_exit_v"])
        settled, exit_rail = figures["vneg_v"][-1], figures["vneg_exit_v"][-1]
        axes.plot(data.shift(wave["time"], marks["t_break_enable"]), wave["value"], color=COLOURS[corner],
                  label=f"{corner}, settled {settled:.3f} V, highest after TERM {exit_rail:.3f} V")
        make = (marks["t_make_enable"] - marks["t_break_enable"]) / 1e-6
        axes.axvline(make, color="grey", linestyle=":", linewidth=0.8)
        end = (wave["time"][-1] - marks["t_break_enable"]) / 1e-6
    commit, view = stamp(root, folders)

    axes.axvline(0, color="grey", linewidth=0.8)
    axes.axhline(-1.25, color="grey", linestyle="--")
    axes.set_xlim(-12, end)
    axes.set_ylim(-1.62, -1.2)
    axes.set_xlabel("time from the break of TERM (us)")
    axes.set_ylabel("VNEG (V)")
    axes.legend(loc="lower left")
    axes.set_title(f"rail (as rail_trace), TERM to TX, 0.2 uA on VNEG, tt, ss_hot and ff_cold\n"
                   f"{view}, commit {commit}")
    figure.tight_layout()
    save(figure, out, "rail_step.png")


def termination(out):
    commit, view, runs = data.read_trim_record(TRIM_RECORD)
    figure, axes = plt.subplots(figsize=(5, 3.2))

    # spread each corner's runs across its slot, nominal first
    for slot, corner in enumerate(CORNERS):
        samples = sorted((sample for name, sample in runs if name == corner),
                         key=lambda sample: -1 if sample == "nominal" else int(sample))
        if not samples:
            raise data.PlotDataError(f"{TRIM_RECORD}: no run at {corner}")
        for index, sample in enumerate(samples):
            offset = slot - 0.3 + 0.6 * index / max(len(samples) - 1, 1)
            run = runs[(corner, sample)]
            axes.plot([offset] * len(run["trimmed"]), run["trimmed"], ".", color="tab:blue", markersize=2,
                      label="trimmed, nine supply and temperature points" if slot == index == 0 else None)
            axes.plot([offset], run["untrimmed"], "x", color="tab:red", markersize=3,
                      label="before trim, 1.8 V, 27 C" if slot == index == 0 else None)
    axes.axhline(46, color="grey", linestyle="--")
    axes.axhline(54, color="grey", linestyle="--")
    axes.set_xticks(range(len(CORNERS)))
    axes.set_xticklabels(CORNERS)
    axes.set_ylim(39, 58)
    axes.set_ylabel("ANT resistance in TERM (ohm)")
    axes.legend(loc="lower left")
    axes.set_title(f"trim (make trim), five corners, nominal and 20 mismatch samples each\n"
                   f"{view} TX arm, commit {commit}")
    figure.tight_layout()
    save(figure, out, "termination.png")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py RUNS OUT")
    runs, out = sys.argv[1], sys.argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        for draw in (insertion_loss, harmonics, switching, startup, rail_step):
            print(f"plots: {draw.__name__} from {runs}")
            draw(runs, out)
        print(f"plots: termination from {TRIM_RECORD}")
        termination(out)
    except data.PlotDataError as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
