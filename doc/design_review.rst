Design review
=============

The plan was reviewed before design by three passes that had only the specification and the
plan, and a second reading of the plan added three cases (S1 to S3). The table keeps each
failing case, its severity, the fix, and the test or run that covers it. Figures are from the
schematic. In this first table "sign-off run" is ``signoff run signoff/priphase.toml`` on the
first cut on transistors (commit d070915, four corners), and each figure names its bench and
corner.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - R1
     - The x port is driven at its sources, so body effect gives 1/Rx = gm (1 + eta) against a
       plain gm in the transconductor, and a follower with its body on VSS has a gain of 0.82 to
       0.85. The DC gain reads 1.3 to 1.9 dB high and the buffer loses 1.5 dB.
     - serious
     - Every nfet whose source follows the signal (x-port follower, the level-shift diodes, the
       sinking device, the transconductor pair, the buffer follower, the series gate) sits in an
       isolated p-well with its body on its source. The buffer's level shift keeps its body on
       VSS, because it sits inside the flipped follower's loop and its well capacitance raised
       the overshoot from 12% to 19% (stab bench on a copy with the well).
     - Rows flat_max and flat_min. DC gain at 10 kHz and 20 uA (ac bench, sign-off run): -0.11
       dB at tt, -0.34 at ss_cold, -0.34 at ss_hot, +0.13 at ff_cold. Buffer gain over +-50 mV
       (buffer bench): -0.33 dB at fast process, 105 C, 1.98 V, 2 uA.
   * - R2
     - At ss_cold a pfet_01v8_lvt needs 0.68 to 0.85 V of V_SG, so any pfet source at VCM, x,
       y, NC or NO leaves the device below it in triode.
     - serious
     - No pfet has its source at VCM, x, y, NC or NO. The x port is nfet_01v8_lvt only, its
       sourcing current is sensed by folding, its sinking half by a pmos diode on VDD.
     - ``make headroom`` (outside CI; ac bench at ss_cold, +-50 mV at the input, switches and
       devices without current left out). Least V_DS - V_DSAT: 14 mV at 2 uA (conveyor's pmos
       sensing diode), 43 mV at 10 uA (same device), -78 mV at 50 uA (conveyor's flipped-follower
       shunt). The 50 mV target is not met yet.
   * - R3
     - Above f90 the capacitor loads the source with about 1/(2 gm), so 100 Ohm and a 50 Ohm
       gate cost more than 1 dB at 20 MHz at ss_cold and ff_cold.
     - serious
     - C is 5 pF with every current halved; the series gate is nfet_01v8_lvt, 184 um at
       0.35 um, 25 Ohm at ss_cold.
     - Rows flat_max and flat_min. Gain at 20 MHz and 20 uA (ac bench, sign-off run): +0.14 dB
       at tt, -0.06 at ss_cold, +0.08 at ss_hot, +0.16 at ff_cold. Series gate 19, 25, 35 and 11
       Ohm at tt, ss_cold, ss_hot, ff_cold (test block testbench).
   * - R4
     - The THD window was set at tt, but at ff_cold the 4 MHz bias falls and THD estimates reach
       1.3 to 2.8%.
     - serious
     - Tuning is judged at ff_cold and ss_hot; the inversion level was set for tuning range.
       THD is not fixed yet.
     - Row thd: 4.18% at ff_cold with the search ending at 9.8 uA, 2.26% at tt (thd bench,
       sign-off run). Listed as pending.
   * - R5
     - H = +j at f90, so a bench reading the lag between zero crossings reads -90 on a correct
       section, and an unsigned reading passes a section of the wrong sign.
     - serious
     - Phase is the signed phase of OUT against INP, 180 at DC and 90 at f90, in tune, func and
       the measurement code.
     - Unit tests: a lagging section must not read 90 degrees and has no f90, a lagging
       transient reads negative phase. Row function: 89.8 to 89.9 degrees at every corner.
   * - R6
     - A DC-gain read with +-20 mV steps is not small-signal at 2 uA and reads 9 to 15% high.
     - serious
     - The read uses +-5 mV steps.
     - dcgain bench, no mismatch, 20 uA: 0.988 at tt, 0.962 at ss_cold, 0.962 at ss_hot, 1.017
       at ff_cold.
   * - R7
     - VCM carries about 60 uA peak and enters H with 2 gm Z_VCM; from a plain divider its ripple
       would reach OUT almost whole.
     - serious
     - VCM stays a pin with its drive stated (10 Ohm or less, ripple under 0.2 mV, see S3).
     - Transfer from VCM ripple to OUT at 1 MHz (psrr bench, sign-off run): +5.7 dB (1.93 times)
       at tt and 20 uA, +1.7 to +3.7 dB at 2 uA. Row psrr_vcm.
   * - R8
     - At 2 uA the buffer's shunt carries the load's 30 uA against a 6 uA follower and
       overshoots 50 to 65%.
     - minor
     - The flipped follower is compensated by a MIM with a series diode whose resistance tracks
       IBIAS, sized at 2 uA and ss_cold.
     - Row stability: 11.9% at worst (ff_cold), 9.1% at tt (stab bench, sign-off run).
   * - R9
     - Block parameters of the same corner make model_fp pass almost by construction.
     - minor
     - The model bench also prints, with no row, the error of a prediction from the two reads
       with the stored tt parameters (typical_fp_error_pct).
     - Model bench (``signoff sim signoff/priphase.toml model``, extracted core): 2.4% at worst
       with the same corner's parameters, and up to +31.6% (ss_hot, 50 uA) and -26.4% (ff_cold,
       50 uA) with the tt parameters. The datasheet states this under the tester's prediction.
   * - R10
     - VCM on the positive input and the inverted output make a negative conductance at NO.
     - minor
     - NO on the positive input, the output sinks gm (V_NO - V_CM).
     - Row transconductor_sign (gmblock bench): the current into NO falls by 140 uS (ss_hot) to
       185 uS (ff_cold) per volt on NO.
   * - S1
     - In a flipped follower the follower's V_DS is V_GS(shunt) + V_GS(follower) - VCM, about
       zero at fast process, 105 C, 1.98 V and 2 uA, where no corner looks. The case held for
       the plan.
     - serious
     - A wide nfet level shift between the follower's drain and the shunt's gate.
     - Row buffer_hot_fast (buffer bench, fast process, 105 C, 1.98 V, 2 uA): 117 mV of
       V_DS - V_DSAT over +-50 mV.
   * - S2
     - Supply rejection is judged at 20 uA alone, while the admittance at NO falls with bias.
       The case held in part: 2 uA reads 34.6 dB at ss_hot, close to the limit, and 50 uA fails
       for another cause, the level-shift feed in the conveyor running out of headroom.
     - serious
     - Rows psrr_low_bias and psrr_high_bias, since replaced by the locked row psrr at 2, 20
       and 50 uA.
     - psrr bench, sign-off run: 34.6 dB at 2 uA (met), 19.1 dB at 50 uA and ss_cold (missed,
       pending).
   * - S3
     - The 0.5 mV of VCM ripple that the plan allowed uses the whole supply-rejection budget.
       The case held: at tt and 20 uA, 50 mV on VDD leaves 34 uV and 0.5 mV on VCM leaves
       0.97 mV at OUT, 34 dB together.
     - serious
     - The datasheet allows 0.2 mV of ripple on VCM for 50 mV on VDD; the psrr bench adds it in
       the worst phase.
     - Row psrr_vcm: 41.5 dB at tt and 20 uA, 31.8 dB at ss_cold and 20 uA, 18.6 dB at ss_cold
       and 50 uA (missed, pending).

Review of the first cut
-----------------------

The first cut on transistors was read as netlists and run with its benches at the locked
corners and at crossings of the specification's ranges (C1 to C12). The table gives each case,
its fix, and the row or run that covers it now. Figures are from ``signoff run
signoff/priphase.toml`` on the tree committed with this file, with the conveyor,
transconductor, bias mirror and section_cap drawn and extracted, at the five corners tt,
ss_cold, ss_hot, ff_cold and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - C1
     - The conveyor's flipped follower keeps 12 mV of V_DS at fast process, 105 C, 1.98 V and
       2 uA, and the section is dead there.
     - serious
     - An lvt source follower on a unit of current between the follower's drain and the
       shunt's gate, with a 2/2 nfet gate on q as the loop's dominant pole.
     - Row stability at ff_hot: 12.0% (stab bench). Row function at ff_hot: 90.1 degrees.
       Follower margin 0.13 V at ff_hot and 2 uA (operating-point probe, schematic).
   * - C2
     - The summing node rests up to 15 mV from VCM at the first four corners and 31 to 46 mV
       at fast process and 105 C.
     - serious
     - pfet_01v8 sensing mirrors on a cascode line of their own, a cascoded summing-node sink,
       96/6 pmos bias units, gm units of twice the area. Rows rest_offset and
       rest_offset_hot_fast_low_supply, from a transient after a supply ramp.
     - rest bench: -9.8 mV at ss_cold and 20 uA, +8.3 mV at ff_hot and 2 uA, 2.8 mV at ff_hot
       carried to 1.62 V (met). The schematic with its estimated loads (``make schematic-run``)
       reads -10.2 mV at ss_cold and 50 uA.
   * - C3
     - THD 1.7 to 4.2% at the first four corners and 11.2% at ff_hot.
     - serious
     - Balance and headroom first (C1, C2). A transconductor with the x port's own class-AB law
       was built and run, and set aside (THD attempt 4 of the design failures). The split of
       the distortion between the blocks is recorded in doc/.
     - Row thd: 0.96% at ss_hot to 3.45% at ff_cold (thd bench). Listed after five attempts.
       Row thd_hot_fast_low_supply: 1.27% (met).
   * - C4
     - The level shift of THD attempt 2 was set aside for 0.2 dB of supply rejection.
     - serious
     - The level shift is in the design (C1), and the supply rejection at 2 uA was mended
       separately in the bias line and the buffer.
     - Row psrr at 2 uA: 34.3 dB at ss_cold, 35.3 dB and more at the other corners (met).
   * - C5
     - Supply rejection at ss_cold and 50 uA is 19.1 dB.
     - serious
     - Row psrr locked at 2, 20 and 50 uA. The buffer's level shift no longer has its drain on
       VDD.
     - Row psrr: 26.7 dB at ss_cold and 27.9 dB at ss_hot, at 50 uA (listed); 43.7 dB at
       20 uA.
   * - C6
     - The buffer takes about 60% of the current.
     - minor
     - The buffer's follower, zero and level shift cut from 3, 3 and 1.5 to 2, 2 and 1 x IBIAS.
     - Row power: 0.437 mW at tt and 20 uA (power bench), against 0.532 mW before.
   * - C7
     - The flat rows under 30 mismatch samples read -0.88 dB at worst.
     - minor
     - The threshold-mismatch budget in doc/ ranks the devices: the x port's translinear loop,
       the sinking half's mirror and the transconductor's load. Those three groups now have
       twice their first area.
     - flat_min_mismatch -0.70 dB and flat_max_mismatch +0.79 dB on the extracted core (met).
       dc_gain_sigma 0.027 (stretch, listed), where the threshold budget expects 0.031.
   * - C8
     - A fault planted in the conveyor's schematic no longer reaches a drawn conveyor.
     - serious
     - z_mirror_ratio patches the conveyor's cell file and the layout script together, and its
       build step redraws the layout.
     - Fault z_mirror_ratio, caught by flat_min on the extracted core.
   * - C9
     - Block testbenches exist for the buffer and the test block only, with the kit by an
       absolute path.
     - minor
     - Block testbenches for the conveyor and the transconductor, the kit found under
       $PDK_ROOT, run at the corners and crossings by ``make blocks``.
     - The crossing table in doc/. No block stops working at a crossing.
   * - C10
     - Drawn cells hold ideal wire and well estimates, which LVS rejects.
     - serious
     - The four drawn cells hold devices only. section_cap's VSS port is a substrate tap ring.
       The schematic figures of the README come from ``make schematic-run``, which puts the
       estimates back into a copy of the cell files.
     - Configurations conveyor, transconductor, bias_mirror and section_cap: DRC, LVS and one
       row each, all passed.
   * - C11
     - Headroom at ss_cold is spent (-78 mV at 50 uA).
     - serious
     - Row headroom at ss_cold and ff_hot, 2, 10 and 50 uA, over every device that carries
       current but the test-mode switches. The cascodes on vps and their diode are lvt and the
       input leg's cascodes twice as wide (four attempts in the design failures).
     - headroom bench: 30.5, 59.5 and -7.8 mV at ss_cold (2, 10 and 50 uA, the last on the u
       feed); -73 to -304 mV at ff_hot (the low-voltage cascode of the pmos reference). Listed.
   * - C12
     - The offset and THD at fast process, 105 C and 1.62 V fall on no corner.
     - minor
     - Rows rest_offset_hot_fast_low_supply and thd_hot_fast_low_supply.
     - 2.8 mV and 1.28% (rest and thd benches), met.

Review of a class-AB core
-------------------------

A design note proposed a folded flipped follower, with q one pmos V_SG below VDD so that the
follower and the sinking half share their drain voltage, and a transconductor made as a second
copy of the x port's class-AB pair. One review pass that had only the specification and that
note found the cases below (ngspice decks of its own and hand calculation). The folded follower
was not built, and the class-AB transconductor was run and set aside (THD attempt 4).

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 55

   * - Id
     - Failing case
     - Severity
     - Disposition
   * - A1
     - The folded follower's loop has a return ratio of +78 to +105 at every corner and bias,
       so it latches (tt, 2 uA: q at 13 mV with the sinking half at 110 uA; ss, -40 C, 50 uA:
       q at VDD with the sinking half off).
     - serious
     - Confirmed by an operating point of the circuit (q at VDD, follower at 5 aA). Not built;
       the follower keeps its nmos shunt, driven through an lvt level shift (C1).
   * - A2
     - Ideal matched class-AB laws leave 2.2% of third harmonic at ss, -40 C and 2.3% at ff,
       -40 C with 5/1 units at a 4 MHz pole, because the phase of H at f90/4 is 152 degrees and
       the cubic terms do not cancel. 2/1 units bring it under 0.8% at every corner, with C
       between 2.6 and 4.7 pF.
     - serious
     - Not fixed: 2/1 units put u at 1.60 V at ss_cold and 50 uA. Recorded with the THD
       attempts; thd is listed.
   * - A3
     - u leaves its feed 0.12 V at ss, -40 C, 50 uA with INP at VCM + 50 mV, and the sourcing
       half then rests at 0.80 I_q.
     - serious
     - Holds in the built design: the headroom bench reads -58 mV at ss_cold and 50 uA.
       Listed under headroom and psrr.
   * - A4
     - The rest offset of NO reaches 12.3 to 15.4 mV systematically, and the 5/1 units'
       threshold mismatch alone gives 4.2 mV of sigma at NO.
     - serious
     - Partly fixed (cascoded sink, pfet_01v8 mirrors); -11.8 mV at ss_cold is listed. The
       mismatch record ranks the devices that set the sigma.
   * - A5
     - Supply rejection through the u feed is -19.7 dB at ss, -40 C, 50 uA.
     - serious
     - Holds: row psrr reads 24.0 dB there and is listed.
   * - A6
     - NO copies VCM's ripple at unity gain, and VCM carries the capacitor current.
     - serious if VCM came from the rail
     - VCM is a pin with its drive stated (10 Ohm, 0.2 mV of ripple, R7 and S3); row psrr_vcm
       adds that ripple.
   * - A7
     - At ss, -40 C, 50 uA and INP at VCM - 50 mV, s sits at 0.105 V and the shunt is in
       triode at the signal peak.
     - minor
     - The built shunt is 16/1; the headroom bench covers both signs of the input.
   * - A8
     - The note departed from the specification's differential-pair transconductor and did
       not mention the deep n-well of the isolated p-wells.
     - minor
     - The transconductor stays a differential pair; the drawn conveyor and transconductor
       place their isolated p-wells over deep n-well.

Review of the core repairs
--------------------------

The repairs of C1 to C12 changed the conveyor's follower, the sensing mirrors, the summing-node
sink, the bias line and the buffer. A design note of those changes (doc/, core repairs) had one
review pass that had only the specification and that note. It rebuilt each cell in ngspice from
the note alone, with ideal reference currents, and found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 55

   * - Id
     - Failing case
     - Severity
     - Disposition
   * - B1
     - At ff, 105 C, 1.98 V and 2 uA the follower keeps 53 mV of V_DS - V_DSAT at VCM and 6 mV
       at VCM + 50 mV, and that stage alone gives 1.64% THD for a 50 mV input at 2 uA. A
       level-shift current that does not scale with IBIAS keeps 99 mV.
     - serious
     - Held in part. The review's cell carried a shunt current of IBIAS/4; in the section it
       carries three rest currents, and the operating-point probe of the section reads 0.13 V
       at VCM. THD is judged at the 4 MHz bias (11 to 16 uA), and the review's figure for the
       stage at 10 uA is 0.02%. No row covers THD at 2 uA. The section has no
       reference but IBIAS, so a constant level-shift current was not built.
   * - B2
     - The 96/6 feed of q couples VDD into q through its drain junction, and its follower cell
       alone reads -33.1 dB at ss, -40 C, 2 uA against -38.8 dB with a 32/2 feed.
     - serious
     - Not seen in the section, where the 96/6 bias line raised supply rejection at 2 uA from
       33.2 dB to 34.3 dB (psrr bench, extracted core), because several paths partly cancel at
       the summing node. The row psrr is met at 2 uA and listed at 50 uA.
   * - B3
     - The summing-node sink's units sit at 55 to 88 mV of V_DS if their gates are on the
       IBIAS pin, or need 0.81 V if they are stacked diodes.
     - serious
     - Not held: the units' gates are on the vnb line and their cascodes' gates on the IBIAS
       pin, as in the input leg, so the units sit at the diode's V_DS, 0.5 to 0.75 V. The note
       did not say where the gates go.
   * - B4
     - The vps diode cannot carry a unit's current at 50 uA, and vps falls to 29 mV at ss,
       -40 C, 1.62 V, with the nmos unit under it at 29 mV of V_DS.
     - minor
     - Held: the headroom bench reads -58 mV on that unit at ss_cold and 50 uA. The cascodes on
       vps stay saturated (the review's deck, 0.12 V of margin at least). Listed under headroom.
   * - B5
     - The note's own figures miss the limits of THD, supply rejection and rest offset without
       saying so.
     - serious
     - The note now points to the results table of the README, and every missed row is in
       signoff/pending.
   * - B6
     - With the level shift drawing from the follower's feed, the follower keeps 2 x IBIAS and
       the shunt gate loads x, so the buffer's stability needs a new run with the real load.
     - minor
     - The follower keeps 2 x IBIAS as before the change, the load of 2 pF and 20 kOhm returns
       to VCM, and row stability, with that load, reads 13.6% at worst (stab bench, extracted
       core).

Review of the scaled x port
---------------------------

The design note of the scaled x port (doc/, scaled x port) had three review passes, each with
only the specification and that note and with small decks of its own on the kit. The first
(V1 to V4) covers the divider and the doubled port, the second (W) the follower's cascode, and
the third (X) the changes made after the first two.
Figures in the dispositions are from ``signoff sim --schematic signoff/priphase.toml`` runs
made while designing, unless they name the extracted core, which means ``signoff run`` on the
cells committed with this table.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 55

   * - Id
     - Failing case
     - Severity
     - Disposition
   * - V1
     - The note gave the divider's pole at y as 0.02 dB at 20 MHz, but a delay in the 1/Rx
       path raises the allpass gain by about 8.7 dB times omega_p tau. With the divider's pole
       and the level-shift diodes now driving two gates each, the review estimates +0.26 dB at
       tt and +0.31 dB at ff, -40 C, a 2% lower f90 at 6 MHz and -0.66 degrees at 2 MHz.
     - serious
     - Held. On the drawn core flat_max read 1.01 dB at ff_hot and 20 uA, over its row. A MIM
       of 9.85 um a side (about 0.2 pF) across the upper leg of the divider now makes y lead a
       little at 20 MHz, and flat_max reads 0.91 dB (extracted core, ``signoff run``). The level-shift diodes at
       two units on a doubled u feed were tried as well and lowered the DC gain at ss_cold and
       50 uA from -0.99 dB to -1.05 dB (ac bench, schematic), so they stay at one unit. The
       model bench fits the x-port and z poles from the conveyor's own block run, which
       includes the divider and the capacitor, and model_fp and model_phase stay met.
   * - V2
     - The loop (y follower and level-shift diodes) now refers to INP through 1/k, so its
       noise power rises four times, and the note left it unchanged.
     - minor
     - Held. The noise bench reads 213 uVrms at tt and 251 uVrms at ff_hot, 20 uA, against 167
       and 194 uVrms before (extracted core), under 300 uVrms. The divider's own share, summed
       from the per-device output of the noise bench at tt in a one-off run during design, on
       the schematic and with the .noise summary switched on, is 48.2 uVrms, so the poly
       segments do make noise in .noise.
   * - V3
     - Half the signal at twice the rest current halves i_x / I_rest once, so the cubic term
       falls by k^2, not k^2 / 2.
     - minor
     - Held. The distortion split reads the conveyor alone at 0.79% at ff_cold, of which 0.30%
       third harmonic, against 1.61% and 1.47% before (``make thd-split``, extracted core).
   * - V4
     - Each segment's head is 8% of it and mismatches at 6.3% over the square root of its
       width, so sigma(k)/k is 0.23%, not 0.19%.
     - minor
     - Held. 0.23% adds 0.002 in quadrature to dc_gain_sigma.
   * - W1
     - The sensing cascode that fed g needs its own V_SD and the sensing device's under VDD - g,
       which is V_SG(pfet_01v8) - V_GS(xgr), 0.23 V at ff, 105 C, 1.98 V and 2 uA. With an
       ideal bias the review's deck starves the g feed at ss, 105 C and 2 uA, and drives the
       sensing device into triode at ss_cold and 50 uA.
     - serious
     - Held. On the drawn core the g-side cascode sat 78 mV into triode at ss_cold and 50 uA
       and carried 4.0 uA of 12.5 uA, and the DC gain there read -1.36 dB (headroom and ac
       benches). That cascode is gone: the second sensing device feeds g directly, at the
       V_SD that g leaves it, 0.41 V at ss_cold and 50 uA. Covered by rest_offset and the ac
       rows.
   * - W2
     - At ff_hot the follower's cascode runs in triode, and its drop grows with bias, 48 mV at
       50 uA, where the note claimed a few millivolts.
     - minor
     - Held. The cascode xmfc sits at 1 mV of V_DS at ff_hot and 2 uA, so the headroom row,
       which counts every device that carries current, reads -410 mV there. The follower
       itself keeps 117 mV of V_DS - V_DSAT at ff_hot and 2 uA, against 130 mV before, and
       448 mV at 50 uA (headroom bench tables at rest), and stab reads 13.6% at worst
       (extracted core).
   * - X1
     - The diode's cascode sits at V_SG(pfet) - VDD/2 of V_DS, which has no room at ff, 105 C,
       1.98 V and 2 uA (-0.13 V in the review's estimate), so xma's drain falls 0.13 to 0.20 V
       under the others there and the halves' ratio would reach 1.03 to 1.05.
     - serious
     - Held in part. At ff_hot and the 4 MHz bias the halves' ratio reads 0.99 (thd bench,
       extracted core), but at ff_hot and 2 uA both new cascodes run in triode and NO rests
       12.5 mV high (rest bench), over the rest_offset row, which is listed. Longer sensing
       devices would lower nn at ff_hot but take room from the sinking half at ss_cold, and
       were not tried.

Review of the drawn scaled x port
---------------------------------

The drawn core with the scaled x port was read as netlists and run at the five corners, with a
probe of the 1 MHz ripple on inner nodes (E1 to E6). The dispositions name the runs made on the
cells committed with this table: ``signoff run`` for the extracted core, ``make supply-split``
for the path table (schematic, doc/, supply-path split), ``make thd-split`` for the distortion
split.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 55

   * - Id
     - Failing case
     - Severity
     - Disposition
   * - E1
     - Supply rejection at 50 uA fell to 22.7 dB at ss_hot, and NO itself carried -25.1 dB of
       the ripple there, -34.7 dB at ss_cold and 50 uA and -35.5 dB at ff_hot and 2 uA. The u
       feed, with 0.23 V of V_SD at ss_hot, sets the ripple at 50 uA.
     - serious
     - Open in part. The paths were split at all fifteen points (``make supply-split``, before
       and after pages). g no longer follows VDD: the loop's drains sit on a gate above s, and
       g's share at 50 uA fell from -37 to -39 dB to -75 to -82 dB. The x port passes only the
       difference of the u and q feeds' fractional ripples, and at 50 uA the u feed's V_SD is
       VDD/2 less the x port's V_GS by construction, 0.17 V at ss_cold, so no cascode fits
       above u. Three attempts on the feeds are in the design failures (supply rejection of the
       feeds at 50 uA). NO reads -25.5 dB at ss_hot and -35.6 dB at ss_cold at 50 uA, -36.6 to
       -39.2 dB at 2 uA and -40.3 to -43.7 dB at 20 uA (psrr bench, no_ripple_db, extracted
       core), so the -40 dB target is met at 20 uA only. The psrr row at OUT reads 42.8 dB at
       2 uA and 40.0 dB at 20 uA at worst and is listed at 50 uA.
   * - E2
     - The follower's and the diode's cascodes ran in triode at ff_hot and 2 uA, and NO rested
       12.5 mV from VCM there, over the rest_offset row.
     - serious
     - Held. Every loop drain sits a step above s on a gate of its own (doc/, loop cascodes on
       a gate above s), the sinking half is cascoded to the same level, and a start-up kick
       brings the pmos line up in time. NO rests within 8.6 mV of VCM at 2, 20 and 50 uA at
       every corner and at ff_hot carried to 1.62 V (rest bench, extracted core), and the
       rest_offset row is met again. Every conveyor device is saturated. The halves' ratio is
       within 3% at 2 uA but reads 0.90 to 0.97 at 20 and 50 uA, because the u feed sits near
       triode at 50 uA and the sinking half's drain sits above the others (rest bench,
       halves_ratio).
   * - E3
     - The conveyor alone gave 0.79% of THD at ff_cold, 0.72% second harmonic, against 0.6%.
     - moderate
     - Held in part. The fold, not a gain difference of the halves, carried the second
       harmonic (doc/, distortion split, second harmonic at the fold). Six fold units and a
       second folding cascode brought the conveyor alone to 0.59% at ff_cold and 0.42% at
       ss_cold before the loop cascodes. With them it reads 0.46% at ss_cold but 0.64% at
       ff_cold, from the sinking half's cascode (``make thd-split``, extracted core, doc/,
       distortion split, with the loop cascodes).
   * - E4
     - flat_ends_min at ff_hot and 2 uA reads -1.02 dB, not split.
     - moderate
     - Open. It reads -1.04 dB on this design (ac bench, extracted core). The buffer is
       replaced next, which changes this loss, so it was not split here.
   * - E5
     - The pending reason for psrr named the buffer alone.
     - minor
     - Held. The pending reasons follow the split on this design.
   * - E6
     - Noise has less room than planned: 251 uVrms at ff_hot and 20 uA.
     - minor
     - Open. The fold repair adds two fold and two sink units, and noise reads 274 uVrms at
       ff_hot (noise bench, extracted core), under 300 uVrms. The pair's divider is sized next.

Review of the loop cascodes
---------------------------

The design note of the loop cascodes (doc/, loop cascodes on a gate above s) had one review
pass with only the specification and that note and small device decks of its own, with 300 to
400 mismatch samples of the kit's models. The dispositions name runs of this design.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 55

   * - Id
     - Failing case
     - Severity
     - Disposition
   * - F1
     - At ff_hot and 2 uA q sits 0.18 V above s and the step has a floor of about 0.09 V, so
       the follower's cascode keeps a mean of 33 mV of margin in the review's rebuild, and 1.5
       to 3% of mismatch samples fall under 25 mV. xgd's 1.3 um2 alone gives 4.8 mV of sigma.
     - moderate
     - Open. The headroom bench reads 2.8 mV on that cascode at ff_hot and 2 uA with the input
       at +-50 mV on the schematic and 18.7 mV on the extracted core, positive but under the
       headroom row's 50 mV, which stays listed.
       A larger xgd at a lower density ratio lowers the step's spread but raises its floor,
       which this q does not leave room for; the shunt's short channel did not lift q by
       itself (the review found 0.472 against 0.477 V of V_GS at 2 uA).
   * - F2
     - At ss_cold and 50 uA nn sits 0.26 V above s, and the sinking half's cascode keeps about
       25 mV in the review's rebuild, under 25 mV in 43 to 49% of samples.
     - moderate
     - Open. With the cascode at 30/0.5 for the DC gain at 50 uA (design failures, loop drains
       on a gate above s) it keeps 5.5 mV at ss_cold and 50 uA (headroom bench, schematic). The
       cascode at the follower's density, which the review proposes, was tried and lowered the
       DC gain at ss_hot and 50 uA to -1.165 dB and raised THD at tt to 1.65%.
   * - F3
     - The sinking half's drain sits 36 to 45 mV above the follower's at ff_hot and 2 uA, so it
       carries 4 to 6% more current, over the 3% ratio of the halves.
     - moderate
     - Held in part. The rest bench reads a halves' ratio of 0.97 to 1.01 at 2 uA at every
       corner (extracted core), and NO rests within 8.6 mV of VCM. At 20 and 50 uA the ratio
       reads 0.90 to 0.97, listed in the review of the drawn scaled x port (E2).
   * - F4
     - A 0.1 us supply ramp at ff_hot and 2 uA makes the kick pull the unit current to 5.4
       times its final value, and vpb dips 167 mV below its rest.
     - minor
     - Held. The kick is now 2/1 and its sensor 2/6 (design failures, slow start at 2 uA): NO
       rises 52 mV at ff_hot after the rest bench's 2 us ramp, against 0.33 V with the kick at
       2/0.5. A ramp of 0.1 us was not run.

Found sound in the review: the density ratios, the step's lower bound at ss_cold and 50 uA, the
room above the cascodes at q and a at ss_cold, the kick's leakage when off (0.34 nA at ff_hot),
and the capacitance on g. The review did not run the cells, so the loop's stability rests on the
stab bench (13.6% at worst) and the rest bench's settling.

Review of the documents
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 47

   * - Id
     - Failing case
     - Severity
     - Fix
   * - D1
     - The documents did not say that the supply-rejection figures assume an IBIAS current
       that does not follow VDD, put the pin near 1.2 V, and promised the prediction without
       same-corner parameters.
     - minor
     - Stated in the datasheet's IBIAS rows and README.
