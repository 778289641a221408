# Block testbenches at the corners and crossings

The buffer, the test block, the conveyor and the transconductor each have a short plain ngspice
testbench in benches/ (buffer_block.sp, test_block_block.sp, conveyor_block.sp and
transconductor_block.sp). `make blocks` runs each of them at the five locked corners of
signoff/priphase.limits.toml and at four crossings that lie inside the specification's ranges of
process, temperature and supply but that no locked corner covers. Every testbench biases its
block at 20 uA, and the test block's IMON copy is read at 2 and 50 uA as well. The figures on
this page are from the schematic, from one run of `make blocks` on the cells of commit cac25d7,
where the drawn blocks' cell files hold devices only and the buffer and the test block keep
their estimated junction and wire loads. The conveyor and transconductor sections and their rows
in the crossing table are from a later run of `make blocks` on the cells committed with this
page, with the scaled x port, the loop cascodes on a gate above s and the six-unit fold. CI does not run the block testbenches, so
`make blocks` must be run again after a change to cells/.

## Running

    make blocks

PDK_ROOT must name the folder that holds sky130A. The decks name the kit as
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, which ngspice expands, and model/blocks.py
stops with a message when PDK_ROOT is unset or the library is missing. The runner copies cells/
to build/blocks/cells before the first deck, and every corner of one run uses that copy.
Two ngspice processes run at a time, and in the run quoted here the four decks took under three
minutes. Each corner's deck and log are kept in build/blocks/DECK/CORNER/, and each deck's table
of every printed figure in build/blocks/DECK.md. The command exits with an error when any run
prints an ngspice error, after all tables are written.

## Corners

| Corner | Kind | Transistors | Resistors and capacitors | Temperature | Supply |
|---|---|---|---|---|---|
| tt | locked | tt | nom | 27 C | 1.8 V |
| ss_cold | locked | ss | high | -40 C | 1.62 V |
| ss_hot | locked | ss | high | 105 C | 1.62 V |
| ff_cold | locked | ff | low | -40 C | 1.98 V |
| ff_hot | locked | ff | low | 105 C | 1.98 V |
| ss_cold_high_supply | crossing | ss | high | -40 C | 1.98 V |
| ff_hot_low_supply | crossing | ff | low | 105 C | 1.62 V |
| ss_cold_low_passives | crossing | ss | low | -40 C | 1.62 V |
| ff_cold_high_passives | crossing | ff | high | -40 C | 1.98 V |

The locked corners move the passives with the transistors (high with ss, low with ff), as the
limits file does, and the two passive crossings turn that round. The passive crossings are run
at the temperature and supply of ss_cold and ff_cold. The combined library of the kit joins
resistor and capacitor corners to tt transistors only (sections ll, hh, hl and lh), so
model/blocks.py writes build/blocks/sky130_passives.lib.spice, whose sections ss_hh, ss_ll, ff_hh
and ff_ll are the kit's ss or ff section with the resistor and capacitor include lines of its hh
or ll section. Built the same way for tt, they give the section capacitor exactly the values of
the kit's own hh and ll sections (5.617 pF and 4.416 pF).

The kit's passives in the blocks are the conveyor's input divider (res_high_po) with its speed-up
MIM capacitor, the buffer's compensation capacitor and the section capacitor, which the test
block testbench measures as well. The conveyor's x pin conductance includes the divider's
current and moves with the resistor corner, while its z transconductance and the transconductor
repeat ss_cold and ff_cold at the passive crossings.

## Buffer

benches/buffer_block.sp drives the buffer alone from a 5 kOhm source with 5 pF across it, loads
OUT with 20 kOhm to VCM and 2 pF, and sinks ibias/2 from ibn with an ideal source in place of
the bias mirror. Gain is OUT over the buffer input from 10 kHz to 20 MHz, and the peak gain is
taken up to 1 GHz. The overshoot is the worst of the four 10 mV edges (up and down, 5 and
40 kOhm source), and the THD is that of a 50 mV peak 1 MHz sine. The margin is the testbench's
margin_min, the least V_DS - V_DSAT over the bias diode xpd, the pfets xp1a, xp3 and xpza and the
nfets xn4, xn5a, xnza, xm1a, xm3a and xm2a, with the input at VCM -50 mV and at VCM +50 mV.

| Corner | OUT at rest (V) | buffer current (uA) | least gain (dB) | most gain (dB) | peak gain (dB) | input capacitance (fF) | overshoot (%) | THD (%) | least margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.380 | 116 | -0.13 | 0.19 | 0.31 | 16.4 | 9.2 | 0.006 | 247 (-50 mV) |
| ss_cold | 0.231 | 107 | -0.12 | 0.15 | 0.24 | 15.7 | 8.2 | 0.010 | 115 (-50 mV) |
| ss_hot | 0.311 | 113 | -0.13 | 0.13 | 0.17 | 16.0 | 7.8 | 0.007 | 155 (-50 mV) |
| ff_cold | 0.451 | 118 | -0.13 | 0.19 | 0.42 | 16.9 | 10.0 | 0.007 | 338 (-50 mV) |
| ff_hot | 0.531 | 123 | -0.16 | 0.20 | 0.31 | 17.9 | 9.1 | 0.025 | 214 (-50 and +50 mV) |
| ss_cold_high_supply | 0.405 | 115 | -0.12 | 0.16 | 0.30 | 15.7 | 9.0 | 0.005 | 290 (-50 mV) |
| ff_hot_low_supply | 0.357 | 117 | -0.14 | 0.21 | 0.31 | 17.3 | 8.8 | 0.010 | 205 (-50 mV) |
| ss_cold_low_passives | 0.231 | 107 | -0.12 | 0.21 | 0.41 | 15.7 | 10.0 | 0.008 | 115 (-50 mV) |
| ff_cold_high_passives | 0.451 | 118 | -0.13 | 0.15 | 0.27 | 16.9 | 8.3 | 0.007 | 338 (-50 mV) |

Gain and input capacitance are the same with the 40 kOhm source at every corner.

## Test block

benches/test_block_block.sp feeds the test block from the section's own bias mirror and drives
the selects through 1 kOhm. The gate resistances are taken with 1 mV across each gate at
mid-supply, the capacitances on NC and INP in normal mode at 1 MHz, and the section capacitor
alone. The IMON error is the worst of 2, 20 and 50 uA with TSEL high, and the off current is the
worst IMON current with TSEL low.

| Corner | series gate (Ohm) | shunt gate (Ohm) | NC (fF) | INP (fF) | section capacitor (pF) | worst IMON error (%) | IMON off (pA) |
|---|---|---|---|---|---|---|---|
| tt | 19.4 | 133 | 381 | 294 | 5.000 | 1.27 | 1.6 |
| ss_cold | 25.3 | 275 | 397 | 243 | 5.617 | 1.35 | 0.8 |
| ss_hot | 34.7 | 260 | 346 | 306 | 5.617 | 1.37 | 53.6 |
| ff_cold | 11.0 | 70 | 421 | 269 | 4.416 | 1.26 | 1.0 |
| ff_hot | 18.5 | 110 | 363 | 321 | 4.416 | 1.34 | 94.6 |
| ss_cold_high_supply | 13.3 | 93 | 408 | 268 | 5.617 | 1.29 | 1.0 |
| ff_hot_low_supply | 27.6 | 185 | 357 | 310 | 4.416 | 1.38 | 91.9 |
| ss_cold_low_passives | 25.3 | 275 | 397 | 243 | 4.416 | 1.35 | 0.8 |
| ff_cold_high_passives | 11.0 | 70 | 421 | 269 | 5.617 | 1.26 | 1.0 |

## Conveyor

benches/conveyor_block.sp wires the bias mirror to the conveyor as cells/priphase.spice does. The
conveyor's input is driven from mid-supply through 100 Ohm, x is tied to mid-supply through
10 Ohm, and z and the mirror's summing-node sink are each held at mid-supply by a 0 V source.
The x pin conductance is the change of the x current over the change of the input for a step of
+-5 mV, with the 10 Ohm taken out. It includes the input divider's own current, which moves with
the resistor corner (ss_cold against ss_cold_low_passives). The z transconductance is the change
of the current that z sinks per volt on the input, and sets the section's zero. The rest
currents are those out of z, alone and together with the sink, at the input at VCM, and the
margin is the least V_DS - V_DSAT of xmf from VCM -50 mV to VCM +50 mV. z at rest is 1.5 times
IBIAS, the six fold units' current less the sourcing half's. The follower's drain sits a step
above s under its cascode by design, so its margin is tens of millivolts where it was hundreds
with the drain at nn.

| Corner | x pin conductance (uS) | z transconductance (uS) | z at rest (uA) | z and mirror sink at rest (uA) | least xmf margin (mV) |
|---|---|---|---|---|---|
| tt | 220 | 167 | 30.3 | +0.40 | 39 |
| ss_cold | 238 | 189 | 30.3 | +0.40 | 45 |
| ss_hot | 187 | 143 | 30.4 | +0.55 | 40 |
| ff_cold | 263 | 197 | 30.2 | +0.26 | 38 |
| ff_hot | 207 | 148 | 30.5 | +0.62 | 32 |
| ss_cold_high_supply | 247 | 195 | 30.1 | +0.23 | 43 |
| ff_hot_low_supply | 202 | 146 | 30.6 | +0.73 | 34 |
| ss_cold_low_passives | 252 | 189 | 30.3 | +0.40 | 45 |
| ff_cold_high_passives | 249 | 197 | 30.2 | +0.26 | 38 |

## Transconductor

benches/transconductor_block.sp feeds the transconductor from a bias mirror of its own, holds
inn and the output at VCM (the output through a 0 V source), and steps inp by +-5 mV. gm is the
fall of the output current per volt, and the rest current is the current the output pushes into
VCM at inp = VCM. The same deck builds the conveyor of the conveyor testbench on a second mirror,
driven by the same step, so gm can be set against the z transconductance. The section's zero is
set by the z transconductance and its pole by gm, and the allpass needs their ratio at one.

| Corner | gm (uS) | output at rest (uA) | conveyor z transconductance (uS) | gm over z transconductance |
|---|---|---|---|---|
| tt | 165 | -0.28 | 167 | 0.988 |
| ss_cold | 184 | -0.79 | 189 | 0.977 |
| ss_hot | 143 | -0.20 | 143 | 0.999 |
| ff_cold | 193 | -0.35 | 197 | 0.977 |
| ff_hot | 148 | +0.10 | 148 | 0.994 |
| ss_cold_high_supply | 189 | -0.40 | 195 | 0.970 |
| ff_hot_low_supply | 145 | -0.17 | 146 | 0.997 |
| ss_cold_low_passives | 184 | -0.79 | 189 | 0.977 |
| ff_cold_high_passives | 193 | -0.35 | 197 | 0.977 |

## Blocks at the crossings

No block stops working at a crossing, and every margin that the testbenches print stays positive
at all nine corners. The least is the follower's 32 mV at ff_hot, a locked corner.

At the supply crossings (ss_cold_high_supply and ff_hot_low_supply) every figure in the table
below is at least as good as at the worst locked corner but three, so this check fails at both
supply crossings (the conveyor and transconductor rows are from the later run). The test block's IMON error is 1.38% at ff_hot_low_supply, against 1.37% at
ss_hot, the worst locked corner. The copy reads low at every corner and current, most of all at
2 uA. The transconductor's gm over the z transconductance is 0.970 at ss_cold_high_supply, 3.0%
from one, against 0.977 at ss_cold and ff_cold, the locked corners furthest from one (2.3%). The
conveyor's rest current into the summing node reads +0.73 uA at ff_hot_low_supply against
+0.62 uA at ff_hot.

| Block | Figure | Worst locked corner | Worst of the two supply crossings |
|---|---|---|---|
| buffer | peak gain | 0.42 dB at ff_cold | 0.31 dB at ff_hot_low_supply |
| buffer | overshoot | 10.0% at ff_cold | 9.0% at ss_cold_high_supply |
| buffer | THD | 0.025% at ff_hot | 0.010% at ff_hot_low_supply |
| buffer | least margin | 115 mV at ss_cold | 205 mV at ff_hot_low_supply |
| test block | series gate | 34.7 Ohm at ss_hot | 27.6 Ohm at ff_hot_low_supply |
| test block | shunt gate | 275 Ohm at ss_cold | 185 Ohm at ff_hot_low_supply |
| test block | IMON error | 1.37% at ss_hot | 1.38% at ff_hot_low_supply |
| conveyor | least xmf margin | 32 mV at ff_hot | 34 mV at ff_hot_low_supply |
| conveyor | z and sink at rest | +0.62 uA at ff_hot | +0.73 uA at ff_hot_low_supply |
| transconductor | gm over the z transconductance | 0.977 at ss_cold and ff_cold | 0.970 at ss_cold_high_supply |

The passive crossings leave every DC figure at its value at ss_cold or ff_cold, because only the
capacitors differ. At ss_cold_low_passives the low compensation capacitor raises the buffer's
peak gain from 0.24 dB (ss_cold) to 0.41 dB and its worst overshoot from 8.2% to
10.0%, against 0.42 dB and 10.0% at ff_cold. At ff_cold_high_passives the buffer
overshoots less than at ff_cold (8.3% against 10.0%).

gm stays within 1.9% of the conveyor's z transconductance at every corner and crossing.
