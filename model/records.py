"""Long records of the whole section with the drawn blocks extracted, and their page doc/records.rst."""

import argparse
import csv
import json
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
from pathlib import Path

import numpy as np

from model import measure, section
from model.bench import typical_parameters
from model.post import pick, resolve, value_from_file

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PEAKS_MV = (10, 25, 50, 75, 100, 125, 150)
FREQUENCIES_KHZ = (250, 500, 1000, 2000, 4000)
SPEC_PEAK_MV = 50
SPEC_FREQUENCY_KHZ = 1000
PERIODS = 2
THD_LIMIT_PCT = 1.5

SPUR_CORNERS = ("tt", "ss_cold")
AGGRESSORS_MHZ = (5, 10, 15, 25, 35, 45)
SPEC_AGGRESSOR_MHZ = 25
SPUR_LIMIT_DBC = -50
SPUR_POST = "python3 -m model.post spur --file tran.txt --out 'v(out)' --f0 1e6 --fagg @fagg.txt:fagg --periods 2"

SAMPLES = 300
SAMPLE_BIAS = "20u"
SAMPLE_CURRENT = 20e-6
SIGMA_LIMIT = 0.02

CONFIG = "signoff/priphase.toml"
BUILD = Path("build/records")
RUNS = BUILD / "runs"
PAGE = Path("doc/records.rst")
PLOT = Path("doc/thd_amplitude.png")
VIEW = "extracted core"

BENCHES = {
    "thd_record": ("benches/thd_record.sp", "python3 -m model.records post"),
    "spur_record": ("benches/spur_record.sp", SPUR_POST),
}



# figures of one run

def thd_files():
    for peak in PEAKS_MV:
        yield f"amplitude_{peak}mv.txt", f"thd_{peak}mv_pct", 1e6
    for frequency in FREQUENCIES_KHZ:
        yield f"frequency_{frequency}khz.txt", f"thd_{frequency}khz_pct", frequency * 1e3


def post():
    for file, name, f0 in thd_files():
        path = resolve(file)
        time_points, vectors = measure.read_table(path)
        out = pick(vectors, "v(out)", path)
        print(f"{name} = {measure.thd_pct(time_points, out, f0, PERIODS):.6g}")


def line_dbc(path, order):
    """Line at order times 1 MHz at OUT against the fundamental, in dB.

    Taken as the difference of two THD readings of measure.thd_pct, which sum the lines up to
    order and up to one less, so the window and the line grid are those of the thd bench.
    """
    time_points, vectors = measure.read_table(path)
    out = pick(vectors, "v(out)", path)
    upper = measure.thd_pct(time_points, out, 1e6, PERIODS, order)
    lower = measure.thd_pct(time_points, out, 1e6, PERIODS, order - 1) if order > 2 else 0.0
    power = upper**2 - lower**2
    if not power > 0:
        raise ValueError(f"{path}: no line at {order} MHz")
    return 10 * math.log10(power / 1e4)


def printed(path, name):
    """The one value that a run printed as 'name = number' in the log at path."""
    return value_from_file(f"@{path}:{name}")


def seed_of(folder):
    """Seed of a mismatch sample, read from the deck that signoff wrote, with mismatch checked on."""
    deck = (folder / "run.sp").read_text()
    seeds = re.findall(r"^\.option\s+seed=(\d+)", deck, re.MULTILINE)
    switches = set(re.findall(r"^\.param\s+MC_MM_SWITCH=(\d)", deck, re.MULTILINE))
    if len(seeds) != 1:
        raise ValueError(f"{folder}/run.sp: {len(seeds)} seed options, one expected")
    if switches != {"1"}:
        raise ValueError(f"{folder}/run.sp: mismatch is not switched on")
    return int(seeds[0])


# simulation

def write_config(bench):
    deck, post_command = BENCHES[bench]
    path = BUILD / f"{bench}.toml"
    path.write_text("\n".join([
        f'include = "{CONFIG}"',
        "[[bench]]",
        f'name = "{bench}"',
        f'deck = "{deck}"',
        f'post = "{post_command}"',
        "minutes = 30",
    ]) + "\n")
    return path


def simulate(arguments, status_counts=True):
    command = shlex.join(arguments)
    print(command, flush=True)
    result = subprocess.run(arguments)
    if status_counts and result.returncode:
        raise ValueError(f"'{command}' exited with {result.returncode}")
    return command


def write_csv(path, header, rows, notes=()):
    with path.open("w", newline="") as stream:
        for note in notes:
            stream.write(f"# {note}\n")
        writer = csv.writer(stream)
        writer.writerow(header)
        writer.writerows(rows)


def write_run(record, commands, started):
    seconds = time.monotonic() - started
    (BUILD / f"{record}.json").write_text(json.dumps({"commands": commands, "seconds": round(seconds)}, indent=1) + "\n")
    print(f"{record}: {seconds / 60:.1f} min")


def record_thd(jobs):
    started = time.monotonic()
    out = RUNS / "thd"
    command = simulate(["signoff", "sim", str(write_config("thd_record")), "thd_record",
                        "--corner", ",".join(CORNERS), "--samples", "0", "--out", str(out), "-j", str(jobs)])

    bias, amplitude, frequency = [], [], []
    for corner in CORNERS:
        folder = out / "spec" / "thd_record" / corner
        bias.append([corner, printed(folder / "run.log", "bias_ua"), printed(folder / "run.log", "f90_mhz"), folder])
        for peak in PEAKS_MV:
            amplitude.append([corner, peak, printed(folder / "post.log", f"thd_{peak}mv_pct"), folder])
        for khz in FREQUENCIES_KHZ:
            frequency.append([corner, khz, printed(folder / "post.log", f"thd_{khz}khz_pct"), folder])

    write_csv(BUILD / "thd_bias.csv", ["corner", "ibias_ua", "f90_mhz", "run"], bias)
    write_csv(BUILD / "thd_amplitude.csv", ["corner", "peak_mv", "thd_pct", "run"], amplitude)
    write_csv(BUILD / "thd_frequency.csv", ["corner", "frequency_khz", "thd_pct", "run"], frequency)
    write_run("thd", [command], started)


def record_spur(jobs):
    started = time.monotonic()
    out = RUNS / "spur"
    sweep = ",".join(f"{mhz}meg" for mhz in AGGRESSORS_MHZ)
    command = simulate(["signoff", "sim", str(write_config("spur_record")), "spur_record",
                        "--corner", ",".join(SPUR_CORNERS), "--at", f"fagg={sweep}", "--samples", "0",
                        "--out", str(out), "-j", str(jobs)])

    rows = []
    for corner in SPUR_CORNERS:
        for mhz in AGGRESSORS_MHZ:
            folder = out / "spec" / "spur_record" / f"{corner}_fagg_{mhz}meg"
            if abs(printed(folder / "fagg.txt", "fagg") / (mhz * 1e6) - 1) > 1e-6:
                raise ValueError(f"{folder}/fagg.txt: the deck ran another aggressor frequency than {mhz} MHz")
            wave = folder / "tran.txt"
            rows.append([corner, mhz, printed(folder / "post.log", "spur_dbc"), f"{line_dbc(wave, mhz):.4g}",
                         f"{line_dbc(wave, 2):.4g}", f"{line_dbc(wave, 3):.4g}", folder])
    write_csv(BUILD / "spur.csv", ["corner", "aggressor_mhz", "spur_dbc", "aggressor_line_dbc", "h2_dbc", "h3_dbc", "run"],
              rows)
    write_run("spur", [command], started)


def samples(out, bench, log, name):
    """Figure of every mismatch sample by seed; the nominal run of the same folder is left out."""
    folders = sorted((out / "spec" / bench).glob(f"tt_ibias_{SAMPLE_BIAS}_sample_*"))
    values = {}
    for folder in folders:
        seed = seed_of(folder)
        if seed in values:
            raise ValueError(f"{folder}: seed {seed} appears twice")
        values[seed] = printed(folder / log, name)
    if len(values) != SAMPLES:
        raise ValueError(f"{out}: {len(values)} samples of {bench}, {SAMPLES} expected")
    return values


def record_mismatch(jobs):
    started = time.monotonic()
    commands = []
    for bench in ("dcgain", "tune"):
        # the tune bench's own rows (2 and 50 uA) are judged at 20 uA here and miss, so its
        # exit status is not used, and every sample's figure is checked below instead
        commands.append(simulate(["signoff", "sim", CONFIG, bench, "--corner", "tt", "--at", f"ibias={SAMPLE_BIAS}",
                                  "--samples", str(SAMPLES), "--out", str(RUNS / bench), "-j", str(jobs)],
                                 status_counts=bench != "tune"))

    gains = samples(RUNS / "dcgain", "dcgain", "run.log", "gain_dc")
    frequencies = samples(RUNS / "tune", "tune", "post.log", "fp_mhz")
    if gains.keys() != frequencies.keys():
        raise ValueError("the dcgain and tune samples have different seeds")
    nominal = printed(RUNS / "tune" / "spec" / "tune" / f"tt_ibias_{SAMPLE_BIAS}" / "post.log", "fp_mhz")

    notes = [
        f"{SAMPLES} mismatch samples of the whole section, {VIEW}, tt, ibias {SAMPLE_BIAS}A, from make records-mismatch",
        "seed: ngspice .option seed of the sample, the same draw of device mismatch on both benches",
        "gain_dc: DC gain from the source to OUT in test mode (V/V), dcgain bench",
        "fp_mhz: frequency where the phase of OUT against INP falls through 90 degrees (MHz), tune bench",
    ]
    rows = [[seed, f"{gains[seed]:.10g}", f"{frequencies[seed]:.6g}"] for seed in sorted(gains)]
    write_csv(BUILD / "mismatch.csv", ["seed", "gain_dc", "fp_mhz"], rows, notes)
    (BUILD / "mismatch_nominal.json").write_text(json.dumps({"fp_mhz": nominal}) + "\n")
    write_run("mismatch", commands, started)


# page

def read_csv(name):
    path = BUILD / name
    try:
        lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error}), run its make target first") from error
    return list(csv.DictReader(lines))


def read_run(record):
    path = BUILD / f"{record}.json"
    try:
        return json.loads(path.read_text())
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error}), run make records-{record} first") from error


def grid(rows, key, keys, column, corners):
    """Table of float(column) by (corner, int(key)), every entry present exactly once."""
    table = {}
    if rows and column not in rows[0]:
        raise ValueError(f"no column {column} in the CSV, run its make target again")
    for row in rows:
        place = (row["corner"], int(row[key]))
        if place in table:
            raise ValueError(f"{key} {place} appears twice")
        table[place] = float(row[column])
    missing = [place for place in ((c, k) for c in corners for k in keys) if place not in table]
    if missing:
        raise ValueError(f"no {column} for {', '.join(f'{c} {k}' for c, k in missing)}")
    return table


def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def listing(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def minutes(seconds):
    return f"{seconds / 60:.0f} min" if seconds >= 90 else f"{seconds:.0f} s"


def parent_commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    if result.returncode:
        raise ValueError(f"git rev-parse: {result.stderr.strip()}")
    return result.stdout.strip()


def plot(amplitude, command):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in CORNERS:
        axis.plot(PEAKS_MV, [amplitude[corner, peak] for peak in PEAKS_MV], "o-", markersize=3, label=corner)
    axis.axhline(THD_LIMIT_PCT, color="grey", linestyle="--", linewidth=0.8, label=f"limit {THD_LIMIT_PCT}%")
    axis.set_yscale("log")
    axis.set_xlabel("input peak (mV)")
    axis.set_ylabel("THD at OUT (%)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    axis.set_title(f"THD at 1 MHz, bias for a 4 MHz f90, {VIEW}\n{command}", fontsize=8)
    figure.tight_layout()
    figure.savefig(PLOT, dpi=100, metadata={"Description": "generated by model/records.py (make records)"})
    plt.close(figure)


def paragraph(*sentences):
    """Sentences wrapped at 100 columns, with no break inside an inline literal."""
    text = re.sub(r"``.*?``", lambda match: match.group(0).replace(" ", "\0"), " ".join(sentences))
    lines = textwrap.wrap(text, 100, break_long_words=False, break_on_hyphens=False)
    return [line.replace("\0", " ") for line in lines] + [""]


def heading(title, underline):
    return [title, underline * len(title), ""]


def page():
    runs = {record: read_run(record) for record in ("thd", "spur", "mismatch")}
    bias = {row["corner"]: (float(row["ibias_ua"]), float(row["f90_mhz"])) for row in read_csv("thd_bias.csv")}
    if set(bias) != set(CORNERS):
        raise ValueError(f"{BUILD}/thd_bias.csv: corners {', '.join(sorted(bias))}")
    amplitude = grid(read_csv("thd_amplitude.csv"), "peak_mv", PEAKS_MV, "thd_pct", CORNERS)
    frequency = grid(read_csv("thd_frequency.csv"), "frequency_khz", FREQUENCIES_KHZ, "thd_pct", CORNERS)
    spur_rows = read_csv("spur.csv")
    spur, lines, second, third = (grid(spur_rows, "aggressor_mhz", AGGRESSORS_MHZ, column, SPUR_CORNERS)
                                  for column in ("spur_dbc", "aggressor_line_dbc", "h2_dbc", "h3_dbc"))
    mismatch = read_csv("mismatch.csv")
    if len(mismatch) != SAMPLES:
        raise ValueError(f"{BUILD}/mismatch.csv: {len(mismatch)} samples, {SAMPLES} expected")
    seeds = np.array([int(row["seed"]) for row in mismatch])
    gains = np.array([float(row["gain_dc"]) for row in mismatch])
    frequencies = np.array([float(row["fp_mhz"]) for row in mismatch])
    nominal = json.loads((BUILD / "mismatch_nominal.json").read_text())["fp_mhz"]
    for corner in CORNERS:
        if abs(frequency[corner, SPEC_FREQUENCY_KHZ] - amplitude[corner, SPEC_PEAK_MV]) > 1e-3:
            raise ValueError(f"{corner}: THD at 1 MHz and 50 mV differs between the two sweeps")

    plot(amplitude, "make records-thd")
    text = [
        f".. generated by model/records.py (make records) from runs on the tree committed with this file "
        f"(parent {parent_commit()}); edit the generator, not this file",
        "",
    ]
    text += heading("Long records", "=")
    text += paragraph(
        "Each sign-off row judges the section at one point. The records on this page carry three rows over",
        "more points. Distortion is recorded against input peak and input frequency (thd row), the supply",
        "spur against the aggressor frequency (spur row), and the DC gain and f90 over 300 mismatch samples",
        "(dc_gain_sigma row). The records take too long for CI and are made by their own make targets.",
        "Every figure is from the extracted core, where the conveyor, transconductor, bias mirror and",
        "section_cap are simulated from Magic's extraction of the drawn layout, and the buffer and test block",
        "from their schematics, in the fixture of benches/fixture.spice.")
    text += paragraph(
        "Each target runs ``signoff sim`` and keeps the figures of every run as CSV in build/records/.",
        "``make records`` runs the three and then writes this page and doc/thd_amplitude.png. The commands",
        "below are given as they were run, and the run folders named in them hold every deck, log and",
        "waveform.")
    text += list_table("Records and their runs", ["Target", "Command", "Wall time"], [
        [f"``make records-{record}``", "; ".join(f"``{command}``" for command in runs[record]["commands"]),
         minutes(runs[record]["seconds"])] for record in ("thd", "spur", "mismatch")], [18, 70, 12])
    text += paragraph(
        f"The THD and spur records use configurations written into build/records/ that include {CONFIG}",
        "and add one bench each, with no row. thd_record runs benches/thd_record.sp with the post",
        "``python3 -m model.records post``, and spur_record runs benches/spur_record.sp with the post",
        f"``{SPUR_POST}``.")

    # distortion against peak
    over = {corner: [peak for peak in PEAKS_MV if amplitude[corner, peak] > THD_LIMIT_PCT] for corner in CORNERS}
    missed = [corner for corner in CORNERS if amplitude[corner, SPEC_PEAK_MV] > THD_LIMIT_PCT]
    met = [corner for corner in CORNERS if corner not in missed]
    worst = max(CORNERS, key=lambda corner: amplitude[corner, SPEC_PEAK_MV])
    largest = []
    for corner in CORNERS:
        within = [peak for peak in PEAKS_MV if peak < min(over[corner], default=math.inf)]
        largest.append(f"{within[-1]} mV at {corner}" if within else f"none at {corner}")
    top = PEAKS_MV[-1]
    least_top = min(CORNERS, key=lambda corner: amplitude[corner, top])
    most_top = max(CORNERS, key=lambda corner: amplitude[corner, top])

    text += heading("Distortion against input peak", "-")
    text += paragraph(
        "The thd row of the specification takes a 50 mV peak at 1 MHz on INP, with IBIAS set for a 90",
        f"degree frequency of 4 MHz, and allows at most {THD_LIMIT_PCT}%. benches/thd_record.sp finds IBIAS",
        "once per corner by the secant search of benches/thd.sp and then alters the amplitude of the source",
        "for each peak. Each transient lasts five periods with a 1 ns step, and THD is taken with harmonics",
        f"2 to 9 over the last {PERIODS} periods, as the thd bench reads it.")
    text += list_table("Bias found for a 4 MHz f90", ["Corner", "IBIAS (uA)", "f90 (MHz)"],
                       [[corner, f"{bias[corner][0]:.2f}", f"{bias[corner][1]:.3f}"] for corner in CORNERS], [30, 35, 35])
    text += list_table(f"THD (%) at 1 MHz against input peak, {VIEW}", ["Peak (mV)"] + list(CORNERS),
                       [[str(peak)] + [f"{amplitude[corner, peak]:.2f}" for corner in CORNERS] for peak in PEAKS_MV],
                       [20] + [16] * len(CORNERS))
    if missed:
        verdict = (f"At the specification's 50 mV the row is missed at {listing(missed)}, worst "
                   f"{amplitude[worst, SPEC_PEAK_MV]:.2f}% at {worst} against {THD_LIMIT_PCT}%"
                   + (f", and met at {listing(met)}." if met else "."))
    else:
        verdict = (f"At the specification's 50 mV the row is met at every corner, worst "
                   f"{amplitude[worst, SPEC_PEAK_MV]:.2f}% at {worst}.")
    text += paragraph(
        verdict,
        f"The largest recorded peak that stays within {THD_LIMIT_PCT}%, with every smaller one, is",
        f"{listing(largest)}. At {top} mV THD runs from {amplitude[least_top, top]:.1f}% ({least_top}) to",
        f"{amplitude[most_top, top]:.1f}% ({most_top}).")
    text += [".. image:: thd_amplitude.png", f"   :alt: THD against input peak, one line per corner, {VIEW}", ""]

    # distortion against frequency
    above = [f"{khz / 1e3:g} MHz" for khz in FREQUENCIES_KHZ
             if any(frequency[corner, khz] > THD_LIMIT_PCT for corner in CORNERS)]
    lowest = min((frequency[corner, khz], corner, khz) for corner in CORNERS for khz in FREQUENCIES_KHZ)
    highest = max((frequency[corner, khz], corner, khz) for corner in CORNERS for khz in FREQUENCIES_KHZ)

    text += heading("Distortion against input frequency", "-")
    text += paragraph(
        "The same deck keeps the 4 MHz bias of each corner and a 50 mV peak, and alters the frequency of",
        "the source. Each transient settles for the whole number of periods that covers at least 3 us and",
        f"then runs {PERIODS} more, which are read, with a thousand time steps a period. At 1 MHz the",
        "settings are those of the amplitude record, and both give the same figure. The specification sets",
        "its limit at 1 MHz only, and the other frequencies are held against it for comparison.")
    text += list_table(f"THD (%) at 50 mV against input frequency, {VIEW}", ["Frequency (MHz)"] + list(CORNERS),
                       [[f"{khz / 1e3:g}"] + [f"{frequency[corner, khz]:.2f}" for corner in CORNERS]
                        for khz in FREQUENCIES_KHZ], [20] + [16] * len(CORNERS))
    text += paragraph(
        f"At least one corner is over {THD_LIMIT_PCT}% at {listing(above) if above else 'no frequency'}.",
        f"The figures run from {lowest[0]:.2f}% ({lowest[1]}, {lowest[2] / 1e3:g} MHz) to",
        f"{highest[0]:.2f}% ({highest[1]}, {highest[2] / 1e3:g} MHz).")

    # spur
    def clean(key):
        """False where the lines that spur_dbc searches reach down to the signal's third harmonic."""
        return key[1] - 3 > 3

    chosen = [key for key in spur if clean(key)]
    left_out = sorted({mhz for corner, mhz in spur if not clean((corner, mhz))})
    lowest_clean = min(mhz for _, mhz in chosen) - 3
    worst_spur = max((spur[key], key) for key in chosen)
    worst_line = max((lines[key], key) for key in lines)
    met_spur = [f"{mhz} MHz at {corner}" for (corner, mhz) in chosen if spur[corner, mhz] <= SPUR_LIMIT_DBC]

    text += heading("Spur against aggressor frequency", "-")
    text += paragraph(
        "The spur stretch row puts a 50 mV square of 1 ns edges at 25 MHz on VDD, with a 50 mV 1 MHz sine",
        f"on INP and IBIAS at 20 uA, and allows at most {SPUR_LIMIT_DBC} dBc. Its figure (spur_dbc) is the",
        "largest line at OUT at an odd multiple of the aggressor frequency plus or minus up to three times",
        "1 MHz. benches/spur_record.sp is benches/spur.sp with the aggressor frequency as the parameter fagg,",
        "swept by ``--at``. The high time is half the period less one edge. The transient lasts 4 us with a",
        f"0.25 ns step, and the lines are read over the last {PERIODS} periods of 1 MHz, which hold a whole",
        "number of periods of every aggressor. The record runs at tt and at ss_cold, the worst corner of",
        "the spur row. Beside spur_dbc the table gives the line at the aggressor frequency itself, read from",
        "the same waveform as the difference of two THD readings.")
    text += list_table(f"Aggressor lines at OUT (dBc), {VIEW}",
                       ["Aggressor (MHz)"] + [f"{corner}, {name}" for corner in SPUR_CORNERS
                                              for name in ("spur_dbc", "line at the aggressor")],
                       [[str(mhz)] + [f"{table[corner, mhz]:.1f}" for corner in SPUR_CORNERS for table in (spur, lines)]
                        for mhz in AGGRESSORS_MHZ], [20] + [20] * 2 * len(SPUR_CORNERS))
    for mhz in left_out:
        own = {corner: max(second[corner, mhz], third[corner, mhz]) for corner in SPUR_CORNERS}
        equal = all(abs(spur[corner, mhz] - own[corner]) < 0.2 for corner in SPUR_CORNERS)
        text += paragraph(
            "Every aggressor of the record is a whole number of MHz, so every line that spur_dbc searches is",
            f"also a harmonic of the signal. At the other aggressors those lines lie at {lowest_clean} MHz and",
            f"above, beyond the signal's strong second and third harmonics, but at {mhz} MHz the search takes",
            "in 2 and 3 MHz. The same runs hold the signal's own second and third harmonics at",
            listing([f"{second[corner, mhz]:.1f} and {third[corner, mhz]:.1f} dBc at {corner}"
                     for corner in SPUR_CORNERS]) + ".",
            f"The spur_dbc figure at {mhz} MHz is that distortion and says nothing of the aggressor."
            if equal else f"The spur_dbc figure at {mhz} MHz includes that distortion.",
            f"The aggressor's own line at {mhz} MHz is",
            listing([f"{lines[corner, mhz]:.1f} dBc at {corner}" for corner in SPUR_CORNERS]) + ".")
    if len(met_spur) == len(chosen) and all(value <= SPUR_LIMIT_DBC for value in lines.values()):
        verdict = f"Every aggressor meets {SPUR_LIMIT_DBC} dBc."
    elif met_spur:
        verdict = f"The stretch limit of {SPUR_LIMIT_DBC} dBc is met at {listing(met_spur)} and missed elsewhere."
    else:
        verdict = f"The stretch limit of {SPUR_LIMIT_DBC} dBc is missed at every aggressor frequency."
    text += paragraph(
        verdict,
        (f"Leaving out {listing([str(mhz) for mhz in left_out])} MHz, the" if left_out else "The"),
        f"largest spur_dbc is {worst_spur[0]:.1f} dBc with the aggressor at",
        f"{worst_spur[1][1]} MHz ({worst_spur[1][0]}), and the largest line at the aggressor frequency is",
        f"{worst_line[0]:.1f} dBc at {worst_line[1][1]} MHz ({worst_line[1][0]}). At the row's own 25 MHz the",
        f"record gives {spur['ss_cold', SPEC_AGGRESSOR_MHZ]:.1f} dBc at ss_cold.")

    # mismatch
    def spread(values):
        mean, sigma = values.mean(), values.std(ddof=1)
        low, high = values.argmin(), values.argmax()
        return mean, sigma, sigma / mean, values[low], int(seeds[low]), values[high], int(seeds[high])

    gain, f90 = spread(gains), spread(frequencies)
    correlation = float(np.corrcoef(gains, frequencies)[0, 1])
    shifted = float(np.corrcoef(gains[:-1], frequencies[1:])[0, 1])

    text += heading(f"Mismatch, {SAMPLES} samples", "-")
    text += paragraph(
        "The dcgain bench (DC gain read in test mode) and the tune bench (f90 from the AC response) are run",
        f"with ``--samples {SAMPLES}`` at tt and 20 uA. signoff draws sample N with the ngspice option",
        "seed=N (run folders tt_ibias_20u_sample_N), and both benches build the same netlist in the same",
        "order, so one seed gives one draw of device mismatch on both. The samples are paired by the seed",
        "read from each run's deck. build/records/mismatch.csv holds seed, gain_dc and fp_mhz for each",
        "sample, under four lines beginning with # that say what each column is. Sigma is the sample",
        "standard deviation (N - 1), as signoff's sigma/mean statistic takes it. Without mismatch f90 is",
        f"{nominal:.3f} MHz.")
    text += list_table(f"Spread over {SAMPLES} samples, tt, 20 uA, {VIEW}",
                       ["Figure", "Mean", "Sigma", "Sigma/mean", "Least (seed)", "Largest (seed)"],
                       [["DC gain (V/V)", f"{gain[0]:.4f}", f"{gain[1]:.4f}", f"{gain[2]:.4f}",
                         f"{gain[3]:.4f} ({gain[4]})", f"{gain[5]:.4f} ({gain[6]})"],
                        ["f90 (MHz)", f"{f90[0]:.3f}", f"{f90[1]:.3f}", f"{f90[2]:.4f}",
                         f"{f90[3]:.3f} ({f90[4]})", f"{f90[5]:.3f} ({f90[6]})"]],
                       [20, 12, 12, 14, 21, 21])
    text += paragraph(
        f"The sigma over mean of the DC gain, {gain[2]:.4f}, "
        f"{'meets' if gain[2] < SIGMA_LIMIT else 'misses'} the stretch row's {SIGMA_LIMIT}.",
        f"The correlation coefficient between the DC gain and f90 of one seed is {correlation:.2f}, and",
        f"{shifted:.2f} when each DC gain is paired with the f90 of the next seed, which supports the",
        "pairing by seed.")

    # the tester's prediction of each sample from its DC gain read, model with the stored tt parameters
    typical, law = typical_parameters()
    nominal_read = SAMPLE_CURRENT
    predicted = np.array([section.predicted_f90(typical[SAMPLE_BIAS], -value, nominal_read, law) / 1e6
                          for value in gains])
    error = 100 * (predicted / frequencies - 1)
    unread = section.predicted_f90(typical[SAMPLE_BIAS], -gain[0], nominal_read, law) / 1e6
    unread_error = 100 * (unread / frequencies - 1)
    text += paragraph(
        "The model serves the rest of this record. For each sample it predicts f90 from the sample's",
        "DC gain read, with the parameters stored from tt (model/typical_parameters.json) and the bias",
        f"read taken as {SAMPLE_BIAS}A, because the dcgain bench holds no IMON read.",
        f"The prediction's error against the sample's f90 has a mean of {error.mean():+.2f}% and a sigma of",
        f"{error.std(ddof=1):.2f}%, and reaches {np.abs(error).max():.2f}% at worst. A prediction that ignores",
        f"the read and uses the mean DC gain for every sample has a sigma of {unread_error.std(ddof=1):.2f}% and",
        f"reaches {np.abs(unread_error).max():.2f}%, so the DC gain read follows little of the mismatch in f90.")

    PAGE.write_text("\n".join(text[:-1]) + "\n")
    print(f"wrote {PAGE} and {PLOT}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    parser.add_argument("step", choices=["post", "thd", "spur", "mismatch", "page"])
    parser.add_argument("-j", "--jobs", type=int, default=1, help="cores for each signoff sim")
    args = parser.parse_args(argv)
    steps = {"thd": record_thd, "spur": record_spur, "mismatch": record_mismatch}
    try:
        if args.step == "post":
            post()
        elif args.step == "page":
            page()
        else:
            BUILD.mkdir(parents=True, exist_ok=True)
            steps[args.step](args.jobs)
    except (ValueError, OSError) as error:
        print(f"model.records {args.step}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
