Distortion split
================

The thd row (50 mV peak at 1 MHz on INP, IBIAS set for a 90 degree frequency of 4 MHz, at most
1.5%) is missed on the extracted core at ss_cold and ff_cold in
``signoff run signoff/priphase.toml``. This page splits the distortion of the section between
the conveyor, the transconductor and the buffer. One block at a time is replaced by an ideal
linear stand-in of the same small-signal value at the operating point of the whole section.
The stand-ins exist only in the diagnostic testbench benches/thd_split.sp and are not part of
the design, so no figure below is a sign-off figure. The results under "Results" and "What
sets the distortion" are from one run of ``make thd-split`` on the cells of commit cac25d7, at
tt and ff_cold, before the scaled x port. The section "Split at the scaled x port" gives the
cells of commit 04e4c58 at tt, ss_cold and ff_cold, "Second harmonic at the fold" the fold
repair on those cells, and "With the loop cascodes" the present cells. Each table names the
netlist it was taken from.

Method
------

The testbench holds four copies of the section, each in the fixture of benches/fixture.spice and
wired as cells/priphase.spice, driven from one source. IBIAS is found on the whole section by the
secant search of benches/thd.sp and is then used by every copy. The small-signal values are taken
from the whole section at 1 MHz, from two AC runs (one from the input, one from a current into
NO), as admittances against V(INP) - V(VCM) and V(NO) - V(VCM).

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Case
     - Circuit
   * - whole
     - The section as drawn, with zero-volt probes on the z line and the transconductor pins.
   * - ideal gm
     - The transconductor's inputs and output are held at VCM. NO is loaded by a linear
       gm (V(NO) - V(VCM)) to VSS and a capacitor for the imaginary part of the measured
       admittance. The capacitor is negative, because the load mirror makes gm lag by more than
       the pair's gates lead.
   * - ideal conveyor
     - The conveyor's z output and the bias mirror's summing-node sink are held at VCM. NO is fed
       with 1/Rx (V(INP) - V(VCM)) through one pole that matches the measured lag of 1/Rx at
       1 MHz, in parallel with z's measured output conductance and capacitance.
   * - ideal conveyor, shifted
     - As ideal conveyor, with a DC current into NO that moves NO to the rest offset of the
       whole section.

The buffer is judged by the difference between THD at NO and at OUT. A stand-in with the same
small-signal value must keep the 90 degree frequency. The whole section and both stand-in cases
come within 0.5% of 4 MHz on either netlist at both corners.

.. list-table:: Small-signal values at 1 MHz, extracted core
   :header-rows: 1
   :widths: 40 20 20

   * - Value
     - tt
     - ff_cold
   * - IBIAS (uA)
     - 15.78
     - 11.21
   * - 1/Rx (uS), lag (deg)
     - 138.5, 1.96
     - 124.1, 2.16
   * - gm (uS), capacitance (fF)
     - 141.1, -64.8
     - 125.0, -65.1
   * - z line output (uS), capacitance (fF)
     - 0.066, 63.6
     - 0.054, 58.8
   * - f90 whole, ideal gm, ideal conveyor (MHz)
     - 4.000, 4.007, 3.986
     - 3.997, 4.005, 3.981

Results
-------

Harmonics are read at NO from an FFT over the last two of five periods. THD takes harmonics 2 to
9 (thd_pct of model/measure.py), and the rest offset is V(NO) - V(VCM) at the operating point.

.. list-table:: tt (1.8 V, 27 C), extracted core, IBIAS 15.78 uA
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Case
     - THD at NO (%)
     - THD at OUT (%)
     - HD2 (%)
     - HD3 (%)
     - Rest offset (mV)
   * - whole
     - 1.80
     - 1.81
     - 1.00
     - 1.50
     - -4.1
   * - ideal gm
     - 0.83
     - 0.84
     - 0.47
     - 0.69
     - -2.6
   * - ideal conveyor
     - 1.14
     - 1.14
     - 0.16
     - 1.13
     - -1.8
   * - ideal conveyor, shifted
     - 1.25
     - 1.25
     - 0.52
     - 1.13
     - -4.1

.. list-table:: ff_cold (1.98 V, -40 C), extracted core, IBIAS 11.21 uA
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Case
     - THD at NO (%)
     - THD at OUT (%)
     - HD2 (%)
     - HD3 (%)
     - Rest offset (mV)
   * - whole
     - 3.44
     - 3.45
     - 1.75
     - 2.96
     - -4.0
   * - ideal gm
     - 1.61
     - 1.62
     - 0.68
     - 1.47
     - -2.5
   * - ideal conveyor
     - 2.02
     - 2.02
     - 0.26
     - 2.00
     - -1.8
   * - ideal conveyor, shifted
     - 2.20
     - 2.21
     - 0.90
     - 2.01
     - -4.0

On the schematics of every block the split is the same, with slightly higher figures.

.. list-table:: Schematic, THD at OUT (%) and rest offset (mV)
   :header-rows: 1
   :widths: 28 18 18

   * - Case
     - tt, 15.18 uA
     - ff_cold, 10.74 uA
   * - whole
     - 1.93, -4.4
     - 3.72, -4.4
   * - ideal gm
     - 0.87, -2.9
     - 1.72, -2.9
   * - ideal conveyor
     - 1.20, -1.7
     - 2.12, -1.8
   * - ideal conveyor, shifted
     - 1.33, -4.4
     - 2.37, -4.4

What sets the distortion
------------------------

The figures in this section are from the extracted core unless the schematic is named.

The transconductor is the larger source. With an ideal conveyor the THD at NO is 1.14% at tt and
2.02% at ff_cold, nearly all of it third harmonic, against 0.83% and 1.61% that the conveyor
leaves with an ideal transconductor. Most of the transconductor's second harmonic comes
from the rest offset of NO, which unbalances the pair. Moving the ideal-conveyor case from its
own -1.8 mV to the whole section's -4.1 mV raises its second harmonic from 0.16% to 0.52% at tt
(from -1.8 mV to -4.0 mV and from 0.26% to 0.90% at ff_cold). The conveyor's own part of that
offset, which is the rest offset of the ideal-gm case, is -2.6 mV at tt and -2.5 mV at ff_cold,
a little under two thirds.

THD at OUT exceeds THD at NO by at most 0.009% in any case on either netlist, and that is all the
buffer adds. Added as phasors (the h2_*_deg and h3_*_deg figures), the harmonics of the ideal-gm
case and of the shifted ideal-conveyor case come within 11% of those of the whole section (13% on
the schematic), so the shares above can be read as independent. The sum falls short of the whole
section, by at most 5% at tt and by 9 to 12% at ff_cold on either netlist.

Split at the scaled x port
--------------------------

The conveyor now takes y from a divider of ratio 0.5 and runs its x port at two units a half,
and the follower, the sinking half and the lower level-shift diode run at one drain voltage
(doc/, scaled x port). The tables below are from one run of ``make thd-split`` on the cells
committed with this page, at tt, ss_cold and ff_cold, each case at the 4 MHz bias of the whole
section. The figures before the change are from the same bench on the schematic of the cells
of commit b7dc152. Harmonics are read at NO, as THD / HD2 / HD3 in percent.

.. list-table:: Extracted core
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - tt, 15.96 uA
     - ss_cold, 15.82 uA
     - ff_cold, 11.44 uA
   * - whole
     - 1.30 / 0.50 / 1.20
     - 1.83 / 0.64 / 1.71
     - 2.42 / 1.02 / 2.19
   * - conveyor alone (ideal gm)
     - 0.48 / 0.46 / 0.14
     - 0.56 / 0.52 / 0.19
     - 0.79 / 0.72 / 0.30
   * - pair alone (ideal conveyor)
     - 1.12 / 0.16 / 1.11
     - 1.64 / 0.37 / 1.60
     - 1.98 / 0.25 / 1.96
   * - rest offset of NO, whole and ideal gm (mV)
     - -0.7, +0.9
     - -3.4, +0.8
     - -2.2, -0.6

.. list-table:: Schematic, before and after
   :header-rows: 1
   :widths: 28 24 24 24

   * - Case
     - tt
     - ss_cold
     - ff_cold
   * - whole, before
     - 1.92 / 1.07 / 1.59
     - 3.54 / 2.66 / 2.33
     - 3.71 / 1.94 / 3.15
   * - whole, after
     - 1.33 / 0.52 / 1.22
     - 1.87 / 0.69 / 1.74
     - 2.51 / 1.15 / 2.22
   * - conveyor alone, before
     - 0.87 / 0.43 / 0.76
     - 1.24 / 0.64 / 1.07
     - 1.72 / 0.64 / 1.59
   * - conveyor alone, after
     - 0.44 / 0.41 / 0.15
     - 0.50 / 0.46 / 0.19
     - 0.72 / 0.64 / 0.31
   * - pair alone, before
     - 1.19 / 0.17 / 1.18
     - 1.71 / 0.36 / 1.67
     - 2.11 / 0.28 / 2.09
   * - pair alone, after
     - 1.15 / 0.17 / 1.14
     - 1.67 / 0.37 / 1.63
     - 2.02 / 0.27 / 2.00
   * - rest offset of NO, whole, before and after (mV)
     - -4.4, -1.4
     - -10.1, -4.1
     - -4.4, -2.9

The conveyor's third harmonic fell by four to five times, as half the signal at twice the rest
current predicts, and its rest offset with an ideal transconductor is now under 1 mV on the
extracted core, because its halves carry the same current at rest (ratio 0.98 to 1.01 at these
corners, thd bench). Alone it is under 0.6% at tt and ss_cold and 0.79% at ff_cold, almost all
second harmonic, which the balance at rest does not remove. The pair alone is unchanged and is
now the larger share everywhere, mostly third harmonic. Most of the whole section's rest
offset is now the pair's own (-4.4 mV at ss_cold with an ideal conveyor), because the pair's
two sides run at different drain voltages. Scaling the pair's input, which is not built yet,
addresses both.

Second harmonic at the fold
---------------------------

With an ideal transconductor the conveyor's distortion was almost all second harmonic (0.64% at
ff_cold on the schematic, previous section), although its halves carry the same current at
rest. The even-order path is the fold node. The fold sits one V_SG of the folding cascode (xpc)
above its gate line vpc, and xpc carried the fold current less the sourcing half's current, 2J
at rest, which swung by a factor of about four for a 50 mV input at ff_cold. Because V_SG is a
steep function of that current, the fold swung 34.0 mV with 9.0 mV of second harmonic. The fold
source's drain junctions, which are most of the fold's capacitance, and the output conductance
of the fold source and of the sourcing half turn that swing into current that never reaches
z. The sinking half's node nn swings nearly as far but almost linearly, because the pfet diode's
law undoes the sinking device's.

The figures below come from the halves testbench (``make halves``, benches/conveyor_halves.sp),
schematic, at the 4 MHz bias that the bench finds by the search of benches/thd.sp on a whole
section. It holds z and the summing-node sink at VCM, injects a current across one half at a
time (xmu from fold to x, xmn from nn to s) and reads it at z, then drives 50 mV peak at 1 MHz
and at 10 kHz and reads the harmonics of the z current and of the fold. "Before" is the cells of
commit 04e4c58, "after" the cells committed with this section.

.. list-table:: Halves testbench, ff_cold, schematic
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Sourcing half, before
     - Sinking half, before
     - Sourcing half, after
     - Sinking half, after
   * - IBIAS (uA)
     - 10.99
     - 10.99
     - 10.95
     - 10.95
   * - Current at rest (uA)
     - 5.74
     - 5.64
     - 5.72
     - 5.63
   * - V_DS at rest (mV), fold to x for xmu, nn to s for xmn
     - 718
     - 415
     - 719
     - 415
   * - Gain into z at 10 kHz
     - 0.978
     - 0.969
     - 0.986
     - 0.969
   * - Lag at 1, 2 and 4 MHz (deg)
     - 0.75, 1.43, 2.81
     - 1.89, 3.78, 7.55
     - 0.55, 1.05, 2.06
     - 1.90, 3.79, 7.58
   * - Single pole with the lag at 2 MHz (MHz)
     - 80
     - 30
     - 109
     - 30

.. list-table:: Halves testbench, z current and fold, 50 mV peak on the input, schematic
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure, before / after
     - tt
     - ss_cold
     - ff_cold
   * - z current at 1 MHz, HD2 / HD3 (%)
     - 0.46 / 0.18, 0.32 / 0.22
     - 0.50 / 0.25, 0.33 / 0.30
     - 0.72 / 0.38, 0.46 / 0.48
   * - z current at 10 kHz, HD2 / HD3 (%)
     - 0.14 / 0.18, 0.00 / 0.22
     - 0.22 / 0.25, 0.05 / 0.30
     - 0.23 / 0.38, 0.06 / 0.48
   * - Fold at 1 MHz, first / second harmonic (mV)
     - 28.1 / 5.1, 13.3 / 1.7
     - 26.5 / 5.7, 12.4 / 1.9
     - 34.0 / 9.0, 14.7 / 2.6

The halves' gains into z differ by 1% at 10 kHz, and the sinking half lags by 2.4 degrees more
at 2 MHz, which is the pole of the sensing mirror's gates at nn. Neither sets the second
harmonic. Three runs of a copy of the testbench with one element added, not kept in the project,
show where it comes from (ff_cold, 10.99 uA, cells of commit 04e4c58, HD2 of the z current at
1 MHz):

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Element added
     - HD2 (%)
   * - none
     - 0.72
   * - 0.2 pF from the fold to VSS
     - 1.06
   * - 0.4 pF from nn to VSS
     - 0.76
   * - xpc replaced by an ideal source that holds the fold at its rest voltage, its current
       copied into z
     - 0.36

The fold source now has six units instead of four, and the summing-node sink six units to
balance it. The folding cascode is two 16/0.5 devices (xpc, xpcb), so that it runs at the
density of the pmos line's cascode xpdc and the fold rests at the level of xpd's drain, as
before. xpc then rests at 4J and its current swings by a factor of under two, and the fold's
second harmonic falls from 9.0 to 2.6 mV at ff_cold. 1/Rx = gm and the x port are untouched.
The fold's swing had also cancelled part of the x port's third harmonic, so HD3 rises a little.

.. list-table:: thd_split bench, THD / HD2 / HD3 at NO (%), ``make thd-split``
   :header-rows: 1
   :widths: 30 24 24 24

   * - Case
     - tt
     - ss_cold
     - ff_cold
   * - IBIAS, schematic, before and after (uA)
     - 15.39, 15.36
     - 15.33, 15.31
     - 10.99, 10.95
   * - conveyor alone, schematic, before
     - 0.44 / 0.41 / 0.15
     - 0.50 / 0.46 / 0.19
     - 0.72 / 0.64 / 0.31
   * - conveyor alone, schematic, after
     - 0.34 / 0.29 / 0.17
     - 0.39 / 0.31 / 0.23
     - 0.56 / 0.41 / 0.39
   * - pair alone, schematic, before
     - 1.15 / 0.17 / 1.14
     - 1.67 / 0.37 / 1.63
     - 2.02 / 0.27 / 2.00
   * - pair alone, schematic, after
     - 1.15 / 0.17 / 1.14
     - 1.68 / 0.37 / 1.63
     - 2.02 / 0.27 / 2.01
   * - whole, schematic, before
     - 1.33 / 0.52 / 1.22
     - 1.87 / 0.69 / 1.74
     - 2.51 / 1.15 / 2.22
   * - whole, schematic, after
     - 1.26 / 0.39 / 1.20
     - 1.81 / 0.58 / 1.72
     - 2.40 / 0.99 / 2.18
   * - rest offset of NO, whole and ideal gm, schematic, before and after (mV)
     - -1.4, +0.2 and -1.3, +0.3
     - -4.1, +0.1 and -4.0, +0.1
     - -2.9, -1.4 and -2.8, -1.3
   * - conveyor alone, extracted, before (IBIAS 15.96, 15.82, 11.44 uA)
     - 0.48 / 0.46 / 0.14
     - 0.56 / 0.52 / 0.19
     - 0.79 / 0.72 / 0.30

The extracted cases after the change have not been run, because the drawn conveyor and bias
mirror do not carry the new devices yet. The layout must add, with every other device as it is:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block
     - Instances added
   * - conveyor
     - xpcb, pfet_01v8_lvt 16/0.5, drain z, gate vpc, source fold, body VDD, in parallel with xpc
       (the folding cascode doubles to 32/0.5)
   * - bias_mirror
     - xpf5 and xpf6, pfet_01v8_lvt 96/6, drain biasf, gate vpb, source and body VDD, as xpf1 to
       xpf4
   * - bias_mirror
     - xns5 and xns6, nfet_01v8 16/2, drain sinkc, gate vnb, source and body VSS, as xns1 to xns4
   * - bias_mirror
     - xnsc5 and xnsc6, nfet_01v8_lvt 8/0.5, drain sink, gate ibias, source sinkc, body VSS, as
       xnsc1 to xnsc4

The fold source now delivers 1.53 times IBIAS at 20 uA (bias_mirror block bench, schematic, tt,
ss_cold and ff_cold), so the fold_ratio row of the bias mirror's own configuration, 0.95 to
1.05, must move with the layout. The conveyor's resistance bench feeds the fold and the sink
with 1.5 IBIAS to match the section, and reads 5.09 to 6.89 kOhm over the five corners at
20 uA (schematic), against 5.11 to 6.91 kOhm before.

Other forms were tried on the schematic at ff_cold and ss_cold (thd_split bench, conveyor
alone, THD / HD2 / HD3 at NO in percent):

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Form
     - ff_cold
     - ss_cold
   * - Six fold and sink units, xpc alone. The cascode at twice xpdc's density lifts the fold,
       and NO rests at -3.7 mV (whole) against -2.9 mV.
     - 0.57 / 0.42 / 0.38
     - 0.40 / 0.33 / 0.23
   * - Five fold and sink units, xpc and an 8/0.5 xpcb
     - 0.59 / 0.46 / 0.37
     - 0.41 / 0.35 / 0.22
   * - Eight fold and sink units, xpc alone. NO rests at -4.6 mV (whole), and the whole section
       reads 2.65% at ff_cold.
     - 0.56 / 0.40 / 0.39
     - 0.39 / 0.31 / 0.23
   * - Four fold units, xpc and xpcb, the sinking half's copy (xpn3c, xpn3cb) into the fold
       instead of z, so xpc carries the whole z current. The fold's second harmonic falls to
       4.1 mV (copy of the halves testbench), but the copy into z loses its saturation margin,
       and the headroom bench reads -43 mV at 10 uA and -129 mV at 50 uA at ss_cold.
     - 0.55 / 0.45 / 0.32
     - 0.39 / 0.36 / 0.15

The change costs noise, power and a little gain at 20 MHz. The table gives the figures that
moved most, from the same runs on both cells, schematic.

.. list-table::
   :header-rows: 1
   :widths: 40 30 15 15

   * - Run
     - Figure
     - Before
     - After
   * - noise, ff_hot, 20 uA
     - output noise (uVrms)
     - 253.4
     - 274.2
   * - power, tt, 20 uA
     - power (mW)
     - 0.468
     - 0.485
   * - ac, ff_hot, 2 uA
     - lowest gain, at 20 MHz (dB)
     - -0.976
     - -1.027
   * - ac, 20 uA, five corners
     - highest gain, worst (dB)
     - 0.791
     - 0.731
   * - ac, ss_cold, 50 uA
     - lowest gain (dB)
     - -0.948
     - -0.930
   * - rest, ff_hot, 2, 20 and 50 uA
     - NO against VCM (mV)
     - 11.0, 2.6, 4.2
     - 11.9, 3.1, 4.8
   * - rest, ss_cold, 2, 20 and 50 uA
     - NO against VCM (mV)
     - -5.3, -3.7, -1.6
     - -5.9, -3.6, -1.5
   * - psrr, ss_hot and ss_cold, 50 uA
     - supply rejection (dB)
     - 22.0, 23.6
     - 22.1, 23.7
   * - thd, tt, ss_cold, ss_hot, ff_cold, ff_hot
     - THD (%)
     - 1.33, 1.88, 0.78, 2.51, 1.02
     - 1.27, 1.82, 0.73, 2.40, 0.95

At ff_hot and 2 uA the added drains on z account for 0.015 dB of the lower gain at 20 MHz (same
run with their AD and PD set to zero, -1.012 dB), and the rest was not split. Supply rejection
rose by 0.04 to 0.7 dB at 2, 20 and 50 uA at ss_hot and ss_cold, stab reads 13.6% at ff_cold on
both cells, and the headroom bench reads the same least margins within 1 mV (37.2, 66.0 and
2.9 mV at ss_cold, -391, -235 and -305 mV at ff_hot, where the flipped follower sets them).

Running it
----------

``make thd-split`` writes a configuration build/thd_split/thd_split.toml that includes
signoff/priphase.toml and adds the bench thd_split, then runs, for each of tt, ss_cold and
ff_cold,

::

    signoff sim -j 1 --out build/thd_split/extracted_tt build/thd_split/thd_split.toml thd_split --corner tt --samples 0

and the same with ``--schematic`` into build/thd_split/schematic_tt. The extracted runs simulate
the drawn bias mirror, conveyor, transconductor and section capacitor from their extracted
netlists, and the buffer and test block from their schematics. The small-signal values, f90 of
each case and the rest offsets are printed in run.log, the harmonics (model/thd_split.py) in
post.log, under build/thd_split/<netlist>_<corner>/spec/thd_split/<corner>/. In the run quoted
here the simulation took 45 to 50 seconds on one core for an extracted netlist and about
20 seconds for the schematics.

``make halves`` writes a probe copy of the conveyor into build/halves, with a current source across
each half and a meter in its drain, and runs benches/conveyor_halves.sp on the schematic at tt,
ss_cold and ff_cold (``HALVES_CORNERS`` picks others), about 30 seconds a corner on one core.

With the loop cascodes
----------------------

The loop's drains now sit on a gate of their own above s (doc/, loop cascodes on a gate above
s), with the fold repair above in place. ``make thd-split`` on the cells committed with this
page gives, at NO:

.. list-table:: thd_split bench, THD / HD2 / HD3 at NO (%), ``make thd-split``
   :header-rows: 1
   :widths: 34 22 22 22

   * - Case
     - tt
     - ss_cold
     - ff_cold
   * - Conveyor alone, extracted
     - 0.48 / 0.47 / 0.09
     - 0.46 / 0.44 / 0.13
     - 0.64 / 0.58 / 0.27
   * - Pair alone, extracted
     - 1.14 / 0.16 / 1.13
     - 1.68 / 0.37 / 1.64
     - 2.05 / 0.26 / 2.03
   * - Whole, extracted
     - 1.16 / 0.16 / 1.14
     - 1.69 / 0.25 / 1.67
     - 2.16 / 0.39 / 2.13
   * - Conveyor alone, schematic
     - 0.43 / 0.42 / 0.11
     - 0.41 / 0.38 / 0.16
     - 0.60 / 0.52 / 0.30
   * - Pair alone, schematic
     - 1.17 / 0.17 / 1.15
     - 1.72 / 0.38 / 1.67
     - 2.09 / 0.28 / 2.07
   * - Whole, schematic
     - 1.21 / 0.27 / 1.18
     - 1.76 / 0.40 / 1.72
     - 2.28 / 0.64 / 2.18

The conveyor alone meets 0.6% at tt and ss_cold but reads 0.64% at ff_cold on the extracted
core (0.60% on the schematic), mostly second harmonic. Six fold units no longer set it: eight
units and a doubled second folding cascode read 0.61% at ff_cold on the schematic against
0.60%. The sinking half's cascode now swings its V_GS with the sinking current, which in weak
inversion does not shrink with width, and its source moves the sinking half's V_DS; the
follower's drain does not move with it, as it did when both followed nn. In the whole section
the second harmonic is 0.39% at ff_cold, against 1.01% before the loop cascodes, and the pair's
third harmonic sets THD.
