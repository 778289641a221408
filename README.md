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

Every figure below is from the schematic (cells with estimated junction and wire loads, no
layout yet), from `signoff run signoff/priphase.toml` on this commit. Worst corner over tt
(1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 105 C) and ff_cold (1.98 V, -40 C).

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| flat_max, gain 10 kHz to 20 MHz, 20 uA | at most 1.0 dB | 0.14 dB | ff_cold | met |
| flat_min, gain 10 kHz to 20 MHz, 20 uA | at least -1.0 dB | -0.34 dB | ss_cold | met |
| tune_low, f90 at 2 uA | at most 1.5 MHz | 1.06 MHz | ff_cold | met |
| tune_high, f90 at 50 uA | at least 6 MHz | 6.92 MHz | ss_hot | met |
| psrr, 50 mV at 1 MHz on VDD, 20 uA | at least 34 dB | 34.9 dB | ss_cold | met |
| thd, 50 mV at 1 MHz, 4 MHz f90 | at most 1.5% | 4.18% | ff_cold | missed (2.26% at tt) |
| noise, 10 kHz to 20 MHz, 20 uA (.noise estimate) | at most 300 uVrms | 199 uVrms | ss_hot | met |
| power, 20 uA | at most 0.55 mW | 0.532 mW | tt | met |
| function_typical, phase at f90, 20 uA | 87 to 93 deg | 89.9 deg | tt | met |
| function, phase at f90, 20 uA | 87 to 93 deg | 89.8 deg | ff_cold | met |
| stability, overshoot at 2, 20, 50 uA | at most 20% | 11.9% | ff_cold | met |
| model_fp, model_phase | 8%, 3 deg | | | model not built |
| dc_gain_sigma (stretch), 30 samples | at most 0.02 | 0.041 | tt | missed |
| spur (stretch), 25 MHz square on VDD | at most -50 dBc | -35.0 dBc | ss_cold | missed |

The project adds its own rows: supply rejection at 2 uA (34.6 dB, met) and at 50 uA (19.1 dB at
ss_cold, missed), supply rejection with 0.2 mV of VCM ripple added in phase (18.6 dB at ss_cold
and 50 uA, missed), the buffer follower's saturation margin at fast process, 105 C, 1.98 V and
2 uA (117 mV, met), and the sign of the transconductor's output conductance (140 uS, met).
Everything not met or not built yet is listed, with its reason, in signoff/pending, which CI
prints.

## Use

The project needs ngspice 45, the sky130A PDK under $PDK_ROOT, Python 3 with numpy and pytest,
make, and `signoff`, the sign-off command of this machine. Only a `signoff run` whose last line
is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every failing item is on the pending list.

    make setup sim     # install the Python packages, then simulate every bench at tt and print its figures
    make setup test    # install, run the unit tests, then the whole sign-off on every configuration

`bash .ci/run` does the second line on a fresh machine and prints signoff/pending. Longer runs
are make targets outside CI: `make headroom` (least saturation margin at ss_cold), `make blocks`
(block testbenches at every corner and crossing) and `make plots`.

## Layout of the project

| Folder | Content |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; cells/priphase.spice only wires them |
| benches/ | plain ngspice decks, one a sign-off bench, plus block testbenches |
| model/ | measurement code used by the bench scripts, the headroom and block runners, plots |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tests/ | pytest, test cases, planted faults |
| doc/ | datasheet, design review table, design failures, plots |
