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
        +--> y [ conveyor ] z- (sinks i_x) ------------------+
     VCM --> x                                               |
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
blocks come from their cell files with the wire and well loads estimated before the core was
drawn (model/schematic_copy.py). Each figure is the worst over the corners tt (1.8 V, 27 C),
ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V,
105 C).

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| flat_max, gain 10 kHz to 20 MHz, 20 uA | at most 1.0 dB | 0.82 dB | 0.88 dB | ff_hot | met |
| flat_min, gain 10 kHz to 20 MHz, 20 uA | at least -1.0 dB | -0.30 dB | -0.44 dB | ss_cold | met |
| tune_low, f90 at 2 uA | at most 1.5 MHz | 0.93 MHz | 0.91 MHz | ff_cold | met |
| tune_high, f90 at 50 uA | at least 6 MHz | 6.72 MHz | 6.53 MHz | ss_hot | met |
| psrr, 50 mV at 1 MHz on VDD, 2, 20, 50 uA | at least 34 dB | 27.5 dB | 26.7 dB | ss_cold, 50 uA | missed at 50 uA (34.3 dB at 2 uA, 43.7 dB at 20 uA) |
| thd, 50 mV at 1 MHz, 4 MHz f90 | at most 1.5% | 3.73% | 3.45% | ff_cold | missed (1.81% at tt) |
| noise, 10 kHz to 20 MHz, 20 uA (.noise estimate) | at most 300 uVrms | 195 uVrms | 194 uVrms | ff_hot | met |
| power, 20 uA | at most 0.55 mW | 0.438 mW | 0.437 mW | tt | met |
| function_typical, phase at f90, 20 uA | 87 to 93 deg | 90.0 deg | 90.0 deg | tt | met |
| function, phase at f90, 20 uA | 87 to 93 deg | 89.9 deg | 89.9 deg | ss_cold | met |
| stability, overshoot at 2, 20, 50 uA | at most 20% | 13.6% | 13.6% | ff_cold | met |
| model_fp, f90 from the two test reads against the transistors, 2, 20, 50 uA | within 8% | 2.46% | 2.38% | ff_hot | met |
| model_phase, model against transistors at 2 MHz, 20 uA | within 3 deg | 0.25 deg | 0.25 deg | ff_hot | met |
| flat_max_mismatch, 30 samples, 20 uA | at most 1.0 dB | 0.77 dB | 0.79 dB | tt | met |
| flat_min_mismatch, 30 samples, 20 uA | at least -1.0 dB | -0.55 dB | -0.70 dB | tt | met |
| dc_gain_sigma (stretch), 30 samples | at most 0.02 | 0.029 | 0.027 | tt | missed (the threshold budget expects 0.031) |
| spur (stretch), 25 MHz square on VDD | at most -50 dBc | -37.8 dBc | -37.6 dBc | ss_cold | missed |

The project adds rows of its own:

| Row | Limit | Schematic | Extracted core | Where (extracted) | Status |
|---|---|---|---|---|---|
| psrr_vcm, 50 mV on VDD and 0.2 mV on VCM in phase | at least 34 dB | 26.1 dB | 25.4 dB | ss_cold, 50 uA | missed |
| rest_offset, NO against VCM after a supply ramp, 2, 20, 50 uA | within 10 mV | -10.2 mV | -9.8 mV | ss_cold, 20 uA | met on the extracted core |
| rest_offset_hot_fast_low_supply, ff_hot at 1.62 V | within 10 mV | -2.4 mV | 2.8 mV | 2 uA | met |
| thd_hot_fast_low_supply, ff_hot at 1.62 V | at most 1.5% | 1.32% | 1.27% | | met |
| headroom, least V_DS - V_DSAT of every device but the test switches, +-50 mV | at least 50 mV | -305 mV | -305 mV | ff_hot, 50 uA | missed (-7.8 mV at ss_cold) |
| buffer_hot_fast, buffer follower margin at ff, 105 C, 1.98 V, 2 uA | at least 50 mV | 60 mV | 60 mV | | met |
| transconductor_sign, fall of the output current per volt | at least 1 uS | 142 uS | 142 uS | ss_hot | met |

The schematic run misses rest_offset by 0.17 mV (-10.17 mV at ss_cold and 50 uA), so its
verdict is SIGNOFF FAIL; the extracted core meets the row.

Each drawn block has its own configuration of kind analog, with DRC in KLayout and Magic, LVS
and one row on the block alone, and each passes:

| Configuration | Row | Extracted, over the five corners | Area |
|---|---|---|---|
| signoff/conveyor.toml | x-port resistance, 4 to 8 kOhm | 4.90 to 6.78 kOhm | 2040 um2 |
| signoff/transconductor.toml | transconductance, 125 to 230 uS | 147 to 200 uS | 820 um2 |
| signoff/bias_mirror.toml | fold source against IBIAS, 0.95 to 1.05 | 1.012 to 1.024 | 10945 um2 |
| signoff/section_cap.toml | capacitance, 4.3 to 5.8 pF | 4.47 to 5.67 pF | 2947 um2 |

The model rows compare model/section.py, whose parameters come from block runs at the same
corner, with the whole section on transistors (model bench). With the tt parameters stored in
model/typical_parameters.json, which is what a tester that does not know the corner has, the
prediction from the two reads misses by up to +32% (ss_hot, 50 uA) and -26% (ff_cold, 50 uA),
because neither read sees the capacitor's spread or the temperature in the law from I(IMON) to
gm (model bench of `signoff run signoff/priphase.toml`, extracted core, a figure with no row). doc/datasheet.md gives the
figures for every corner and bias.

The section has no logic, so the specification's logic checks (a self-checking bench, a reset
test in Icarus, the OpenROAD flow and its slack) do not apply. The test selects are pins driven
by the tester, and no logic acts during any run.

Everything not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints.

`signoff run --release signoff/priphase.toml` was run once, on commit b592ded, and ends in
SIGNOFF FAIL. It leaves open the rows psrr (26.7 dB at ss_cold and 50 uA), thd (3.45% at
ff_cold), headroom (-305 mV at ff_hot and 50 uA) and psrr_vcm (25.4 dB at ss_cold and 50 uA).
Their attempts are recorded in doc/failures.rst (five for thd, four for headroom, and the
supply rejection entries for psrr and psrr_vcm), but only the locked limits can mark a row out
of reach, and they mark none, so the section is not released. The stretch rows
dc_gain_sigma and spur are missed too and gate nothing.

![Drawn core: conveyor, transconductor, bias mirror, section_cap](doc/layout_core.png)

## Use

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with numpy, pytest and
matplotlib, a Python with the klayout module for the layout script ($PYTHON_EXE on this machine),
Magic and Netgen for the extraction, make, and `signoff`, the sign-off command of this machine.
Only a `signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list.

    make setup sim     # install the Python packages, then simulate every bench at tt and print its figures
    make setup test    # install, run the unit tests, then the whole sign-off on every configuration

`make test` draws the core first (`make layout` writes build/gds/). `bash .ci/run` does the
second line on a fresh machine and prints signoff/pending. Longer runs are make targets outside
CI:

| Target | What it makes |
|---|---|
| `make blocks` | block testbenches at every corner and crossing, doc/crossings.md |
| `make schematic-run` | the sign-off run with the drawn blocks from their cells and estimated loads |
| `make typical-parameters` | model/typical_parameters.json, the tt parameters of the tester's prediction |
| `make records` | THD against amplitude and frequency, spur against aggressor frequency, 300 mismatch samples, doc/records.rst |
| `make thd-split`, `make mismatch` | the distortion split and the threshold-mismatch budget |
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
