# lumcsa

lumcsa is a sub-milliwatt charge-sensitive readout channel in SKY130 for the pad plane of a gas time
projection chamber. A charge of 0 to 2 pC on a 10 pF pad becomes a CR-RC² pulse of 0.50 V/pC, about
300 ns wide, which falls from the baseline set by the VPRE pin and drives a 40 MS/s digitizer through
10 pF. It runs from one 1.71 to 1.89 V supply over 0 to 70 C. Every block is on transistors, simulated
from its schematic with junction areas and estimated wire loads. The core is not drawn yet.

```
        VFB                                                           VPRE
         |                                                              |
IN --[ csa_core ]--X--C2 || M2--P--[ shaper1 ]--S1--[ shaper2 ]--S2--[ buffer ]-- OUT
 |    pfet input, C1 || M1          Rd, OTA1       Rin2, OTA2          class-AB     (10 pF)
10 pF (pad)                         Rf1 || Cf1     Rf2 || Cf2
        [ bias ] <-- IBIAS (10 uA): block currents, VREF replica of V_in, VREFB copy
```

The preamp discharges its feedback capacitor C1 through M1, an nfet_01v8 in triode, and the
pole-zero network uses M2, five units of the same device, across C2 = 5 C1. Both share the gate
voltage VFB = VDD - 0.10 V and one terminal at X, and their other terminals sit at the same DC level,
so C1/M1 = C2/M2 holds over process, temperature and signal. The datasheet is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

Figures come from the schematic (no layout is extracted yet), from the sign-off run that `make test`
makes (`signoff run signoff/lumcsa.toml` on 2026-12-22), each from the bench named in its row. The
slow and fast corners are ss, 1.71 V, 0 C with res and cap high, and ff, 1.89 V, 70 C with res and
cap low.

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain at 1 pC | pulse | 0.45 to 0.55 V/pC | 0.510 | 0.462 | 0.522 | met |
| FWHM at 1 pC | pulse | 200 to 400 ns | 308 | 379 | 242 | met |
| Undershoot at 2 pC | undershoot | 1 % or less | 0.02 | 0.01 | 0.06 | met |
| Undershoot, 30 mismatch samples | undershoot | 1 % or less | 0.11 | | | met |
| INL, 0.25 to 2 pC | linearity | 1 % or less | 0.19 | 0.06 | 0.63 | met |
| ENC with 10 pF | noise | 1500 e- or less | 5,100 | | | not met |
| Baseline sigma, 30 samples | baseline | 15 mV or less | 9.5 | | | met |
| Power | power | 0.95 mW or less | 0.896 | | | met |
| Phase margin, preamp | loops | 45 deg or more | 71 | 74 | 75 | met |
| Phase margin, shaper1 | loops | 45 deg or more | 75 | 79 | 73 | met |
| Phase margin, shaper2 | loops | 45 deg or more | 70 | 80 | 65 | met |
| Phase margin, buffer | loops | 45 deg or more | 74 | 80 | 63 | met |
| Settling after a 10 us ramp | startup | 500 us or less | 92 | 100 | 85 | met |
| Model peak against transistors | model | 3 % or less | | | | model not built |
| MOS resistor ratio spread, 30 samples (stretch) | mosratio | none | 1.9 % | | | recorded |

What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints. The equivalent noise charge is the open row. Its causes and the attempts so far are in
[doc/design_notes.rst](doc/design_notes.rst), and the design review with its status is in
[doc/design_review.rst](doc/design_review.rst).

## Getting started

The machine needs ngspice, xschem, the SKY130 kit (sky130A) under `PDK_ROOT` (default `/opt/pdk`),
Python 3 and the `signoff` command. `signoff` is the project's sign-off tool. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in the pending list. The Python packages (numpy, scipy, matplotlib, pytest) are
installed from `requirements.txt` by both commands below.

Run a 1 pC pulse through the channel at tt, print its gain and FWHM, and write its waveform to
`build/pulse_tt.png`:

    make pulse

Run the measurement tests and then the whole sign-off:

    make test

`.ci/run` installs what the build uses, prints the pending list and runs `make test`. On a clean
clone with an empty HOME it took 1 min 55 s of wall time on 8 cores, of which the sign-off run took
about 95 s.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists the xschem leaves into `build/xschem` |
| `make bench BENCH=noise CORNER=ss_cold` | runs one bench at one corner |
| `make drive` | 2 pC at every corner: lowest X and the peak output currents of the preamp, OTA1, OTA2 and the buffer |
| `make buffer_sweep` | sweeps the buffer input from 0.2 to 1.6 V at every corner |
| `make plots` | simulates and redraws the datasheet curves in `doc/` |

## Project layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves with symbols: csa_core, ota_lvt, ota_n, buffer, bias |
| `spice/` | SPICE levels above them: shaper1, shaper2 and the channel top lumcsa |
| `benches/` | ngspice decks for each row, the channel fixture they share, and the loop bench |
| `lumcsa/` | measurements (numpy, scipy), the bench post-processing and the plots |
| `tests/` | pytest tests of the measurements; own inputs in `tests/cases/` |
| `signoff/` | the configuration, the locked limits, the pending list and the planted fault |
| `doc/` | datasheet, design review, design notes, and the datasheet curves that `make plots` generates |

The design has no logic, so there is no logic bench or flow. The planted fault
`signoff/faults/c1_doubled.patch` draws C1 at twice its area, and the sign-off run checks that the
main function row catches it.
