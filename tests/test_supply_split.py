import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import supply_split  # noqa: E402
from model.supply_split import SplitError  # noqa: E402

PATHS = [("u feed", "bias_mirror", "xpu", "vdd vpb"), ("g", "conveyor", "xmfc", "g")]
NAMES = ("u_feed", "g")

# NO and OUT of each variant
KNOWN = {
    "base": (0.03 + 0.01j, 0.02j),
    "u_feed": (0.01 + 0.01j, -0.01 + 0.02j),
    "g": (0.03 - 0.02j, 0.01j),
    "rest": (0.001j, 0.002),
}

CELL = """.subckt feeds vdd vss vpb u
* one feed
xpu u vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6
xpw u vpb vdd nw sky130_fd_pr__pfet_01v8_lvt w=96 l=6
cwell nw vdd 5f
.ends
"""


def write_results(path, known, skip=(), moved=None):
    lines = ["split of 2 paths"]
    for variant, (no, out) in known.items():
        lines.append(f"variant {variant}")
        for node in supply_split.OP_NODES:
            volts = 0.9 + (1e-3 if (variant, node) == moved else 0)
            lines.append(f"op_{node} = {volts:.10e}")
        for output, value in (("no", no), ("out", out)):
            for part, number in (("re", value.real), ("im", value.imag)):
                if (variant, f"{output}_{part}") not in skip:
                    lines.append(f"{output}_{part} = {number:.10e}")
    path.write_text("\n".join(lines) + "\n")
    return path


def test_shares_of_known_phasors(tmp_path):
    results = supply_split.read_results(write_results(tmp_path / "split.txt", KNOWN), NAMES)
    split = supply_split.shares(results, NAMES)

    assert split["no"]["whole"] == pytest.approx(0.03 + 0.01j)
    assert split["no"]["u_feed"] == pytest.approx(0.02)
    assert split["no"]["g"] == pytest.approx(0.03j)
    assert split["no"]["rest"] == pytest.approx(0.001j)
    assert split["no"]["cross"] == pytest.approx(0.01 - 0.021j)
    assert split["out"]["u_feed"] == pytest.approx(0.01)
    assert supply_split.db(split["no"]["u_feed"]) == pytest.approx(-33.979, abs=1e-3)
    assert supply_split.degrees(split["no"]["g"]) == pytest.approx(90)
    assert supply_split.op_deviation(results)[0] == 0


def test_missing_output_or_variant_fails(tmp_path):
    path = write_results(tmp_path / "split.txt", KNOWN, skip={("g", "out_im")})
    with pytest.raises(SplitError, match="variant g lacks out_im"):
        supply_split.read_results(path, NAMES)

    path = write_results(tmp_path / "short.txt", {key: KNOWN[key] for key in ("base", "u_feed", "g")})
    with pytest.raises(SplitError, match="no results for variant rest"):
        supply_split.read_results(path, NAMES)

    with pytest.raises(SplitError, match="cannot read"):
        supply_split.read_results(tmp_path / "absent.txt", NAMES)


def test_moved_operating_point_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(supply_split, "PATHS", PATHS)
    path = write_results(tmp_path / "split.txt", KNOWN, moved=("g", "vpb"))

    assert supply_split.post(["--file", str(path)]) == 1
    assert "variant g moved 1.00 mV at vpb" in capsys.readouterr().err


def test_substitution_takes_the_named_terminals():
    subckt = supply_split.substitute(supply_split.read_subckt(CELL), [("u feed", "xpu", "vdd vpb")], {"u feed": "u_feed"})
    text = subckt.text("feeds_split")

    assert "xpu u u_feed_vpb u_feed_vdd u_feed_vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=6" in text
    assert "xpw u vpb vdd nw" in text
    assert "e_u_feed_vdd u_feed_vdd_drive 0 poly(2) vdd 0 clean_vdd 0 0 {keep_u_feed} {1-keep_u_feed}" in text
    assert "f_u_feed_vpb vpb 0 v_u_feed_vpb 1" in text


@pytest.mark.parametrize("rows, message", [
    ([("u feed", "xpz", "vdd")], "no instance xpz"),
    ([("u feed", "xpu", "vpc")], "xpu has no terminal on vpc"),
    ([("u feed", "xpw", "vdd")], "xpw has its source in path u feed but not its body"),
    ([("u feed", "xpu", "vdd"), ("g", "xpu", "vdd")], "is in paths u feed and g"),
])
def test_bad_rows_fail(rows, message):
    with pytest.raises(SplitError, match=message):
        supply_split.substitute(supply_split.read_subckt(CELL), rows, {"u feed": "u_feed", "g": "g"})
