# lumcsa

lumcsa is a sub-milliwatt charge-sensitive readout channel in SKY130 for the pad plane of a gas time
projection chamber. A charge of 0 to 2 pC on a 10 pF pad becomes a CR-RC² pulse of 0.50 V/pC, about
290 ns wide, which falls from the baseline set by the VPRE pin and drives a 40 MS/s digitizer through
10 pF. It runs from one 1.71 to 1.89 V supply over 0 to 70 C. Every block is on transistors. The
preamp core is drawn in Magic and every channel figure is simulated on its extraction. The other
blocks are simulated from their schematics with junction areas and estimated wire loads.

```
        VFB                                                           VPRE   TRIM0 TRIM1
         |                                                              |       |
IN --[ csa_core ]--X--C2 || M2--P--[ shaper1 ]--S1--[ shaper2 ]--S2--[ buffer ]-- OUT
 |    folded cascode, C1 || M1      Rd, OTA1       Rin2 (trim), OTA2   class-AB     (10 pF)
10 pF (pad)   (drawn)               Rf1 || Cf1     Rf2 || Cf2
        [ bias ] <-- IBIAS (10 uA): block currents, VREF replica of V_in, VREFB copy
```

The preamp discharges its feedback capacitor C1 through M1, an nfet_01v8 in triode, and the
pole-zero network uses M2, five units of the same device, across C2 = 5 C1. Both share the gate
voltage VFB = VDD - 0.10 V and one terminal at X, and their other terminals sit at the same DC level,
so C1/M1 = C2/M2 holds over process, temperature and signal. In the layout M1 and M2 share one
common-centroid row and C1 sits in the middle of C2's MIM array. Two static pins, TRIM0 and TRIM1,
set the gain in steps of about 10 %. A Verilog-A model of the channel (`model/lumcsa.va`, compiled
by OpenVAF) is fitted at every corner from block runs of the same netlists, and carries the pile-up
record and the fine linearity sweep. The datasheet, which is also the user guide, is
[doc/datasheet.rst](doc/datasheet.rst).

## Results

The channel figures come from the extracted core with the other blocks from their schematics. Each
is from the bench named in its row, in the run of `signoff run signoff/lumcsa.toml` in a working
copy on 2026-12-23 with the core redrawn for the preamp's phase margin, which ends SIGNOFF OPEN on the
three rows in signoff/pending. The slow and fast corners are ss, 1.71 V, 0 C with res and cap
high, and ff, 1.89 V, 70 C with res and cap low. The gain row reads the trim code that the pulse bench
chooses, and ss_cold_trim and ff_hot_trim run every row again at that code (2 and 1).

| Row | Bench | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|---|
| Gain at 1 pC (code) | pulse | 0.45 to 0.55 V/pC | 0.495 (0) | 0.484 (2) | 0.497 (1) | met |
| Gain at 5 fC | pulse | 0.45 to 0.55 V/pC | 0.487 | 0.452 | 0.487 | missed at ss_lowrc (0.406) |
| FWHM at 1 pC | pulse | 200 to 400 ns | 308 | 385 | 244 | met |
| Undershoot at 2 pC | undershoot | 1 % or less | 0.04 | 0.03 | 0.00 | met |
| Undershoot, 30 mismatch samples | undershoot | 1 % or less | 0.19 | | | met |
| INL, 0.25 to 2 pC | linearity | 1 % or less | 0.38 | 0.31 | 0.14 | met |
| ENC with 10 pF, over the 5 fC gain | noise | 1500 e- or less | 1,553 | | | missed |
| ENC with 10 pF (stretch) | noise | 1000 e- or less | 1,553 | | | missed |
| Baseline sigma, 30 samples | baseline | 15 mV or less | 4.5 | | | met |
| Power | power | 0.95 mW or less | 0.926 | | | met |
| Power, every corner | power | 1.0 mW or less | 0.926 | 0.837 | 1.016 | missed at ff_hot, ff_hot_trim, ff_highrc |
| Phase margin, preamp | loops | 45 deg or more | 80 | 83 | 74 | met (67 at ss_lowrc) |
| Phase margin, shaper1 | loops | 45 deg or more | 83 | 90 | 72 | met (62 at ff_highrc) |
| Phase margin, shaper2 | loops | 45 deg or more | 75 | 79 | 71 | met (59 at ss_lowrc) |
| Phase margin, buffer | loops | 45 deg or more | 86 | 87 | 84 | met |
| Settling after a 10 us ramp | startup | 500 us or less | 299 | 416 | 219 | met |
| Model peak against transistors at 1 pC | model | 3 % or less | 0.01 | 0.01 | 0.37 | met |
| Baseline shift, 2 pC every 100 us (model, stretch) | pileup | 5 mV or less | 0.0000 | 0.0000 | 0.0000 | met |
| MOS resistor ratio spread, 30 samples (stretch) | mosratio | none | 1.5 % | | | recorded |

The ENC at tt divides by block as follows (noise bench, extracted core, over the 5 fC gain):
preamp 797 e-, shaper1 937 e-, shaper2 828 e-, buffer 375 e-, bias 251 e-. The pulse bench puts P
within 0.34 mV of V_in at every corner. The loop bench runs every loop with the injection source
silent in AC, so that only its probe excites the loop, and the channel's configuration holds the
preamp's margin at ss_lowrc, its worst corner, as a row of its own (pm_preamp_lowrc).

The output stages of OTA1 and OTA2 now idle on their own class-AB loops, and the level-shift current
between S1 and S2 comes from the level_shift cell's replicas. The buffer's output stage is not yet on
its own idle loop, which is why the 5 fC gain misses at ss_lowrc. `make optable` prints the idle of
every output stage and the current and Vds - Vdsat of every floating device, over the corners, the
trim codes and VPRE; its table is in doc/design_notes.rst.

The drawn core has its own configuration, `signoff/csa_core.toml`, with DRC, LVS, the extraction and
the charge gain at X for 1 pC (core bench, limit 0.20 to 0.27 V/pC): 0.210, 0.229 and 0.263 V/pC at
ss_cold, tt and ff_hot. It ends `SIGNOFF PASS`.

What is not met or not built stands in [signoff/pending](signoff/pending), which CI prints. The
causes of each failure met on the way are in [doc/design_notes.rst](doc/design_notes.rst), and the
design review with its status is in [doc/design_review.rst](doc/design_review.rst). The datasheet's
characteristics were taken on the circuit before this revision and have not been rerun.

## Getting started

The machine needs ngspice, xschem, Magic, OpenVAF, the SKY130 kit (sky130A) under `PDK_ROOT`
(default `/opt/pdk`), Python 3 and the `signoff` command. `signoff` is the project's sign-off tool. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed stands in the pending list. The Python packages (numpy, scipy, matplotlib, pytest, klayout) are
installed from `requirements.txt` by both commands below.

Run a 1 pC pulse through the channel at tt at every trim code, print the chosen code with its gain
and FWHM, and write its waveform to `build/pulse_tt.png`:

    make pulse

Run the measurement tests and then the whole sign-off of the core and of the channel:

    make test

`.ci/run` installs what the build uses, prints the pending list and runs `make test`. On a clean
clone with an empty HOME it took 28 min 54 s of wall time on 8 cores (2026-12-24), most of it the
channel's sign-off run at eight corners with the model bench.

Other targets:

| Target | What it does |
|---|---|
| `make netlist` | netlists the xschem leaves into `build/xschem` |
| `make layout` | draws the core with `layout/csa_core.tcl` into `build/layout/csa_core.gds` |
| `make bench BENCH=noise CORNER=ss_cold` | runs one bench at one corner |
| `make trim` | gain, FWHM and baseline at every trim code at tt |
| `make model` | compiles `model/lumcsa.va` with OpenVAF into `build/lumcsa.osdi` |
| `make fine_linearity` | the model from 0 to 2 pC in 0.05 pC steps at every corner, with its INL |
| `make ranges` | gain, FWHM, ENC and power against IBIAS, VFB and VPRE, undershoot and baseline against leakage, and power-up from 1 us to 1 ms ramps, at tt, into `build/ranges` |
| `make overload` | recovery after 4 and 10 pC at three corners, into `build/overload` |
| `make enc_cdet` | ENC against detector capacitance from 5 to 40 pF at tt, into `build/enc_cdet` |
| `make power_blocks` | the supply power of each block at three corners, into `build/power_blocks` |
| `make mosratio_check` | the MOS resistor ratio on the extracted core at tt and the fast corners, and with M2 at four units |
| `make optable` | the idle of every output stage and its floating devices over the corners, codes and VPRE, into `build/optable` |
| `make drive` | 2 pC at every corner: lowest X and the peak output currents of OTA1, OTA2 and the buffer |
| `make buffer_sweep` | sweeps the buffer input from 0.2 to 1.6 V at every corner |
| `make plots` | simulates and redraws the datasheet curves and the layout picture in `doc/` (runs `make enc_cdet overload` first) |

## Project layout

| Folder | Contents |
|---|---|
| `cells/` | xschem leaves with symbols: csa_core, ota_lvt, ota_n, buffer, bias |
| `layout/` | the Magic script that draws csa_core from the kit's device generators |
| `spice/` | SPICE levels above them: shaper1, shaper2 with the trim, and the channel top lumcsa |
| `benches/` | ngspice decks for each row, the channel fixture they share, the loop bench, the trim search and the model bench |
| `model/` | the Verilog-A model of the channel |
| `lumcsa/` | measurements and model fits (numpy, scipy), the bench post-processing, the studies and the plots |
| `tests/` | pytest tests of the measurements; own inputs in `tests/cases/` |
| `signoff/` | the two configurations, the locked limits, the pending list and the planted faults |
| `doc/` | datasheet, design review, design notes, and the curves that `make plots` generates |

The design has no logic, so there is no logic bench or flow. Three faults are planted, each a patch
that the sign-off applies to a copy. In the channel's configuration,
`signoff/faults/c1_doubled.patch` draws C1 with eight units in the schematic and the layout, and the
main function row catches it. `signoff/faults/m2_four_units.patch` leaves one of M2's five units as a
dummy, which moves the model's fitted pole-zero zero from 1.01 tau1 to 1.26 tau1 (model bench, tt),
and the undershoot row catches it (1.55 to 1.99 % over the six corners in the sign-off's fault run). In the core's configuration,
`signoff/faults/m2_half_on_x.patch` wires one M2 half to X in the layout, and LVS catches it.
