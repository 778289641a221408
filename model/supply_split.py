"""Split of the 1 MHz supply ripple at NO and OUT between supply paths, by substitution on the
schematic cells with the estimated loads of model/schematic_copy.py."""

import argparse
import cmath
import fnmatch
import math
import re
import shlex
import subprocess
import sys
import textwrap
import time
from dataclasses import dataclass, field
from pathlib import Path

from model.post import resolve
from model.schematic_copy import ESTIMATES, with_estimates

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
BIASES = ("2u", "20u", "50u")
FREQUENCY = 1e6
OP_TOLERANCE = 0.5e-3

CONFIG = "signoff/priphase.toml"
BUILD = Path("build/supply_split")
DECK = BUILD / "supply_split.sp"
SPLIT_CONFIG = BUILD / "supply_split.toml"
RUNS = BUILD / "runs"
PAGE = Path("doc/supply_split.rst")
RESULTS = "split.txt"
BENCH = "supply_split"

# path, cell, instances (shell patterns), nodes whose terminals on those instances are taken clean
# a path may take several rows, in several cells
PATHS = [
    ("u feed", "bias_mirror", "xpu", "vdd vpb"),
    ("q feed", "bias_mirror", "xpq", "vdd vpb"),
    ("fold source", "bias_mirror", "xpf*", "vdd vpb"),
    ("g feed", "bias_mirror", "xpg", "vdd vpb"),
    ("g", "conveyor", "xmfc xmac xmnc*", "g"),
    ("vps line", "conveyor", "xpnc xpncb xpn3c xpn3cb", "vps"),
    ("vps line", "transconductor", "xp1c xp2c", "vps"),
    ("vpc line", "conveyor", "xpc xpcb", "vpc"),
    ("NO sink", "bias_mirror", "xns?", "vnb"),
    ("NO sink", "bias_mirror", "xnsc*", "ibias"),
    ("pair tail", "bias_mirror", "xnt1 xnt2 xnt3 xnt4", "vnb"),
    ("pair load", "transconductor", "xp1a xp1b xp2a xp2b", "vdd"),
    ("sensing mirror", "conveyor", "xpn xpnb xpn2 xpn2b xpn3 xpn3b", "vdd"),
    ("divider VCM end", "conveyor", "xrb4", "x"),
    ("level shift drains", "conveyor", "xls1 xls2", "vdd"),
    ("cascode bodies", "conveyor", "xpnc xpncb xpn3c xpn3cb xpc xpcb", "vdd"),
    ("cascode bodies", "transconductor", "xp1c xp2c", "vdd"),
    ("wells", "conveyor", "cwell_s cwell_a cwell_x cwell_r", "vdd"),
    ("wells", "transconductor", "cwell_tail", "vdd"),
    ("level shift sink", "bias_mirror", "xnr", "vnb"),
    ("start-up kick", "bias_mirror", "xsp xkick", "vdd"),
    ("buffer", "buffer", "xpd xp1a xp1b xp1c xp3 xpza xpzb cwell_out", "vdd"),
    ("test block", "test_block", "xseries_p xshunt_p cwell_series", "vdd"),
    ("test block", "test_block", "xseries_n", "tselb"),
    ("buffer bias", "bias_mirror", "xcb", "ibias"),
    ("buffer bias", "bias_mirror", "xnb", "vnb"),
]

# nodes of the operating point, as named in the deck
OP_NODES = {
    "u": "xdut.u", "q": "xdut.q", "r": "xdut.r", "g": "xdut.g", "nn": "xdut.xconveyor.nn",
    "s": "xdut.xconveyor.s", "fold": "xdut.fold", "no": "xdut.no", "out": "out",
    "vpb": "xdut.xbias.vpb", "vps": "xdut.vps", "vpc": "xdut.vpc", "vnb": "xdut.vnb",
    "tail": "xdut.tail", "ibias": "ibias",
}
OUTPUTS = {"no": "xdut.no", "out": "out"}

# terminal count of the element letters that a path may name; x lines are read up to their model
TERMINALS = {"c": 2, "r": 2, "l": 2, "d": 2, "m": 4}
MOS_SOURCE, MOS_BODY = 2, 3


class SplitError(ValueError):
    pass


def identifier(label):
    return re.sub(r"\W+", "_", label.strip().lower()).strip("_")


def path_names(paths):
    names = {}
    for label, *_ in paths:
        names.setdefault(label, identifier(label))
    if len(set(names.values())) != len(names):
        raise SplitError("two paths share one identifier")
    reserved = {"base", "rest", "whole", "cross"} & set(names.values())
    if reserved:
        raise SplitError(f"a path may not be called {', '.join(sorted(reserved))}")
    return names


# netlist reading

@dataclass
class Element:
    name: str
    nodes: list
    model: str
    rest: list

    def line(self):
        return " ".join([self.name, *self.nodes, *([self.model] if self.model else []), *self.rest])


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list
    extra: list = field(default_factory=list)

    def text(self, name=None, rename=None):
        rename = rename or {}
        lines = [f".subckt {name or self.name} {' '.join(self.ports)}"]
        for element in self.elements:
            if element.model in rename:
                element = Element(element.name, element.nodes, rename[element.model], element.rest)
            lines.append(element.line())
        return "\n".join(lines + self.extra + [".ends"])

    def nodes(self):
        return {*self.ports, *(node for element in self.elements for node in element.nodes)}


def logical_lines(text):
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise SplitError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def element(tokens):
    name = tokens[0]
    if name[0] == "x":
        count = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
        if count < 3:
            raise SplitError(f"instance {name} has no model")
        return Element(name, tokens[1:count - 1], tokens[count - 1], tokens[count:])
    count = TERMINALS.get(name[0])
    if count is None or len(tokens) < count + 2:
        return Element(name, [], "", tokens[1:])
    return Element(name, tokens[1:count + 1], "", tokens[count + 1:])


def read_subckt(text):
    lines = logical_lines(text)
    heads = [index for index, line in enumerate(lines) if line.startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.startswith(".ends")]
    if len(heads) != 1 or len(ends) != 1 or ends[0] < heads[0]:
        raise SplitError("expected exactly one .subckt and one .ends")
    head = lines[heads[0]].split()
    if len(head) < 2:
        raise SplitError("subckt without a name")
    return Subckt(head[1], head[2:], [element(line.split()) for line in lines[heads[0] + 1:ends[0]]])


# substitution

def substitute(subckt, rows, names):
    """Route the named terminals through mixes of their node and a clean copy of it.

    The mix feeds the terminals through a zero-volt source, and a current-controlled source draws
    the same current from the node, so that the node keeps its load and with every path kept
    the circuit is the original one.
    """
    taken = {}
    known = subckt.nodes()
    for label, patterns, nodes in rows:
        name = names[label]
        for pattern in patterns.lower().split():
            matched = [item for item in subckt.elements if fnmatch.fnmatchcase(item.name, pattern)]
            if not matched:
                raise SplitError(f"{subckt.name}: no instance {pattern} (path {label})")
            for item in matched:
                for node in nodes.lower().split():
                    positions = [index for index, terminal in enumerate(item.nodes) if terminal == node]
                    if not positions:
                        raise SplitError(f"{subckt.name}: {item.name} has no terminal on {node} (path {label})")
                    for position in positions:
                        key = (item.name, position)
                        if key in taken:
                            raise SplitError(f"{subckt.name}: terminal {position} of {item.name} is in paths "
                                             f"{taken[key][0]} and {label}")
                        taken[key] = (label, name, node)

    for item in subckt.elements:
        if "pfet" in item.model and (item.name, MOS_SOURCE) in taken:
            source, body = taken[(item.name, MOS_SOURCE)], taken.get((item.name, MOS_BODY))
            if body is None or body[1] != source[1]:
                raise SplitError(f"{subckt.name}: {item.name} has its source in path {source[0]} but not its body")

    mixes = {}
    for (instance, position), (label, name, node) in taken.items():
        mixed = f"{name}_{node}"
        if mixed in known or f"clean_{node}" in known:
            raise SplitError(f"{subckt.name}: node {mixed} or clean_{node} already exists")
        mixes.setdefault((name, node), mixed)
        item = next(item for item in subckt.elements if item.name == instance)
        item.nodes[position] = mixed

    for node in sorted({node for _, node in mixes}):
        subckt.extra += [f"e_clean_{node} clean_{node}_drive 0 {node} 0 1",
                         f"r_clean_{node} clean_{node}_drive clean_{node} 1",
                         f"c_clean_{node} clean_{node} 0 1"]
    for (name, node), mixed in sorted(mixes.items()):
        subckt.extra += [f"e_{mixed} {mixed}_drive 0 poly(2) {node} 0 clean_{node} 0 0 {{keep_{name}}} {{1-keep_{name}}}",
                         f"v_{mixed} {mixed}_drive {mixed} 0",
                         f"f_{mixed} {node} 0 v_{mixed} 1"]
    return subckt


def cells_of(top):
    return list(dict.fromkeys(item.model for item in top.elements if item.name.startswith("x")))


def deck(root, paths):
    names = path_names(paths)
    top = read_subckt((root / "cells" / "priphase.spice").read_text())
    cells = cells_of(top)
    for _, cell, _, _ in paths:
        if cell not in cells:
            raise SplitError(f"no cell {cell} in cells/priphase.spice")

    rename = {cell: f"{cell}_split" for cell in cells}
    blocks = []
    for cell in cells:
        text = (root / "cells" / f"{cell}.spice").read_text()
        text = with_estimates(text, ESTIMATES.get(cell, []))
        rows = [(label, instances, nodes) for label, owner, instances, nodes in paths if owner == cell]
        blocks.append(substitute(read_subckt(text), rows, names).text(rename[cell]))

    params = " ".join(f"keep_{name}=1" for name in names.values())
    lines = [
        "priphase supply ripple split by path, schematic cells with estimated loads",
        ".param ibias=20u test_mode=0",
        f".param {params}",
        "",
        *blocks,
        top.text(rename=rename),
        "",
        "* fixture as in benches/fixture.spice",
        *logical_lines((root / "benches" / "fixture.spice").read_text()),
        "vdd vdd 0 dc {vdd} ac 1",
        "vsrc src mid dc 0",
        "",
        ".control",
        "set num_threads=1",
        "set numdgt=10",
        f'echo "split of {len(names)} paths" > {RESULTS}',
    ]

    variants = [("base", {})] + [(name, {name: 0}) for name in names.values()]
    variants.append(("rest", {name: 0 for name in names.values()}))
    for variant, removed in variants:
        lines += ["", f"* {variant}"]
        lines += [f"alterparam keep_{name} = {value}" for name, value in removed.items()]
        lines += ["reset", "op", f'echo "variant {variant}" >> {RESULTS}']
        lines += [f"let op_{node} = v({where})" for node, where in OP_NODES.items()]
        lines.append(f"print {' '.join(f'op_{node}' for node in OP_NODES)} >> {RESULTS}")
        lines.append(f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}")
        for output, where in OUTPUTS.items():
            lines += [f"let {output}_re = real(v({where}))", f"let {output}_im = imag(v({where}))"]
        lines.append(f"print {' '.join(f'{output}_{part}' for output in OUTPUTS for part in ('re', 'im'))} >> {RESULTS}")
        lines += [f"alterparam keep_{name} = 1" for name in removed]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# results

def read_results(path, names):
    """{variant: {quantity: value}} from the file the deck writes, with every variant and quantity there."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SplitError(f"{path}: cannot read ({error.strerror or error})") from None
    results, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] == "variant":
            current = results.setdefault(words[1], {})
        elif len(words) == 3 and words[1] == "=":
            if current is None:
                raise SplitError(f"{path}: value before any variant")
            try:
                current[words[0].lower()] = float(words[2])
            except ValueError:
                raise SplitError(f"{path}: {words[0]} = {words[2]} is not a number") from None

    expected = ["base", *names, "rest"]
    quantities = [f"op_{node}" for node in OP_NODES] + [f"{output}_{part}" for output in OUTPUTS for part in ("re", "im")]
    for variant in expected:
        if variant not in results:
            raise SplitError(f"{path}: no results for variant {variant}")
        missing = [quantity for quantity in quantities if quantity not in results[variant]]
        if missing:
            raise SplitError(f"{path}: variant {variant} lacks {', '.join(missing)}")
        if not all(map(math.isfinite, results[variant].values())):
            raise SplitError(f"{path}: variant {variant} holds a value that is not finite")
    return results


def phasor(values, output):
    return complex(values[f"{output}_re"], values[f"{output}_im"])


def op_deviation(results):
    """Largest move of an operating-point node from the base over the variants, with where it is."""
    base = results["base"]
    worst = (0.0, "base", "")
    for variant, values in results.items():
        for node in OP_NODES:
            move = abs(values[f"op_{node}"] - base[f"op_{node}"])
            if move > worst[0]:
                worst = (move, variant, node)
    return worst


def shares(results, names):
    """Per output: the whole ripple, each path's share, the rest, and what does not add up."""
    split = {}
    for output in OUTPUTS:
        whole = phasor(results["base"], output)
        parts = {name: whole - phasor(results[name], output) for name in names}
        rest = phasor(results["rest"], output)
        split[output] = {"whole": whole, **parts, "rest": rest, "cross": whole - rest - sum(parts.values())}
    return split


def db(value):
    return 20 * math.log10(abs(value)) if value else -math.inf


def degrees(value):
    return math.degrees(cmath.phase(value))


# the post of the bench

def post(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.supply_split post")
    parser.add_argument("--file", default=RESULTS, help="results of the deck, relative to $SIGNOFF_DIR when set")
    args = parser.parse_args(arguments)
    names = path_names(PATHS)
    try:
        results = read_results(resolve(args.file), names.values())
    except SplitError as error:
        print(f"model.supply_split: {error}", file=sys.stderr)
        return 1

    for variant, values in results.items():
        listed = " ".join(f"{node} {1e3 * values['op_' + node]:.2f}" for node in OP_NODES)
        print(f"operating point of {variant} (mV): {listed}")
    for output, parts in shares(results, names.values()).items():
        for part, value in parts.items():
            print(f"{output} {part}: {value.real:+.4e} {value.imag:+.4e}j, {db(value):.2f} dB, {degrees(value):.1f} deg")
            print(f"{output}_{part}_db = {db(value):.3f}")
            print(f"{output}_{part}_deg = {degrees(value):.2f}")

    move, variant, node = op_deviation(results)
    print(f"op_deviation_mv = {1e3 * move:.4f}")
    if move > OP_TOLERANCE:
        print(f"model.supply_split: the operating point of variant {variant} moved {1e3 * move:.2f} mV at {node}",
              file=sys.stderr)
        return 1
    return 0


# the long run and its page

def config_text():
    return "\n".join([
        f'include = "{CONFIG}"',
        "[[bench]]",
        f'name = "{BENCH}"',
        f'deck = "{DECK}"',
        'post = "python3 -m model.supply_split post"',
    ]) + "\n"


def commit(root):
    def git(*arguments):
        return subprocess.run(["git", *arguments], cwd=root, capture_output=True, text=True, check=True).stdout

    head = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain", "--untracked-files=no").splitlines()
               if not line.endswith(str(PAGE))]
    return f"commit {head}" + (" with uncommitted changes" if changed else "")


def simulate(root, corners, biases, jobs):
    BUILD.mkdir(parents=True, exist_ok=True)
    (root / DECK).write_text(deck(root, PATHS))
    (root / SPLIT_CONFIG).write_text(config_text())
    if (root / RUNS).exists():
        subprocess.run(["rm", "-rf", str(root / RUNS)], check=True)
    command = ["signoff", "sim", "--schematic", "-j", str(jobs), "--out", str(RUNS), str(SPLIT_CONFIG), BENCH,
               "--corner", ",".join(corners), "--at", "ibias=" + ",".join(biases), "--samples", "0"]
    print(shlex.join(command), flush=True)
    status = subprocess.run(command, cwd=root).returncode
    return shlex.join(command), status


def collect(root, corners, biases):
    names = path_names(PATHS)
    points, problems = [], []
    for corner in corners:
        for bias in biases:
            folder = root / RUNS / "spec" / BENCH / f"{corner}_ibias_{bias}"
            try:
                results = read_results(folder / RESULTS, names.values())
            except SplitError as error:
                problems.append(str(error))
                continue
            move, variant, node = op_deviation(results)
            if move > OP_TOLERANCE:
                problems.append(f"{corner} {bias}A: the operating point of variant {variant} moved "
                                f"{1e3 * move:.2f} mV at {node}")
            points.append((corner, bias, shares(results, names.values()), move, folder.relative_to(root)))
    return points, problems


def microamps(bias):
    return bias[:-1] + " uA" if bias.endswith("u") else bias


def cell_text(value):
    return f"{db(value):.1f}", f"{degrees(value):.0f}"


def simple_table(header, rows):
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(f"{text:<{width}}" for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(f"{text:<{width}}" for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def paragraphs(*texts):
    lines = []
    for text in texts:
        lines += textwrap.wrap(text, 100) + [""]
    return lines


def page(points, command, minutes, source):
    names = path_names(PATHS)
    labels = {name: label for label, name in names.items()}
    lines = [f".. generated by make supply-split (model/supply_split.py) from runs on {source}, "
             "edit the generator and not this file", "", "Supply-path split", "=================", ""]
    lines += paragraphs(
        "The psrr bench puts 1 V of AC on VDD at 1 MHz with INP and VCM clean and reads the gain to OUT. "
        "This page splits the ripple that reaches NO and OUT between the paths by which VDD gets into "
        "the section. Every figure is from the schematic cells with the estimated wire and well loads of "
        "the schematic run, in the fixture of the sign-off benches, and none is from the extracted core.")
    lines += ["Method", "------", ""]
    lines += paragraphs(
        "A path is a set of terminals of named devices. In the testbench each of these terminals is fed "
        "from a mix of its node and a clean copy of that node, made by a unity VCVS, 1 Ohm and 1 F, which "
        "keeps the DC level and leaves the 1 MHz ripple 136 dB down. A parameter for each path sets the "
        "mix (1 keeps the path, 0 removes it). The terminals' current passes a zero-volt source in the "
        "mix and is drawn from the node again by a current-controlled source, so the node keeps its load "
        "and the testbench with every path kept is the section itself, whose ripple at OUT is the gain "
        "that the psrr bench reads on the same cells. One deck for each point walks the "
        "variants by alterparam and reset: every path kept, each path removed alone, and every path "
        "removed.",
        "The share of a path is the ripple with every path kept less the ripple with that path removed, "
        "as a phasor against the 1 V on VDD, so shares in opposite phase cancel. The rest is the ripple "
        "with every path removed. A path on an internal node (g, the bias lines, the x port) also "
        "carries ripple that other paths put on that node, so the shares do not add up exactly, and the "
        "row \"not additive\" gives the whole ripple less the rest and every share. The operating point "
        "of every variant must equal that of the first within 0.5 mV at the nodes "
        + ", ".join(OP_NODES) + ", or the run fails.",
        "Each row of the table below takes the terminals of its instances on its nodes, and a path may "
        "have rows in several cells. An instance that is missing, or has no terminal on a listed node, "
        "stops the run.")
    lines += simple_table(["Path", "Cell", "Instances", "Nodes taken clean"], PATHS) + [""]

    lines += ["Runs", "----", ""]
    lines += paragraphs(
        "``make supply-split`` writes the deck and a configuration into build/supply_split/. The "
        "configuration includes the sign-off configuration and adds the bench, so the corners are those "
        "of the kit as signoff sets them. The target then runs the command below, which took "
        f"{minutes:.1f} min with one thread for each ngspice run. Every run folder is named with its "
        "table and holds the deck, the log and the results of every variant.")
    lines += [f"   ``{command}``", ""]

    lines += ["Summary", "-------", ""]
    lines += paragraphs(
        "Levels in dB against the 1 V on VDD, schematic. The largest share is the path whose share at NO "
        "has the largest magnitude.")
    rows = []
    for corner, bias, split, move, folder in points:
        largest = max(names.values(), key=lambda name: abs(split["no"][name]))
        rows.append([corner, microamps(bias), f"{db(split['no']['whole']):.1f}", f"{db(split['out']['whole']):.1f}",
                     f"{labels[largest]} {db(split['no'][largest]):.1f}",
                     f"{db(split['no']['rest']):.1f}", f"{db(split['out']['rest']):.1f}"])
    lines += simple_table(["Corner", "IBIAS", "NO", "OUT", "Largest share at NO", "Rest at NO", "Rest at OUT"], rows)

    lines += ["", "Points", "------", ""]
    lines += paragraphs("Each table gives the shares in dB against the 1 V on VDD and their phase in degrees, "
                        "schematic.")
    for corner, bias, split, move, folder in points:
        title = f"{corner}, {microamps(bias)}, schematic"
        lines += [title, "~" * len(title), ""]
        lines += paragraphs(f"Run folder {folder}, largest move of the operating point {1e3 * move:.3f} mV.")
        rows = []
        for part, label in [("whole", "whole ripple"), *((name, labels[name]) for name in names.values()),
                            ("rest", "rest"), ("cross", "not additive")]:
            rows.append([label, *cell_text(split["no"][part]), *cell_text(split["out"][part])])
        lines += simple_table(["Path", "NO (dB)", "NO (deg)", "OUT (dB)", "OUT (deg)"], rows) + [""]
    return "\n".join(lines).rstrip() + "\n"


def run(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m model.supply_split run")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--biases", default=",".join(BIASES))
    parser.add_argument("-j", "--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--page", default=str(PAGE), help="page to write, relative to the project's root")
    args = parser.parse_args(arguments)
    root = Path(__file__).resolve().parent.parent
    corners, biases = args.corners.split(","), args.biases.split(",")

    started = time.monotonic()
    source = commit(root)
    try:
        command, status = simulate(root, corners, biases, args.jobs)
    except (ValueError, OSError) as error:
        print(f"model.supply_split: {error}", file=sys.stderr)
        return 1
    points, problems = collect(root, corners, biases)
    if status:
        problems.append(f"signoff sim exited with {status}")
    if problems:
        for problem in problems:
            print(f"model.supply_split: {problem}", file=sys.stderr)
        return 1
    minutes = (time.monotonic() - started) / 60
    (root / args.page).write_text(page(points, command, minutes, source))
    print(f"model.supply_split: wrote {args.page}, {minutes:.1f} min")
    return 0


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if arguments[:1] == ["post"]:
        return post(arguments[1:])
    if arguments[:1] == ["run"]:
        return run(arguments[1:])
    print("usage: python3 -m model.supply_split run [-j 1|2] | post [--file FILE]", file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
