Class-AB core
=============

The core of the section is two copies of one class-AB pair: the conveyor's x port, which turns
V_INP - V_CM into the current I_x, and the transconductor, which turns V_NO - V_CM into the
current that it sinks from NO. Both are built from the same unit devices at the same currents and
the same drain voltages, so they follow the same large-signal law

    I(v) = F(V_0 + v) - F(V_0 - v)

where F is the drain current of one nfet_01v8_lvt unit (5/1, body on its source) against its
V_GS and V_0 is the unit's V_GS at the rest current I_q = IBIAS/4. At NO the conveyor's inverted
z output and the transconductor give

    I(v_NO) + I(v_INP) = sC (v_INP - v_NO)

so at low frequency v_NO = -v_INP holds for any odd law F, and the distortion left comes from the
capacitor's share of the current (f/f90 = 0.25 at the distortion test) and from any imbalance
between the two halves of a pair. A differential pair with its tanh law, as in the first cut,
cancels only as far as tanh matches the class-AB law.

Pair
----

Each pair has a sourcing half and a sinking half.

- A folded flipped follower takes the input (INP in the conveyor, NO in the transconductor) to
  the node s, one V_GS below the input. Its follower (unit, body on s) carries I_q from a pmos
  feed. Its drain q drives the gate of a pmos sensor (pfet_01v8_lvt, source on VDD) of the same size and
  current as the sinking half's sensing diode. The sensor's drain current is mirrored 1:3 by
  nfet_01v8 devices into the shunt that sinks the current of s.
- Two diode-connected units on I_q stack from s to u, which therefore sits one V_GS above the
  input.
- The sourcing half (unit, body on VCM) has its gate on u and its source on VCM (the x pin of
  the conveyor, the negative input of the transconductor). Its drain is the fold node.
- The sinking half (unit, body on s) has its gate on VCM and its source on s. Its drain is the
  sensing diode nn, a pmos low-voltage diode on VDD under the common pmos cascode gate.
- A copy of the sensing diode through an nmos mirror sinks the sinking half's current from VCM,
  so VCM carries no DC current from either pair.
- The output: a constant fold source of 4 I_q, through a pmos cascode, passes 4 I_q - I_source
  to NO, and a cascoded copy of the sensing diode passes I_sink to NO. A sink of 4 I_q at NO,
  from the bias mirror, returns the fold current.

The follower's drain q sits one pmos V_SG below VDD, where the sinking half's drain nn also sits,
so the follower and the sinking half have the same V_DS. Their sources are both s and their gates
are at INP and VCM, so at rest they carry the same current. Around the translinear loop
(s, two diodes, u, sourcing half, VCM, sinking half, s) the sourcing half then carries I_q too.
The follower's V_DS is V_DD/2 - V_SG(sensor) + V_GS(follower), estimated at 0.5 V at ss_cold
(1.62 V, -40 C) and 0.75 V at fast process, 105 C and 1.98 V. In the first cut it was
V_GS(shunt) + V_GS(follower) - V_CM, near zero at fast process and 105 C.

Currents and headroom
---------------------

At 20 uA each pair takes I_q for the feed of q, I_q in the sensor, I_q for the two diodes,
I_q in the sensing diode, I_q for each of its two copies and 4 I_q of fold current, 10 I_q =
50 uA in all. The estimates at ss_cold, 50 uA (I_q = 12.5 uA) and INP at VCM + 50 mV:

.. list-table::
   :header-rows: 1

   * - Node
     - Estimate
     - Device that needs the room
   * - s
     - 0.26 V
     - shunt, wide so that its V_DSAT stays near 0.15 V at five times I_q
   * - u
     - 1.46 V
     - pmos feed of the diodes, 0.16 V from VDD, which needs pmos units of V_DSAT under 0.1 V
   * - fold
     - 1.25 V
     - sourcing half (0.4 V of V_DS) and fold source
   * - q, nn
     - 0.9 V
     - feed of q and the sensing diode's cascode

The pmos units of the bias mirror are therefore run at a lower density than in the first cut
(V_DSAT under 0.1 V at 12.5 uA). The loop of the folded follower has its dominant pole at q, and
the sensor's mirror adds a pole at the mirror's diode (1/gm of a unit at I_q).

What this changes
-----------------

The transconductor now draws 10 I_q instead of 4 I_q, about 30 uA more at 20 uA, so the buffer
must give up that much current to keep supply power under 0.55 mW at tt. The summing node sees
the gate of one follower and of one sinking half, as before two pair units did. The VCM pin
carries the sum of the two pairs' signal currents, which cancel at low frequency, and the
capacitor's current above f90.
