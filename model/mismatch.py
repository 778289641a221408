"""Threshold-mismatch budget of the section's DC gain and rest offset, schematic at tt and 20 uA."""

import math
import os
import re
import subprocess
from collections import defaultdict
from pathlib import Path

CELLS = ["bias_mirror", "conveyor", "transconductor", "buffer", "test_block"]
INSTANCES = {"bias_mirror": "xbias", "conveyor": "xconveyor", "transconductor": "xgm",
             "buffer": "xbuffer", "test_block": "xtest"}
MODELS = ["nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt"]
DECK = Path("benches/mismatch_sensitivity.sp")
BUILD = Path("build/mismatch")
KIT = Path("sky130A/libs.tech/combined/continuous")
STEP = 1e-3
STEPS = {"-1m": -STEP, "1m": STEP}
UNSHIFTED = "vunshifted"
TARGET = 0.02
MONTE_CARLO = "signoff sim signoff/priphase.toml dcgain --corner tt --samples 30 --schematic"

FET = re.compile(r"^(x\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__(\w+)\s+(.*)$", re.I)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)")


class Device:
    def __init__(self, cell, name, drain, gate, source, body, model, width, length):
        self.cell, self.name, self.model = cell, name, model
        self.nets = (drain, gate, source, body)
        self.gate = gate
        self.width, self.length = width, length
        self.path = f"{INSTANCES[cell]}.{name}"
        self.source = f"v.xdut.{INSTANCES[cell]}.vshift_{name}"
        self.instance = f"m.xdut.{INSTANCES[cell]}.{name}.msky130_fd_pr__{model}"

    @property
    def area(self):
        return self.width * self.length


def shifted_cells():
    devices, lines = [], []
    for cell in CELLS:
        for line in Path(f"cells/{cell}.spice").read_text().splitlines():
            match = FET.match(line)
            if line.startswith("+") and lines and FET.match(lines[-1]):
                raise SystemExit(f"cells/{cell}.spice: continued device line, not handled")
            if match and match.group(6) in MODELS:
                name, drain, gate, source, body, model, rest = match.groups()
                sizes = dict(SIZE.findall(rest))
                devices.append(Device(cell, name, drain, gate, source, body, model,
                                      float(sizes["w"]), float(sizes["l"])))
                # the internal gate sits the source's value below the gate net, as delvto would
                lines.append(f"vshift_{name} {gate} shift_{name} dc 0")
                line = f"{name} {drain} shift_{name} {source} {body} sky130_fd_pr__{model} {rest}"
            lines.append(line)
    for cell in ["section_cap", "priphase"]:
        lines += Path(f"cells/{cell}.spice").read_text().splitlines()
    return devices, "\n".join(lines) + "\n"


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise SystemExit("PDK_ROOT does not hold the sky130A kit")
    return Path(root) / KIT


# every sw_* but the matching constants is zero, and AGAUSS(0, 1, 1) is one sigma
class Nominal(dict):
    def __missing__(self, key):
        return 0.0


def threshold_sigmas(folder):
    constants = dict(re.findall(r"^\+\s*(sw_mm_vth0_\w+)\s*=\s*([0-9.eE+-]+)",
                                (folder / "models_global.spice").read_text(), re.M))
    text = (folder / "models_fet.spice").read_text()
    sigmas = {}
    for model in MODELS:
        start = re.search(rf"^\.subckt\s+sky130_fd_pr__{model}\s", text, re.M)
        if not start or f"sw_mm_vth0_sky130_fd_pr__{model}" not in constants:
            raise SystemExit(f"no subcircuit or matching constant for {model} in {folder}")
        block = text[start.end():text.index("\n.model", start.end())]
        expressions = dict(re.findall(r"\b(swx_vth|delvto)\s*=\s*\{([^}]*)\}", block))

        def sigma(width, length, expressions=expressions):
            names = Nominal({key: float(value) for key, value in constants.items()})
            names.update(w=width, l=length, mult=1.0, mismatch_factor=1.0, MC_MM_SWITCH=1.0,
                         sqrt=math.sqrt, AGAUSS=lambda nominal, spread, sigmas: spread / sigmas)
            if "swx_vth" in expressions:
                names["swx_vth"] = eval(expressions["swx_vth"], {"__builtins__": {}}, names)
            return eval(expressions["delvto"], {"__builtins__": {}}, names)

        sigmas[model] = sigma
        print(f"{model}: sw_mm_vth0 = {constants[f'sw_mm_vth0_sky130_fd_pr__{model}']} V um, "
              f"sigma(V_T) of 1 um2 = {1e3 * sigma(1.0, 1.0):.3f} mV")
    return sigmas


def run_deck(devices):
    with open(BUILD / "shifts.spice", "w") as control:
        control.write("set shifts = ( " + " ".join(device.source for device in devices) + " )\n")
        control.write("set devices = ( " + " ".join(device.instance for device in devices) + " )\n")
    result = subprocess.run(["ngspice", "-b", str(DECK.resolve())], cwd=BUILD,
                            capture_output=True, text=True, timeout=1800)
    log = result.stdout + result.stderr
    (BUILD / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise SystemExit(f"ngspice failed, see {BUILD}/run.log: {(errors or [result.returncode])[0]}")

    runs, capacitance, current = {}, {}, None
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == ["shift"] and len(fields) == 3:
            current = runs.setdefault((fields[1], STEPS[fields[2]]), {})
        elif fields[:1] == ["cgg"] and len(fields) == 3:
            capacitance[fields[1]] = float(fields[2])
        elif len(fields) == 3 and fields[1] == "=" and current is not None:
            current[fields[0]] = float(fields[2])
    figures = {"gain", "gain_ac", "offset"}
    runs = {key: (values["gain"], values["gain_ac"], values["offset"])
            for key, values in runs.items() if figures <= values.keys()}
    missing = [device.path for device in devices
               if any((device.source, step) not in runs for step in (-STEP, STEP))
               or device.instance not in capacitance]
    if any((UNSHIFTED, step) not in runs for step in (-STEP, STEP)) or missing:
        raise SystemExit(f"the deck printed no figures for {', '.join(missing) or 'the unshifted section'}")
    return runs, capacitance


# parallel units of one cell share their nets and size, so they are sized as one group
def group_key(device):
    return (device.cell, device.model, device.width, device.length, device.nets)


def budget(devices, runs, capacitance, sigmas):
    gain, gain_ac, offset = runs[(UNSHIFTED, STEP)]
    rows = []
    for device in devices:
        low, high = runs[(device.source, -STEP)], runs[(device.source, STEP)]
        slopes = [(h - l) / (2 * STEP) for h, l in zip(high, low)]
        # curvature against slope over the 2 mV span, 0 for a linear response
        bends = [abs(h + l - 2 * n) / abs(h - l) if h != l else 0.0
                 for h, l, n in zip(high, low, (gain, gain_ac, offset))]
        sigma = sigmas[device.model](device.width, device.length)
        rows.append({"device": device, "sigma": sigma, "slopes": slopes, "bend": max(bends[:2]),
                     "gain": slopes[0] * sigma / gain, "gain_ac": slopes[1] * sigma / gain_ac,
                     "offset": slopes[2] * sigma, "cgg": capacitance[device.instance]})

    groups = defaultdict(list)
    for row in rows:
        groups[group_key(row["device"])].append(row)
    summary = []
    for members in groups.values():
        first = members[0]["device"]
        names = [row["device"].name for row in members]
        summary.append({
            "group": f"{INSTANCES[first.cell]}.{names[0]}" + (f" ({len(names)} units)" if len(names) > 1 else ""),
            "model": first.model, "size": f"{first.width:g}/{first.length:g}", "area": first.area,
            "units": len(names), "gate": f"{INSTANCES[first.cell]}.{first.gate}",
            "sigma": members[0]["sigma"], "slope": members[0]["slopes"][0],
            "gain": math.sqrt(sum(row["gain"] ** 2 for row in members)),
            "gain_ac": math.sqrt(sum(row["gain_ac"] ** 2 for row in members)),
            "offset": math.sqrt(sum(row["offset"] ** 2 for row in members)),
            "bend": max(row["bend"] for row in members),
            "cgg": sum(row["cgg"] for row in members)})
    summary.sort(key=lambda entry: -entry["gain"])
    return (gain, gain_ac, offset), rows, summary


def report(nominal, rows, summary):
    gain, gain_ac, offset = nominal
    total = math.sqrt(sum(entry["gain"] ** 2 for entry in summary))
    total_ac = math.sqrt(sum(entry["gain_ac"] ** 2 for entry in summary))
    total_offset = math.sqrt(sum(entry["offset"] ** 2 for entry in summary))
    lines = [
        "Schematic, tt, 27 C, 1.8 V, 20 uA, plain ngspice, shifts of -1 and +1 mV.",
        f"Unshifted: test-mode DC gain {gain:.5f}, normal-mode gain at 10 kHz {gain_ac:.5f}, "
        f"rest offset of no {1e3 * offset:.3f} mV.",
        f"Sum of variances: sigma/mean {total:.4f} (test-mode read), {total_ac:.4f} (10 kHz, normal mode), "
        f"rest offset sigma {1e3 * total_offset:.2f} mV. Compare with `{MONTE_CARLO}`.",
        "",
        "| group | model | W/L (um) | area a unit (um2) | sigma V_T a unit (mV) | dG/dV_T a unit (1/V) "
        "| sigma/mean of gain | share of variance | at 10 kHz | rest offset sigma (mV) | bend | C_gg (fF) | gate net |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for entry in summary:
        lines.append(
            f"| {entry['group']} | {entry['model']} | {entry['size']} | {entry['area']:g} "
            f"| {1e3 * entry['sigma']:.2f} | {entry['slope']:+.3f} | {entry['gain']:.5f} "
            f"| {100 * entry['gain'] ** 2 / total ** 2:.1f}% | {entry['gain_ac']:.5f} "
            f"| {1e3 * entry['offset']:.3f} | {entry['bend']:.3f} | {1e15 * entry['cgg']:.1f} | {entry['gate']} |")

    # area factor on the largest groups alone that brings the sum down to the target
    lines += ["", f"Area factor on the first k groups for a sigma/mean of {TARGET}:", "",
              "| k | groups | variance left in the others | area factor |", "|---|---|---|---|"]
    variances = [entry["gain"] ** 2 for entry in summary]
    for count in range(1, min(12, len(summary)) + 1):
        enlarged, rest = sum(variances[:count]), sum(variances[count:])
        factor = enlarged / (TARGET ** 2 - rest) if rest < TARGET ** 2 else math.inf
        lines.append(f"| {count} | {summary[count - 1]['group']} | {100 * rest / total ** 2:.1f}% "
                     f"| {factor:.1f} |")

    lines += ["", "| device | sigma V_T (mV) | dG/dV_T (1/V) | dV_no/dV_T | bend |", "|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: -abs(row["gain"])):
        lines.append(f"| {row['device'].path} | {1e3 * row['sigma']:.2f} | {row['slopes'][0]:+.4f} "
                     f"| {row['slopes'][2]:+.4f} | {row['bend']:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    BUILD.mkdir(parents=True, exist_ok=True)
    sigmas = threshold_sigmas(kit_folder())
    devices, netlist = shifted_cells()
    (BUILD / "shifted.spice").write_text(netlist)
    runs, capacitance = run_deck(devices)
    text = report(*budget(devices, runs, capacitance, sigmas))
    (BUILD / "budget.md").write_text(text)
    print(text)


if __name__ == "__main__":
    main()
