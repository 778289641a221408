Design failures
===============

Each entry gives what went wrong in the schematic or the layout, why, and what was changed.
Every figure is from the schematic unless its entry names the extracted core or an extraction.
A figure that names a bench comes from that bench of the project at the design's state of the
time. A figure marked "core deck" comes from a plain ngspice deck of the
bias mirror, conveyor and transconductor alone, INP driven through 100 Ohm and the capacitor from
INP to the summing node, which was run while designing and is not kept in the project.

Leaking well junction model
---------------------------

The p-well to deep n-well junction was first modelled with the kit's
sky130_fd_pr__model__parasitic__diode_pw2dn on every isolated well. Inside the conveyor the
operating point then showed about 0.8 uA leaving the node between the two level-shift diodes
through a junction biased 0.9 V in reverse (core deck, operating point at tt). The same diode alone, and the same circuit with a
0 V source in series with the diode, showed picoamperes. The operating point with the diode
connected directly is wrong, so every well junction is now a linear capacitor estimated at
0.9 V of reverse bias (0.28 fF/um2 and 0.3 fF/um). The drawn and extracted layout replaces these
estimates.

Bias mirror held off at power-up
--------------------------------

The first bias mirror took its nmos cascode gate from a leg fed by the pmos line, while the pmos
line was fed through an nmos cascode on that gate. With no current anywhere both lines stay off,
a second operating point that a supply ramp can find. The input leg is now a stacked pair of
diodes (a unit array under an lvt cascode) and the IBIAS pin itself is the cascode gate line, so
every bias voltage follows from IBIAS alone.

Channel-length modulation in the unit devices
---------------------------------------------

With 0.5 um pmos and 1 um nmos units the copies differed from the reference by 7 to 46%, because
their drains sat anywhere between 0.2 V and 1.2 V from the rail. The conveyor's follower feed
carried 8 uA for a 5.5 uA reference (core deck, tt, 20 uA) and the z output was unbalanced. The units are now 2 um
long (nmos 16/2, pmos 32/2), the pmos reference is a low-voltage diode under a cascode so that
its drain sits where the copies sit, and the follower feed is cascoded.

Fold node pushed into the supply
--------------------------------

The pmos cascode gate was first made by a diode of one thirty-second of the unit's W/L. In
strong inversion that put the fold node within 0.1 V of VDD, the fold source fell into triode
and the z output lost half of its bias. The diode is now one sixteenth of the unit's W/L, which
leaves the fold source and the cascodes in saturation from 2 to 50 uA at ss_cold.

DC gain 0.8 to 1.5 dB low
-------------------------

The first complete core read a DC gain at the summing node of -0.8 dB at tt and -1.5 dB at
ss_cold at 20 uA (core deck, 10 kHz). The copy of the sinking half into z ran at 0.36 V of V_DS while its diode ran at
0.85 V, so the copy delivered 9% less than the diode; the level-shift feed, at 0.2 V from VDD
at ss_cold, took a further 3 to 5%. The sinking half is now sensed by a low-voltage diode with
the same cascode gate as its copy into z, and the copies were widened so that both stay in
saturation. The DC gain from the source to OUT at 20 uA now lies between -0.34 and +0.13 dB at
the four corners (ac bench, gain at 10 kHz, sign-off run).

Unbalanced class-AB pair and THD
--------------------------------

THD is over its limit at every corner (1.73% to 4.18%, thd bench). Three attempts are recorded here.

The follower that sets the sinking half's source node runs at 0.25 V of V_DS while the sinking
device runs at 0.8 V, so at zero input the sinking half carries 13% more than the sourcing half.
The odd symmetry of the class-AB pair is then lost and the second harmonic at the summing node
rises above the third. At ff_cold the follower's drain, referred to VSS, sits at its source,
which is referred to VCM, and the follower leaves saturation.

1. Cascoding the follower's feed and narrowing the flipped follower's shunt, which raises the
   follower's drain, took THD at the summing node from 2.8% to 2.1% at tt and 14 uA (core
   deck). This is in the design: the thd bench reads 2.26% at tt and 4.18%
   at ff_cold.
2. A level shift (an lvt follower on a unit of current) between the flipped follower's drain and
   its shunt, with 0.3 pF on that drain for the loop's stability, puts the follower at 0.45 to
   1.2 V of V_DS at every corner. A sign-off run of that variant read THD of 1.71% at tt, 2.66%
   at ss_cold, 1.26% at ss_hot and 3.47% at ff_cold, but supply rejection at 2 uA fell to
   33.8 dB at ss_hot, under its own row's 34 dB, and power rose to 0.539 mW. It was not taken.
3. Splitting the distortion at tt and 14 uA (core deck with the level shift of attempt 2) with one block
   replaced by an ideal transconductance: the real conveyor alone gives 1.0% and the real
   transconductor alone 1.45%, mostly third harmonic. The differential pair runs in moderate
   inversion at the 4 MHz bias, because its W/L is set by tune_high at ss_hot and 50 uA.
   Degeneration small enough to keep tune_high (at most about 1.3 kOhm a unit) would lower the
   pair's third harmonic by about 12% only. More current at a lower W/L would linearise the pair
   but does not fit the power limit with the present buffer.

Series gate too resistive at ss_cold
------------------------------------

A series transmission gate on nfet_01v8 read 163 Ohm at ss_cold with both ends at mid-supply,
because its threshold there is 0.79 V (test block bench). The gate is now nfet_01v8_lvt at
0.35 um, 184 um wide, which reads 25 Ohm at ss_cold and 35 Ohm at ss_hot.

Buffer overshoot and the compensation zero
------------------------------------------

A plain MIM from the follower's drain to VSS left the flipped follower overshooting 40 to 80%
for a 10 mV step (buffer testbench). A series resistance in the MIM's return, made by a diode fed
from the buffer's bias so that the zero follows IBIAS, brought it to 13 to 18%; a faster level
shift (1.5 times IBIAS) and a smaller shunt brought the buffer alone under 8% at every corner.
Halving the diode's current to save power took the section in test mode back to 27%, so the
diode runs at three times IBIAS.

Buffer power
------------

The first buffer drew 8.8 times IBIAS besides three times IBIAS through its bias pin, and the
section read 0.638 mW at tt and 20 uA (power bench) against 0.55 mW. The bias pin now takes
IBIAS/2 and the buffer's pmos copies are ratioed from it, and the level shift runs at 1.5 times
IBIAS. The section reads 0.532 mW.

Buffer supply rejection at ss_cold
----------------------------------

With 0.5 um pmos sources in the buffer the section read 28.2 dB of supply rejection at ss_cold
and 20 uA (psrr bench), while the same run probed at the summing node read 49 dB: the follower's source changed
its current with VDD through its output conductance and moved OUT with it. The follower's
source and its bias diode are now 1 um long, which gives 34.9 dB there. The zero's feed had to
follow, and at 0.5 um its copies had carried twice their nominal current.

Level-shift feed at 50 uA
-------------------------

At ss_cold and 50 uA the level-shift node of the conveyor sits 0.15 V below VDD, the pmos
copy that feeds it leaves saturation, and VDD ripple reaches the sourcing half of the x port.
Supply rejection there is 19.1 dB (psrr bench, own row at 50 uA). A longer feed device changed
its current against the unit reference and spread the DC gain at 20 uA over 0.7 dB between
corners (core deck), so it was taken back. The row is listed as pending.

Conveyor dead at fast process, 105 C and 1.98 V
-----------------------------------------------

With the fifth corner locked, the fast and hot corner at 1.98 V read 100% overshoot and 11.2%
THD (stab and thd benches). The conveyor's flipped follower left its follower
V_GS(shunt) + V_GS(follower) - VCM of V_DS, 12 mV there at 2 uA, and the summing node sat
835 mV above VCM. A folded follower was tried first, with q one pmos V_SG below VDD from a
pmos sensor whose current a nmos mirror took to the shunt. That loop has one inversion too
many, so it is positive feedback, and the operating point latched with q at VDD and the
follower off (operating point at tt, 2 uA, follower current 5 aA). The follower now drives the
shunt through an lvt source follower on a unit of current (the level shift of THD attempt 2
above), which keeps 0.13 V of margin on the follower at fast process, 105 C, 1.98 V and 2 uA.
Without more capacitance on q that loop rang, and stab read 43% to 166% and thd 12% to 19%,
so a 2/2 nfet gate on q makes q the loop's dominant pole.

Sensing mirrors at fast process and 105 C
-----------------------------------------

With the conveyor alive at ff_hot the summing node rested 35 mV from VCM there at 2 uA (rest
bench). The pfet_01v8_lvt sensing diode of the sinking half, 16/0.5, needs only 0.09 V of V_SG
at that corner, so its low-voltage cascode had no room and the copy into z carried 0.95 uA for
the diode's 0.69 uA. The sensing diode, its copies and the transconductor's load are now
pfet_01v8, whose V_SG stays between 0.64 V and 1.15 V, on a cascode line of their own (vps).
The first vps diode, 1/0.5, had a quarter of the cascodes' W/L instead of a sixteenth, and the
sensing diode sat in triode (headroom bench, -420 mV); it is 0.42/1.

Sink against fold at the summing node
-------------------------------------

The constant sink at the summing node and the conveyor's fold source come from the nmos and
the pmos lines. With the sink uncascoded at VCM and its diode at one V_GS, the sink read 6.5%
more than the fold source at 2 uA and 3% more at 20 uA (operating-point probe, tt), about 6 mV
of rest offset at 2 uA. The sink is now cascoded from the IBIAS line as the input leg is, and
the two agree within 0.4%.

Unequal drain voltages in the class-AB loop
-------------------------------------------

At ss_cold the follower runs at 0.76 V of V_DS and the sinking half, whose drain sits one
pfet_01v8 V_SG below VDD, at 0.23 V, so the sinking half carries 20% less than the follower
and the summing node rests 11 to 12 mV low (rest bench). The x-port units at 10/2 instead of
5/1 brought the difference to 6% at 20 uA, but the follower loop then rang (stab 32% to 75%) and
the gain peaked by 0.86 dB at 20 MHz (ac bench, ff_cold), so they were taken back. A cascode
that gives both devices the same drain voltage needs one more V_GS above s, which the follower
does not have at fast process and 105 C. With the units at twice their area for matching
(next entries but one) the extracted core reads -9.7 mV at ss_cold and 20 uA, under the row's
10 mV, and the schematic with its estimated loads -10.1 mV.

Supply rejection at 2 uA
------------------------

The level shift raises q, so the follower's feed lost its cascode, and at 2 uA supply
rejection fell to 33.2 dB at ss_hot and 33.3 dB at ff_hot (psrr bench). Probing the summing
node with one device at a time fed from a clean supply showed the feed's output conductance
as the largest path (summing node from -34.7 dB to -48.0 dB). A 96/6 feed alone fixed that,
but at a different length from its reference it carried 9% less than the other feeds, and the
class-AB halves parted by as much (operating-point probe, tt, 20 uA). Every pmos unit of the
bias line is now 96/6. At 2 uA the buffer then added the larger part of the residue, as the
next entry shows.

Supply rejection in the buffer
------------------------------

At ss_cold and 50 uA the summing node carries -33.9 dB of the ripple but OUT carries -21 to
-25 dB (psrr bench with NO probed), so the buffer adds it. With the drain of its level shift
on a clean supply OUT read -41.9 dB, and with the follower's pmos feed on a clean supply
-45.3 dB. Three changes that kept the level shift's drain on VDD did not reach 34 dB: the level
shift at 1 um (24.7 dB), a third shunt device (26.4 dB), and every pmos of the buffer at twice
its width (23.7 dB). The level shift's drain now sits on the follower's drain, which the
follower's feed supplies, so the level shift no longer sees VDD. With three shunt devices
supply rejection at 2 uA read 33.9 dB at worst and at 50 uA 24.0 dB at ss_cold (psrr bench on
the extracted core), and with the larger units of the mismatch entry 34.3 dB and 26.7 dB. At 50 uA the follower's feed keeps only 0.1 V of V_SD at ss_cold and the
summing node itself reads -30.7 dB at ss_hot. A fourth shunt device gave 34.2 dB at 2 uA but
took the buffer follower's margin at fast process, 105 C and 1.98 V to 44 mV, under its row's
50 mV (buffer bench). The row psrr is listed.

Buffer current
--------------

The buffer carried 3 x IBIAS in its follower and in its compensation zero and 1.5 x IBIAS in
its level shift, about 60% of the section's current. Its feed now carries 3 x IBIAS, of which
the level shift takes 1 x IBIAS, and its zero 2 x IBIAS. The section reads 0.438 mW at tt and
20 uA (power bench, extracted core) with 13.6% overshoot at worst (stab bench).

Distortion with a class-AB transconductor
-----------------------------------------

Two more THD attempts were made after the follower's headroom fix, at the state of the level
shift above.

4. A transconductor with the conveyor's own class-AB law: a copy of the x port with NO on its
   follower, VCM on its x node and its inverted z into NO, fed by its own copies of the
   conveyor's feeds. At low frequency the two laws then cancel for any odd law. THD read 2.07%
   at tt, 2.38% at ss_cold, 1.59% at ss_hot, 3.56% at ff_cold and 2.25% at ff_hot (thd bench),
   against 1.27% (ss_hot) to 4.14% (ff_hot) with the differential pair in the same state. At
   the summing node at tt the third harmonic fell from 1.63% to 1.07%, but the second rose to
   1.77%, 2.93% at ff_cold, because the summing node rests a few millivolts from VCM and the
   transconductor copy then works off balance while the conveyor does not. The copy also peaked
   the gain at 20 MHz (1.0 dB at ff_hot, ac bench), took 0.07 mW more, and moved the DC gain to
   -0.38 dB at tt. It was not taken.
5. The same with the fold sources and sinks at 8 x IBIAS/4 instead of 4, to rule out the fold
   running dry at the class-AB peaks. The summing node then rested 16 mV from VCM at tt and the
   second harmonic rose to 2.78% at tt and 4.80% at ff_cold, so the fold was not the cause.

A review of the class-AB design note (design review, class-AB core) estimated from the pair's
simulated law that even ideal matched laws leave 2.2% of third harmonic at -40 C with 5/1 units,
and that 2/1 units would bring it under 0.8% at every corner with C between 2.6 and 4.7 pF,
at the cost of u reaching 1.60 V at ss_cold and 50 uA. The split of the distortion (recorded
in doc/, ``make thd-split``) puts the larger share in the transconductor, mostly third
harmonic, and most of the second harmonic on the summing node's rest offset. THD is listed
with 3.46% at ff_cold, 3.12% at ss_cold, 1.81% at tt, 1.26% at ff_hot and 0.97% at ss_hot (thd
bench, extracted core).

Saturation margin in the bias lines
-----------------------------------

The headroom row (at least 50 mV of V_DS - V_DSAT on every device that carries current, input
at VCM and +-50 mV, ss_cold and ff_hot, 2, 10 and 50 uA) read -0.3, 60 and -58 mV at ss_cold and
-73, -130 and -304 mV at ff_hot (headroom bench, extracted core, ``signoff run``). Three groups
of devices set it: the mirrors on the vps line at ss_cold (their diode's sink in triode at 50 uA, the
transconductor's load copy at 2 uA), the lvt cascodes gated by the IBIAS pin at ss_cold and
50 uA, and the low-voltage cascode xpdc of the pmos reference at ff_hot. Four attempts were
made, each run at the six points with the headroom bench on the schematic of the cell files
without estimated loads (``signoff sim signoff/priphase.toml headroom --schematic``), and with
the rest bench the same way where the pmos line moved.

1. The vps diode alone, pfet_01v8 at 1/1 and 2/1 instead of 0.42/1. At 1/1 ss_cold and 50 uA
   rose from -58 to -19 mV, but ss_cold and 2 uA fell from -13 to -38 mV and the sensing
   mirror at ff_hot and 2 uA to -17 mV. At 2/1 ss_cold and 50 uA read -31 mV, but 2 and 10 uA
   fell to -58 and -61 mV. The diode follows a log law at 2 uA and a square-root law at 50 uA,
   and the pfet_01v8 cascodes need 1.4 V of V_SG at ss_cold and 50 uA, so no width serves both
   ends. Not taken.
2. The vpc diode xpcd at 4/2, 6/2, 8/2, 10/2 and 12/2 instead of 2/2, with xpdc and the fold
   cascode xpc at twice their width. At 10/2 ff_hot read -19, 21 and 27 mV (2, 10 and 50 uA),
   but the rest offset at ss_cold and 50 uA moved from -10.1 to -12.6 mV (rest bench,
   schematic), over the rest_offset row, because the reference's V_SD fell against that of the
   uncascoded feeds of u and q. At 4/2, and at 6/2 with the wider cascodes, the offset moved by
   about 1.1 mV and ff_hot still read -144 and -59 mV at worst. At ff_hot and 2 uA the reference's
   own V_SG is 0.19 V, which cannot hold its V_DSAT (0.067 V) and the cascode's (0.073 V) with
   50 mV on each. Not taken.
3. The cascodes on vps (xpnc, xpn3c, xp1c, xp2c) and their diode in pfet_01v8_lvt, the diode at
   1/1, and the input leg's lvt cascodes at 16/0.5 instead of 8/0.5 so that the IBIAS pin sits
   lower. On the schematic ss_cold read 16, 48 and -0.1 mV. The rest offset at tt, ss_cold and
   ff_hot moved by at most 0.12 mV, the supply rejection at ss_cold by 0.04 dB at 50 uA (it rose
   1.4 dB at 20 uA), the flat gain at ff_hot by 0.02 dB and the THD at ff_cold by 0.01% (rest,
   psrr, ac and thd benches, schematic). Taken.
   The extracted core reads 30.5, 59.5 and -7.8 mV at ss_cold (``signoff run``), the last on
   the u feed xpu.
   With the IBIAS pin lower, every copy cascoded from it runs at a smaller V_DS than its
   diode, and the IMON copy now reads 1.3 to 1.4% under IBIAS at every corner against 0.9 to
   1.1% before (test block testbench, schematic, ``make blocks``).
4. The pmos reference as a plain diode, without xpdc. Every ff_hot point rose to 31 mV or more
   and ss_cold stayed at 1.3 mV, but the rest offset at ss_cold read -12.9 mV (schematic), for
   the same reason as in attempt 2. Not taken.

The row is listed with -73, -130 and -304 mV at ff_hot, all on xpdc. At that corner xpdc sits
in triode and the reference acts as a plain diode, which attempt 4 shows to cost the rest
offset at ss_cold. Freeing the reference would need the feeds of u and q at the reference's
drain voltage, which q's level at ss_cold and 50 uA does not allow today.

Headroom bench on the extracted core
------------------------------------

The first headroom bench probed named devices (@m.xdut.xconveyor.xmf...). The extracted
netlists number their devices anew, so every probe failed once the core was drawn. The bench
now writes ngspice's table of every MOS (show m : vds vdsat id) at the three input levels and
the margin is taken over all devices that carry current, the test-mode switches left out.

Mismatch on the extracted core
------------------------------

On the schematic the 30 mismatch samples read -0.98 dB at worst for flat_min_mismatch. On the
extracted core they read -1.40 dB, five samples under -1.0 dB, and dc_gain_sigma rose from
0.045 to 0.054 (ac and dcgain benches). The drawn units are split into fingers, each of which
draws its own mismatch, and the fixed seeds fall on other devices. The threshold-mismatch
budget (``make mismatch``) put 56% of the gain's variance in the x port's translinear loop,
21% in the sinking half's mirror and 17% in the transconductor's load. Those three groups now
have twice their area (the gm units 7/1.4, the mirror 22.6/0.7, the load 11.3/0.7, each at the
same W/L), and the extracted core reads -0.87 dB at worst, with dc_gain_sigma at 0.038. The
flat gain at 20 MHz rose from 0.62 dB to 0.88 dB at ff_hot (ac bench), because the larger gates
slow the x port and the load mirror. A sigma of 0.02 would need about six times the first area,
which was not tried, because twice the area already took the flat gain to 0.88 dB.

After the cascodes on vps became lvt (saturation margin entry above) the same rows read
-0.70 dB and 0.027 on the extracted core (``signoff run``). The threshold-mismatch budget (``make mismatch``)
reads 0.0311 both before and after that change, so the fall from 0.038 is the 30 fixed-seed
samples landing on another device list, not a better design. 0.03 is the figure to expect.

Top plate sheet counted as wiring
---------------------------------

The first drawing of section_cap covered the four units and the gaps with one metal4 sheet.
Magic's extraction (``signoff extract signoff/section_cap.toml section_cap``) then gave 228 fF
of wiring between top and bot, 4.6% of the array, because it counts metal4 over capm as metal4
to metal3 overlap although the capm plate lies between them. Each unit's top plate is now
contacted by two via3 columns under metal4 stripes, which a bar in the gap joins, and the same
extraction gives 55 fF.

Model poles fitted past 90 degrees
----------------------------------

The model bench first fitted each parasitic pole (buffer, x port, z mirror, transconductor) to
the phase of its block run at 20 MHz. At ss_hot and 2 uA the x-port loop and the z mirror have
their poles below 20 MHz, so their phase there had passed 90 degrees, the tangent changed sign,
and the time constants came out at -16 ns and -560 ns. The model's phase then never fell through
90 degrees and the bench stopped at that corner (``signoff sim signoff/priphase.toml model``,
extracted core). Each pole is now fitted at the highest frequency up to 20 MHz where its phase
is within 45 degrees, and the x-port pole at ss_hot and 2 uA comes out at 5.1 MHz.

Doubled x port and the rest offset
----------------------------------

With the divider of ratio 0.5 and the x port at two units a half (doc/, scaled x port), the
conveyor alone fell from 1.72% to 0.76% of THD at ff_cold and from 1.24% to 0.50% at ss_cold
(thd_split bench, schematic). The whole section did not follow: 3.97% at ss_cold against
3.54% before, because the doubled port also doubles the current by which its halves differ at
rest, and NO rested at -15.6 mV there (rest bench -15.5 mV at 20 uA, over the rest_offset row).
The halves differ because the follower's drain is the flipped follower's node q and the
sinking half's drain is nn, 1.02 V and 0.25 V above s at ss_cold. Eight attempts at equal drain
voltages were made, the first five and the last on the schematic at the five corners.

1. Cascodes on every loop device and x-port unit, gates on a for the lower group and on u for
   the upper group, nfet_01v8_lvt 14/0.5. The drains came within 7 mV of each other, but only
   40 to 56 mV above s, and NO still rested at -11.1 mV at ss_cold (operating point, 15.8 uA).
2. The same cascodes at 40/0.35. The lower devices ran at 55 to 100 mV of V_DS, in triode, so
   the x port's conductance fell: DC gain -1.75 dB at tt and THD 4.9% at tt and 11.4% at
   ff_cold (ac and thd benches). Not taken.
3. A cascode on the follower alone, its gate one V_GS above nn through an lvt diode that
   carries half of the sensed current into nn (xgr and xmfc, 7/1.4). The follower loop rang
   at about 71 MHz (rest bench at tt, 20 uA, q swinging from 1.00 to 1.33 V), and stab read
   35% to 221%.
4. The same at 2.5/0.5, bodies on VSS, which moves the pole at g well above the loop, with the
   second sensing device feeding g through a cascode of its own. NO rested within 0.4 mV of
   VCM at tt, ss_cold and ff_cold at the 4 MHz bias. On the drawn core the cascode into g sat
   78 mV into triode at ss_cold and 50 uA and carried 4.0 of 12.5 uA, and the DC gain there
   read -1.36 dB (headroom and ac benches), so that cascode was removed (design review, W1).
5. The bodies of xgr and xmfc on nn, which lowers g by their body effect. At ff_hot and 2 uA
   the section latched with NO 52.6 mV high and 10.8 dB of supply rejection. Not taken.
6. Attempt 4 without the cascode into g. On the drawn core NO rested at 0.6 mV at tt,
   0.2 mV at ss_cold and -0.6 mV at ff_cold at 20 uA, and THD fell to 1.27% at tt, 1.84% at
   ss_cold and 2.29% at ff_cold (rest and thd benches, ``signoff run``). The halves still
   differed: the sourcing half carried 0.91 of the sinking half at ss_cold (thd bench), because
   the lower level-shift diode ran at one V_GS while the follower ran at nn's level, and the
   small rest offset came from that error and the pair's own offset cancelling.
7. Attempt 6 with the lower level-shift diode's drain held at nn's level by a third cascode on
   g (xmac), which is the design. The halves' ratio reads 0.97 to 1.01 at the five corners at
   the 4 MHz bias, THD 1.30% at tt, 1.83% at ss_cold, 0.80% at ss_hot, 2.42% at ff_cold and
   1.03% at ff_hot, and supply rejection at 20 uA 37.0 dB at ss_cold (thd and psrr benches,
   ``signoff run``, extracted core).

8. With attempt 7, a cascode on the sinking half gated by u, four 3.5/1.4 fingers with their
   body on s, which holds the sinking half's drain at a's level where nn lies above it. At
   ff_hot and 2 uA NO rested at 6.9 mV and the rest_offset row was met, but supply rejection at
   2 uA fell to 23.9 dB at ss_cold and 28.0 dB at ff_cold (rest and psrr benches, schematic).
   Not taken.

Two costs remain. At ff_hot and 2 uA q sits 0.46 V below nn (operating point), the follower's
cascode runs in triode and the follower's drain follows q, so NO rests 12.5 mV high there,
over the rest_offset row by 2.5 mV (9.8 mV at worst before, rest bench). Supply rejection follows VDD into the loop through
g, which follows nn: with attempt 6 it fell at 20 uA from 43.7 dB to 32.7 dB at ss_cold, and
with g held at its DC value through an ideal filter the same bench read 47 to 55 dB there, so
the ripple on g is the path. With the diode's cascode of attempt 7 the lower devices see the
same ripple, and the figure is 37.0 dB at 20 uA, met, and 22.7 dB at ss_hot and 50 uA, against
27.9 dB before, still listed under the psrr row. A filter for g from a pfet_01v8 of 0.42/20
and a 10/10 gate settled too slowly: the rest bench read up to 963 mV 18 us after the supply
ramp. Filters of 50 to 200 kOhm with 2 to 5 pF (ideal elements, psrr bench) lowered supply
rejection at 20 uA further, to 24 to 32 dB, because the delayed ripple on the follower's drain
no longer cancels the ripple on nn. The rows rest_offset and psrr are listed.

Loop drains on a gate above s
-----------------------------

The cascodes of the doubled x port (previous entry) took their gate from nn, so the loop's
drains sat at nn wherever q and a allowed it, and in triode where they did not. The loop's drains
now sit a step above the loop's source node s, on a gate of their own (doc/, loop cascodes on a gate
above s). Every figure in this entry is from the schematic. "Operating-point scan"
and "ac probe" name two decks of the section and its fixture that were run while designing and
are not kept in the project. The scan takes the operating point at VCM and at +-50 mV on the
source, as the headroom bench does, at the five corners and 2, 10, 20 and 50 uA. The probe reads
NO against INP at 10 kHz, and NO and OUT against VDD at 1 MHz.

The common drain level D must lie above s by the V_DSAT of the follower, the diode and the
sinking half, and below q, a and nn by the V_DSAT of their cascodes. At the input's +-50 mV that
leaves D - s between 66 and 93 mV at ff_hot and 2 uA, where q sits only 0.18 V above s, and
between 113 and 179 mV at ss_cold and 50 uA, where nn sits 0.26 V above s. At every other point
the window is at least 99 mV wide (operating-point scan, built design). q - s spans 0.18 V
(ff_hot, 2 uA) to 1.28 V (ss_cold, 50 uA), so no gate that follows q can serve both ends. The
step therefore follows s and tracks the loop devices' V_DSAT.

Nine attempts were made.

1. One gate g, a diode xgd on s fed by a unit of its own, the three cascodes at 10/0.5 with
   their bodies on s and no capacitor on g. The follower loop oscillated near 67 MHz: the rest
   bench read -56 mV at tt and 20 uA and -54 mV at ff_cold and 20 uA, and the loop gain, taken
   with a 1 V ac source in series with the level shift's gate (ac probe), had a phase margin of
   -11 to +20 degrees. g follows s through xgd, and through the follower's cascode that is
   positive feedback. With the cascodes at 2.5/0.5 the rest bench read -52 mV at ff_cold and
   20 uA.
2. The same with the cascodes' bodies on VSS: phase margin -11 to +19 degrees. About 1 pF on g
   (ideal, then four nfet_01v8 gates of 5/6) gave 22 to 39 degrees against 13.5 to 38 degrees
   before. Taken.
3. Attempt 2 with the sinking half's cascode at the follower's density. NO rested within -5.4
   to +3.8 mV, but the cascode's V_GS swing moved the sinking half's V_DS against its current:
   the DC gain fell 2 to 3%, flat_ends_min read -1.165 dB at ss_hot and 50 uA, and THD at tt
   read 1.65% with 1.26% of second harmonic (ac and thd benches). Not taken.
4. The sinking half's cascode on a second gate, a diode fed by a pfet copy of the sensing
   diode, so that its source follows the sinking current. The drains met within 25 mV and the
   ac rows were met, but THD read 1.38% at tt and 1.98% at ss_cold, above the 1.33% and 1.88%
   of before (thd bench). A copy with a fixed part beside it (two fifths to three quarters of
   the current tracking) traded the two. The size that met THD at ss_cold (1.85%) read
   -1.04 dB for flat_ends_min at ss_hot and 50 uA, and the sizes that met flat_ends_min read
   1.88 to 1.97% at ss_cold (ac and thd benches). Not taken.
5. Every cascode at 18/0.5. The loop devices sat at their V_DSAT and NO/INP read 0.842 at
   ss_hot and 50 uA against 0.919 before (ac probe). Not taken.
6. The diode's body on s and the cascodes' on VSS, which lowers the step where s sits high. The
   step fell to 33 mV at ff_hot and 2 uA and NO rested 9.6 mV high there (operating-point scan).
   Not taken.
7. The cascodes at 0.3 um. fd and mn parted by 26 mV at ff_hot and 2 uA and NO rested up to
   9.7 mV high (operating-point scan). Not taken.
8. The shunt at 16/1, 12/0.5, 18/0.5 and 20/0.5 with the extra unit on s. At 16/1 it went
   10 to 23 mV into triode at ss_cold and ss_hot and 50 uA. At 20/0.5 q fell at ff_hot and
   2 uA and left the follower's cascode 10 mV in triode (operating-point scan), and at 18/0.5
   flat_ends_min read -1.010 dB at ss_hot and 50 uA (ac bench). 13/0.35 holds both. Taken.
9. The second sensing device into g through xgr as before, with the new cascodes on a gate of
   their own. NO/INP read 0.5% lower than with both sensing devices in the diode (ac probe,
   ss_cold, 50 uA). Not taken.

The sinking half's cascode is 2.4 times wider than the follower's at its current, so mn sits
17 to 43 mV above fd and ma. That lowers the halves' ratio at 50 uA by up to 2.4% (ff_hot),
brings THD under its earlier figure at every corner and holds the flat rows. NO rests within
-4.1 and +6.5 mV at every corner and at ff_hot carried to 1.62 V (rest bench), and every loop
device and cascode is saturated at 2 to 50 uA with the input at VCM and +-50 mV. The least
margin is 2 mV, on the follower's cascode at ff_hot and 2 uA, where q leaves no more (headroom
bench at the five corners).

Supply rejection at OUT fell at ff_hot, from 41.8 to 39.0 dB at 2 uA and from 59.6 to 46.3 dB
at 20 uA, and rose at every other corner at 2 and 20 uA (psrr bench). The summing node itself
is cleaner, -48.8 dB against -38.4 dB at ff_hot and 2 uA (ac probe). The earlier figures at
ff_hot came from ripple on NO, through g and nn, that cancelled the buffer's own.

On the drawn core, with the fold repair of the distortion split (doc/, distortion split, second
harmonic at the fold) beside it, the DC gain at ss_hot and 50 uA read -1.028 dB, under the
flat_ends_min row, which the 50 uA end had met at -0.92 dB (ac bench, extracted core). The
loop's drains now sit 0.17 to 0.26 V above s at 50 uA where they sat at nn before, and the
sinking half's cascode had 75 mV of V_DS at ss_cold, so the x port's conductance fell. The
sinking half's cascode is now two 30/0.5 devices, 3.3 times below the follower's cascode in
density, which raises mn and gives the sinking half more room: -0.986 dB at ss_hot and
-0.97 dB at ss_cold and 50 uA (ac bench, extracted core), with 5.5 mV of V_DS - V_DSAT left on
that cascode at ss_cold and 50 uA (headroom bench, schematic). The four gate capacitors on g are
drawn as 8/3.75, two 4 um fingers each, the area of 5/6 in a row of 4 um devices.

Pair fingers against the x port's
---------------------------------

On the drawn core the DC gain at ss_cold and 50 uA read -1.36 dB where the schematic read
-0.99 dB (ac bench). The conveyor draws every 7/1.4 unit as two 3.5 um fingers and the
transconductor drew its pair as one 7 um finger a device, and the kit's models bin 3.5 um and
7 um apart, so the x port's conductance came out 4.6% under the schematic's at that corner
(model bench parameters, 315.6 against 330.9 uS). The pair is now drawn as two 3.5 um fingers
a unit too, and both cell files give the fingers' own width. The schematic with the conveyor's
fingers alone reproduced the extracted -1.34 dB, and with both at 3.5 um it reads -1.12 dB
(ac bench, schematic). The extracted core now reads -1.13 dB there.

Gain at the ends of the tuning range
------------------------------------

The project row flat_ends (gain from the source to OUT within +-1.0 dB from 10 kHz to 20 MHz
at 2 and 50 uA, every corner) read -1.22 dB at ss_cold and 50 uA, -1.04 dB at ss_hot and
50 uA and -0.92 dB at 20 MHz at ff_hot and 2 uA before the scaled x port (ac bench, extracted
core). Five attempts were made, each read on the extracted core unless named.

1. The divider halves the swing on y and u, which returns room to the u feed. The DC gain at
   ss_cold and 50 uA read -1.36 dB, with the pair and the x port in different finger widths
   (previous entry).
2. The speed-up capacitor across the divider's upper leg. It lowers the peak at 20 MHz (flat_max
   from 1.01 to 0.90 dB at ff_hot and 20 uA, 0.91 dB with attempt 5) and leaves the DC gain
   alone.
3. The level-shift diodes at two units on a doubled u feed, which stiffens u for the four
   x-port gates. The DC gain at ss_cold and 50 uA fell from -0.99 dB to -1.05 dB (ac bench,
   schematic), because the doubled feed runs at the same density and has no more room. Not
   taken.
4. The pair at the x port's finger width (previous entry): -1.13 dB at ss_cold and 50 uA.
5. The cascode on the lower level-shift diode (design failures, doubled x port, attempt 7),
   which balances the halves: -0.98 dB at ss_cold and 50 uA and -0.92 dB at ss_hot and 50 uA.

The 50 uA end is met. At the 2 uA end the gain reads -1.02 dB at 19 MHz at ff_hot, against
-0.92 dB before. There f90 is 0.68 MHz, so at 20 MHz the signal passes through C. The
doubled copies and cascodes on NO and the buffer's own pole at 2 uA are the likely causes, but
the roll-off was not split, and the row is listed with -1.02 dB.

Slow start at 2 uA
------------------

With the loop cascodes and the fold repair the rest bench read -11.1 mV at ss_cold and 2 uA
(schematic) and -12.5 mV on the extracted core, while the operating point of the same cells put
NO 3.9 mV from VCM. The section had not settled 18 us after the supply ramp: NO sat 0.78 V under
VCM until about 12 us and was still 0.28 V under it at 17 us. The pmos gate line vpb carries
an estimated 46 pF of gate (ten 96/6 units at about 8 fF/um2) and starts from VDD, pulled down only by its diode's feed of
IBIAS/4, 0.5 uA at 2 uA; the new g unit and the two fold units added 30% to that load, and the
six sink units pull NO down while the fold is still off. Without the new devices the section
settled by about 14 us (rest bench with the waveform probed, schematic). A start-up kick now
pulls vpb down while a node k, held low through the ramp by a small gate capacitor, has not been
charged by a sensor on vpb. It carries no current at rest. With the sensor at 24/6 and the
kick at 2/0.5 NO settled by 6 us, but the sensor's gate on vpb cost 2 to 4 dB of the summing
node's ripple at 2 uA (psrr bench, no_ripple_db) and NO rose 0.33 V at ff_hot before settling.
A kick at 1/2 left NO 0.44 V low at 12 us at ss_cold. The sensor is 2/6, the capacitor 2/2 and
the kick 2/1: NO is within 16 mV of its rest 12 us after the ramp at ss_cold and 2 uA and rises
52 mV at ff_hot (rest bench, schematic).

Supply rejection of the feeds at 50 uA
--------------------------------------

At 50 uA on the slow corners the ripple at the summing node comes from the feeds of the level
shift (u) and of the flipped follower (q), both pfet_01v8_lvt 96/6 on the vpb line. The x port
passes only the difference of their fractional ripples: a common change of both currents moves
both halves of the class-AB port alike and cancels in z. At 2 and 20 uA both feeds sit in
saturation at similar V_SD and cancel well. At 50 uA they do not, because u sits one x-port V_GS
above VCM, which leaves its feed VDD/2 - V_GS, 0.167 V at ss_cold and 0.227 V at ss_hot, while
the q feed keeps 0.196 and 0.309 V (psrr bench operating points, schematic). A 96/6 feed at
12.5 uA has 7.0 uS of output conductance at 0.227 V and ss_hot, and 2.0 uS at 0.309 V (a device
deck run while designing, not kept). The summing node reads -24.3 dB at ss_hot and -30.8 dB at
ss_cold at 50 uA against the target of -40 dB (psrr bench, no_ripple_db, schematic). Three
attempts were made on the schematic.

1. The u and q feeds at 384/6 on a line of their own, which lowers their V_DSAT. The output
   conductance at 0.227 V and ss_hot falls only to 2.3 uS (device deck), and the summing node
   read -34.6 dB at ss_hot and -48.7 dB at ss_cold at 50 uA. But the feeds' drain capacitance
   grew four times and no longer cancelled at 2 uA: the summing node at ff_cold and 2 uA went
   from -60.3 dB to -44.2 dB, and supply rejection at OUT at 2 uA fell to 33.98 dB at ff_cold,
   under the 34 dB that the row meets today, and the new line's cascode left its headroom at
   -440 mV at ff_hot and 50 uA (psrr and headroom benches). Not taken.
2. A loop that holds the u feed's current at a clean nmos reference: a copy of the lower
   level-shift diode senses the stack current, a pmos mirror compares it with an nmos sink, and
   the difference drives the feed's gate. The u feed then passes almost no ripple, but the q
   feed's ripple, which the u feed had cancelled, now stands alone: -21.2 dB at ss_cold and
   -27.9 dB at ss_hot at 50 uA, and -31.9 dB at ff_hot and 20 uA (psrr bench). The q feed cannot
   take the same loop, because the flipped follower needs a feed of high impedance at q: a loop
   that held the follower's current would cancel the follower's own response. Not taken.
3. Self-cascoded feeds (a long device at the supply and a wide short one at the drain, one
   gate). Near triode a composite device behaves like one long device: 96/5 with 384/1 gave
   6.8 uS at 0.227 V and ss_hot against 7.0 uS for 96/6 (device deck). Not taken.

With both feeds taken from an ideal clean supply the summing node still reads -37.4 dB at ss_cold
and 50 uA and -36.5 dB at ff_hot and 2 uA (a probe deck of the section with both feeds' sources
and gates substituted, run while designing and not kept), so the feeds are
not the only paths there (doc/, supply-path split). At 50 uA and the slow corners the u feed's
V_SD is VDD/2 less the x port's V_GS by construction, so no cascode fits above u, and a single
device passes a ripple that the x port multiplies by four. The psrr row stays listed at 50 uA.
With the loop cascodes of the previous entries the summing node reads -25.4 dB at ss_hot and
-35.7 dB at ss_cold at 50 uA (psrr bench, no_ripple_db, extracted core).
