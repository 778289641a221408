Mismatch budget of the DC gain
==============================

The DC gain of the section is the ratio of the conveyor's x-port conductance 1/Rx to the
transconductor's gm, so its spread comes from how well the devices that set those two
currents and their densities match. The section is untrimmed. Under the kit's
fixed-seed mismatch the test-mode gain of the dcgain bench has a sigma over mean of 0.045 on the
schematic, against a stretch goal of 0.02. This section records which devices set that figure.

Every figure below, but those of the last section, is from the schematic (cells/ of commit
0130f57, the first sizes) at tt, 27 C, 1.8 V and
20 uA, made by ``python3 -m model.mismatch``, which writes build/mismatch/budget.md. The
extracted netlists renumber their devices, so the budget is run in plain ngspice on the cell
files.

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
     - 5/1
     - 5
     - 2.44
     - -6.49
     - 0.0163
   * - xconveyor.xma
     - translinear level shift, lower diode
     - 5/1
     - 5
     - 2.44
     - +6.35
     - 0.0159
   * - xconveyor.xmb
     - translinear level shift, upper diode
     - 5/1
     - 5
     - 2.44
     - +6.35
     - 0.0159
   * - xconveyor.xmn
     - x-port sinking half
     - 5/1
     - 5
     - 2.44
     - -5.81
     - 0.0146
   * - xconveyor.xpn3
     - sinking-half copy into z
     - 16/0.5
     - 8
     - 2.07
     - +6.46
     - 0.0137
   * - xconveyor.xpn
     - sinking-half sensing diode
     - 16/0.5
     - 8
     - 2.07
     - -6.36
     - 0.0135
   * - xgm.xp2a, xp2b
     - transconductor load, output side
     - 8/0.5
     - 4 each
     - 2.93
     - -2.89
     - 0.0123
   * - xgm.xp1a, xp1b
     - transconductor load, diode side
     - 8/0.5
     - 4 each
     - 2.93
     - +2.89
     - 0.0123
   * - xbias.xnf
     - nmos unit that sets the pmos line current
     - 16/2
     - 32
     - 0.60
     - -12.87
     - 0.0079
   * - xbias.xnt1 to xnt4
     - transconductor tail
     - 16/2
     - 32 each
     - 0.60
     - +3.55
     - 0.0044
   * - xbias.xpu
     - feed of the translinear level shift
     - 96/6
     - 576
     - 0.45
     - +9.30
     - 0.0043
   * - xbias.xpd
     - pmos line diode
     - 96/6
     - 576
     - 0.45
     - -8.30
     - 0.0039
   * - xconveyor.xmf
     - y follower
     - 5/1
     - 5
     - 2.44
     - -0.54
     - 0.0013

By group the variance splits as follows.

.. list-table::
   :header-rows: 1

   * - Group
     - Devices
     - Share of variance
     - sigma/mean of G
     - C_gg today (fF)
   * - Conveyor translinear loop
     - xma, xmb, xmu, xmn
     - 55.5%
     - 0.0314
     - 97
   * - Conveyor sinking mirror
     - xpn, xpn3
     - 20.9%
     - 0.0193
     - 69
   * - Transconductor load
     - xp1a, xp1b, xp2a, xp2b
     - 17.0%
     - 0.0174
     - 75
   * - Bias mirror feeds
     - xnf, xnt1 to xnt4, xpu, xpd
     - 6.5%
     - 0.0107
     - 4700
   * - The other 86 devices
     -
     - 0.2%
     - 0.0017
     -
   * - Sum
     -
     - 100%
     - 0.0421
     -

C_gg is the gate capacitance that the kit's model reports at the normal-mode operating point.

The sum of 0.0421 compares with 0.0450 (sigma 0.0437 about a mean of 0.97) from
``signoff sim signoff/priphase.toml dcgain --corner tt --samples 30 --schematic``. A sigma from
30 samples is uncertain by about 13%, so the budget accounts for the Monte Carlo figure within
its own spread. The same command on the extracted core (without ``--schematic``) reads 0.054.
That difference has not been examined.

The buffer and the test block together carry less than 0.01% of the variance. In test mode the
series gate is off and the shunt gate carries no DC current, and the buffer follower's slope is
0.001 per volt of its threshold.

Rest offset
-----------

The same runs give the rest offset of NO against VCM, -5.59 mV unshifted, with a budget sigma of
5.3 mV. It is set by other devices than the gain. The largest are the conveyor's y follower
xmf (2.4 mV), the transconductor load xp2a and xp2b (1.8 mV), xp1a and xp1b (1.7 mV), the
transconductor pair xm1a and xm1b and xm2a and xm2b (1.7 mV each side) and xbias.xnf (1.3 mV).
No Monte Carlo of the offset was run to compare with.

Sizing for 0.02
---------------

The conveyor's translinear loop, its sinking mirror and the transconductor's load set 93.4% of
the variance. Enlarging the loop and the sinking mirror alone can't reach 0.02, because the
devices left at their size then give 0.0205. Enlarging all three groups by one factor needs 5.9
times their area. A factor of 6 leaves 0.0198. With W/L held, so that every V_GS and V_DSAT
stays where it is, the sizes become the following.

.. list-table::
   :header-rows: 1

   * - Group
     - First sizes
     - At 6 times the area
     - Added gate capacitance
   * - Conveyor translinear loop
     - 5/1, 5 um2
     - 12.2/2.45, 30 um2
     - 240 fF on u (xmb and xmu), 120 fF on a, 120 fF on x
   * - Conveyor sinking mirror
     - 16/0.5, 8 um2
     - 39/1.22, 48 um2
     - 345 fF on nn, and 170 fF more if xpn2 follows to keep its ratio
   * - Transconductor load
     - 8/0.5, 4 um2 a unit
     - 19.6/1.22, 24 um2 a unit
     - 375 fF on d1

The added capacitance is five times today's C_gg of each group, because C_gg grows about in
proportion to area whatever the shape. Junction capacitance of the wider devices is not
included. The node x is the conveyor's VCM pin. The nodes nn and d1 carry the conveyor's and the transconductor's
mirror poles, and u and a sit inside the conveyor's translinear loop, so the flat, stability
and tuning rows must be run again on any resized cell. None of these resizings has been
simulated.

Enlarging the bias mirror feeds as well would lower the factor to 4.5, but xpu and xpd are
already 576 um2 each, on a vpb line that carries about 13.7 pF of gates.

At twice the area
-----------------

The three groups were then given twice their first area at the same W/L (the gm units 7/1.4,
the sinking mirror 22.6/0.7, the load 11.3/0.7). The same
command on those cells gives a sum of 0.0311, with the loop at 51% of the variance, the
sinking mirror at 21% and the load at 16%, against 0.034 from the 30-sample dcgain run on the
schematic and 0.038 on the extracted core (sign-off run). The flat gain under mismatch reads
-0.87 dB at worst on the extracted core, and the flat gain at 20 MHz rose from 0.62 dB to
0.88 dB at ff_hot, 0.12 dB under its limit. A further step was not tried.
