import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from model import measure


def resolve(path):
    path = Path(path)
    base = os.environ.get("SIGNOFF_DIR")
    if base and not path.is_absolute():
        return Path(base) / path
    return path


def pick(vectors, name, path):
    if name in vectors:
        return vectors[name]
    folded = {key.lower(): key for key in vectors}
    if name.lower() in folded:
        return vectors[folded[name.lower()]]
    raise ValueError(f"{path}: no vector {name} (found {', '.join(vectors)})")


def value_from_file(reference):
    """Read a number from '@file:name', either a 'name = value' line or a constant wrdata vector."""
    path, separator, name = reference[1:].rpartition(":")
    if not separator or not path or not name:
        raise ValueError(f"expected @file:name, got {reference}")
    path = resolve(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror or error})") from error

    found = []
    for line in text.splitlines():
        left, equals, right = line.partition("=")
        if equals and left.strip().lower() == name.lower() and right.split():
            found.append(right.split()[0])
    if len(found) > 1:
        raise ValueError(f"{path}: {name} is given {len(found)} times")
    if found:
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} = {found[0]} is not a number") from None
    else:
        _, vectors = measure.read_table(path)
        values = pick(vectors, name, path)
        if np.iscomplexobj(values) or np.ptp(values) != 0:
            raise ValueError(f"{path}: {name} is not a single real value")
        value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{path}: {name} is {value}")
    return value


def frequency(text):
    if text.startswith("@"):
        return value_from_file(text)
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"frequency {text} is neither a number in Hz nor @file:name") from None


def load(args, *names):
    path = resolve(args.file)
    scale, vectors = measure.read_table(path)
    return scale, [pick(vectors, name, path) for name in names]


def thd(args):
    names = [args.out] + ([args.inp] if args.inp else [])
    time, (out, *_) = load(args, *names)
    f0 = frequency(args.f0)
    value = measure.thd_pct(time, out, f0, args.periods, args.nharm)
    extra = {f"h{order}_pct": measure.harmonic_pct(time, out, f0, args.periods, order) for order in (2, 3)}
    if args.show:
        extra["halves_ratio"] = halves_from(args.show, args.netlist)
    for name, figure in extra.items():
        print(f"{name} = {figure:.6g}")
    return value


def halves_from(show, netlist):
    devices = measure.read_show(resolve(show))
    netlist = resolve(netlist)
    try:
        text = netlist.read_text()
    except OSError as error:
        raise ValueError(f"{netlist}: cannot read ({error.strerror or error})") from error
    return measure.halves_ratio(devices, text)


def halves(args):
    return halves_from(args.show, args.netlist)


def phase(args):
    time, (inp, out) = load(args, args.inp, args.out)
    return measure.phase_from_crossings(time, inp, out, frequency(args.f0), args.periods)


def spur(args):
    time, (out,) = load(args, args.out)
    return measure.spur_dbc(time, out, frequency(args.f0), frequency(args.fagg), args.periods)


def f90(args):
    freq, (inp, out) = load(args, args.inp, args.out)
    if not np.iscomplexobj(inp) or not np.iscomplexobj(out):
        raise ValueError(f"{args.file}: {args.inp} and {args.out} must both be complex AC vectors")
    if np.any(inp == 0):
        raise ValueError(f"{args.file}: {args.inp} is zero at some frequency")
    return measure.f90(freq, out / inp) / 1e6


def headroom(args):
    devices = []
    for file in args.files:
        devices += measure.read_show(resolve(file))
    margin, device = measure.least_margin(devices, args.skip)
    print(f"least margin on {device}")
    return 1e3 * margin


FIGURES = {
    "thd": (thd, "thd_pct"),
    "phase": (phase, "phase_deg"),
    "spur": (spur, "spur_dbc"),
    "f90": (f90, "f90_mhz"),
    "headroom": (headroom, "headroom_mv"),
    "halves": (halves, "halves_ratio"),
}


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m model.post",
        description="Print one figure from an ngspice wrdata file as 'name = number'.",
    )
    figures = top.add_subparsers(dest="figure", required=True)

    def add(figure, summary, inp_required):
        sub = figures.add_parser(figure, help=summary)
        sub.add_argument("--file", required=True, help="wrdata file, relative to $SIGNOFF_DIR when set")
        sub.add_argument("--in", dest="inp", required=inp_required, help="input vector, e.g. v(inp)")
        sub.add_argument("--out", required=True, help="output vector, e.g. v(out)")
        sub.add_argument("--name", default=FIGURES[figure][1], help="name printed before the figure")
        return sub

    sub = add("thd", "THD in percent of OUT over whole periods", False)
    sub.add_argument("--f0", required=True, help="fundamental in Hz, or @file:name")
    sub.add_argument("--periods", type=int, required=True)
    sub.add_argument("--nharm", type=int, default=9)
    sub.add_argument("--show", help="'show m' table at rest, for the ratio of the x port's halves")
    sub.add_argument("--netlist", default="cells.spice", help="netlist that names the conveyor's devices")

    sub = add("phase", "signed phase of OUT against INP in degrees from zero crossings", True)
    sub.add_argument("--f0", required=True, help="signal frequency in Hz, or @file:name")
    sub.add_argument("--periods", type=int, required=True)

    sub = add("spur", "largest aggressor spur on OUT in dBc", False)
    sub.add_argument("--f0", required=True, help="signal frequency in Hz, or @file:name")
    sub.add_argument("--fagg", required=True, help="aggressor frequency in Hz, or @file:name")
    sub.add_argument("--periods", type=int, required=True, help="periods of f0 in the window")

    add("f90", "frequency in MHz where the phase of OUT against INP falls through +90 degrees", True)

    sub = figures.add_parser("headroom", help="least |V_DS| - |V_DSAT| in mV over the devices that carry current")
    sub.add_argument("--files", nargs="+", required=True, help="tables of 'show m : vds vdsat id', relative to $SIGNOFF_DIR when set")
    sub.add_argument("--skip", nargs="*", default=[], help="parts of device names to leave out, e.g. switches in triode by design")
    sub.add_argument("--name", default="headroom_mv", help="name printed before the figure")

    sub = figures.add_parser("halves", help="rest current of the x port's sourcing half over its sinking half")
    sub.add_argument("--show", required=True, help="'show m' table at rest, relative to $SIGNOFF_DIR when set")
    sub.add_argument("--netlist", default="cells.spice", help="netlist that names the conveyor's devices")
    sub.add_argument("--name", default="halves_ratio", help="name printed before the figure")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    function, _ = FIGURES[args.figure]
    try:
        value = float(function(args))
        if not math.isfinite(value):
            raise ValueError(f"{args.figure} came out as {value}")
    except (ValueError, OSError) as error:
        print(f"model.post {args.figure}: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
