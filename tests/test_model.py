import json
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from model import bench, section

CASES = Path(__file__).parent / "cases"

# an exact allpass with no parasitics, 150 uS against 1/150 uS and 5 pF
IDEAL = section.Section(
    gm=150e-6, rx=1 / 150e-6, mirror=1.0, c=5e-12, g_no=0.0, c_no=0.0, c_nc=0.0, c_inp=0.0,
    r_gate=0.0, a_buf=1.0, tau_buf=0.0, tau_x=0.0, tau_z=0.0, tau_gm=0.0,
)
ALPHA = 0.8
LAW = section.power_law([1e-6, 100e-6], [10e-6 * 1 ** ALPHA, 10e-6 * 100 ** ALPHA])


def law_current(gm):
    return 1e-6 * (gm / 10e-6) ** (1 / ALPHA)


# known answers

def test_ideal_section_has_its_f90_at_gm_over_2_pi_c():
    assert section.f90(IDEAL) == pytest.approx(150e-6 / (2 * math.pi * 5e-12), rel=1e-4)
    assert IDEAL.ratio_error == pytest.approx(0, abs=1e-12)


def test_ideal_section_phase_at_2_mhz():
    omega_c = 2 * math.pi * 2e6 * 5e-12
    expected = 180 - math.degrees(math.atan(omega_c * IDEAL.rx) + math.atan(omega_c / IDEAL.gm))
    assert section.phase_at(IDEAL, 2e6) == pytest.approx(expected, abs=1e-6)


def test_unequal_ratio_puts_f90_at_the_geometric_mean():
    p = replace(IDEAL, rx=1.2 / 150e-6)
    assert p.ratio_error == pytest.approx(0.2)
    assert section.f90(p) == pytest.approx(150e-6 / (2 * math.pi * 5e-12 * math.sqrt(1.2)), rel=1e-4)


def test_allpass_gain_is_flat_without_parasitics():
    freq = np.logspace(4, 7.3, 50)
    assert np.allclose(np.abs(section.response(IDEAL, freq)), 1.0, atol=1e-9)


def test_series_gate_and_poles_lower_f90():
    slowed = replace(IDEAL, r_gate=30.0, tau_buf=2e-9, tau_x=2e-9, tau_z=2e-9)
    assert section.f90(slowed) < section.f90(IDEAL)


def test_dc_gain_read_of_the_test_mode():
    p = replace(IDEAL, rx=1.1 / 150e-6, a_buf=0.97, g_no=1.5e-6)
    assert section.dc_gain_read(p) == pytest.approx(-0.97 / (1.1 * 1.01), rel=1e-9)


def test_reads_of_an_ideal_section_give_back_its_f90():
    gm = 150e-6
    p = replace(IDEAL, rx=1.1 / gm)
    gain = section.dc_gain_read(p)
    assert section.predicted_f90(p, gain, law_current(gm), LAW) == pytest.approx(section.f90(p), rel=1e-6)


# a read off by a factor of two

def test_gain_read_twice_too_high_moves_f90_by_root_two():
    gm = 150e-6
    gain = section.dc_gain_read(IDEAL)
    right = section.predicted_f90(IDEAL, gain, law_current(gm), LAW)
    wrong = section.predicted_f90(IDEAL, 2 * gain, law_current(gm), LAW)
    assert wrong / right == pytest.approx(math.sqrt(2), rel=1e-4)


def test_bias_read_twice_too_high_moves_f90_by_the_law():
    gm = 40e-6
    p = replace(IDEAL, gm=gm, rx=1 / gm)
    gain = section.dc_gain_read(p)
    right = section.predicted_f90(p, gain, law_current(gm), LAW)
    wrong = section.predicted_f90(p, gain, 2 * law_current(gm), LAW)
    assert wrong / right == pytest.approx(2 ** ALPHA, rel=1e-4)


def test_bias_read_outside_the_law_fails():
    with pytest.raises(ValueError, match="outside"):
        LAW(200e-6)
    with pytest.raises(ValueError, match="positive"):
        LAW(0.0)


# supply and noise

def test_supply_rejection_of_a_quiet_section_is_the_buffer_alone():
    p = replace(IDEAL, supply_gain=0.01 + 0j)
    assert section.supply_rejection_db(p) == pytest.approx(40.0, abs=1e-9)


def test_noise_of_the_source_alone():
    # with a vanishing capacitor the input draws no current, so |H| is one from the source too
    unloaded = replace(IDEAL, c=1e-21)
    freq = np.logspace(4, math.log10(2e7), 200)
    density = section.output_noise_density(unloaded, freq, np.zeros(freq.size), np.zeros(freq.size), 27.0)
    expected = math.sqrt(4 * section.BOLTZMANN * 300.15 * 100 * (2e7 - 1e4))
    assert section.integrated_noise(freq, density) == pytest.approx(expected, rel=2e-3)


# block-run output

def test_printed_figures_and_law_lines_are_read():
    figures, law = bench.parse_output((CASES / "model_output.txt").read_text(), "case",
                                      expected=["gain_read", "imon_read"])
    assert figures["gain_read"] == pytest.approx(-0.96)
    assert law == [(1e-6, 1.3e-5), (2e-6, 2.4e-5), (4e-6, 4.4e-5)]


def test_missing_figure_fails():
    with pytest.raises(bench.RunError, match="no 'noise_uvrms"):
        bench.parse_output((CASES / "model_output.txt").read_text(), "case", expected=["noise_uvrms"])


def test_garbled_figure_fails():
    with pytest.raises(bench.RunError, match="not a number"):
        bench.parse_output("gain_read = -0.9x6\n", "case", expected=["gain_read"])
    with pytest.raises(bench.RunError, match="pair of numbers"):
        bench.parse_output("law 2e-6 abc\n", "case")


def test_garbled_block_table_fails():
    with pytest.raises(bench.RunError, match="i_z is nan"):
        bench.table(CASES, "model_transfer_garbled.txt", "i_x", "i_z")


def test_block_table_without_a_vector_fails():
    with pytest.raises(bench.RunError, match="no vector i_z"):
        bench.table(CASES, "model_transfer_short.txt", "i_x", "i_z")


def test_missing_block_table_fails(tmp_path):
    with pytest.raises(bench.RunError, match="cannot read"):
        bench.table(tmp_path, "transfer.txt", "i_x")


def test_stored_parameters_round_trip_and_fail_when_short():
    stored = bench.section_to_json(replace(IDEAL, supply_current=1e-7 + 2e-8j))
    back = bench.section_from_json(json.loads(json.dumps(stored)))
    assert back.supply_current == 1e-7 + 2e-8j
    del stored["tau_z"]
    with pytest.raises(bench.RunError, match="tau_z"):
        bench.section_from_json(stored)


def test_committed_typical_parameters_are_complete():
    stored = json.loads((Path(__file__).parents[1] / bench.TYPICAL).read_text())
    assert stored["corner"] == "tt"
    for bias in bench.BIASES:
        bench.section_from_json(stored["biases"][bias])
    section.power_law(stored["law"]["ibias"], stored["law"]["gm"])
