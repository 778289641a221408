import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import measure  # noqa: E402

# the cases are an RC low-pass (1 kOhm, 159 pF) driven by 0.9 V + 0.5 V at 1 MHz, AC 1 V
RC_POLE = 1 / (2 * math.pi * 1e3 * 159e-12)
RC_PHASE_1MHZ = -math.degrees(math.atan(1e6 / RC_POLE))


def write_wrdata(path, scale_name, scale, vectors):
    # same layout as ngspice wrdata with wr_singlescale and wr_vecnames
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def allpass(freq, pole):
    s = 1j * freq / pole
    return (s - 1) / (s + 1)


def lagging(freq, pole):
    s = 1j * freq / pole
    return (1 - s) / (1 + s)


def sweep(pole=None):
    freq = np.logspace(4, 9, 101)
    if pole is not None:
        freq = np.unique(np.append(freq, pole))
    return freq


def time_grid(stop, step, seed=7):
    # uneven steps, as a transient with a step limit would give
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(stop / step) + 10)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def wrapped(angle):
    return 180 - (180 - angle) % 360


def run_post(*arguments, env=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "model.post", *arguments],
        cwd=ROOT,
        env=environment,
        capture_output=True,
        text=True,
    )


# ngspice cases

def test_read_ngspice_ac_case():
    freq, vectors = measure.read_table(CASES / "rc_ac.txt")
    assert sorted(vectors) == ["v(a)", "v(b)"]
    assert np.iscomplexobj(vectors["v(b)"])
    assert len(freq) == 41 and freq[0] == pytest.approx(1e4) and freq[-1] == pytest.approx(1e8)
    assert np.allclose(vectors["v(a)"], 1)


def test_rc_pole_in_ngspice_ac_case():
    freq, vectors = measure.read_table(CASES / "rc_ac.txt")
    response = vectors["v(b)"] / vectors["v(a)"]
    assert measure.phase_crossing(freq, response, -45) == pytest.approx(RC_POLE, rel=0.01)
    with pytest.raises(ValueError):
        measure.f90(freq, response)


def test_read_ngspice_tran_case():
    time, vectors = measure.read_table(CASES / "rc_tran.txt")
    assert not np.iscomplexobj(vectors["v(b)"])
    assert time[0] == 0 and time[-1] == pytest.approx(4e-6)
    assert len(np.unique(np.round(np.diff(time), 12))) > 2


def test_rc_lag_in_ngspice_tran_case():
    time, vectors = measure.read_table(CASES / "rc_tran.txt")
    phase = measure.phase_from_crossings(time, vectors["v(a)"], vectors["v(b)"], 1e6, 2)
    assert phase == pytest.approx(RC_PHASE_1MHZ, abs=0.5)


# poles and f90

@pytest.mark.parametrize("pole", [1.5e6, 4e6, 6e6])
def test_single_pole(tmp_path, pole):
    freq = sweep()
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"v(inp)": np.ones_like(freq, dtype=complex), "v(out)": 1 / (1 + 1j * freq / pole)})
    freq, vectors = measure.read_table(tmp_path / "ac.txt")
    response = vectors["v(out)"] / vectors["v(inp)"]
    assert measure.phase_crossing(freq, response, -45) == pytest.approx(pole, rel=0.01)


@pytest.mark.parametrize("pole", [1.0e6, 1.5e6, 4e6, 6e6, 7.5e6])
def test_allpass_f90(tmp_path, pole):
    freq = sweep()
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"v(out)": allpass(freq, pole)})
    freq, vectors = measure.read_table(tmp_path / "ac.txt")
    expected = 180 - 2 * np.degrees(np.arctan(freq / pole))
    assert measure.phase_deg(vectors["v(out)"]) == pytest.approx(expected, abs=1e-3)
    assert measure.f90(freq, vectors["v(out)"]) == pytest.approx(pole, rel=0.01)


def test_allpass_reads_90_at_pole():
    pole = 4e6
    freq = sweep(pole)
    phase = measure.phase_deg(allpass(freq, pole))
    assert phase[np.searchsorted(freq, pole)] == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize("section", [lagging, lambda freq, pole: np.conj(allpass(freq, pole))], ids=["swapped", "conjugate"])
def test_lagging_section_reads_minus_90(section):
    pole = 4e6
    freq = sweep(pole)
    response = section(freq, pole)
    phase = measure.phase_deg(response)
    assert phase[np.searchsorted(freq, pole)] == pytest.approx(-90, abs=0.01)
    with pytest.raises(ValueError):
        measure.f90(freq, response)


def test_point_on_negative_axis():
    freq = np.concatenate(([0.0], sweep(4e6)))
    at_pole = np.searchsorted(freq, 4e6)
    on_axis = [complex(-1, 0.0), complex(-1, -0.0)]
    assert np.all(measure.phase_deg(np.array(on_axis)) == 180)
    assert np.all(measure.phase_deg(np.array(on_axis[::-1])) == 180)

    for first in on_axis:
        response = allpass(freq, 4e6)
        response[0] = first
        leading = measure.phase_deg(response)
        assert leading[0] == 180 and leading[at_pole] == pytest.approx(90, abs=0.01)

    conjugate = measure.phase_deg(np.conj(allpass(freq, 4e6)))
    assert conjugate[at_pole] == pytest.approx(-90, abs=0.01)


def test_f90_interpolates_in_log_frequency():
    freq = np.array([1e5, 1e6, 1e7, 1e8])
    pole = math.sqrt(1e6 * 1e7)
    assert measure.f90(freq, allpass(freq, pole)) == pytest.approx(pole, rel=1e-6)


def test_f90_needs_one_falling_crossing():
    freq = sweep()
    response = allpass(freq, 4e6) * allpass(freq, 4e6)
    with pytest.raises(ValueError):
        measure.f90(freq, response)
    wobble = np.interp(np.log10(freq), [4, 6, 6.5, 9], [180, 60, 120, 0])
    with pytest.raises(ValueError):
        measure.f90(freq, np.exp(1j * np.radians(wobble)))
    assert measure.f90(freq, np.exp(1j * np.radians(np.interp(np.log10(freq), [4, 9], [180, 0])))) == pytest.approx(10**6.5, rel=1e-6)
    with pytest.raises(ValueError):
        measure.f90(freq[freq > 1e8], allpass(freq[freq > 1e8], 4e6))


# gain

@pytest.mark.parametrize("peak_first", [True, False])
def test_gain_extremes_both_orders(peak_first):
    freq = sweep()
    gain = np.zeros_like(freq)
    low, high = np.searchsorted(freq, 2e6), np.searchsorted(freq, 5e6)
    gain[low], gain[high] = (1.0, -2.0) if peak_first else (-2.0, 1.0)
    gain[np.searchsorted(freq, 5e7)] = 6.0
    gain[np.searchsorted(freq, 2e4)] = -9.0
    response = 10 ** (gain / 20) * np.exp(1j * 0.3)
    assert measure.gain_extremes_db(freq, response, 1e6, 1e7) == pytest.approx((1.0, -2.0), abs=1e-9)


def test_gain_band_outside_sweep():
    freq = sweep()
    with pytest.raises(ValueError):
        measure.gain_extremes_db(freq, allpass(freq, 4e6), 1e3, 1e7)
    with pytest.raises(ValueError):
        measure.gain_extremes_db(freq, allpass(freq, 4e6), 1e7, 1e6)


# phase from zero crossings

@pytest.mark.parametrize("lead", [90, -90, 30, -150, 179, -179, 180])
def test_crossing_phase(lead):
    freq = 4e6
    time = time_grid(6 / freq, 1e-9)
    vin = 0.9 + 0.05 * np.sin(2 * np.pi * freq * time)
    vout = 0.7 + 0.04 * np.sin(2 * np.pi * freq * time + math.radians(lead))
    phase = measure.phase_from_crossings(time, vin, vout, freq, 4)
    assert -180 < phase <= 180
    assert abs(wrapped(phase - lead)) < 0.2


def test_crossing_phase_from_file(tmp_path):
    freq = 4e6
    time = time_grid(6 / freq, 1e-9)
    vin = 0.9 + 0.05 * np.sin(2 * np.pi * freq * time)
    write_wrdata(tmp_path / "tran.txt", "time", time, {"v(inp)": vin, "v(out)": 0.9 + 0.05 * np.cos(2 * np.pi * freq * time)})
    time, vectors = measure.read_table(tmp_path / "tran.txt")
    assert measure.phase_from_crossings(time, vectors["v(inp)"], vectors["v(out)"], freq, 4) == pytest.approx(90, abs=0.2)
    assert measure.phase_from_crossings(time, vectors["v(out)"], vectors["v(inp)"], freq, 4) == pytest.approx(-90, abs=0.2)

    settling = np.where(time < 1.5 / freq, 0.3, 0.0)
    assert measure.phase_from_crossings(time, vectors["v(inp)"] + settling, vectors["v(out)"], freq, 4) == pytest.approx(90, abs=0.2)


def test_crossing_phase_needs_clean_crossings():
    freq = 1e6
    time = time_grid(5 / freq, 1e-9)
    vin = np.sin(2 * np.pi * freq * time)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, np.full_like(time, 0.9), freq, 4)
    noise = np.random.default_rng(3).normal(0, 1e-3, time.size)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, noise, freq, 4)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, np.sin(4 * np.pi * freq * time), freq, 4)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, np.sin(2.2 * np.pi * freq * time), freq, 4)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, vin, freq, 6)
    with pytest.raises(ValueError):
        measure.phase_from_crossings(time, vin, vin, freq, 0)


# harmonics

def sine_with_harmonics(time, freq, harmonics):
    wave = 0.9 + 0.05 * np.sin(2 * np.pi * freq * time)
    for order, percent in harmonics.items():
        wave += 0.05 * percent / 100 * np.sin(2 * np.pi * order * freq * time + 0.3 * order)
    return wave


@pytest.mark.parametrize(
    "harmonics, expected",
    [({3: 1.0}, 1.0), ({3: 2.0}, 2.0), ({2: 0.6, 3: 0.8}, 1.0), ({3: 1.0, 10: 5.0}, 1.0), ({9: 1.0}, 1.0)],
)
def test_thd_known_harmonics(tmp_path, harmonics, expected):
    freq = 1e6
    time = time_grid(5.3 / freq, 1e-9)
    write_wrdata(tmp_path / "tran.txt", "time", time, {"v(out)": sine_with_harmonics(time, freq, harmonics)})
    time, vectors = measure.read_table(tmp_path / "tran.txt")
    assert measure.thd_pct(time, vectors["v(out)"], freq, 4) == pytest.approx(expected, abs=0.05 * expected)


def test_thd_clean_sine():
    freq = 1e6
    time = time_grid(5.3 / freq, 1e-9)
    wave = sine_with_harmonics(time, freq, {})
    assert measure.thd_pct(time, wave, freq, 4) < 0.01

    startup = time < 1.2 / freq
    wave[startup] = np.clip(wave[startup], 0.88, 0.92)
    assert measure.thd_pct(time, wave, freq, 4) < 0.01
    assert measure.thd_pct(time, wave, freq, 5) > 1


def test_thd_needs_its_window():
    freq = 1e6
    time = time_grid(3 / freq, 1e-9)
    wave = sine_with_harmonics(time, freq, {3: 1.0})
    with pytest.raises(ValueError):
        measure.thd_pct(time, wave, freq, 4)
    with pytest.raises(ValueError):
        measure.thd_pct(time, np.full_like(time, 0.9), freq, 2)
    coarse = time_grid(5 / freq, 0.1 / freq)
    with pytest.raises(ValueError):
        measure.thd_pct(coarse, sine_with_harmonics(coarse, freq, {}), freq, 4)
    wave[100] = np.nan
    with pytest.raises(ValueError):
        measure.thd_pct(time, wave, freq, 2)


# spur

def wave_with_lines(time, lines):
    wave = 0.9 + 0.05 * np.sin(2 * np.pi * 1e6 * time)
    for freq, dbc in lines.items():
        wave += 0.05 * 10 ** (dbc / 20) * np.sin(2 * np.pi * freq * time + 1.1)
    return wave


@pytest.mark.parametrize(
    "lines",
    [
        {26e6: -40, 22e6: -46},
        {26e6: -46, 22e6: -40},
        {25e6: -40, 77e6: -46},
        {25e6: -46, 77e6: -40},
    ],
)
def test_spur_picks_largest(tmp_path, lines):
    time = time_grid(3.2e-6, 0.25e-9)
    others = {50e6: -20, 10e6: -20, 30e6: -25}
    write_wrdata(tmp_path / "tran.txt", "time", time, {"v(out)": wave_with_lines(time, {**lines, **others})})
    time, vectors = measure.read_table(tmp_path / "tran.txt")
    assert measure.spur_dbc(time, vectors["v(out)"], 1e6, 25e6, 2) == pytest.approx(-40, abs=0.5)


def test_spur_window_must_hold_whole_periods():
    time = time_grid(3.2e-6, 0.25e-9)
    wave = wave_with_lines(time, {2.5e6 + 1e6: -30})
    with pytest.raises(ValueError):
        measure.spur_dbc(time, wave, 1e6, 2.5e6, 1)
    assert measure.spur_dbc(time, wave, 1e6, 2.5e6, 2) == pytest.approx(-30, abs=0.5)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, wave, 1e6, 25e6, 4)
    with pytest.raises(ValueError):
        measure.spur_dbc(time, np.full_like(time, 0.9), 1e6, 25e6, 1)


# garbled input

GOOD = " time            v(out)         \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  9.00000000e-01 \n"


@pytest.mark.parametrize(
    "text",
    [
        "",
        "  \n\n",
        " time            v(out)         \n",
        " 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  9.00000000e-01 \n",
        " time            v(out)         \n 0.00000000e+00  1.0000000Oe+00 \n",
        " time            v(out)         \n 0.00000000e+00  abc \n",
        " time            v(out)         \n 0.00000000e+00  nan \n",
        " time            v(out)         \n 0.00000000e+00  -inf \n",
        GOOD + " 2.00000000e-09 \n",
        GOOD + " 2.00000000e-09  8.00000000e-01  7.00000000e-01 \n",
        " time            v(inp)          v(out)         \n 0.00000000e+00  1.00000000e+00 \n 1.00000000e-09  9.00000000e-01 \n",
        GOOD + " time            v(out)         \n 2.00000000e-09  8.00000000e-01 \n",
        " time           \n 0.00000000e+00 \n",
    ],
    ids=[
        "empty",
        "blank",
        "header only",
        "no header",
        "letter in number",
        "word for number",
        "nan",
        "infinite",
        "truncated row",
        "long row",
        "columns short of header",
        "second header",
        "scale only",
    ],
)
def test_garbled_table_raises(tmp_path, text):
    path = tmp_path / "tran.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_table(path)


def test_missing_table_raises(tmp_path):
    with pytest.raises(ValueError):
        measure.read_table(tmp_path / "absent.txt")


def test_repeated_names(tmp_path):
    path = tmp_path / "ac.txt"
    freq = sweep()
    write_wrdata(path, "frequency", freq, {"v(out)": allpass(freq, 4e6)})
    text = path.read_text().splitlines()
    doubled = [line + line for line in text]
    path.write_text("\n".join(doubled) + "\n")
    _, vectors = measure.read_table(path)
    assert list(vectors) == ["v(out)"] and np.iscomplexobj(vectors["v(out)"])

    write_wrdata(path, "time", [0.0, 1e-9], {"v(out)": [1.0, 2.0]})
    text = path.read_text().splitlines()
    path.write_text("\n".join([text[0] + " v(out)", text[1] + " 1.0", text[2] + " 3.0"]) + "\n")
    with pytest.raises(ValueError):
        measure.read_table(path)


@pytest.mark.parametrize(
    "call",
    [
        lambda: measure.phase_deg(np.array([1.0, -1.0])),
        lambda: measure.phase_deg(np.array([1 + 1j])),
        lambda: measure.phase_deg(np.array([1 + 1j, 0j, 1j])),
        lambda: measure.phase_deg(None),
        lambda: measure.f90(sweep(), np.where(sweep() > 1e6, np.nan, 1) * allpass(sweep(), 4e6)),
        lambda: measure.f90(sweep()[::-1], allpass(sweep(), 4e6)[::-1]),
        lambda: measure.f90(sweep()[:-1], allpass(sweep(), 4e6)),
        lambda: measure.gain_extremes_db(sweep(), np.zeros(sweep().size), 1e6, 1e7),
    ],
)
def test_bad_response_raises(call):
    with pytest.raises(ValueError):
        call()


# command line

def write_tran(path, harmonic=1.0, lead=90.0):
    freq = 1e6
    time = time_grid(5.3 / freq, 1e-9)
    vin = 0.9 + 0.05 * np.sin(2 * np.pi * freq * time)
    vout = sine_with_harmonics(time + math.radians(lead) / (2 * np.pi * freq), freq, {3: harmonic})
    return write_wrdata(path, "time", time, {"v(inp)": vin, "v(out)": vout})


def figure(result):
    name, value = result.stdout.strip().split(" = ")
    return name, float(value)


def test_cli_figures(tmp_path):
    write_tran(tmp_path / "tran.txt")
    write_tran(tmp_path / "clean.txt", harmonic=0.0)
    result = run_post("thd", "--file", "tran.txt", "--in", "v(inp)", "--out", "v(out)", "--f0", "1e6", "--periods", "4", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert list(printed) == ["h2_pct", "h3_pct", "thd_pct"]
    assert float(printed["thd_pct"]) == pytest.approx(1.0, abs=0.05)
    assert float(printed["h3_pct"]) == pytest.approx(1.0, abs=0.05)
    assert float(printed["h2_pct"]) < 0.01

    (tmp_path / "fp.txt").write_text("fp = 1.000000e+06\n")
    result = run_post("phase", "--file", str(tmp_path / "clean.txt"), "--in", "v(inp)", "--out", "v(out)", "--f0", "@fp.txt:fp", "--periods", "4", env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    name, value = figure(result)
    assert name == "phase_deg" and value == pytest.approx(90, abs=0.3)

    freq = sweep()
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"v(inp_src)": np.full(freq.size, 1 + 0j), "v(out)": allpass(freq, 4e6), "fp": np.full(freq.size, 1e6)})
    result = run_post("f90", "--file", str(tmp_path / "ac.txt"), "--in", "v(inp_src)", "--out", "v(out)", "--name", "fp_mhz")
    assert result.returncode == 0, result.stderr
    name, value = figure(result)
    assert name == "fp_mhz" and value == pytest.approx(4.0, rel=0.01)

    result = run_post("phase", "--file", str(tmp_path / "clean.txt"), "--in", "v(out)", "--out", "v(inp)", "--f0", f"@{tmp_path / 'ac.txt'}:fp", "--periods", "4")
    assert result.returncode == 0, result.stderr
    assert figure(result)[1] == pytest.approx(-90, abs=0.3)


def test_cli_spur(tmp_path):
    time = time_grid(3.2e-6, 0.25e-9)
    write_wrdata(tmp_path / "tran.txt", "time", time, {"v(out)": wave_with_lines(time, {24e6: -52, 25e6: -61})})
    result = run_post("spur", "--file", str(tmp_path / "tran.txt"), "--out", "v(out)", "--f0", "1e6", "--fagg", "25e6", "--periods", "1")
    assert result.returncode == 0, result.stderr
    name, value = figure(result)
    assert name == "spur_dbc" and value == pytest.approx(-52, abs=0.5)


def cli_failures(tmp_path):
    path = tmp_path / "tran.txt"
    write_tran(path)
    good = path.read_text().splitlines()
    cases = {
        "missing": None,
        "letters": "\n".join(good[:50] + [good[50].replace("e-0", "e-O", 1)] + good[51:]) + "\n",
        "truncated": "\n".join(good[:-1] + [good[-1][:20]]),
        "empty": "",
    }
    return path, cases


@pytest.mark.parametrize("case", ["missing", "letters", "truncated", "empty"])
@pytest.mark.parametrize("figure_name", ["thd", "phase", "spur"])
def test_cli_bad_file_prints_no_figure(tmp_path, case, figure_name):
    path, cases = cli_failures(tmp_path)
    if cases[case] is None:
        path.unlink()
    else:
        path.write_text(cases[case])
    common = ["--file", str(path), "--out", "v(out)", "--f0", "1e6", "--periods", "2"]
    extra = {"thd": [], "phase": ["--in", "v(inp)"], "spur": ["--fagg", "25e6"]}[figure_name]
    result = run_post(figure_name, *common, *extra)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()


def test_cli_refuses_what_it_cannot_measure(tmp_path):
    freq = sweep()
    write_wrdata(tmp_path / "ac.txt", "frequency", freq, {"v(inp)": np.full(freq.size, 1 + 0j), "v(out)": lagging(freq, 4e6)})
    write_tran(tmp_path / "tran.txt")
    (tmp_path / "fp.txt").write_text("fp = 1.0e6\nfp = 2.0e6\n")
    attempts = [
        ["f90", "--file", str(tmp_path / "ac.txt"), "--in", "v(inp)", "--out", "v(out)"],
        ["f90", "--file", str(tmp_path / "ac.txt"), "--in", "v(inp)", "--out", "v(absent)"],
        ["f90", "--file", str(tmp_path / "tran.txt"), "--in", "v(inp)", "--out", "v(out)"],
        ["thd", "--file", str(tmp_path / "tran.txt"), "--in", "v(absent)", "--out", "v(out)", "--f0", "1e6", "--periods", "4"],
        ["thd", "--file", str(tmp_path / "tran.txt"), "--out", "v(out)", "--f0", "1e6", "--periods", "40"],
        ["phase", "--file", str(tmp_path / "tran.txt"), "--in", "v(inp)", "--out", "v(out)", "--f0", "@fp.txt:fp", "--periods", "4"],
        ["phase", "--file", str(tmp_path / "tran.txt"), "--in", "v(inp)", "--out", "v(out)", "--f0", "@absent.txt:fp", "--periods", "4"],
        ["spur", "--file", str(tmp_path / "tran.txt"), "--out", "v(out)", "--f0", "1e6", "--fagg", "2.5e6", "--periods", "1"],
    ]
    for attempt in attempts:
        result = run_post(*attempt, env={"SIGNOFF_DIR": str(tmp_path)})
        assert result.returncode != 0, attempt
        assert result.stdout == "", attempt
        assert result.stderr.strip(), attempt


# saturation margins from ngspice 'show m : vds vdsat id'
# the case holds xa 350 mV, xb 120 mV, a switch in triode and xd with no current


def test_show_tables_are_read_across_blocks():
    devices = measure.read_show(CASES / "show_margins.txt")
    assert [name for name, *_ in devices] == [
        "m.xdut.xa.msky130_fd", "m.xdut.xb.msky130_fd", "m.xdut.xtest.xswitch",
        "m.xdut.xc.msky130_fd", "m.xdut.xd.msky130_fd"]
    assert devices[1][1:] == (-0.3, 0.18, -5e-6)


def test_least_margin_leaves_out_switches_and_idle_devices():
    devices = measure.read_show(CASES / "show_margins.txt")
    margin, device = measure.least_margin(devices, skip=["xtest"])
    assert device == "m.xdut.xb.msky130_fd"
    assert margin == pytest.approx(0.12)


def test_least_margin_counts_a_switch_that_is_not_skipped():
    devices = measure.read_show(CASES / "show_margins.txt")
    margin, device = measure.least_margin(devices)
    assert device == "m.xdut.xtest.xswitch"
    assert margin == pytest.approx(-0.0499)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margin_picks_the_worst_in_either_order(order):
    devices = [("a", 0.5, 0.1, 1e-6), ("b", 0.2, 0.15, 1e-6), ("c", -0.9, -0.2, 1e-6)][::order]
    assert measure.least_margin(devices) == (pytest.approx(0.05), "b")


def test_least_margin_fails_when_nothing_is_left():
    with pytest.raises(ValueError, match="no device"):
        measure.least_margin([("m.xdut.xtest.xswitch", 0.1, 0.0, 1e-6)], skip=["xtest"])


def test_show_table_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        measure.read_show(tmp_path / "absent.txt")


@pytest.mark.parametrize("old, new, message", [
    ("0.450000", "0.45x", "not a number"),
    ("0.180000              0.050000", "0.180000", "values for 3 devices"),
])
def test_show_table_damaged_row_fails(tmp_path, old, new, message):
    path = tmp_path / "damaged.txt"
    path.write_text((CASES / "show_margins.txt").read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        measure.read_show(path)


def test_show_table_without_currents_fails(tmp_path):
    lines = [line for line in (CASES / "show_margins.txt").read_text().splitlines() if "id " not in line]
    path = tmp_path / "no_id.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="table before lacks id"):
        measure.read_show(path)


def test_show_table_empty_fails(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(ValueError, match="no device table"):
        measure.read_show(path)


# single harmonics and the ratio of the x port's halves

@pytest.mark.parametrize("order, other", [(2, 3), (3, 2)])
def test_harmonic_picks_its_own_line(order, other):
    freq = 1e6
    time = time_grid(5.3 / freq, 1e-9)
    wave = sine_with_harmonics(time, freq, {order: 2.0, other: 0.5})
    assert measure.harmonic_pct(time, wave, freq, 4, order) == pytest.approx(2.0, abs=0.05)
    assert measure.harmonic_pct(time, wave, freq, 4, other) == pytest.approx(0.5, abs=0.02)
    with pytest.raises(ValueError):
        measure.harmonic_pct(time, wave, freq, 4, 1)
    with pytest.raises(ValueError):
        measure.harmonic_pct(time, np.full_like(time, 0.9), freq, 4, 2)


HALVES_NETLIST = """* test netlist
.subckt other a b
x1 fold u x x sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
.subckt conveyor vdd vss inp x z u q r fold vpc vps g
X11 fold u x x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
X12 x u fold x sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
X13 mn x s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
X14 s x mn s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
X15 fd y s s sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
X16 nn g mn vss sky130_fd_pr__nfet_01v8_lvt w=22 l=0.5
X17 u u a a sky130_fd_pr__nfet_01v8_lvt w=3.5 l=1.4
.ends
"""


def show_table(currents):
    names = " ".join(f"m.xdut.xconveyor.x{index}.m" for index in currents)
    count = len(currents)
    return (f"     device {names}\n        vds {' 0.5' * count}\n      vdsat {' 0.1' * count}\n"
            f"         id {' '.join(f'{value:.6e}' for value in currents.values())}\n")


@pytest.mark.parametrize("sourcing, sinking", [(5e-6, 4e-6), (4e-6, 5e-6)])
def test_halves_ratio_in_either_order(tmp_path, sourcing, sinking):
    path = tmp_path / "show.txt"
    path.write_text(show_table({11: sourcing / 2, 12: sourcing / 2, 13: -sinking / 2, 14: sinking / 2, 15: 9e-6}))
    devices = measure.read_show(path)
    assert measure.halves_ratio(devices, HALVES_NETLIST) == pytest.approx(sourcing / sinking)


def test_halves_ratio_needs_every_device(tmp_path):
    path = tmp_path / "show.txt"
    path.write_text(show_table({11: 2e-6, 12: 2e-6, 13: 2e-6, 15: 2e-6}))
    with pytest.raises(ValueError, match="sinking"):
        measure.halves_ratio(measure.read_show(path), HALVES_NETLIST)
    path.write_text(show_table({11: 2e-6, 12: 2e-6, 13: 2e-6, 14: 2e-6}))
    with pytest.raises(ValueError, match="no devices"):
        measure.halves_ratio(measure.read_show(path), HALVES_NETLIST.replace("conveyor", "nothing"))
    with pytest.raises(ValueError, match="sourcing"):
        measure.halves_ratio(measure.read_show(path), HALVES_NETLIST.replace(" u ", " q "))


def test_halves_ratio_refuses_names_cut_too_short(tmp_path):
    netlist = HALVES_NETLIST.replace("X11 ", "Xmu1 ").replace("X13 ", "Xmu10 ")
    path = tmp_path / "show.txt"
    path.write_text("     device m.xdut.xconveyor.xmu1 m.xdut.xconveyor.x12.m m.xdut.xconveyor.x14.m\n"
                    "        vds 0.5 0.5 0.5\n      vdsat 0.1 0.1 0.1\n         id 2e-6 2e-6 2e-6\n")
    with pytest.raises(ValueError, match="cut too short"):
        measure.halves_ratio(measure.read_show(path), netlist)


def test_cli_thd_prints_the_halves(tmp_path):
    write_tran(tmp_path / "tran.txt")
    (tmp_path / "show_rest.txt").write_text(show_table({11: 3e-6, 12: 3e-6, 13: 2e-6, 14: 2e-6}))
    (tmp_path / "cells.spice").write_text(HALVES_NETLIST)
    arguments = ["thd", "--file", "tran.txt", "--out", "v(out)", "--f0", "1e6", "--periods", "4",
                 "--show", "show_rest.txt", "--netlist", "cells.spice"]
    result = run_post(*arguments, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.strip().splitlines())
    assert float(printed["halves_ratio"]) == pytest.approx(1.5)

    (tmp_path / "cells.spice").unlink()
    result = run_post(*arguments, env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "thd_pct" not in result.stdout


def test_cli_halves_alone(tmp_path):
    (tmp_path / "show_rest.txt").write_text(show_table({11: 3e-6, 12: 3e-6, 13: 2e-6, 14: 2e-6, 16: 4e-6, 17: 3e-6}))
    (tmp_path / "cells.spice").write_text(HALVES_NETLIST)
    result = run_post("halves", "--show", "show_rest.txt", "--netlist", "cells.spice",
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert figure(result) == ("halves_ratio", pytest.approx(1.5))

    (tmp_path / "show_rest.txt").write_text(show_table({11: 3e-6, 12: 3e-6, 16: 4e-6}))
    result = run_post("halves", "--show", "show_rest.txt", "--netlist", "cells.spice",
                      env={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0 and "halves_ratio" not in result.stdout
