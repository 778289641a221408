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

Every figure below is from `signoff run signoff/priphase.toml` on this commit, the worst over
the corners tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C), ff_cold
(1.98 V, -40 C) and ff_hot (1.98 V, 105 C). The conveyor, transconductor, bias mirror, buffer
and test block are simulated from their schematics with estimated junction and wire loads.
section_cap is drawn and its extracted netlist (capacitance only) is simulated. The conveyor,
transconductor and bias mirror are not drawn yet, so no row has a figure on the extracted core.

| Row | Limit | Schematic, worst | Where | Extracted core | Status |
|---|---|---|---|---|---|
| flat_max, gain 10 kHz to 20 MHz, 20 uA | at most 1.0 dB | 0.46 dB | ff_hot | not drawn | met |
| flat_min, gain 10 kHz to 20 MHz, 20 uA | at least -1.0 dB | -0.38 dB | ss_hot | not drawn | met |
| tune_low, f90 at 2 uA | at most 1.5 MHz | 1.05 MHz | ff_cold | not drawn | met |
| tune_high, f90 at 50 uA | at least 6 MHz | 6.75 MHz | ss_hot | not drawn | met |
| psrr, 50 mV at 1 MHz on VDD, 2, 20, 50 uA | at least 34 dB | 22.2 dB | ss_cold, 50 uA | not drawn | missed (35.4 dB at 2 uA, 37.3 dB at 20 uA) |
| thd, 50 mV at 1 MHz, 4 MHz f90 | at most 1.5% | 3.54% | ff_cold | not drawn | missed (1.83% at tt) |
| noise, 10 kHz to 20 MHz, 20 uA (.noise estimate) | at most 300 uVrms | 201 uVrms | ff_hot | not drawn | met |
| power, 20 uA | at most 0.55 mW | 0.442 mW | tt | not drawn | met |
| function_typical, phase at f90, 20 uA | 87 to 93 deg | 89.9 deg | tt | not drawn | met |
| function, phase at f90, 20 uA | 87 to 93 deg | 89.9 deg | ff_cold | not drawn | met |
| stability, overshoot at 2, 20, 50 uA | at most 20% | 13.4% | ff_cold | not drawn | met |
| model_fp, model_phase | 8%, 3 deg | | | | model not built |
| flat_max_mismatch, 30 samples, 20 uA | at most 1.0 dB | 1.01 dB | tt | not drawn | missed |
| flat_min_mismatch, 30 samples, 20 uA | at least -1.0 dB | -1.19 dB | tt | not drawn | missed |
| dc_gain_sigma (stretch), 30 samples | at most 0.02 | 0.053 | tt | not drawn | missed |
| spur (stretch), 25 MHz square on VDD | at most -50 dBc | -40.2 dBc | tt | not drawn | missed |

The project adds rows of its own:

| Row | Limit | Schematic, worst | Where | Status |
|---|---|---|---|---|
| psrr_vcm, 50 mV on VDD and 0.2 mV on VCM in phase | at least 34 dB | 21.4 dB | ss_cold, 50 uA | missed |
| rest_offset, NO against VCM after a supply ramp, 2, 20, 50 uA | within 10 mV | 35.2 mV | ff_hot, 2 uA | missed (7.3 mV at the other corners) |
| rest_offset_hot_fast_low_supply, ff_hot at 1.62 V | within 10 mV | 30.8 mV | 2 uA | missed |
| thd_hot_fast_low_supply, ff_hot at 1.62 V | at most 1.5% | 1.96% | | missed |
| headroom, least V_DS - V_DSAT of the signal path, +-50 mV | at least 50 mV | -524 mV | ff_hot, 50 uA | missed (17 mV at ss_cold, 2 uA) |
| buffer_hot_fast, buffer follower margin at ff, 105 C, 1.98 V, 2 uA | at least 50 mV | 72 mV | | met |
| transconductor_sign, fall of the output current per volt | at least 1 uS | 140 uS | ss_hot | met |

The drawn capacitor has its own configuration, signoff/section_cap.toml (DRC in KLayout and
Magic, LVS, and its capacitance of 4.47 to 5.67 pF over the corners, extracted, 2947 um2).
Everything not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints.

## Use

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with numpy and pytest,
make, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

    make setup sim     # install the Python packages, then simulate every bench at tt and print its figures
    make setup test    # install, run the unit tests, then the whole sign-off on every configuration

`bash .ci/run` does the second line on a fresh machine and prints signoff/pending. Longer runs
are make targets outside CI: `make blocks`
(block testbenches at every corner and crossing) and `make plots`.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/priphase.spice only wires them |
| benches/ | plain ngspice decks, one a sign-off bench, plus block testbenches |
| model/ | measurement code used by the bench scripts, the block runner, plots |
| layout/ | the klayout.db script that draws the core into build/gds/ (`make layout`) and its picture |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, test cases, planted faults |
| doc/ | datasheet, design review table, design failures, plots |
