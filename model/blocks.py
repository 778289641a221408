"""Runs the block testbenches (plain ngspice decks with their own .lib line) at every corner.

Each deck is copied to build/blocks/DECK/CORNER/ with its .lib line, .temp and vdd replaced,
run there with one thread, and every 'name = value' line it prints is collected into
build/blocks/DECK.md as a table. The kit is taken from $PDK_ROOT.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

KIT = Path("sky130A/libs.tech/combined/sky130.lib.spice")
BUILD = Path("build/blocks")
JOBS = 2

# transistor section, temperature, supply, resistor and capacitor corner
CORNERS = {
    # locked corners of signoff/priphase.limits.toml
    "tt": ("tt", 27, 1.8, "nom"),
    "ss_cold": ("ss", -40, 1.62, "high"),
    "ss_hot": ("ss", 105, 1.62, "high"),
    "ff_cold": ("ff", -40, 1.98, "low"),
    "ff_hot": ("ff", 105, 1.98, "low"),
    # crossings inside the specification's ranges
    "ss_cold_high_supply": ("ss", -40, 1.98, "high"),
    "ff_hot_low_supply": ("ff", 105, 1.62, "low"),
    "ss_cold_low_passives": ("ss", -40, 1.62, "low"),
    "ff_cold_high_passives": ("ff", -40, 1.98, "high"),
}
PASSIVE_SECTIONS = {"high": "hh", "low": "ll"}
PASSIVE_LINE = re.compile(r"parameters_(res|cap)_|rescap/res_")
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")
PRINTED = re.compile(r"^[A-Za-z_]\w* = \S+$")


def kit_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set, so the sky130A kit can't be found")
    library = Path(root) / KIT
    if not library.is_file():
        raise SystemExit(f"{library} is missing, so PDK_ROOT does not hold the sky130A kit")
    return library


def kit_sections(library):
    text = library.read_text()
    pattern = re.compile(r"^\.lib\s+(\S+)\s*\n(.*?)^\.endl", re.M | re.S)
    return {match.group(1): match.group(2).splitlines() for match in pattern.finditer(text)}


# the combined library ties res/cap corners to tt transistors only (ll, hh, hl, lh), so
# ss and ff sections with other passives are put together from the kit's own include lines
def passives_library(library, path):
    sections = kit_sections(library)
    combined = library.parent
    wanted = sorted({(process, passives) for process, _, _, passives in CORNERS.values()
                     if passives != "nom"})
    lines = []
    for process, passives in wanted:
        source = PASSIVE_SECTIONS[passives]
        if process not in sections or source not in sections:
            raise SystemExit(f"{library} has no section {process} or {source}")
        replacements = iter([line for line in sections[source] if PASSIVE_LINE.search(line)])
        body = []
        for line in sections[process]:
            if PASSIVE_LINE.search(line):
                line = next(replacements, None)
                if line is None:
                    raise SystemExit(f"sections {process} and {source} of {library} don't match")
            body.append(re.sub(r"^\.include\s+(\S+)", lambda m: f'.include "{combined / m.group(1)}"',
                               line))
        if next(replacements, None) is not None:
            raise SystemExit(f"sections {process} and {source} of {library} don't match")
        lines += [f".lib {process}_{source}", *body, f".endl {process}_{source}", ""]
    path.write_text("\n".join(lines))


def corner_deck(text, corner, library, passives, cells):
    section, temp, vdd, rescap = CORNERS[corner]
    if rescap != "nom":
        library, section = passives, f"{section}_{PASSIVE_SECTIONS[rescap]}"
    replacements = [
        (r"^\.lib\s+\S+\s+\w+\s*$", f".lib {library} {section}"),
        (r"^\.temp\s+\S+", f".temp {temp}"),
        (r"^(\.param\s+vdd\s*=\s*)[0-9.]+", rf"\g<1>{vdd}"),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, count=1, flags=re.M)
        if count != 1:
            raise SystemExit(f"no line matching {pattern} in the deck")
    return text.replace("../cells/", f"{cells}/")


def run_corner(deck, corner, library, passives, cells):
    folder = BUILD / deck.stem / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / deck.name).write_text(corner_deck(deck.read_text(), corner, library, passives, cells))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                capture_output=True, text=True, timeout=1800)
    except subprocess.TimeoutExpired:
        return {}, ["ngspice ran over 30 minutes and was stopped"]
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0:
        errors.insert(0, f"ngspice exited with {result.returncode}")
    # a name printed again (another offset or source in a loop) gets a numbered row of its own,
    # and the padded echo of a .meas counts only when the deck does not print that name itself
    printed, echoed = {}, {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            name, value = match.groups()
            target = printed if PRINTED.match(line) else echoed
            target.setdefault(name, []).append(value)
    figures = {}
    for name in {**printed, **echoed}:
        for number, value in enumerate(printed.get(name) or echoed[name][-1:], start=1):
            figures[name if number == 1 else f"{name} ({number})"] = value
    return figures, errors


def table(deck, results):
    lines = [f"Schematic, {deck.name} alone, plain ngspice.",
             "The combined library joins resistor and capacitor corners to tt transistors only, so every",
             "ss or ff column with other than nom passives runs a section put together from the kit's",
             f"include lines in {BUILD}/sky130_passives.lib.spice.", "",
             "| figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    settings = {
        "transistors": [CORNERS[c][0] for c in CORNERS],
        "resistors and capacitors": [CORNERS[c][3] for c in CORNERS],
        "temperature (C)": [str(CORNERS[c][1]) for c in CORNERS],
        "supply (V)": [str(CORNERS[c][2]) for c in CORNERS],
    }
    for name, values in settings.items():
        lines.append(f"| {name} | " + " | ".join(values) + " |")
    names = []
    for corner in CORNERS:
        names += [name for name in results[corner][0] if name not in names]
    for name in names:
        lines.append(f"| {name} | " + " | ".join(results[c][0].get(name, "") for c in CORNERS) + " |")
    failed = [c for c in CORNERS if results[c][1]]
    if failed:
        lines += ["", f"ngspice reported errors at {', '.join(failed)} (see {BUILD / deck.stem}/CORNER/run.log)."]
    return "\n".join(lines) + "\n"


def main(argv):
    library = kit_library()
    BUILD.mkdir(parents=True, exist_ok=True)
    passives = (BUILD / "sky130_passives.lib.spice").resolve()
    passives_library(library, passives)

    # every corner of one run sees the same cells, even if cells/ is edited meanwhile
    cells = (BUILD / "cells").resolve()
    shutil.rmtree(cells, ignore_errors=True)
    shutil.copytree("cells", cells)

    failures = []
    for deck in map(Path, argv):
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            runs = {corner: pool.submit(run_corner, deck, corner, library, passives, cells)
                    for corner in CORNERS}
            results = {corner: run.result() for corner, run in runs.items()}
        if not any(figures for figures, _ in results.values()):
            failures.append(f"{deck}: no figures printed")
        for corner, (_, errors) in results.items():
            if errors:
                failures.append(f"{deck} at {corner}: {errors[0]}")
        text = table(deck, results)
        (BUILD / f"{deck.stem}.md").write_text(text)
        print(text)
    if failures:
        raise SystemExit("\n".join(failures))


if __name__ == "__main__":
    main(sys.argv[1:])
