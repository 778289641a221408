"""Datasheet plots from the tune bench's runs at the typical corner, drawn blocks extracted.

Runs `signoff sim` on the tune bench at tt for a set of bias currents, then draws the gain and
signed phase of OUT against INP, and f90 against bias, into doc/.
"""

import subprocess
from pathlib import Path

import numpy as np

from model.measure import f90, gain_db, phase_deg, read_table

BIASES = ["2u", "5u", "10u", "20u", "35u", "50u"]
RUNS = Path("build/signoff/priphase.sim.tune/spec/tune")


def simulate():
    """signoff sim exits non-zero when a bias other than the rows' misses a row's limit, so its
    status is not used; every run's own data file is read below and a missing one fails."""
    subprocess.run(["signoff", "sim", "signoff/priphase.toml", "tune", "--corner", "tt",
                    "--at", "ibias=" + ",".join(BIASES)], check=False)


def main():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    simulate()
    curves = {}
    for bias in BIASES:
        freq, vectors = read_table(RUNS / f"tt_ibias_{bias}" / "tune.txt")
        curves[bias] = (freq, vectors["v(out)"] / vectors["v(inp)"])

    figure, (gain_axis, phase_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5))
    for bias, (freq, response) in curves.items():
        gain_axis.semilogx(freq, gain_db(response), label=f"{bias}A")
        phase_axis.semilogx(freq, phase_deg(response))
    gain_axis.set_ylabel("gain (dB)")
    gain_axis.set_ylim(-3, 3)
    gain_axis.legend(fontsize=7, ncol=3)
    phase_axis.set_ylabel("phase of OUT against INP (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.axhline(90, color="grey", linewidth=0.5)
    for axis in (gain_axis, phase_axis):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("extracted core, tt, 1.8 V, 27 C (tune bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/response_tt.png", dpi=100)

    currents = np.array([float(bias[:-1]) for bias in BIASES])
    frequencies = np.array([f90(*curves[bias]) / 1e6 for bias in BIASES])
    figure, axis = plt.subplots(figsize=(6, 3.5))
    axis.loglog(currents, frequencies, "o-")
    axis.axhline(1.5, color="grey", linestyle="--", linewidth=0.7)
    axis.axhline(6.0, color="grey", linestyle="--", linewidth=0.7)
    axis.set_xlabel("IBIAS (uA)")
    axis.set_ylabel("f90 (MHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title("extracted core, tt, 1.8 V, 27 C (tune bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig("doc/tuning_tt.png", dpi=100)
    for current, frequency in zip(currents, frequencies):
        print(f"ibias {current:g} uA: f90 {frequency:.3f} MHz")


if __name__ == "__main__":
    main()
