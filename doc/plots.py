"""The datasheet's plots, drawn from the bench outputs of one whole run.

Usage: python3 doc/plots.py [RUN_FOLDER] [OUTPUT_FOLDER]
RUN_FOLDER is the spec folder of `signoff run signoff/bagel.toml` (default
build/signoff/bagel/spec); the PNGs go to OUTPUT_FOLDER (default doc/).
"""
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import lptv  # noqa: E402
import measure  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CODE_BITS = [f"v(d{bit})" for bit in range(6)]
SIZE = (6.0, 3.6)


def pyplot():
    """matplotlib, imported only to draw, so the log readers work without it."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot
    return matplotlib.pyplot


class PlotError(RuntimeError):
    """A bench output that the plots need is missing or unreadable."""


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path.read_text()


def figure(text, name):
    """The number printed as 'name = number' in a bench log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{len(found)} lines '{name} = ...', where one is expected")
    value = float(found[0])
    if not np.isfinite(value):
        raise PlotError(f"{name} = {found[0]} is not a finite number")
    return value


def gain_points(text):
    """(IF MHz, gain dB) from the gain bench's post log."""
    points = [(float(f), float(g)) for f, g in re.findall(r"^# ([\d.]+) MHz: (-?[\d.]+) dB$", text, re.MULTILINE)]
    if len(points) < 3:
        raise PlotError("the gain log has fewer than three tones")
    return points


def gain_plot(spec, output):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        points = gain_points(read(spec / "gain" / corner / "post.log"))
        axis.semilogx([f for f, _ in points], [g for _, g in points], marker="o", label=corner)
    axis.axhline(8, color="grey", linestyle="--", linewidth=1, label="conversion_gain limit")
    axis.set_xlabel("IF frequency (MHz)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain, extracted core, gain bench")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    fig.tight_layout()
    fig.savefig(output / "datasheet_gain.png", dpi=90)
    plt.close(fig)


def noise_plot(spec, output):
    plt = pyplot()
    modes = spec / "noise_modes" / "tt"
    estimates = {}
    for mode in ("off", "on"):
        phases, rf = lptv.read_folder(modes / mode / "phases")
        estimates[mode] = lptv.estimate(phases, rf)
    log = read(spec / "gate_transfer" / "tt" / "command.log")
    transfers = {(mode, method): figure(log, f"{mode}_transfer_{method}")
                 for mode in ("off", "on") for method in ("transient", "frozen")}

    fig, (left, right) = plt.subplots(1, 2, figsize=(9.0, 3.6), gridspec_kw={"width_ratios": [3, 2]})
    for mode, label in (("off", "OFF overlap"), ("on", "ON reference")):
        estimate = estimates[mode]
        left.loglog(estimate.frequencies, np.sqrt(estimate.total) * 1e9, label=label)
    left.set_xlabel("IF frequency (Hz)")
    left.set_ylabel("output noise (nV/sqrt(Hz))")
    left.set_title("LPTV estimate, tt")
    left.grid(True, which="both", alpha=0.3)
    left.legend()
    methods = ("transient", "frozen")
    positions = np.arange(len(methods))
    for offset, (mode, label) in zip((-0.2, 0.2), (("off", "OFF overlap"), ("on", "ON reference"))):
        right.bar(positions + offset, [transfers[(mode, method)] for method in methods], width=0.4, label=label)
    right.set_xticks(positions, ["transient check", "frozen phases"])
    right.set_ylabel("gate-to-IF transfer (V/V)")
    right.set_title("Gate path, tt")
    right.legend()
    fig.tight_layout()
    fig.savefig(output / "datasheet_noise.png", dpi=90)
    plt.close(fig)


def calibration_plot(spec, output):
    plt = pyplot()
    folder = spec / "system" / "tt"
    vectors = ["v(rf)", "v(if_p)", "v(if_n)", "v(done)", "v(comp_clk)", "v(xdut.vcm)", *CODE_BITS]
    time, wave = measure.read_wrdata(folder / "system_wave.txt", vectors, single_scale=True)
    high = 0.5 * np.max(wave["v(done)"])
    code = sum((wave[vector] > high).astype(int) << bit for bit, vector in enumerate(CODE_BITS))
    differential = (wave["v(if_p)"] - wave["v(if_n)"]) * 1e3
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6.0, 4.4), sharex=True)
    top.step(time * 1e6, code, where="post")
    top.set_ylabel("trim code")
    top.set_title("Calibration, tt, worst seed, system bench")
    top.grid(True, alpha=0.3)
    bottom.plot(time * 1e6, differential, linewidth=0.6)
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("if_p - if_n (mV)")
    bottom.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(output / "datasheet_calibration.png", dpi=90)
    plt.close(fig)


def offset_plot(spec, output):
    plt = pyplot()
    fig, axis = plt.subplots(figsize=SIZE)
    for index, corner in enumerate(CORNERS):
        pretrim, trimmed = [], []
        for sample in range(1, 21):
            log = read(spec / "trim" / f"{corner}_sample_{sample}" / "command.log")
            pretrim.append(figure(log, "pretrim_offset_mv"))
            trimmed.append(figure(log, "model_trimmed_offset_mv"))
        seeds = np.arange(1, 21) + 0.25 * (index - 1)
        axis.plot(seeds, pretrim, "o", label=f"pre-trim, {corner}")
        axis.plot(seeds, trimmed, "x", label=f"trimmed (model), {corner}")
    axis.axhline(10, color="grey", linestyle="--", linewidth=1, label="trimmed_offset limit")
    axis.set_xlabel("mismatch seed")
    axis.set_ylabel("|IF offset| (mV)")
    axis.set_title("IF offset over the seeds, trim bench")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(output / "datasheet_offset.png", dpi=90)
    plt.close(fig)


def main(spec, output):
    spec, output = pathlib.Path(spec), pathlib.Path(output)
    if not spec.is_dir():
        raise PlotError(f"{spec}: no run folder")
    output.mkdir(parents=True, exist_ok=True)
    for plot in (gain_plot, noise_plot, calibration_plot, offset_plot):
        plot(spec, output)


if __name__ == "__main__":
    arguments = sys.argv[1:] + ["build/signoff/bagel/spec", "doc"][len(sys.argv[1:]):]
    try:
        main(*arguments[:2])
    except (PlotError, lptv.LptvInputError, measure.MeasureError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
