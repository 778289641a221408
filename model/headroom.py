"""Least saturation margin (|V_DS| - |V_DSAT|) over every MOS of the section.

Reruns the deck of a finished `signoff sim` run as an operating point at INP = VCM - 50 mV,
VCM and VCM + 50 mV and names the device with the least margin. The run folder must hold
run.sp and cells.spice, as `signoff sim` leaves them.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

MOS = re.compile(r"^(x\S+)\s.*\b(sky130_fd_pr__[np]fet_01v8(?:_lvt)?)\b", re.IGNORECASE)
INSTANCE = re.compile(r"^(x\S+)\s+(.*)$", re.IGNORECASE)


def read_subcircuits(text):
    """Map each subcircuit name to its body lines."""
    cells, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            cells[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None:
            cells[name].append(line.strip())
    return cells


def mos_paths(cells, cell, prefix):
    """Hierarchical probe paths of every kit MOS below one instance."""
    paths = []
    for line in cells[cell]:
        device = MOS.match(line)
        if device:
            paths.append((f"{prefix}.{device.group(1).lower()}", device.group(2).lower()))
            continue
        instance = INSTANCE.match(line)
        if instance:
            words = [w for w in instance.group(2).split() if "=" not in w]
            child = words[-1].lower() if words else ""
            if child in cells:
                paths += mos_paths(cells, child, f"{prefix}.{instance.group(1).lower()}")
    return paths


def margin_deck(run_deck, devices, source, offsets):
    """The run's deck with its control block replaced; what follows .endc (the run's parameters) stays."""
    before, rest = run_deck.split(".control", 1)
    after = rest.split(".endc", 1)[1].replace(".end\n", "\n")
    body = before + after
    lines = [".control", "set num_threads=1"]
    for offset in offsets:
        lines.append(f"alter {source} dc = {offset}")
        lines.append("op")
        for path, model in devices:
            probe = f"@m.{path}.m{model}"
            lines.append(f"let margin = abs({probe}[vds]) - abs({probe}[vdsat])")
            lines.append(f"let current = abs({probe}[id])")
            lines.append(f'echo "headroom {offset} {path} $&margin $&current"')
    lines += [".endc", ".end"]
    return body + "\n".join(lines) + "\n"


def least_margin(output, skip, least_current=10e-9):
    """Switches (matched by skip) and devices that carry no current are left out."""
    rows = []
    for line in output.splitlines():
        words = line.split()
        if words[:1] != ["headroom"]:
            continue
        if len(words) != 5:
            raise ValueError(f"unparsed line: {line}")
        if re.search(skip, words[2]) or float(words[4]) < least_current:
            continue
        rows.append((float(words[3]), words[2], words[1]))
    if not rows:
        raise ValueError("ngspice printed no margins")
    return min(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", nargs="+")
    parser.add_argument("--top", default="xdut")
    parser.add_argument("--source", default="vsrc")
    parser.add_argument("--swing", type=float, default=0.05)
    parser.add_argument("--skip", default=r"\.xtest\.x(series|shunt|switch)",
                        help="devices that work as switches, in triode by design")
    args = parser.parse_args(argv)
    worst = None
    for folder in map(Path, args.run_folder):
        deck = (folder / "run.sp").read_text()
        cells = read_subcircuits((folder / "cells.spice").read_text() + "\n" + deck)
        top = next(
            (w[-1].lower() for w in (l.split() for l in deck.splitlines())
             if w and w[0].lower() == args.top),
            None,
        )
        if top not in cells:
            raise SystemExit(f"{folder}: no instance {args.top} of a known subcircuit")
        devices = mos_paths(cells, top, args.top)
        offsets = (-args.swing, 0.0, args.swing)
        script = folder / "headroom.sp"
        script.write_text(margin_deck(deck, devices, args.source, offsets))
        result = subprocess.run(["ngspice", "-b", script.name], cwd=folder,
                                capture_output=True, text=True, timeout=600)
        if result.returncode != 0:
            raise SystemExit(f"{folder}: ngspice failed")
        margin, path, offset = least_margin(result.stdout, args.skip)
        print(f"{folder.name}: least margin {margin * 1e3:.0f} mV, {path}, input {float(offset) * 1e3:+.0f} mV")
        if worst is None or margin < worst[0]:
            worst = (margin, folder.name, path)
    print(f"headroom_mv = {worst[0] * 1e3:.1f}")
    print(f"worst: {worst[2]} in {worst[1]}")


if __name__ == "__main__":
    sys.exit(main())
