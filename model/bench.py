"""Command bench of signoff: block runs at one corner, the section model built from them, and
the whole section on transistors beside it.

Each deck in benches/model/ is copied into the run folder with the corner's header and netlist
included and its bias set, and run there with one thread.
"""

import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, fields
from pathlib import Path

import numpy as np

from model import section
from model.measure import phase_deg, read_table, f90 as measured_f90

DECKS = Path("benches/model")
SECTION_WIRING = Path("cells/priphase.spice")
TYPICAL = Path("model/typical_parameters.json")
BIASES = ["2u", "20u", "50u"]
PHASE_BIAS = "20u"
PHASE_HZ = 2e6
LOW_HZ = 1e4
CAPACITANCE_HZ = 1e6
POLE_HZ = 2e7
FIT_DEG = 45
SUPPLY_HZ = 1e6
TIMEOUT_S = 600
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
LAW_LINE = re.compile(r"^law\s+(\S+)\s+(\S+)\s*$")


class RunError(Exception):
    pass


# decks

def prepared_deck(deck, header, netlist, ibias):
    lines = deck.read_text().splitlines()
    if not lines:
        raise RunError(f"{deck}: empty deck")
    body = []
    for line in lines[1:]:
        include = re.match(r"^\.include\s+(\S+)\s*$", line, re.I)
        if include and not Path(include.group(1)).is_absolute():
            line = f".include {(deck.parent / include.group(1)).resolve()}"
        if re.match(r"^\.param\s", line, re.I):
            line = re.sub(r"\bibias\s*=\s*\S+", f"ibias={ibias}", line)
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def run_deck(name, folder, ibias, expected=()):
    """Runs benches/model/NAME.sp in folder; returns its printed figures and law lines."""
    deck = DECKS / f"{name}.sp"
    folder.mkdir(parents=True, exist_ok=True)
    text = prepared_deck(deck, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], ibias)
    (folder / deck.name).write_text(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                                text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise RunError(f"{name} at {ibias}: ngspice ran over {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if re.match(r"\s*error", line, re.I)]
    if result.returncode != 0 or errors:
        reason = errors[0] if errors else f"ngspice exited with {result.returncode}"
        raise RunError(f"{name} at {ibias}: {reason} (see {folder / 'run.log'})")

    return parse_output(result.stdout, f"{name} at {ibias}", expected)


def parse_output(stdout, run, expected=()):
    """Figures printed as 'name = number', and the law's 'law current gm' lines."""
    figures, law = {}, []
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                if match.group(1) in expected:
                    raise RunError(f"{run}: '{line.strip()}' is not a number") from None
        match = LAW_LINE.match(line.strip())
        if match:
            try:
                law.append((float(match.group(1)), float(match.group(2))))
            except ValueError:
                raise RunError(f"{run}: '{line.strip()}' is not a pair of numbers") from None
    for key in expected:
        if key not in figures:
            raise RunError(f"{run}: no '{key} = ...' in its output")
        if not math.isfinite(figures[key]):
            raise RunError(f"{run}: {key} is {figures[key]}")
    return figures, law


def table(folder, file, *names):
    try:
        freq, vectors = read_table(folder / file)
    except ValueError as error:
        raise RunError(str(error)) from None
    missing = [name for name in names if name not in vectors]
    if missing:
        raise RunError(f"{folder / file}: no vector {', '.join(missing)}")
    return freq, [np.asarray(vectors[name], dtype=complex) for name in names]


def near(freq, frequency):
    index = int(np.argmin(np.abs(np.log(freq / frequency))))
    if abs(math.log(freq[index] / frequency)) > 0.2:
        raise RunError(f"no sweep point near {frequency:g} Hz")
    return index


def capacitance(freq, admittance):
    i = near(freq, CAPACITANCE_HZ)
    return float(admittance[i].imag / (2 * math.pi * freq[i]))


def time_constant(freq, ratio):
    """Single pole that gives the ratio's phase at POLE_HZ, or lower where the phase there
    is past FIT_DEG, because a mirror at 2 uA may have its pole below 20 MHz."""
    phase = np.unwrap(np.angle(ratio))
    phase -= phase[0]
    usable = np.flatnonzero((freq <= POLE_HZ * 1.01) & (np.abs(np.degrees(phase)) <= FIT_DEG))
    if usable.size == 0 or freq[usable[-1]] < 10 * freq[0]:
        raise RunError(f"the phase passes {FIT_DEG} degrees below {10 * freq[0]:g} Hz, no pole fits")
    i = usable[-1]
    return float(math.tan(-phase[i]) / (2 * math.pi * freq[i]))


def wire_loads():
    loads = {}
    for line in SECTION_WIRING.read_text().splitlines():
        match = re.match(r"^cw_(\w+)\s+\S+\s+\S+\s+(\S+)", line)
        if match:
            loads[match.group(1)] = float(match.group(2).lower().replace("f", "e-15"))
    for net in ("no", "nc", "inp"):
        if net not in loads:
            raise RunError(f"{SECTION_WIRING}: no wire load cw_{net}")
    return loads


# parameters of one bias point

def block_parameters(folder, ibias, cap, wires):
    run_deck("conveyor", folder / "conveyor", ibias)
    freq, (i_x, i_z, i_y) = table(folder / "conveyor", "transfer.txt", "i_x", "i_z", "i_y")
    _, (y_z,) = table(folder / "conveyor", "admittance.txt", "y_z")
    supply_freq, (z_push,) = table(folder / "conveyor", "supply.txt", "i_push")

    run_deck("transconductor", folder / "transconductor", ibias)
    _, (gm, y_in) = table(folder / "transconductor", "transfer.txt", "gm", "y_in")
    _, (y_out, y_back) = table(folder / "transconductor", "admittance.txt", "y_out", "y_back")
    _, (gm_push,) = table(folder / "transconductor", "supply.txt", "i_push")

    run_deck("buffer", folder / "buffer", ibias)
    _, (gain, y_buf) = table(folder / "buffer", "transfer.txt", "gain", "y_in")
    _, (buffer_supply,) = table(folder / "buffer", "supply.txt", "supply_gain")

    run_deck("test_block", folder / "test_block", ibias, expected=["imon_ratio"])
    gate_freq, (through, inp_total) = table(folder / "test_block", "inp.txt", "through", "inp_total")
    _, (nc_total, back) = table(folder / "test_block", "nc.txt", "nc_total", "back")

    low = near(freq, LOW_HZ)
    gate_low = near(gate_freq, LOW_HZ)
    supply = near(supply_freq, SUPPLY_HZ)
    tied = y_in + y_out + y_back
    return section.Section(
        gm=float(gm[low].real),
        rx=float(1 / i_x[low].real),
        mirror=float((i_z[low] / i_x[low]).real),
        c=cap["c"],
        g_no=float((y_z[low] + tied[low] + y_buf[low]).real),
        c_no=(capacitance(freq, y_z) + capacitance(freq, tied) + capacitance(freq, y_buf)
              + cap["top"] + wires["no"]),
        c_nc=cap["bottom"] + capacitance(gate_freq, nc_total - back) + wires["nc"],
        c_inp=capacitance(freq, i_y) + capacitance(gate_freq, inp_total - through) + wires["inp"],
        r_gate=float(1 / through[gate_low].real),
        a_buf=float(gain[low].real),
        tau_buf=time_constant(freq, gain),
        tau_x=time_constant(freq, i_x),
        tau_z=time_constant(freq, i_z / i_x),
        tau_gm=time_constant(freq, gm),
        supply_current=complex(z_push[supply] + gm_push[supply]),
        supply_gain=complex(buffer_supply[supply]),
    )


def noise_sources(folder, ibias):
    run_deck("conveyor_noise", folder / "conveyor_noise", ibias)
    freq, (z_noise,) = table(folder / "conveyor_noise", "noise.txt", "i_noise")
    run_deck("transconductor_noise", folder / "transconductor_noise", ibias)
    gm_freq, (gm_noise,) = table(folder / "transconductor_noise", "noise.txt", "i_noise")
    run_deck("buffer", folder / "buffer", ibias)
    buffer_freq, (buffer_noise,) = table(folder / "buffer", "noise.txt", "v_noise")
    if not (np.array_equal(freq, gm_freq) and np.array_equal(freq, buffer_freq)):
        raise RunError("the noise runs were not made on one frequency grid")
    current = np.sqrt(np.abs(z_noise) ** 2 + np.abs(gm_noise) ** 2)
    return freq, current, np.abs(buffer_noise)


def section_runs(folder, ibias):
    figures, _ = run_deck("section", folder / "section", ibias,
                          expected=["gain_read", "imon_read", "noise_uvrms"])
    freq, (inp, out) = table(folder / "section", "response.txt", "v(inp)", "v(out)")
    _, (supply_out,) = table(folder / "section", "supply.txt", "v(out)")
    response = out / inp
    return {
        "f90": measured_f90(freq, response),
        "phase_2mhz": phase_at_frequency(freq, response, PHASE_HZ),
        "psrr_db": float(-20 * math.log10(abs(supply_out[0]))),
        "noise_uvrms": figures["noise_uvrms"],
        "gain_read": figures["gain_read"],
        "imon_read": figures["imon_read"],
    }


def phase_at_frequency(freq, response, frequency):
    phase = phase_deg(response)
    return float(np.interp(math.log(frequency), np.log(freq), phase))


def corner_parameters(folder):
    run_deck("section_cap", folder / "section_cap", "20u")
    _, (through, top_total) = table(folder / "section_cap", "top.txt", "through", "top_total")
    _, (bottom_total,) = table(folder / "section_cap", "bottom.txt", "bottom_total")
    omega = 2 * math.pi * CAPACITANCE_HZ
    c = float(through[0].imag / omega)
    cap = {"c": c, "top": float(top_total[0].imag / omega) - c,
           "bottom": float(bottom_total[0].imag / omega) - c}

    _, law = run_deck("law", folder / "law", "20u")
    if len(law) < 2:
        raise RunError("the law run printed fewer than two points")
    currents, transconductances = zip(*law)
    if min(transconductances) <= 0:
        raise RunError("the law run gave a transconductance that is not positive")
    return cap, {"ibias": list(currents), "gm": list(transconductances)}


# parameters as stored for a tester

def section_to_json(p):
    out = {}
    for key, value in asdict(p).items():
        out[key] = [value.real, value.imag] if isinstance(value, complex) else value
    return out


def section_from_json(data):
    values = {}
    for field in fields(section.Section):
        if field.name not in data:
            raise RunError(f"stored parameters lack {field.name}")
        value = data[field.name]
        values[field.name] = complex(*value) if isinstance(value, list) else float(value)
    return section.Section(**values)


def typical_parameters():
    try:
        data = json.loads(TYPICAL.read_text())
    except (OSError, ValueError) as error:
        raise RunError(f"{TYPICAL}: cannot read the typical parameters ({error})") from None
    law = section.power_law(data["law"]["ibias"], data["law"]["gm"])
    return {bias: section_from_json(data["biases"][bias]) for bias in data["biases"]}, law


# the bench

def main(argv):
    store = None
    if argv[:1] == ["--store"] and len(argv) == 2:
        store = Path(argv[1])
    elif argv:
        raise RunError("usage: python3 -m model.bench [--store FILE]")
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_CORNER"):
        if not os.environ.get(key):
            raise RunError(f"{key} is not set; the model bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    biases = [os.environ["SIGNOFF_IBIAS"]] if os.environ.get("SIGNOFF_IBIAS") else BIASES
    if store and os.environ["SIGNOFF_CORNER"] != "tt":
        raise RunError("typical parameters are stored from the tt corner only")
    typical, typical_law = typical_parameters() if not store else ({}, None)

    cap, law_points = corner_parameters(folder)
    law = section.power_law(law_points["ibias"], law_points["gm"])
    wires = wire_loads()

    stored = {"corner": os.environ["SIGNOFF_CORNER"], "law": law_points, "biases": {}}
    fp_errors, typical_errors = [], []
    for bias in biases:
        here = folder / bias
        p = block_parameters(here, bias, cap, wires)
        stored["biases"][bias] = section_to_json(p)
        transistors = section_runs(here, bias)
        predicted = section.predicted_f90(p, transistors["gain_read"], transistors["imon_read"], law)
        if store:
            predicted_typical = predicted
        elif bias in typical:
            predicted_typical = section.predicted_f90(typical[bias], transistors["gain_read"],
                                                      transistors["imon_read"], typical_law)
        else:
            raise RunError(f"{TYPICAL} holds no parameters at {bias}")
        error = 100 * (predicted / transistors["f90"] - 1)
        typical_error = 100 * (predicted_typical / transistors["f90"] - 1)
        fp_errors.append(abs(error))
        typical_errors.append(abs(typical_error))

        tag = bias.replace(".", "p")
        print(f"ratio_error_{tag} = {p.ratio_error:.5g}")
        print(f"f90_model_mhz_{tag} = {section.f90(p) / 1e6:.5g}")
        print(f"f90_transistors_mhz_{tag} = {transistors['f90'] / 1e6:.5g}")
        print(f"f90_predicted_mhz_{tag} = {predicted / 1e6:.5g}")
        print(f"fp_error_pct_{tag} = {error:.4g}")
        print(f"f90_predicted_typical_mhz_{tag} = {predicted_typical / 1e6:.5g}")
        print(f"typical_fp_error_pct_{tag} = {typical_error:.4g}")
        print(f"gain_read_{tag} = {transistors['gain_read']:.5g}")
        print(f"gain_read_model_{tag} = {section.dc_gain_read(p):.5g}")
        print(f"imon_read_ua_{tag} = {1e6 * transistors['imon_read']:.5g}")

        if bias == PHASE_BIAS:
            phase_model = section.phase_at(p, PHASE_HZ)
            print(f"phase_model_deg = {phase_model:.5g}")
            print(f"phase_transistors_deg = {transistors['phase_2mhz']:.5g}")
            print(f"phase_error_deg = {abs(phase_model - transistors['phase_2mhz']):.4g}")
            print(f"psrr_model_db = {section.supply_rejection_db(p, SUPPLY_HZ):.4g}")
            print(f"psrr_transistors_db = {transistors['psrr_db']:.4g}")
            noise_freq, no_current, buffer_noise = noise_sources(here, bias)
            density = section.output_noise_density(p, noise_freq, no_current, buffer_noise, temp)
            print(f"noise_model_uvrms = {1e6 * section.integrated_noise(noise_freq, density):.4g}")
            print(f"noise_transistors_uvrms = {transistors['noise_uvrms']:.4g}")

    (folder / "parameters.json").write_text(json.dumps(stored, indent=1) + "\n")
    if store:
        stored["generated"] = ("by model/bench.py --store under `make typical-parameters`, "
                               "from the model bench's block runs at tt, drawn blocks extracted")
        store.write_text(json.dumps(stored, indent=1) + "\n")
    print(f"typical_fp_error_pct = {max(typical_errors):.4g}")
    print(f"fp_error_pct = {max(fp_errors):.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (RunError, ValueError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
