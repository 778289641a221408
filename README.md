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
current) let a tester predict f90 without measuring phase at 4 MHz.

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
(1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 105 C).

The conveyor takes its y input from a divider of ratio 0.5 and runs its x port at twice the
current of the loop at the same current density. The follower and the lower level-shift diode
of its translinear loop run at one drain voltage a step above the loop's source node, set by a
cascode gate of their own, and the sinking half runs 17 to 43 mV above them (doc/, scaled x
port).

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| flat_max, gain 10 kHz to 20 MHz, 20 uA | at most 1.0 dB | 0.82 dB | 0.91 dB | ff_hot | met |
| flat_min, gain 10 kHz to 20 MHz, 20 uA | at least -1.0 dB | -0.29 dB | -0.28 dB | ss_hot | met |
| tune_low, f90 at 2 uA | at most 1.5 MHz | 0.91 MHz | 0.88 MHz | ff_cold | met |
| tune_high, f90 at 50 uA | at least 6 MHz | 6.77 MHz | 6.60 MHz | ss_hot | met |
| psrr, 50 mV at 1 MHz on VDD, 2, 20, 50 uA | at least 34 dB | 22.2 dB | 22.7 dB | ss_hot, 50 uA | missed at 50 uA (36.9 dB at 2 uA, 37.0 dB at 20 uA) |
| thd, 50 mV at 1 MHz, 4 MHz f90 | at most 1.5% | 2.52% | 2.42% | ff_cold | missed (1.30% at tt, 1.83% at ss_cold) |
| noise, 10 kHz to 20 MHz, 20 uA (.noise estimate) | at most 300 uVrms | 253 uVrms | 251 uVrms | ff_hot | met |
| power, 20 uA | at most 0.55 mW | 0.468 mW | 0.466 mW | tt | met |
| function_typical, phase at f90, 20 uA | 87 to 93 deg | 89.5 deg | 89.5 deg | tt | met |
| function, phase at f90, 20 uA | 87 to 93 deg | 89.2 deg | 89.2 deg | ss_cold | met |
| stability, overshoot at 2, 20, 50 uA | at most 20% | 13.6% | 13.6% | ff_cold | met |
| model_fp, f90 from the two test reads against the transistors, 2, 20, 50 uA | within 8% | 1.86% | 2.42% | ss_cold | met |
| model_phase, model against transistors at 2 MHz, 20 uA | within 3 deg | 0.11 deg | 0.07 deg | ss_cold | met |
| flat_max_mismatch, 30 samples, 20 uA | at most 1.0 dB | 0.68 dB | 0.76 dB | tt | met |
| flat_min_mismatch, 30 samples, 20 uA | at least -1.0 dB | -0.59 dB | -0.77 dB | tt | met |
| dc_gain_sigma (stretch), 30 samples | at most 0.02 | 0.027 | 0.030 | tt | missed |
| spur (stretch), 25 MHz square on VDD | at most -50 dBc | -36.6 dBc | -36.3 dBc | ss_hot | missed |

The project adds rows of its own:

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| flat_ends, gain 10 kHz to 20 MHz at 2 and 50 uA | within +-1.0 dB | -0.98 dB | -1.02 dB | ff_hot, 2 uA, 19 MHz | missed (-0.98 dB at ss_cold, 50 uA) |
| psrr_vcm, 50 mV on VDD and 0.2 mV on VCM in phase | at least 34 dB | 21.3 dB | 21.8 dB | ss_hot, 50 uA | missed |
| rest_offset, NO against VCM after a supply ramp, 2, 20, 50 uA | within 10 mV | 11.0 mV | 12.5 mV | ff_hot, 2 uA | missed (-4.3 mV at worst elsewhere) |
| rest_offset_hot_fast_low_supply, ff_hot at 1.62 V | within 10 mV | 6.2 mV | 7.0 mV | 50 uA | met |
| thd_hot_fast_low_supply, ff_hot at 1.62 V | at most 1.5% | 1.00% | 1.01% | | met |
| headroom, least V_DS - V_DSAT of every device but the test switches, +-50 mV | at least 50 mV | -391 mV | -410 mV | ff_hot, 2 uA | missed (4.8 mV at ss_cold) |
| buffer_hot_fast, buffer follower margin at ff, 105 C, 1.98 V, 2 uA | at least 50 mV | 60 mV | 60 mV | | met |
| transconductor_sign, fall of the output current per volt | at least 1 uS | 140 uS | 140 uS | ss_hot | met |

The thd bench also prints, with no row, the second and third harmonics, the rest offset of NO at
the 4 MHz bias and the ratio of the x port's halves at rest (sourcing over sinking current, taken
from ngspice's device table and the netlist that names the conveyor's devices):

| Corner | THD, HD2, HD3 (%) | NO at rest (mV) | Halves' ratio |
|---|---|---|---|
| tt | 1.30, 0.50, 1.20 | -0.7 | 0.99 |
| ss_cold | 1.83, 0.64, 1.71 | -3.4 | 0.98 |
| ss_hot | 0.80, 0.46, 0.65 | +1.8 | 0.97 |
| ff_cold | 2.42, 1.01, 2.19 | -2.2 | 1.01 |
| ff_hot | 1.03, 0.49, 0.91 | +3.8 | 0.99 |

These are extracted figures from the thd bench of `signoff run`, NO at rest from its operating
point at the bias it found. The rest bench prints the same ratio, with no row, at each of its
points. NO rests within 3 mV of VCM at tt, ss_hot and ff_cold but not at ss_cold and ff_hot.
Most of what remains is the transconductor's own offset: with an ideal conveyor NO rests at
-4.4 mV at ss_cold (doc/, distortion split). The schematic run ends in
SIGNOFF FAIL, because flat_ends_min, which is listed for the extracted core, is met on the
schematic (-0.98 dB) and signoff then asks for its pending row to be removed.

Each drawn block has its own configuration of kind analog, with DRC in KLayout and Magic, LVS
and one row on the block alone, and each passes:

| Configuration | Row | Extracted, over the five corners | Area |
|---|---|---|---|
| signoff/conveyor.toml | x-port resistance as the z output sees it, 4 to 8 kOhm | 5.11 to 6.91 kOhm | 3161 um2 |
| signoff/transconductor.toml | transconductance, 125 to 230 uS | 146 to 197 uS | 965 um2 |
| signoff/bias_mirror.toml | fold source against IBIAS, 0.95 to 1.05 | 1.012 to 1.024 | 10945 um2 |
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
