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
present cells at tt, ss_cold and ff_cold. Each table names the netlist it was taken from.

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
