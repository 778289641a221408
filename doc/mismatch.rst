Mismatch budget of the DC gain
==============================

The DC gain of the section is the ratio of the conveyor's x-port conductance 1/Rx to the
transconductor's gm, so its spread comes from how well the devices that set those two
currents and their densities match. The section is untrimmed. Under the kit's fixed-seed
mismatch the test-mode gain of the dcgain bench (dc_gain_sigma, 30 samples at tt and 20 uA) has
a sigma over mean of 0.027 on the extracted core in ``signoff run signoff/priphase.toml`` and
0.029 on the schematic with estimated loads in ``make schematic-run``, against a stretch goal of
0.02. This section records which devices set that figure.

The budget figures below, but those of the last section, are from the schematic (cells/ of
commit cac25d7) at tt, 27 C, 1.8 V and 20 uA, made by ``make mismatch``
(``python3 -m model.mismatch``), which writes build/mismatch/budget.md. The extracted netlists
renumber their devices, so the budget is run in plain ngspice on the cell files. On the cells of
commit be0e4c6 the same command gives the same sum of 0.0311, so the lvt cascodes on vps and the
wider input cascodes of the bias mirror leave the budget unchanged.

Method
------

A copy of the netlist is written with a DC source in series with the gate of every MOSFET of
the bias mirror, conveyor, transconductor, buffer and test block (103 devices), and the source
is oriented so that its value acts as the kit's delvto. The deck benches/mismatch_sensitivity.sp
sets each source to -1 mV and +1 mV in turn and reads the gain as the dcgain bench does (test
mode, 5 mV either side at the source), the gain at 10 kHz in normal mode as the ac bench does,
and the rest offset of NO against VCM at the operating point in normal mode. Each slope is
multiplied by the sigma of that device's threshold, and the products add as variances because
the kit draws every device on its own.

For the twelve largest contributors the two one-sided slopes agree within 5% (within 1.2% for
the eight largest), so the response is linear over the span that matters. The normal-mode read
at 10 kHz gives the same budget to three digits.

Threshold sigma
---------------

The matching constants are the parameters sw_mm_vth0_sky130_fd_pr__nfet_01v8,
sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt, sw_mm_vth0_sky130_fd_pr__pfet_01v8 and
sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt in models_global.spice of the kit's combined/continuous
folder. Each device subcircuit in models_fet.spice of the same folder adds
sw_mm_vth0 AGAUSS(0,1,1) / sqrt(l w mult) to its delvto, so one device has
sigma(V_T) = sw_mm_vth0 / sqrt(W L) with W and L in um. For nfet_01v8 the term is also scaled
by the kit's geometry factors, 1.00 at 16/2 and 1.10 at 4/1. The kit's own note gives the
difference of two devices as the constant times sqrt(2 / area), so the Pelgrom coefficient
A_VT of a pair is sqrt(2) sw_mm_vth0. The script evaluates the kit's own expressions for every
device.

.. list-table::
   :header-rows: 1

   * - Model
     - sw_mm_vth0 (mV um)
     - A_VT of a pair (mV um)
   * - nfet_01v8
     - 3.356
     - 4.75
   * - nfet_01v8_lvt
     - 5.456
     - 7.72
   * - pfet_01v8
     - 5.856
     - 8.28
   * - pfet_01v8_lvt
     - 10.89
     - 15.40

The kit draws the threshold alone. Its oxide and mobility lines (deltox, mulu0) are commented
out, so no current-factor term is added here, and the kit's Monte Carlo has none either.

Largest contributors
--------------------

Sensitivities are dG/dV_T of the test-mode gain G for one device. A row of several parallel
units gives the slope of one unit and the contribution of all of them.

.. list-table::
   :header-rows: 1
   :widths: 20 30 10 8 9 9 14

   * - Device
     - Role
     - W/L (um)
     - Area (um2)
     - sigma(V_T) (mV)
     - dG/dV_T (1/V)
     - sigma/mean of G
   * - xconveyor.xmu
     - x-port follower
     - 7/1.4
     - 9.8
     - 1.74
     - -6.45
     - 0.0115
   * - xconveyor.xmb
     - translinear level shift, upper diode
     - 7/1.4
     - 9.8
     - 1.74
     - +6.34
     - 0.0113
   * - xconveyor.xma
     - translinear level shift, lower diode
     - 7/1.4
     - 9.8
     - 1.74
     - +6.34
     - 0.0113
   * - xconveyor.xmn
     - x-port sinking half
     - 7/1.4
     - 9.8
     - 1.74
     - -5.88
     - 0.0105
   * - xconveyor.xpn3
     - sinking-half copy into z
     - 22.6/0.7
     - 15.8
     - 1.47
     - +6.61
     - 0.0100
   * - xconveyor.xpn
     - sinking-half sensing diode
     - 22.6/0.7
     - 15.8
     - 1.47
     - -6.52
     - 0.0098
   * - xgm.xp2a, xp2b
     - transconductor load, output side
     - 11.3/0.7
     - 7.9 each
     - 2.08
     - -2.90
     - 0.0088
   * - xgm.xp1a, xp1b
     - transconductor load, diode side
     - 11.3/0.7
     - 7.9 each
     - 2.08
     - +2.89
     - 0.0087
   * - xbias.xnf
     - nmos unit that sets the pmos line current
     - 16/2
     - 32
     - 0.60
     - -13.00
     - 0.0079
   * - xbias.xnt1 to xnt4
     - transconductor tail
     - 16/2
     - 32 each
     - 0.60
     - +3.53
     - 0.0043
   * - xbias.xpu
     - feed of the translinear level shift
     - 96/6
     - 576
     - 0.45
     - +9.24
     - 0.0043
   * - xbias.xpd
     - pmos line diode
     - 96/6
     - 576
     - 0.45
     - -8.39
     - 0.0039
   * - xconveyor.xmf
     - y follower
     - 7/1.4
     - 9.8
     - 1.74
     - -0.45
     - 0.0008

By group the variance splits as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Share of variance
     - sigma/mean of G
     - C_gg (fF)
   * - Conveyor translinear loop
     - xma, xmb, xmu, xmn
     - 51.7%
     - 0.0224
     - 192
   * - Conveyor sinking mirror
     - xpn, xpn3
     - 20.3%
     - 0.0140
     - 136
   * - Transconductor load
     - xp1a, xp1b, xp2a, xp2b
     - 15.8%
     - 0.0124
     - 147
   * - Bias mirror feeds
     - xnf, xnt1 to xnt4, xpu, xpd
     - 11.9%
     - 0.0107
     - 4700
   * - The other 86 devices
     -
     - 0.2%
     - 0.0014
     -
   * - Sum
     -
     - 100%
     - 0.0311
     -

C_gg is the gate capacitance that the kit's model reports at the normal-mode operating point.
The sigma is set by the conveyor's translinear loop, its sinking mirror and the transconductor's
load, which together carry 87.9% of the variance. The lvt cascodes on vps and their diode xpsd
together carry 0.09%.

The sampled figures lie 13% (extracted core, 0.027) and 7% (schematic run, 0.029) under the sum
of 0.0311, and a sigma from 30 samples has a relative standard error of about 13%. At commit
be0e4c6 the extracted core read 0.038 in the sign-off run, 22% over the same budget. The
difference between the sampled figures and the budget is therefore the draw of the fixed seeds,
and 0.031 is the figure to expect from the design.

The buffer and the test block together carry less than 0.01% of the variance. In test mode the
series gate is off and the shunt gate carries no DC current, and the buffer follower's slope is
0.001 per volt of its threshold.

Rest offset
-----------

The same runs give the rest offset of NO against VCM, -4.68 mV unshifted, with a budget sigma of
4.0 mV. Its largest contributors are the conveyor's y follower xmf (1.73 mV), xbias.xnf
(1.33 mV), the transconductor load xp2a and xp2b (1.25 mV) and xp1a and xp1b (1.23 mV), and the
transconductor pair xm1a and xm1b and xm2a and xm2b (1.22 mV each side). The follower and the
pair barely move the gain. The sign-off has no sampled offset row to compare with.

Sizing for 0.02
---------------

The area factor below is the one factor, applied to the groups named, that brings the sum to
0.02 while every other device keeps its size.

.. list-table::
   :header-rows: 1

   * - Groups enlarged
     - Variance left in the others
     - Area factor
   * - Conveyor translinear loop
     - 48.3%
     - none, 0.0216 is left
   * - Loop and sinking mirror
     - 28.0%
     - 5.4
   * - Loop, sinking mirror and transconductor load
     - 12.1%
     - 3.0
   * - The three groups and the bias mirror feeds
     - 0.2%
     - 2.4

Three times the area of the three groups brings the sum to 0.0200. With W/L held, so that every
V_GS and V_DSAT stays where it is, the sizes become the following.

.. list-table::
   :header-rows: 1

   * - Group
     - Present sizes
     - At 3 times the area
     - Added gate capacitance, estimated
   * - Conveyor translinear loop
     - 7/1.4, 9.8 um2
     - 12.1/2.42, 29.4 um2
     - 190 fF on u (xmb and xmu), 96 fF on a, 96 fF on x
   * - Conveyor sinking mirror
     - 22.6/0.7, 15.8 um2
     - 39.1/1.21, 47.5 um2
     - 270 fF on nn, and 135 fF more if xpn2 follows to keep its ratio
   * - Transconductor load
     - 11.3/0.7, 7.9 um2 a unit
     - 19.6/1.21, 23.7 um2 a unit
     - 290 fF on d1

The added capacitance is twice the present C_gg of each group, because C_gg grows about in
proportion to area whatever the shape. The doubling described below took the C_gg of the three
groups from 97, 69 and 75 fF to 192, 136 and 147 fF. Junction capacitance of the wider devices
is not included. The node x is the conveyor's VCM pin. The nodes nn and d1 carry the conveyor's
and the transconductor's mirror poles, and u and a sit inside the conveyor's translinear loop,
so the flat, stability and tuning rows must be run again on any resized cell. None of these
resizings has been simulated. The flat gain already reads 0.88 dB at ff_hot on the extracted
core in ``signoff run signoff/priphase.toml``, 0.12 dB under its limit, and the last doubling
raised it because the larger gates slow the x port and the load mirror (Design failures, section
Mismatch on the extracted core).

The last row of the area factors is of little use, because xpu and xpd are already 576 um2 each,
on a vpb line that carries about 13.7 pF of gates.

Before the resize
-----------------

The figures of this section are the state before the gm units, the sensing mirror and the
transconductor's load were given twice their area at the same W/L (Design failures, section Mismatch
on the extracted core). With the first sizes (cells/ of commit 0130f57, the gm units 5/1, the
sinking mirror 16/0.5 and the load 8/0.5 a unit), ``python3 -m model.mismatch`` on the schematic
gave a sum of 0.0421, with the translinear loop at 55.5% of the variance, the sinking mirror at
20.9% and the load at 17.0%. The 30-sample run
``signoff sim signoff/priphase.toml dcgain --corner tt --samples 30 --schematic`` read 0.045 on the
schematic, and the same command on the extracted core read 0.054. The same three groups set the
sigma then as now, and the doubling lowered the budget from 0.0421 to 0.0311.
