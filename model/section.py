import math
from dataclasses import dataclass, replace

import numpy as np

from model.measure import f90 as phase_crossing_90, phase_deg

BOLTZMANN = 1.380649e-23
SOURCE_OHM = 100.0
NOISE_BAND_HZ = (1e4, 2e7)


@dataclass(frozen=True)
class Section:
    """Small-signal parameters of the section at one corner and bias, from its block runs.

    Capacitances in F, conductances in S, resistances in Ohm, time constants in s. A negative
    time constant is a lead rather than a lag at the frequency where it was fitted.
    """

    gm: float           # transconductor, NO to its own output
    rx: float           # conveyor, y to x
    mirror: float       # conveyor, z current over x current
    c: float            # section capacitor, plate to plate
    g_no: float         # conductance at NO besides gm
    c_no: float         # capacitance at NO besides C
    c_nc: float         # capacitance at NC besides C
    c_inp: float        # capacitance at INP
    r_gate: float       # series gate, INP to NC
    a_buf: float        # buffer gain at low frequency
    tau_buf: float      # buffer pole
    tau_x: float        # x-port pole
    tau_z: float        # z-mirror pole
    tau_gm: float       # transconductor pole
    supply_current: complex = 0j   # pushed into NO per volt of VDD, at 1 MHz
    supply_gain: complex = 0j      # buffer output per volt of VDD, at 1 MHz

    @property
    def rx_z(self):
        """Resistance that sets the z current, v_y / i_z."""
        return self.rx / self.mirror

    @property
    def ratio_error(self):
        """Rx gm - 1 with the z mirror included, zero for an exact allpass."""
        return self.gm * self.rx_z - 1


def buffer_gain(p, s):
    return p.a_buf / (1 + s * p.tau_buf)


def z_admittance(p, s):
    """Current that the conveyor's z port draws from NO per volt on INP."""
    x_port = 1 / (p.rx * (1 + s * p.tau_x))
    return p.mirror * x_port / (1 + s * p.tau_z)


def no_admittance(p, s):
    """Admittance from NO to AC ground with the capacitor left out."""
    return p.gm / (1 + s * p.tau_gm) + p.g_no + s * p.c_no


def no_over_inp(p, s):
    """V_NO / V_INP with the series gate and NC's own capacitance.

    NC:  (V_INP - V_NC) / R_gate = sC (V_NC - V_NO) + s C_NC V_NC
    NO:  sC (V_NC - V_NO) = y_z V_INP + Y_NO V_NO
    """
    d = 1 + s * p.r_gate * (p.c + p.c_nc)
    numerator = s * p.c - z_admittance(p, s) * d
    denominator = d * (s * p.c + no_admittance(p, s)) - (s * p.c) ** 2 * p.r_gate
    return numerator / denominator


def response(p, freq):
    """H(s) = V_OUT / V_INP = A_buf(s) (sC - 1/Rx) / (s (C + C_NO) + gm + g_NO), with the gate and poles."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    return buffer_gain(p, s) * no_over_inp(p, s)


def source_response(p, freq):
    """V_OUT over the open-circuit voltage of the 100 Ohm source."""
    s = 2j * math.pi * np.asarray(freq, dtype=float)
    v_no = no_over_inp(p, s)
    v_nc = (1 + s * p.c * p.r_gate * v_no) / (1 + s * p.r_gate * (p.c + p.c_nc))
    gate_current = s * p.c * (v_nc - v_no) + s * p.c_nc * v_nc
    v_source = 1 + SOURCE_OHM * (s * p.c_inp + gate_current)
    return buffer_gain(p, s) * v_no / v_source


def ideal_f90(p):
    """sqrt(gm / Rx) / (2 pi C), the geometric mean of the zero and the pole."""
    return math.sqrt(p.gm / p.rx_z) / (2 * math.pi * p.c)


def f90(p):
    """Frequency where the phase of OUT against INP falls through 90 degrees."""
    centre = ideal_f90(p)
    freq = np.logspace(math.log10(centre / 30), math.log10(centre * 30), 1200)
    return phase_crossing_90(freq, response(p, freq))


def phase_at(p, frequency):
    """Signed phase of OUT against INP in degrees, 180 at DC."""
    freq = np.logspace(math.log10(frequency) - 3, math.log10(frequency), 601)
    return float(phase_deg(response(p, freq))[-1])


def dc_gain_read(p):
    """Test mode, capacitor isolated: G = -A_buf / (Rx gm (1 + g_NO / gm))."""
    return -p.a_buf * p.mirror / (p.rx * (p.gm + p.g_no))


def from_reads(p, gain_read, imon_read, law):
    """The section that the two test reads point to, other parameters kept from p.

    The bias read gives gm through the block law, and the DC gain read gives Rx gm.
    """
    gm = law(imon_read)
    ratio = p.a_buf / (abs(gain_read) * (1 + p.g_no / gm))
    return replace(p, gm=gm, rx=ratio * p.mirror / gm)


def predicted_f90(p, gain_read, imon_read, law):
    return f90(from_reads(p, gain_read, imon_read, law))


def power_law(currents, transconductances):
    """gm against bias current, straight lines between the points on log scales."""
    log_i = np.log(np.asarray(currents, dtype=float))
    log_gm = np.log(np.asarray(transconductances, dtype=float))
    if log_i.size < 2 or np.any(np.diff(log_i) <= 0):
        raise ValueError("the block law needs at least two rising bias currents")

    def law(current):
        if not current > 0:
            raise ValueError(f"bias read {current} A is not a positive current")
        if not log_i[0] <= math.log(current) <= log_i[-1]:
            raise ValueError(f"bias read {current:.3g} A lies outside the block law's {math.exp(log_i[0]):.3g} to {math.exp(log_i[-1]):.3g} A")
        return float(np.exp(np.interp(math.log(current), log_i, log_gm)))

    return law


def to_ground_from_no(p, s):
    """NO to AC ground, the capacitor returned through the gate and the source."""
    capacitor = s * p.c / (1 + s * p.c * (p.r_gate + SOURCE_OHM))
    return 1 / (capacitor + no_admittance(p, s))


def supply_rejection_db(p, frequency=1e6):
    """Supply ripple against its residue at OUT: the current pushed into NO, then the buffer's own."""
    s = 2j * math.pi * frequency
    residue = buffer_gain(p, s) * p.supply_current * to_ground_from_no(p, s) + p.supply_gain
    return -20 * math.log10(abs(residue))


def output_noise_density(p, freq, no_current, buffer_noise, temp_c):
    """Output noise in V/sqrt(Hz): currents at NO, the buffer with its load, the source and the gate."""
    freq = np.asarray(freq, dtype=float)
    s = 2j * math.pi * freq
    four_kt = 4 * BOLTZMANN * (temp_c + 273.15)
    at_no = np.abs(buffer_gain(p, s) * to_ground_from_no(p, s)) ** 2 * np.asarray(no_current) ** 2
    source = four_kt * SOURCE_OHM * np.abs(source_response(p, freq)) ** 2
    gate = four_kt * p.r_gate * np.abs(buffer_gain(p, s) * s * p.c * to_ground_from_no(p, s)) ** 2
    return np.sqrt(at_no + np.asarray(buffer_noise) ** 2 + source + gate)


def integrated_noise(freq, density, band=NOISE_BAND_HZ):
    freq = np.asarray(freq, dtype=float)
    inside = (freq >= band[0] * (1 - 1e-9)) & (freq <= band[1] * (1 + 1e-9))
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two noise points between {band[0]:g} and {band[1]:g} Hz")
    return float(math.sqrt(np.trapezoid(np.asarray(density)[inside] ** 2, freq[inside])))
