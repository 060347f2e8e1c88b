Design review
=============

The channel plan was reviewed before design work by reviewers who had only the specification, the
plan and the kit, and who worked concrete cases by hand. A second reading of the plan added case S1.
Its second revision, after the first chain on transistors, was reviewed the same way (V1 to V5).
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A row stays open while a run still shows the fault. Figures are from the
``signoff sim`` runs named in the last column, with the core drawn and extracted, at trim code 0
unless a code is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Ref
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - The undershoot bench took the deepest excursion below the baseline. OUT falls from VPRE, so
       that is the peak itself, and a real pole-zero undershoot above the baseline would pass unseen.
     - Blocks the undershoot rows
     - Undershoot is the largest excursion on the far side of the pre-pulse baseline after the peak,
       as a share of the absolute peak. Gain and INL use the absolute peak.
     - ``tests/test_measure.py``: pulses of both polarities with a known 0.5 % far-side excursion and
       one with none. Closed.
   * - R2
     - The noise budget stopped at OTA1. OTA2 and the buffer add noise that no later pole filters.
     - Blocks ENC
     - Noise is budgeted at OUT for every stage, and the noise bench lists the largest contributors
       from ``.noise``.
     - Noise bench at tt: 1,423 e- (preamp 752, shaper1 850, shaper2 731, buffer 358, bias 256 e-).
       Closed.
   * - R3
     - A unity-gain buffer whose input follows OUT down to 0.2 V clips with a pfet_01v8 or nfet_01v8
       pair.
     - Blocks INL
     - The buffer input is a native nfet_03v3_nvt pair with no hand-over inside the swing.
     - ``make buffer_sweep`` (0.2 to 1.6 V, every corner) and the linearity bench at every corner
       (INL 0.26 % or less). Closed for range.
   * - R4
     - The shaper2 divider pulled its level-shift current through the filtered VREF.
     - Risks gain and INL
     - The filtered VREF drives gates only. VREFB, a low-impedance copy, takes the divider current,
       which is now 0.6 uA because the divider is high-valued.
     - Pulse bench prints ``vref_offset`` (VREF minus V_in) at every corner: -4.4 to 1.3 mV. Closed.
   * - R5
     - At ss, 0 C, 1.71 V with low cap, 2 pC moves X below the floor of the X driver.
     - Risks INL and gain
     - C1 = 4.3 pF and C2 = 21.5 pF. X is driven by an NMOS common-source sink, which still sinks
       250 uA with X at 0.19 V.
     - Drive bench (``make drive``) prints the lowest X at 2 pC: 0.28 V at ss_cold and 0.18 V at the
       crossing ss, 0 C, 1.71 V with res and cap low, where INL is 0.34 % and the trimmed gain
       0.512 V/pC (code 1). That crossing is the channel corner ss_lowrc. Closed.
   * - R6
     - At 2 pC, X must sink about 250 uA, and OTA1, OTA2 and the buffer must move about 160 uA.
     - Risks INL and gain
     - X is pulled down by an NMOS sink whose gate is the preamp's gain node, so the sink current is
       not limited by a bias. The OTAs and the buffer have class-AB outputs.
     - Drive bench (``make drive``) at every corner: OTA1 sources up to 514 uA, OTA2 sinks up to
       243 uA and the buffer up to 142 uA, all at ff_hot. The core is extracted, so its sink current is
       no longer probed, and the linearity bench covers it (INL 0.26 % or less). Closed.
   * - R7
     - With VFB = VDD - 0.20 V, M1 sits at threshold at ff_hot and the square-law M2 compresses 2 pC.
     - Risks INL and model
     - VFB = VDD - 0.10 V, unit devices W/L = 0.42/16.
     - Pulse bench prints ``tau1`` at every corner (2.6 to 6.3 us); linearity bench at ff_hot
       (0.10 %). The model bench fits M1's law (kmos 3.4 to 9.5 /V) and its peak agrees within
       1.53 % at every corner. Closed.
   * - R8
     - cap_mim_m3_1 moves by +12.0 % and -11.4 %, wider than the gain window.
     - Blocks gain at the cap corners
     - Gain is centred at tt. A two-bit trim of Rin2 (codes of 0, -10, +10 and +20 %) is set per part,
       and the pulse bench keeps the code nearest 0.50 V/pC.
     - Pulse bench: code 0 gives 0.452, 0.510 and 0.582 V/pC at ss_cold, tt and ff_hot, the search
       0.498 (code 2), 0.510 (code 0) and 0.522 (code 1). Closed.
   * - R9
     - The offset budget used the wrong gains; with an ordinary OTA2 the baseline sigma is 14.9 mV.
     - Risks baseline sigma
     - OTA2 has a large-area input pair. The baseline bench prints the offset of each stage.
     - Baseline row, 30 samples: 3.9 mV. Closed.
   * - R10
     - OTA1's inputs sit at VREF, 0.66 V at ss_cold, below the range of a pfet_01v8 pair.
     - Blocks function at ss_cold
     - OTA1 uses a pfet_01v8_lvt pair.
     - Pulse bench at ss_cold. Closed.
   * - R11
     - A start-up deck with a 1 ns step over 510 us takes about 17 minutes.
     - Minor
     - The start-up bench runs with a 20 ns maximum step.
     - Whole sign-off run on 8 cores, wall time in the README. Closed.
   * - S1
     - The start-up figure was the time to settle within 5 mV of OUT's own final value, so a stage
       latched at a rail after the ramp would pass.
     - Blocks the start-up row
     - The start-up bench first takes the working baseline from an operating-point run in the same
       deck, measures settling against it, then injects 1 pC after the ramp and fails the run if the
       gain lies outside 0.45 to 0.55 V/pC.
     - Start-up bench at every corner (85 to 100 us), and ``tests/test_measure.py`` with a record
       that settles at a rail, which must fail. Closed.
   * - V1
     - With a pfet input and an NMOS fold, the gain node falls when IN rises, so the landed inverting X
       stage would close a positive loop through C1, and a 10 uA branch slews the compensation too
       slowly for 2 pC.
     - Blocks every row
     - G is a PMOS diode mirrored 1:1 into D, a high-impedance node that drives the NMOS sink at X, so
       IN to X inverts once. The Miller capacitor sits between X and D, and the whole fold current
       reaches D when the input device turns off.
     - Loop bench: preamp margin 67 to 87 deg at the eight corners. Start-up bench: settles, and
       the gain after the ramp equals the operating-point start's. Linearity bench at every corner:
       INL 0.26 % or less. Closed.
   * - V2
     - The passive network alone gave 1,436 e-, led by the shaper2 divider's kT/C on 20 pF.
     - Blocks ENC
     - The divider filter is 200 pF. G1 is raised to 3.90 (3.68 since OTA1's class-AB stage was
       rebiased) with G2 at 2.21, so the later stages' noise divides by G1.
     - Noise bench at tt: 1,423 e- in all; the divider gives under 200 e-. Closed.
   * - V3
     - A class-A buffer tail small enough for the budget slews on the 2 pC edge at ff_hot.
     - Risks INL and power
     - The buffer is a class-AB follower with the load as its dominant pole; its output sinks over
       400 uA.
     - Linearity bench at ff_hot (0.10 %), buffer step bench, power bench (0.936 mW). Closed.
   * - V4
     - The crossings need -14 % and +23 % of gain, and every shaper2 node idles where a regular nfet
       switch has under 0.1 V of overdrive.
     - Risks gain at the crossings and start-up
     - Codes near 0, -10, +10 and +20 %, with lvt switches at the summing-node end and scaled replica
       switches in the divider arm. Benches other than the gain run at code 0, or at the code of the
       corner, which the gain search must confirm.
     - ``make trim`` at tt: 0.510, 0.458, 0.563 and 0.615 V/pC, FWHM 290 to 291 ns, baseline within
       1 mV. The crossings ss_lowrc and ff_lowvdd are channel corners at code 1. At ff, 70 C,
       1.89 V with res and cap high, the INL read 1.41 % from OTA1's class-AB hand-over. With that
       stage rebiased it is a channel corner too (ff_highrc, code 2): 0.500 V/pC, 371 ns, INL
       0.13 %. Closed.
   * - V5
     - A tau1 taken from a pulse's decay is large-signal, so a ratio built from it reads about 1.6
       for matched devices.
     - Risks the ratio and its spread
     - The mosratio bench takes tau1 from the pole of the transimpedance from the injection to X and
       tau2 from the zero of the P-to-X admittance, both small-signal at the operating point.
     - ``make mosratio_check`` on the extracted core: 0.994 as drawn and 1.244 with M2 at four units,
       1.252 times as much.
       Mismatch run, 30 samples: sigma over mean 1.4 %. Closed.
   * - F1
     - The buffer's output stage idles at 0.48 to 1.76 uA, set by threshold differences, so small
       pulses lose gain (0.408 V/pC at 2 fC against 0.502 at 1 pC at ss_lowrc).
     - Blocks the gain at small charge
     - An output stage on its own translinear idle loop of matched devices. Not merged yet.
     - Pulse bench, gain_small row: 0.406 V/pC at ss_lowrc, 0.452 at ss_cold, 0.486 to 0.504
       elsewhere (sign-off run of 2026-12-23). ``make optable``: buffer idle 0.48 to 1.78 uA. Open,
       in signoff/pending.
   * - F2, W2
     - The level-shift current through Rin2 and Rf2 (31 to 72 uA) set the idle of OTA2's source and
       OTA1's sink, and left floating devices cut off or in triode.
     - Risks INL and the class-AB loops
     - The level_shift cell supplies it at S2 and returns it at S1 from a 1:20 copy of the whole
       string with its trim branches, forced to VPRE - VREFB.
     - ``make optable``: the replicas leave 1.2 uA or less in either OTA output at every corner, code
       and VPRE, under a fifth of the smaller idle. Linearity bench: INL 0.07 to 0.42 % at eight
       corners. Closed.
   * - F3, W5
     - P sat 7 to 13 mV below V_in, from OTA1's offset and the VREF replica.
     - Risks undershoot and the ratio
     - VREF from a replica in the core with its drain at the fold level and its sink on the fold
       sink's gate; cascoded OTA input pairs.
     - Pulse bench: P - V_in +0.08 to +0.34 mV, VREF - V_in +0.14 to +0.23 mV at every corner.
       ``make mosratio_check``: 0.980 to 0.994 at tt and the fast corners. Closed.
   * - F4
     - Mn1 left saturation at 1.71 V, and the fold node followed 108 kOhm of poly.
     - Risks the preamp at low supply
     - Wider reference, cascode gate from a diode as long as the fold sink.
     - Drive bench: lowest F at 2 pC 0.21 V at ss_lowrc (0.12 V before). Core redrawn,
       ``signoff run signoff/csa_core.toml`` SIGNOFF PASS. Closed.
   * - F5
     - The noise bench divided the small-signal .noise by the 1 pC gain.
     - Blocks the ENC row
     - The noise bench divides by the gain of a 5 fC pulse of the same run.
     - Noise bench at tt: 1,553 e- against 1500. Open, in signoff/pending.
   * - F8
     - Rows other than gain and FWHM ran at code 0 at ss_cold and ff_hot.
     - Risks every row at the searched code
     - ss_cold_trim (code 2) and ff_hot_trim (code 1) are corners of the sign-off, and the search
       confirms their codes.
     - Sign-off run: every row but the three pending ones holds there. Closed.
   * - F10, W1
     - The channel draws 1.015 mW at ff_hot.
     - Risks the plane's cooling budget
     - A power_max row of 1.0 mW at every corner; the buffer's share is the cut that pays for it.
     - Power bench: 0.926 mW at tt, 1.016 mW at ff_hot. Open, in signoff/pending.
   * - F11
     - README and datasheet figures that no run printed.
     - The record misstates
     - Figures from runs only, each naming its bench.
     - README rows from the sign-off run of 2026-12-23. The datasheet sections after
       Characteristics still hold figures of the earlier circuit and say so. Open.
   * - W3
     - At 1.71 V the PMOS half of a class-AB loop did not fit with regular or hvt devices.
     - Blocks the class-AB rule at low supply
     - OTA output devices and their replicas are lvt, each floating PMOS in its own n-well.
     - ``make optable``: every floating OTA device carries 0.82 uA or more with 0.45 V or more of
       Vds - Vdsat. The buffer is not yet changed. Open for the buffer.
   * - W4
     - The buffer's noise rises with its small-signal current gain if its idle is raised with the
       present gate network.
     - Blocks ENC or INL
     - A gate network sized separately for idle noise and for the 2 pC sink current.
     - Not built. Open, with F1.
   * - F6, F7, F9
     - The model's agreement, its pile-up record and its fine linearity (model findings).
     - Blocks the model rows
     - Planned with the model's rebuild from block runs alone.
     - Open.
   * - L1
     - Loop decks' injection source had AC 1, so margins read high; preamp 37.7 deg at ss_lowrc.
     - Blocks pm_preamp
     - Source silent in loop decks; shorter mirror, third Miller unit, Rz 3.9 kOhm.
     - Loops bench, eight corners: preamp 67 to 87 deg. Closed.
   * - D1
     - Datasheet OUT load, rest level, noise, VPRE and VFB sources and IBIAS range not as run.
     - The record misstates
     - Figures from the characteristics table and noise bench; sources and the tt-only IBIAS range
       stated.
     - Datasheet read against both. Closed.
