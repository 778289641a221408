Core repairs
============

The section is the first cut with five changes of circuit, each made to keep a device in
saturation or a current balanced over the five corners (tt; ss at 1.62 V, -40 C and 105 C; ff at
1.98 V, -40 C and 105 C) and IBIAS from 2 to 50 uA. Units are nfet_01v8_lvt 5/1 (body on source,
isolated p-well) for every gm device, nfet_01v8 16/2 and pfet_01v8_lvt 96/6 for the bias copies,
each at IBIAS/4.

Conveyor follower
-----------------

The y follower (unit, gate INP, source s, drain q, fed by one pmos unit from VDD) drives its
shunt (nfet_01v8 16/1, drain s) through a level shift: an lvt unit with its drain on VDD, gate
on q, source r, sunk by one nmos unit, with its body on r. The follower's V_DS is therefore
V_GS(shunt) + V_GS(level shift) + V_GS(follower) - V_CM instead of the first cut's
V_GS(shunt) + V_GS(follower) - V_CM, which was 12 mV at ff, 105 C, 1.98 V and 2 uA. The follower
now keeps 0.13 V of margin there. A 2/2 nfet gate on q (about 35 fF) makes q the loop's dominant
pole, because the level shift adds a pole at r. The feed of q has no cascode, because q sits
0.2 V below VDD at ss, -40 C and 50 uA.

Sensing mirrors
---------------

The sinking half's current is sensed by a low-voltage pmos diode on VDD and copied, cascoded,
into z and into the sink at x. These devices and the transconductor's cascoded pmos load are
pfet_01v8 (16/0.5 and 8/0.5, cascodes 4/0.5 and 8/0.5), because the lvt device needs only
0.09 V of V_SG at ff and 105 C, which leaves a low-voltage cascode no room. Their cascodes share
a line of their own, vps, from a pfet_01v8 diode of 0.42/1 on one nmos unit. The fold cascode
and the bias line stay lvt on the line vpc.

Summing-node sink
-----------------

The constant sink of IBIAS at the summing node, which returns the conveyor's fold current, is
four nmos units under four lvt cascodes whose gates are the IBIAS pin, as in the input leg, so
the units' drains sit at the diode's V_DS.

Bias line
---------

Every pmos unit of the bias line (reference, the feeds of q and u, the four fold units) is
96/6 instead of 32/2, for a lower output conductance at 2 uA and a smaller mismatch of the
feeds.

Buffer
------

The flipped-follower buffer's level shift (lvt, gate on the follower's drain x, source on the
shunt's gate y) now has its drain on x instead of VDD, so it draws its 1 x IBIAS from the
follower's feed, which carries 3 x IBIAS. The compensation zero's feed carries 2 x IBIAS and
the shunt is three 10/0.35 lvt devices.

Figures
-------

The figures of every row, on the schematic and on the extracted core, are in the results table
of the README. The gm units, the sinking mirror and the transconductor's load were later given
twice their area at the same W/L for matching (mismatch budget in doc/), a change of size only.
