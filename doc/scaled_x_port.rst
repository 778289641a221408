Scaled x port
=============

The conveyor's y input takes INP through a matched resistive divider of ratio k = 0.5, from INP
to VCM, and the x port runs at twice its current at the same current density. The x port then
sees half the signal, its large-signal law is set by k v/(n U_T), and 1/Rx = gm still holds by
construction, because the divider ratio and the device count are both exact ratios of
identical parts.

Circuit
-------

Units are as in the core: nfet_01v8_lvt 7/1.4 for every gm device, each at J = IBIAS/4 at rest.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Change
   * - Divider
     - Two legs of four identical sky130_fd_pr__res_high_po_1p41 segments, 10.6 um long,
       about 2.7 kOhm each with their heads, so about 10.9 kOhm a leg. The upper leg runs from
       INP to y and the lower leg from y to VCM, interdigitated with a dummy segment at each end.
       No DC current flows, because INP and VCM rest at the same voltage.
   * - x port
     - The source follower into x (xmu) and the sinking device (xmn) are two units each,
       so each carries 2J at rest. The translinear loop (y follower, two level-shift diodes)
       stays at one unit and J, so the loop equation is unchanged at equal density.
   * - Sensing mirror
     - The pfet_01v8 sensing diode of the sinking half, its copy to the sink at x and its copy
       into z, with their lvt cascodes, become two devices each, and the nmos sink at x two
       devices, so every device keeps its present density at 2J.
   * - Fold
     - Unchanged, four units (4J) into the fold node. At rest the x port takes 2J and passes
       2J into z, and the sinking copy adds 2J, so the summing-node sink (4J) still balances.

Small-signal law
----------------

The x-port conductance of the doubled port is 2/Rx, where Rx is the resistance of the present
single-unit port. The y input sees k (V_INP - V_CM), so the current at x and into z is
k 2/Rx (V_INP - V_CM) = (V_INP - V_CM)/Rx at k = 0.5. H(s) is unchanged.

The Thevenin resistance at y is 5.4 kOhm. With about 0.1 pF there (gate of the follower,
wiring, resistor body) the pole lies near 290 MHz and costs 0.02 dB and 4 degrees at 20 MHz.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Quantity
     - Estimate
   * - Distortion, conveyor alone
     - The x port's cubic term falls by about k^2 / 2 for half the signal and twice the rest
       current, so the conveyor alone goes from 1.61% to about 0.5% at ff_cold.
   * - Class-AB peak
     - At ff_cold and the 4 MHz bias (11.2 uA, J = 2.8 uA) a 50 mV peak gives 6.2 uA at x.
       With I_mu I_mn = (2J)^2 the sourcing half peaks at 9.5 uA, under the fold's 11.2 uA.
   * - Noise
     - The divider's thermal noise at y is 4kT times 5.4 kOhm, 8kT times R_leg once referred
       to the input through k, and reaches OUT through the conveyor's path, which falls off
       above f90. At 20 uA and tt (f90 4.8 MHz) about 48 uVrms from 10 kHz to 20 MHz, added in
       quadrature to 166 to 194 uVrms today.
   * - Loading
     - 21.8 kOhm from INP to VCM against the 100 Ohm source: -0.04 dB, flat in frequency.
   * - Ratio error and mismatch
     - k depends only on the ratio of identical segments, so process and temperature leave it
       at 0.5. The kit's mismatch of 2.06% um over the square root of the area gives 0.53% a
       segment and 0.27% a leg, so sigma(k)/k is about 0.19%. That adds 0.002 in quadrature to
       dc_gain_sigma (0.027 today) and about 0.02 dB to the flat rows' spread. ngspice models no
       voltage coefficient for this resistor.
   * - Headroom
     - y and u swing 25 mV instead of 50 mV for a 50 mV input, which returns 25 mV on the u
       feed at ss_cold and 50 uA. The doubled sensing devices keep their V_SG.
   * - Power
     - The sinking half, its sensing copy to x and its copy into z each take J more from VDD:
       +3J, 27 uW at tt and 20 uA, about 0.465 mW in all against 0.55 mW.

Resistor choice
---------------

res_xhigh_po loses its temperature coefficient in ngspice, is slow and can settle on a false
operating point, so the divider uses res_high_po at 1.41 um, whose segments are wide enough
for matching at a small count. The noise bench must show the divider's contribution, because a
poly resistor that makes no noise in .noise would hide it.

Equal drain voltages in the loop
--------------------------------

At rest x equals y, so the sinking half xmn carries the follower's current only if both run at
one V_DS. Today the follower's drain is the flipped follower's node q and the sinking half's
drain is nn, one pfet_01v8 V_SG below VDD. At ss_cold and the 4 MHz bias they run at 1.02 V and
0.25 V, the halves carry 4.15 and 3.26 uA, and NO rests 10 mV low. The doubled port doubles
that current and would put NO 15.6 mV low (thd_split bench, schematic, 15.8 uA).

The follower gets a cascode whose gate is one nfet V_GS above nn. The sensing pair becomes
two devices whose cascodes part at nd: one cascode returns its current into nn directly, the
other through an lvt diode (xgr, gate and drain g, source nn). The follower's cascode xmfc is the
same device at the same current with its gate on g, so its source, the follower's drain,
sits at nn. Both have their body on VSS, and both sources sit at nn, so body effect cancels.
The diode carries the second sensing device's current into nn, so nn still takes the whole
sensed current and the sinking half's copies keep their ratio.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Case
     - Estimate
   * - Room at ss_cold
     - q sits 0.8 V above nn, so xmfc has room. The follower runs at nn - s, as xmn does.
   * - Room at ff_hot
     - q sits about 0.1 V below nn. xmfc then runs in triode and the follower's drain follows
       q, which keeps the follower's present room (0.13 V at 2 uA) less a few millivolts.
   * - g against its feed
     - g is one V_GS above nn, and the sensing cascode that feeds it needs its V_DSAT under nd.
   * - Rest offset at the 4 MHz bias
     - Within 3 mV at tt, ss_cold, ss_hot and ff_cold, about 3 mV at ff_hot, where the
       cascode is in triode (operating point of this first form, schematic). The built design's
       figures are in the README's results.

The loop drains have since moved to a gate of their own above s (doc/, loop cascodes on a gate
above s).

Changes after review
--------------------

Four changes followed the review and the first runs of the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Change
     - Reason and figure
   * - The second sensing device feeds g directly, without a cascode
     - The cascode into g left the device in triode at ss_cold and 50 uA (design review, W1).
       Its own V_SD is now VDD - g, 0.41 V there.
   * - The lower level-shift diode (xma, gate and drain a) passes its current through a
       cascode of its own, gated by g, into a
     - With the follower and the sinking half at nn's level but the diode at one V_GS, the
       sourcing half still carried 9% less than the sinking half at ss_cold (ratio of the
       halves 0.91, thd bench). The lower devices of the loop now run at one V_DS, and the
       ratio of the halves is 0.97 to 1.02 at the five corners (thd bench, schematic). The
       sourcing half's drain sits on the fold, which is not tied to that level, so a small
       difference remains.
   * - A 0.2 pF MIM across the upper leg of the divider, top plate on y
     - The divider's pole and the loop's heavier gates raised flat_max at ff_hot and 20 uA to
       1.01 dB on the drawn core (design review, V1). With the capacitor y leads slightly at
       20 MHz, and flat_max reads 0.91 dB (extracted core, ``signoff run``).
   * - The transconductor's pair drawn as two 3.5 um fingers a unit, as the conveyor's units
     - The kit bins 3.5 um and 7 um apart, so the pair and the x port differed by 4.6% on the
       drawn core at ss_cold and 50 uA.
