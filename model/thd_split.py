import argparse
import sys

import numpy as np

from model import measure
from model.post import pick, resolve

CASES = {"whole": "w", "ideal_gm": "g", "ideal_conveyor": "c", "ideal_conveyor_shifted": "o"}
NODES = ("no", "out")


def harmonic(t, v, f0, periods, order):
    """Line at order x f0 against the fundamental, in percent and in degrees.

    The phase is that of the harmonic less order times that of the fundamental, so the
    harmonics of two cases can be added as phasors.
    """
    span = periods / f0
    count = periods * 1024
    grid = t[-1] - span + span * np.arange(count) / count
    lines = np.fft.rfft(np.interp(grid, t, v))
    ratio = lines[order * periods] / lines[periods] ** order * abs(lines[periods]) ** (order - 1)
    return float(100 * abs(ratio)), float(np.degrees(np.angle(ratio)))


def figures(path, f0, periods):
    time, vectors = measure.read_table(path)
    for case, suffix in CASES.items():
        for node in NODES:
            v = pick(vectors, f"v({node}_{suffix})", path)
            yield f"thd_{node}_{case}_pct", measure.thd_pct(time, v, f0, periods)
            for order in (2, 3):
                percent, degrees = harmonic(time, v, f0, periods, order)
                yield f"h{order}_{node}_{case}_pct", percent
                yield f"h{order}_{node}_{case}_deg", degrees


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.thd_split")
    parser.add_argument("--file", default="tran.txt", help="wrdata file, relative to $SIGNOFF_DIR when set")
    parser.add_argument("--f0", type=float, default=1e6)
    parser.add_argument("--periods", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        for name, value in figures(resolve(args.file), args.f0, args.periods):
            print(f"{name} = {value:.4g}")
    except (ValueError, OSError) as error:
        print(f"model.thd_split: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
