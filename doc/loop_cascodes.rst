Loop cascodes on a gate above s
===============================

The conveyor's class-AB halves must run at one drain voltage, or the sinking half (xmn) and the
sourcing half (xmu, through the follower xmf and the level-shift diode xma of the translinear
loop) meet at different currents at rest and NO rests away from VCM. The earlier form held the
follower's drain and the diode's drain at the sensing node nn through cascodes gated one V_GS
above nn. At fast process, 105 C and 2 uA the flipped follower's node q sits 0.46 V under nn, so
those cascodes ran in triode, and g, which followed nn, carried the supply ripple into the loop.
This form puts every loop drain at a fixed step above the loop's source node s, and adds a
start-up kick to the pmos bias line, whose slow start the new devices made slower.

Window
------

The loop's drains must sit above s by at least the loop devices' V_DSAT plus margin, and their
cascodes need V_DSAT under q (follower), a (diode) and nn (sinking half). Operating points of the
earlier form, input at VCM and +-50 mV, give the room for a common drain level above s (an
operating-point scan of the schematic, run while designing and not kept):

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Point
     - q - s
     - a - s
     - nn - s
   * - ff_hot, 2 uA
     - 0.18 V
     - 0.35 V
     - 0.61 V
   * - ff_hot, 10 uA
     - 0.43 V
     - 0.43 V
     - 0.60 V
   * - ss_cold, 50 uA
     - 1.26 V
     - 0.65 V
     - 0.26 V
   * - tt, 20 uA
     - 0.83 V
     - 0.54 V
     - 0.41 V

The level must lie 66 to 93 mV above s at ff_hot and 2 uA and 113 to 179 mV above s at ss_cold
and 50 uA. Because q - s spans 0.18 to 1.28 V, a gate that follows q cannot serve both ends, so
the step follows s.

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Part
     - Form
   * - Cascode gate g
     - An nfet_01v8_lvt diode xgd, 1.3/1, from g to s, fed by one pmos unit (J) of its own from
       the bias mirror. g sits one V_GS of xgd above s. xgd runs at 14 times the cascodes'
       density, so the cascodes' sources sit at s plus the difference of two V_GS at one current,
       which tracks the loop devices' V_DSAT: about 0.09 V at ff_hot and 2 uA and 0.11 to
       0.22 V at 20 and 50 uA. Four nfet_01v8 gates, 8/3.75 each (about 1 pF), hold g.
   * - Cascodes
     - xmfc (follower, q over fd) and xmac (diode, a over ma), nfet_01v8_lvt 9/0.5 at J. W/L
       18 keeps their V_DSAT low, and the short channel keeps capacitance off fd, which lies
       inside the follower loop. The sinking half gets xmnc, two 30/0.5 devices at 2J from nn to
       its new drain node mn, at 3.3 times lower density, so mn sits a little above fd and ma
       and the cascode's V_GS swings little with the sinking current. All bodies on VSS.
   * - Sensing device into g
     - The second sensing device xpnb, which fed g, now adds to the sensing diode through a
       second cascode xpncb (pfet_01v8_lvt 4/0.5), so nn again takes the whole sensed current.
   * - Shunt
     - xmsh nfet_01v8 13/0.35 in place of 16/1: it carries the extra unit, its short-channel
       threshold holds q up at ff_hot and 2 uA, and W/L 37 keeps it saturated at 50 uA.
   * - Start-up kick
     - A supply ramp leaves node k low, held by an nfet_01v8 2/2 gate capacitor, while the
       pmos line is still off, and a pfet_01v8_lvt 2/1 from the pmos gate line vpb to VSS,
       gated by k, pulls vpb down. Once the line conducts, a pfet_01v8_lvt 2/6 sensor on vpb
       charges k to VDD and the kick is off (V_SG of -0.25 V or less, at ff_hot and 2 uA, in the
       review's device deck). At rest neither
       the sensor nor the kick carries current.
   * - Fold (unchanged by this note)
     - Six fold units and a second folding cascode, from the distortion split's repair of
       the fold's second harmonic.

g carries no supply ripple of its own except through its unit's output conductance, because it
is referred to s. q and nn still follow VDD, but they sit above cascodes now.

Review and figures
------------------

One review pass read the specification and this note in an earlier form, with the sinking
half's cascode at 22/0.5 and a kick sensor of 24/6 against an nfet on the nmos line. Its
findings, the changes after them and the runs that cover them are in the design review
(review of the loop cascodes). The design failures record the attempts (loop drains on a gate
above s, slow start at 2 uA), and the README gives the figures of the built design.
