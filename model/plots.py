"""Datasheet plots over the five corners, drawn from the runs that `make curves` leaves in build/curves.

The drawn blocks (conveyor, transconductor, bias mirror, section_cap) are simulated from their
extraction, the buffer and the test block from their schematics.
"""

import math
import re
import sys
from pathlib import Path

import numpy as np

from model.measure import f90, gain_db, gain_extremes_db, phase_deg, read_table

CURVES = Path("build/curves")
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
TUNE_BIASES = ["2u", "3u", "5u", "7u", "10u", "15u", "20u", "30u", "40u", "50u"]
PSRR_BIASES = ["2u", "20u", "50u"]
PSRR_STYLES = {"2u": ":", "20u": "-", "50u": "--"}
VIEW = "extracted core, buffer and test block schematic"
COMMAND = "make curves plots"


def run_folder(bench, corner, bias):
    return CURVES / f"{bench}_{corner}" / "spec" / bench / f"{corner}_ibias_{bias}"


def data(bench, corner, bias, name):
    path = run_folder(bench, corner, bias) / name
    if not path.is_file():
        raise ValueError(f"{path} is missing (run make curves)")
    return read_table(path)


def printed(bench, corner, bias, name):
    """The figure that the deck printed as 'name = number' in its run.log."""
    log = run_folder(bench, corner, bias) / "run.log"
    if not log.is_file():
        raise ValueError(f"{log} is missing (run make curves)")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", log.read_text(), re.MULTILINE)
    if len(values) != 1:
        raise ValueError(f"{log}: {len(values)} lines print {name}, one expected")
    try:
        value = float(values[0])
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise ValueError(f"{log}: {name} = {values[0]} is not a number")
    return value


def collect():
    curves = {}
    for corner in CORNERS:
        freq, vectors = data("ac", corner, "20u", "ac.txt")
        response = vectors["v(out)"] / (vectors["v(src)"] - vectors["v(mid)"])
        gain = (freq, gain_db(response), gain_extremes_db(freq, response, 1e4, 2e7))

        freq_tune, vectors = data("tune", corner, "20u", "tune.txt")
        phase = (freq_tune, phase_deg(vectors["v(out)"] / vectors["v(inp)"]))

        tuning = {}
        for bias in TUNE_BIASES:
            freq_tune, vectors = data("tune", corner, bias, "tune.txt")
            tuning[bias] = f90(freq_tune, vectors["v(out)"] / vectors["v(inp)"])

        psrr = {}
        for bias in PSRR_BIASES:
            freq_psrr, vectors = data("psrr", corner, bias, "psrr.txt")
            rejection = 20 * np.log10(np.abs(vectors["v(vdd)"]) / np.abs(vectors["v(out)"]))
            figure = printed("psrr", corner, bias, "psrr_db")
            # the curve comes from a sweep of its own, so it must agree with the bench's figure
            at_1meg = np.interp(math.log10(1e6), np.log10(freq_psrr), rejection)
            if abs(at_1meg - figure) > 0.2:
                raise ValueError(f"psrr {corner} {bias}A: curve reads {at_1meg:.2f} dB at 1 MHz, bench {figure:.2f} dB")
            psrr[bias] = (freq_psrr, rejection, figure)

        freq_noise, vectors = data("noise", corner, "20u", "noise.txt")
        noise = (freq_noise, vectors["onoise_spectrum"], printed("noise", corner, "20u", "vout_uvrms"))

        curves[corner] = {"gain": gain, "phase": phase, "tuning": tuning, "psrr": psrr, "noise": noise}
    return curves


def save(figure, name, about):
    from PIL import Image
    from PIL.PngImagePlugin import PngInfo

    # fifteen antialiased curves overrun 80 kB as full colour, so every plot is stored with a palette
    figure.canvas.draw()
    image = Image.frombuffer("RGBA", figure.canvas.get_width_height(), figure.canvas.buffer_rgba())
    image = image.convert("RGB").quantize(colors=64)
    info = PngInfo()
    info.add_text("Software", f"model/plots.py ({COMMAND})")
    info.add_text("Description", about)
    path = Path("doc") / name
    image.save(path, pnginfo=info, optimize=True)
    return path


def limit_line(axis, value, horizontal=True):
    draw = axis.axhline if horizontal else axis.axvline
    draw(value, color="grey", linestyle="--", linewidth=0.8)


def draw(curves, plt):
    # gain and phase at 20 uA
    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 4), dpi=100)
    for corner, curve in curves.items():
        freq, gain, _ = curve["gain"]
        gain_axis.semilogx(freq, gain, color=COLOURS[corner], linewidth=1, label=corner)
        freq, phase = curve["phase"]
        phase_axis.semilogx(freq, phase, color=COLOURS[corner], linewidth=1)
    for value in (-1, 1):
        limit_line(gain_axis, value)
    limit_line(phase_axis, 90)
    gain_axis.set_ylim(-2, 2)
    gain_axis.set_ylabel("gain (dB)", fontsize=8)
    gain_axis.legend(fontsize=6, ncol=5, loc="lower center")
    phase_axis.set_ylim(0, 190)
    phase_axis.set_yticks([0, 45, 90, 135, 180])
    phase_axis.set_ylabel("phase OUT/INP (deg)", fontsize=8)
    phase_axis.set_xlabel("frequency (Hz)", fontsize=8)
    phase_axis.set_xlim(1e4, 2e7)
    finish(figure, [gain_axis, phase_axis], "OUT against the source (gain) and INP (phase), 20 uA")
    written = [save(figure, "response_corners.png", "gain and phase of OUT at 20 uA at every corner")]

    # f90 against bias
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    currents = [float(bias[:-1]) for bias in TUNE_BIASES]
    for corner, curve in curves.items():
        axis.loglog(currents, [curve["tuning"][bias] / 1e6 for bias in TUNE_BIASES], "o-",
                    color=COLOURS[corner], markersize=3, linewidth=1, label=corner)
    for value in (1.5, 6):
        limit_line(axis, value)
    plain_ticks(axis.xaxis, currents)
    plain_ticks(axis.yaxis, [0.5, 0.7, 1, 1.5, 2, 3, 4, 6, 8, 10, 12])
    axis.set_xlabel("IBIAS (uA)", fontsize=8)
    axis.set_ylabel("f90 (MHz)", fontsize=8)
    axis.legend(fontsize=7)
    finish(figure, [axis], "f90 against IBIAS, at most 1.5 MHz at 2 uA, at least 6 MHz at 50 uA")
    written.append(save(figure, "tuning_corners.png", "f90 against IBIAS at every corner"))

    # supply rejection
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, curve in curves.items():
        for bias, (freq, rejection, _) in curve["psrr"].items():
            axis.semilogx(freq, rejection, color=COLOURS[corner], linestyle=PSRR_STYLES[bias], linewidth=1)
    limit_line(axis, 1e6, horizontal=False)
    axis.plot([0.8e6, 1.25e6], [34, 34], color="k", linewidth=1.5)
    axis.plot([1e6], [34], "kv", markersize=5)
    corner_keys = [plt.Line2D([], [], color=COLOURS[corner], linewidth=1, label=corner) for corner in curves]
    bias_keys = [plt.Line2D([], [], color="grey", linestyle=style, linewidth=1, label=f"{bias}A")
                 for bias, style in PSRR_STYLES.items()]
    limit_key = [plt.Line2D([], [], color="k", marker="v", linestyle="", label="34 dB at 1 MHz")]
    axis.legend(handles=corner_keys + bias_keys + limit_key, fontsize=6, ncol=3, loc="upper right")
    axis.set_xlim(1e5, 2e7)
    axis.set_ylim(20, 80)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("rejection of VDD ripple at OUT (dB)", fontsize=8)
    finish(figure, [axis], "supply rejection at 2, 20 and 50 uA")
    written.append(save(figure, "psrr_frequency.png", "supply rejection at OUT at 2, 20 and 50 uA at every corner"))

    # output noise
    figure, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for corner, curve in curves.items():
        freq, density, total = curve["noise"]
        axis.loglog(freq, density * 1e9, color=COLOURS[corner], linewidth=1, label=f"{corner}, {total:.0f} uVrms")
    axis.set_xlim(1e4, 2e7)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    plain_ticks(axis.yaxis, [10, 15, 20, 30, 50, 70, 100, 150, 200, 300])
    axis.set_ylabel("output noise (nV/sqrt(Hz))", fontsize=8)
    axis.legend(fontsize=7, title="10 kHz to 20 MHz", title_fontsize=7)
    finish(figure, [axis], "output noise density from .noise, 20 uA")
    written.append(save(figure, "noise_density.png", "output noise density at 20 uA at every corner"))
    return written


def plain_ticks(axis, values):
    from matplotlib.ticker import FixedLocator, NullFormatter, StrMethodFormatter

    axis.set_major_locator(FixedLocator(values))
    axis.set_major_formatter(StrMethodFormatter("{x:g}"))
    axis.set_minor_formatter(NullFormatter())


def finish(figure, axes, what):
    for axis in axes:
        axis.grid(True, which="both", linewidth=0.3)
        axis.tick_params(labelsize=7)
    figure.suptitle(f"{what}\n{VIEW} ({COMMAND})", fontsize=8)
    figure.tight_layout()


def report(curves):
    misses = []
    print(f"{'corner':<8} {'f90 2u':>8} {'f90 50u':>8} {'gain max':>9} {'gain min':>9} "
          f"{'psrr 2u':>8} {'psrr 20u':>9} {'psrr 50u':>9} {'noise':>7}")
    print(f"{'':<8} {'MHz':>8} {'MHz':>8} {'dB':>9} {'dB':>9} {'dB':>8} {'dB':>9} {'dB':>9} {'uVrms':>7}")
    for corner, curve in curves.items():
        low, high = curve["tuning"]["2u"] / 1e6, curve["tuning"]["50u"] / 1e6
        gain_max, gain_min = curve["gain"][2]
        psrr = {bias: curve["psrr"][bias][2] for bias in PSRR_BIASES}
        noise = curve["noise"][2]
        print(f"{corner:<8} {low:8.3f} {high:8.3f} {gain_max:9.2f} {gain_min:9.2f} "
              f"{psrr['2u']:8.1f} {psrr['20u']:9.1f} {psrr['50u']:9.1f} {noise:7.0f}")

        checks = [("f90 at 2 uA", low, "MHz", "at most", 1.5, low <= 1.5),
                  ("f90 at 50 uA", high, "MHz", "at least", 6, high >= 6),
                  ("gain max at 20 uA", gain_max, "dB", "at most", 1, gain_max <= 1),
                  ("gain min at 20 uA", gain_min, "dB", "at least", -1, gain_min >= -1),
                  ("noise at 20 uA", noise, "uVrms", "at most", 300, noise <= 300)]
        checks += [(f"psrr at 1 MHz, {bias}A", value, "dB", "at least", 34, value >= 34) for bias, value in psrr.items()]
        misses += [f"{corner} {name}: {value:.3g} {unit} ({rule} {limit})"
                   for name, value, unit, rule, limit, met in checks if not met]
    for miss in misses:
        print(f"missed, {miss}")


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        curves = collect()
    except ValueError as error:
        sys.exit(f"plots: {error}")
    for path in draw(curves, plt):
        print(f"wrote {path}")
    report(curves)


if __name__ == "__main__":
    main()
