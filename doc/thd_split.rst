Distortion split
================

The thd row (50 mV peak at 1 MHz on INP, IBIAS set for a 90 degree frequency of 4 MHz, at most
1.5%) is missed at every corner but ss_hot and ff_hot. This section splits the distortion of the
section between the conveyor, the transconductor and the buffer at tt and at ff_cold, the worst
corner. One block at a time is replaced by an ideal linear stand-in of the same small-signal
value at the operating point of the whole section. The stand-ins exist only in the diagnostic
testbench benches/thd_split.sp and are not part of the design, so no figure below is a
sign-off figure.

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
small-signal value must keep the 90 degree frequency, and every case comes within 0.5% of 4 MHz.

.. list-table:: Small-signal values at 1 MHz, extracted core
   :header-rows: 1
   :widths: 40 20 20

   * - Value
     - tt
     - ff_cold
   * - IBIAS (uA)
     - 15.60
     - 11.09
   * - 1/Rx (uS), lag (deg)
     - 136.1, 1.48
     - 122.1, 1.62
   * - gm (uS), capacitance (fF)
     - 139.1, -31.7
     - 122.4, -33.1
   * - z line output (uS), capacitance (fF)
     - 0.063, 63.2
     - 0.052, 58.2
   * - f90 whole, ideal gm, ideal conveyor (MHz)
     - 4.000, 4.006, 3.989
     - 3.997, 4.003, 3.984

Results
-------

Harmonics are read at NO from an FFT over the last two of five periods. THD takes harmonics 2 to
9 (thd_pct of model/measure.py), and the rest offset is V(NO) - V(VCM) at the operating point.

.. list-table:: tt (1.8 V, 27 C), extracted core, IBIAS 15.60 uA
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Case
     - THD at NO (%)
     - THD at OUT (%)
     - HD2 (%)
     - HD3 (%)
     - Rest offset (mV)
   * - whole
     - 1.81
     - 1.82
     - 1.02
     - 1.50
     - -4.8
   * - ideal gm
     - 0.81
     - 0.82
     - 0.39
     - 0.71
     - -3.2
   * - ideal conveyor
     - 1.12
     - 1.12
     - 0.13
     - 1.11
     - -1.8
   * - ideal conveyor, shifted
     - 1.27
     - 1.28
     - 0.61
     - 1.12
     - -4.8

.. list-table:: ff_cold (1.98 V, -40 C), extracted core, IBIAS 11.09 uA
   :header-rows: 1
   :widths: 28 12 12 12 12 12

   * - Case
     - THD at NO (%)
     - THD at OUT (%)
     - HD2 (%)
     - HD3 (%)
     - Rest offset (mV)
   * - whole
     - 3.47
     - 3.48
     - 1.89
     - 2.90
     - -4.9
   * - ideal gm
     - 1.57
     - 1.58
     - 0.60
     - 1.45
     - -3.3
   * - ideal conveyor
     - 1.96
     - 1.96
     - 0.21
     - 1.95
     - -1.9
   * - ideal conveyor, shifted
     - 2.24
     - 2.24
     - 1.07
     - 1.96
     - -4.9

On the schematics of every block the split is the same, with slightly higher figures.

.. list-table:: Schematic, THD at OUT (%) and rest offset (mV)
   :header-rows: 1
   :widths: 28 18 18

   * - Case
     - tt, 15.00 uA
     - ff_cold, 10.65 uA
   * - whole
     - 1.97, -5.2
     - 3.75, -5.4
   * - ideal gm
     - 0.86, -3.7
     - 1.67, -3.8
   * - ideal conveyor
     - 1.18, -1.8
     - 2.04, -1.9
   * - ideal conveyor, shifted
     - 1.38, -5.2
     - 2.42, -5.4

The whole case reproduces benches/thd.sp, run on the same four netlists and corners (IBIAS and
THD at OUT agree to the digits printed).

What sets the distortion
------------------------

The transconductor is the larger source. With an ideal conveyor the section keeps 1.12% at tt
and 1.96% at ff_cold, nearly all of it third harmonic, against 0.81% and 1.57% that the conveyor
leaves with an ideal transconductor. Most of the second harmonic comes from the rest offset of NO,
which unbalances the pair. Moving the ideal-conveyor case from its own -1.8 mV to the whole
section's -4.8 mV raises its second harmonic from 0.13% to 0.61% at tt (0.21% to 1.07% at
ff_cold), and two thirds of that offset is the conveyor's own (the rest offset of the ideal-gm
case). The buffer adds at most 0.011%. Added as phasors (the h2_*_deg and h3_*_deg figures), the
harmonics of the ideal-gm case and of the shifted ideal-conveyor case come within 12% of those of
the whole section on the extracted core (13% on the schematic), so the shares above can be read
as independent.

Running it
----------

``make thd-split`` writes a configuration build/thd_split/thd_split.toml that includes
signoff/priphase.toml and adds the bench thd_split, then runs, for each of tt and ff_cold,

::

    signoff sim -j 1 --out build/thd_split/extracted_tt build/thd_split/thd_split.toml thd_split --corner tt --samples 0

and the same with ``--schematic`` into build/thd_split/schematic_tt. The extracted runs simulate
the drawn bias mirror, conveyor, transconductor and section capacitor from their extracted
netlists, and the buffer and test block from their schematics. The small-signal values, f90 of
each case and the rest offsets are printed in run.log, the harmonics (model/thd_split.py) in
post.log, under build/thd_split/<netlist>_<corner>/spec/thd_split/<corner>/. A run takes about
35 seconds on one core.
