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
earlier form, input at VCM and +-50 mV, give the room for a common drain level above s:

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
     - xmfc (follower, q over fd) and xmac (diode, a over ma), nfet_01v8_lvt 9/0.5 at J. The
       sinking half gets xmnc, two 22/0.5 devices at 2J from nn to its new drain node mn, at
       2.4 times lower density, so mn sits 17 to 43 mV above fd and ma. All bodies on VSS.
   * - Sensing device into g
     - The second sensing device xpnb, which fed g, now adds to the sensing diode through a
       second cascode xpncb (pfet_01v8_lvt 4/0.5), so nn again takes the whole sensed current.
   * - Shunt
     - xmsh nfet_01v8 13/0.35 in place of 16/1: it carries the extra unit, its short-channel
       threshold holds q up at ff_hot and 2 uA, and W/L 37 keeps it saturated at 50 uA.
   * - Start-up kick
     - A pfet_01v8_lvt 24/6 on the pmos line (J/4) and an nfet_01v8 2/2 on the nmos line (J/8)
       meet at node k. While the pmos line is still off, k is low and a pfet_01v8_lvt 2/0.5
       from the pmos gate line vpb to VSS, gated by k, pulls vpb down. Once the pmos line
       conducts, k rises to near VDD and the kick is off (V_SG of about -0.25 V or less).
   * - Fold (unchanged by this note)
     - Six fold units and a second folding cascode, from the distortion split's repair of
       the fold's second harmonic.

g carries no supply ripple of its own except through its unit's output conductance, because it
is referred to s. q and nn still follow VDD, but they sit above cascodes now.

Expected figures (schematic)
----------------------------

NO at rest within 6.5 mV of VCM at every corner at 2, 20 and 50 uA (rest bench), against 11 mV
at ff_hot and 2 uA before. Every loop device and cascode saturated with at least 25 mV of margin
at every corner (headroom bench, input at VCM and +-50 mV). Without the kick the section took
about 17 us to settle at ss_cold and 2 uA, with the kick about 6 us. Supply rejection at OUT at
2 and 20 uA at least 36 dB at every corner, and the halves' ratio at rest within 3% at 2 and
20 uA but 0.91 to 0.97 at 50 uA (the sinking drain's step and the u feed near triode), NO's ripple at ff_hot and 2 uA -48.8 dB against
-38.4 dB. Power 0.49 mW at tt and 20 uA with the fold repair and the kick.
