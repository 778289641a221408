"""Runs the block testbenches (plain ngspice decks with their own .lib line) at every corner.

Each deck is copied to build/blocks/DECK/CORNER/ with its .lib section, .temp and vdd replaced,
run there with one thread, and every 'name = value' line it prints is collected into
build/blocks/DECK.md as a table.
"""

import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "tt": ("tt", 27, 1.8),
    "ss_cold": ("ss", -40, 1.62),
    "ss_hot": ("ss", 105, 1.62),
    "ff_cold": ("ff", -40, 1.98),
    "ff_hot_low_supply": ("ff", 105, 1.62),
    "ff_hot_high_supply": ("ff", 105, 1.98),
}
FIGURE = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+)\s*$")


def corner_deck(text, section, temp, vdd, root):
    text = re.sub(r"^(\.lib\s+\S+\s+)\w+\s*$", rf"\g<1>{section}", text, count=1, flags=re.M)
    text = re.sub(r"^\.temp\s+\S+", f".temp {temp}", text, count=1, flags=re.M)
    text = re.sub(r"^(\.param\s+vdd\s*=\s*)[0-9.]+", rf"\g<1>{vdd}", text, count=1, flags=re.M)
    return text.replace("../cells/", f"{root}/cells/")


def main(argv):
    root = Path.cwd().resolve()
    for deck in map(Path, argv):
        rows = {}
        for corner, (section, temp, vdd) in CORNERS.items():
            folder = Path("build/blocks") / deck.stem / corner
            folder.mkdir(parents=True, exist_ok=True)
            (folder / deck.name).write_text(corner_deck(deck.read_text(), section, temp, vdd, root))
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                                    capture_output=True, text=True, timeout=1800)
            (folder / "run.log").write_text(result.stdout + result.stderr)
            if result.returncode != 0:
                raise SystemExit(f"{deck} at {corner}: ngspice failed, see {folder}/run.log")
            for line in result.stdout.splitlines():
                match = FIGURE.match(line)
                if match:
                    rows.setdefault(match.group(1), {})[corner] = match.group(2)
        if not rows:
            raise SystemExit(f"{deck}: no figures printed")
        lines = [f"Schematic, {deck.name} alone, plain ngspice.", "",
                 "| figure | " + " | ".join(CORNERS) + " |",
                 "|---|" + "---|" * len(CORNERS)]
        for name, values in rows.items():
            lines.append(f"| {name} | " + " | ".join(values.get(c, "") for c in CORNERS) + " |")
        table = Path("build/blocks") / f"{deck.stem}.md"
        table.write_text("\n".join(lines) + "\n")
        print(table.read_text())


if __name__ == "__main__":
    main(sys.argv[1:])
