"""Copy of the project whose drawn blocks are simulated from their cell files with the wire and
well loads that were estimated before the core was drawn, for the schematic figures quoted
beside the extracted ones. The nets that the scaled x port and the loop cascodes added (y, fd, g,
mn) carry estimates at the same rates."""

import re
import shutil
import sys
from pathlib import Path

# linear well junctions at 0.9 V reverse (0.28 fF/um2, 0.3 fF/um) and wire loads
ESTIMATES = {
    "bias_mirror": ["cw_ibias ibias vss 20f", "cw_vnb vnb vss 20f", "cw_vpb vpb vss 20f",
                    "cw_vpc vpc vss 10f", "cw_vps vps vss 10f"],
    "conveyor": ["cwell_s s vdd 16f", "cwell_a a vdd 9f", "cwell_x x vdd 9f", "cwell_r r vdd 9f",
                 "cw_s s vss 3f", "cw_u u vss 3f", "cw_nn nn vss 3f", "cw_nd nd vss 2f",
                 "cw_dd dd vss 2f", "cw_fold fold vss 3f", "cw_q q vss 2f", "cw_r r vss 2f",
                 "cw_y y vss 3f", "cw_fd fd vss 2f", "cw_g g vss 2f", "cw_mn mn vss 2f"],
    "section_cap": ["cbottom bot vss 42f"],
    "transconductor": ["cwell_tail tail vdd 13f", "cw_d1 d1 vss 3f", "cw_tail tail vss 2f"],
}


def with_estimates(text, lines):
    if text.count(".ends") != 1:
        raise ValueError("expected one .ends")
    return text.replace(".ends", "* estimated loads\n" + "\n".join(lines) + "\n.ends")


def add_estimates(path, lines):
    try:
        path.write_text(with_estimates(path.read_text(), lines))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def drop_layouts(path, names):
    text = path.read_text()
    for name in names:
        entry = re.compile(r'\[\[cell\]\]\nname = "%s"\nlayout = "[^"]*"\n\n?' % name)
        text, count = entry.subn("", text)
        if count != 1:
            raise ValueError(f"{path}: no layout entry for {name}")
    path.write_text(text)


def main(arguments):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m model.schematic_copy FOLDER")
    root = Path(__file__).resolve().parent.parent
    target = Path(arguments[0]).resolve()
    if target.exists():
        shutil.rmtree(target)
    shutil.copytree(root, target, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    for cell, lines in ESTIMATES.items():
        add_estimates(target / "cells" / f"{cell}.spice", lines)
    drop_layouts(target / "signoff" / "priphase.toml", ESTIMATES)


if __name__ == "__main__":
    main(sys.argv[1:])
