# priphase

priphase is a tunable first-order allpass section for the SkyWater SKY130 process at 1.8 V. One
current-controlled conveyor transconductance amplifier (CCCTA) and one floating 5 pF
cap_mim_m3_1 give

    H(s) = (sC - 1/Rx) / (sC + gm)

with 1/Rx and gm both made of nfet_01v8_lvt devices at one current density, taken from one bias
current. The phase of OUT against INP falls from 180 degrees at DC through 90 degrees at
f90 = gm / (2 pi C), and f90 tunes from below 1.5 MHz to above 6 MHz as IBIAS goes from 2 to
50 uA. The section is meant for phase equalisers and quadrature paths on a supply shared with
switching logic. Two test reads (a DC gain with the capacitor isolated, and a copy of the bias
current) let a tester, given the model's parameters for the part's corner, predict f90 without
measuring phase at 4 MHz.

```
                        TSEL TSELB
                           |  |
  INP --+------------[ series TG ]---- NC ----| C |---- NO --+--[ buffer ]-- OUT
        |                               |                   |
        |                     [ shunt TG to VCM ]           |
        +--> inp [ conveyor ] z- (sinks i_x) ----------------+
     VCM --> x   (y = (INP + VCM) / 2 inside)                |
             [ transconductor ] out (sinks gm (NO - VCM)) --+
       NO --> +    VCM --> -

  IBIAS --> [ bias mirror ] --> conveyor, transconductor, buffer, IMON copy
```

## Results

The extracted figures are from `signoff run signoff/priphase.toml` on this commit. The
conveyor, transconductor, bias mirror and section_cap are drawn by layout/core.py and simulated
from Magic's extraction (capacitance only); the buffer and the test block are simulated from
their schematics with estimated junction and wire loads. The schematic figures are from
`make schematic-run` on this commit, which runs the same command in a copy where the drawn
blocks come from their cell files with estimated wire and well loads (model/schematic_copy.py).
Each figure is the worst over the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot
(1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 105 C). IBIAS comes from an
ideal current source at VDD, so the supply-rejection figures (psrr, psrr_vcm, spur) hold only
for a source whose current does not follow VDD.

The conveyor takes its y input from a divider of ratio 0.5 and runs its x port at twice the
current of the loop at the same current density (doc/, scaled x port). The follower, the lower
level-shift diode and the sinking half of its translinear loop run under cascodes whose gate
sits one V_GS of a dense diode above the loop's source node, so their drains sit a step above
that node and none follows VDD (doc/, loop cascodes on a gate above s). Six fold units and a
second folding cascode keep the fold's swing even, and a start-up kick brings the pmos bias line
up after a supply ramp.

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| flat_max, gain 10 kHz to 20 MHz, 20 uA | at most 1.0 dB | 0.83 dB | 0.93 dB | ff_hot | met |
| flat_min, gain 10 kHz to 20 MHz, 20 uA | at least -1.0 dB | -0.26 dB | -0.26 dB | ff_hot | met |
| tune_low, f90 at 2 uA | at most 1.5 MHz | 0.91 MHz | 0.88 MHz | ff_cold | met |
| tune_high, f90 at 50 uA | at least 6 MHz | 6.71 MHz | 6.52 MHz | ss_hot | met |
| psrr, 50 mV at 1 MHz on VDD, 2, 20, 50 uA | at least 34 dB | 22.1 dB | 23.0 dB | ss_hot, 50 uA | missed at 50 uA (42.8 dB at 2 uA, 40.0 dB at 20 uA) |
| thd, 50 mV at 1 MHz, 4 MHz f90 | at most 1.5% | 2.29% | 2.17% | ff_cold | missed (1.16% at tt, 1.69% at ss_cold) |
| noise, 10 kHz to 20 MHz, 20 uA (.noise estimate) | at most 300 uVrms | 275 uVrms | 274 uVrms | ff_hot | met |
| power, 20 uA | at most 0.55 mW | 0.496 mW | 0.495 mW | tt | met |
| function_typical, phase at f90, 20 uA | 87 to 93 deg | 89.5 deg | 89.5 deg | tt | met |
| function, phase at f90, 20 uA | 87 to 93 deg | 89.2 deg | 89.1 deg | ss_cold | met |
| stability, overshoot at 2, 20, 50 uA | at most 20% | 13.6% | 13.6% | ff_cold | met |
| model_fp, f90 from the two test reads with the model's parameters of the same corner against the transistors, 2, 20, 50 uA | within 8% | 2.03% | 2.06% | ss_cold | met |
| model_phase, model against transistors at 2 MHz, 20 uA | within 3 deg | 0.15 deg | 0.13 deg | ss_cold | met |
| flat_max_mismatch, 30 samples, 20 uA | at most 1.0 dB | 0.75 dB | 0.87 dB | tt | met |
| flat_min_mismatch, 30 samples, 20 uA | at least -1.0 dB | -0.65 dB | -0.44 dB | tt | met |
| dc_gain_sigma (stretch), 30 samples | at most 0.02 | 0.028 | 0.022 | tt | missed |
| spur (stretch), 25 MHz square on VDD | at most -50 dBc | -37.9 dBc | -39.3 dBc | ff_hot | missed |

The project adds rows of its own:

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| flat_ends, gain 10 kHz to 20 MHz at 2 and 50 uA | within +-1.0 dB | -1.05 dB | -1.03 dB | ff_hot, 2 uA, 19 MHz | missed (-0.99 dB at ss_hot, 50 uA, and 0.96 dB at ff_cold, 2 uA) |
| psrr_vcm, 50 mV on VDD and 0.2 mV on VCM in phase | at least 34 dB | 21.3 dB | 22.1 dB | ss_hot, 50 uA | missed (35.0 dB at 20 uA, extracted; 33.6 dB at 20 uA on the schematic) |
| rest_offset, NO against VCM after a supply ramp, 2, 20, 50 uA | within 10 mV | 6.6 mV | 7.6 mV | ff_hot, 2 uA | met |
| rest_offset_hot_fast_low_supply, ff_hot at 1.62 V | within 10 mV | 7.5 mV | 8.6 mV | 50 uA | met |
| thd_hot_fast_low_supply, ff_hot at 1.62 V | at most 1.5% | 0.87% | 0.84% | | met |
| headroom, least V_DS - V_DSAT of every device but the test switches, +-50 mV | at least 50 mV | -305 mV | -305 mV | ff_hot, 50 uA | missed (on the bias mirror's pmos reference cascode; every conveyor device keeps 18.7 mV or more, extracted) |
| buffer_hot_fast, buffer follower margin at ff, 105 C, 1.98 V, 2 uA | at least 50 mV | 60 mV | 60 mV | | met |
| transconductor_sign, fall of the output current per volt | at least 1 uS | 140 uS | 140 uS | ss_hot | met |

The thd bench also prints, with no row, the second and third harmonics, the rest offset of NO at
the 4 MHz bias and the ratio of the x port's halves at rest (sourcing over sinking current, taken
from ngspice's device table and the netlist that names the conveyor's devices):

| Corner | THD, HD2, HD3 (%) | NO at rest (mV) | Halves' ratio |
|---|---|---|---|
| tt | 1.16, 0.17, 1.15 | +1.4 | 0.96 |
| ss_cold | 1.69, 0.26, 1.67 | -1.8 | 0.96 |
| ss_hot | 0.62, 0.06, 0.61 | +3.4 | 0.94 |
| ff_cold | 2.17, 0.40, 2.13 | -0.1 | 0.98 |
| ff_hot | 0.85, 0.04, 0.85 | +5.7 | 0.96 |

These are extracted figures from the thd bench of `signoff run`, NO at rest from its operating
point at the bias it found. What remains of THD is the pair's third harmonic: with an ideal
conveyor the pair alone gives 2.05% at ff_cold, and the conveyor alone gives 0.48% at tt, 0.46% at
ss_cold and 0.64% at ff_cold (`make thd-split`, extracted core, doc/, distortion split). The
rest bench prints the halves' ratio too, with no row: 0.97 to 1.01 at 2 uA, but 0.94 to 0.97
at 20 uA and 0.90 to 0.96 at 50 uA, because the u feed sits near triode at 50 uA and the sinking
half's drain sits a little above the others (extracted core).

The psrr bench prints the ripple at NO, with no row, beside the rejection at OUT. On the
extracted core NO carries -36.6 dB of the supply ripple at worst at 2 uA, -40.3 dB at 20 uA,
and -25.5 dB at 50 uA (ss_hot), against a target of -40 dB for the core alone. At 50 uA on the
slow corners the level shift's feed has VDD/2 less the x port's V_GS of room and passes the
ripple (doc/, supply-path split, and the design failures). The schematic run ends in SIGNOFF
OPEN, with the same rows open.

Each drawn block has its own configuration of kind analog, with DRC in KLayout and Magic, LVS
and one row on the block alone, and each passes:

| Configuration | Row | Extracted, over the five corners | Area |
|---|---|---|---|
| signoff/conveyor.toml | x-port resistance as the z output sees it, 4 to 8 kOhm | 5.06 to 6.89 kOhm | 4958 um2 |
| signoff/transconductor.toml | transconductance, 125 to 230 uS | 146 to 197 uS | 965 um2 |
| signoff/bias_mirror.toml | fold source against 1.5 IBIAS, 0.95 to 1.05 | 1.012 to 1.024 | 15896 um2 |
| signoff/section_cap.toml | capacitance, 4.3 to 5.8 pF | 4.47 to 5.67 pF | 2947 um2 |

The model rows compare model/section.py, whose parameters come from block runs at the same
corner, with the whole section on transistors (model bench). With the tt parameters stored in
model/typical_parameters.json, which is what a tester that does not know the corner has, the
prediction from the two reads misses by up to +34% (ss_hot, 2 uA) and -26% (ff_cold, 50 uA),
because neither read sees the capacitor's spread or the temperature in the law from I(IMON) to
gm (model bench of `signoff run signoff/priphase.toml`, extracted core, a figure with no row).
doc/datasheet.md gives the figures for every corner and bias.

The section has no logic, so the specification's logic checks (a self-checking bench, a reset
test in Icarus, the OpenROAD flow and its slack) do not apply. The test selects are pins driven
by the tester, and no logic acts during any run.

Everything not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints.

`signoff run --release signoff/priphase.toml` was run once, on commit b592ded, before the scaled
x port, and ended in SIGNOFF FAIL with psrr, thd, headroom and psrr_vcm open. The locked limits
mark no row out of reach, so the section is not released. The stretch rows dc_gain_sigma and
spur are missed too and gate nothing.

![Drawn core: conveyor, transconductor, bias mirror, section_cap](doc/layout_core.png)

## Use

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with numpy, pytest and
matplotlib, a Python with the klayout module for the layout script ($PYTHON_EXE on this machine),
Magic and Netgen for the extraction, make, and `signoff`, the sign-off command of this machine.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list.

    make setup sim     # install the Python packages, draw the core, simulate every bench at tt and print its figures
    make setup test    # install, run the unit tests, then the whole sign-off on every configuration

`make sim` and `make test` draw the core first (`make layout` writes build/gds/), and `make sim`
exits non-zero when a bench prints no figure. `bash .ci/run` runs both lines on a fresh machine
and prints signoff/pending. Longer runs are make targets outside
CI:

| Target | What it makes |
|---|---|
| `make blocks` | block testbenches at every corner and crossing, doc/crossings.md |
| `make schematic-run` | the sign-off run with the drawn blocks from their cells and estimated loads |
| `make typical-parameters` | model/typical_parameters.json, the tt parameters of the tester's prediction |
| `make records` | THD against amplitude and frequency, spur against aggressor frequency, 300 mismatch samples, doc/records.rst |
| `make thd-split`, `make mismatch` | the distortion split at tt, ss_cold and ff_cold, and the threshold-mismatch budget |
| `make halves` | each half of the x port's gain into z, its V_DS and the fold's harmonics at tt, ss_cold and ff_cold, schematic (doc/, distortion split) |
| `make supply-split` | the split of the 1 MHz supply ripple at NO and OUT between its paths, every corner at 2, 20 and 50 uA, schematic (doc/, supply-path split) |
| `make curves plots`, `make layout-png` | the datasheet's curves over the corners, and the picture of the drawn core |
| `make datasheet` | doc/datasheet.md from the last `make signoff` and `make schematic-run` |

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/priphase.spice only wires them |
| benches/ | plain ngspice decks, one a sign-off bench, plus block testbenches; benches/model/ holds the model bench's block runs |
| model/ | the section model (section.py), the model bench (bench.py), measurement code, the block runner, records, plots and the datasheet generator |
| layout/ | the klayout.db script that draws the core into build/gds/ (`make layout`) and its picture |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, test cases, planted faults |
| doc/ | datasheet, design review table, design failures, plots |
