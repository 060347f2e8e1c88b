Design review
=============

The channel plan was reviewed before design work by reviewers who had only the specification, the
plan and the kit, and who worked concrete cases by hand. A second reading of the plan added case S1.
Each row gives the failing case, its severity, the fix or the reason for none, and the test or run
that covers it. A row stays open while a run still shows the fault. Figures are from the schematic
runs named in the last column.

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
     - Noise bench at tt. Open: 5,100 e- against 1500, led by the output buffer, then the shapers.
   * - R3
     - A unity-gain buffer whose input follows OUT down to 0.2 V clips with a pfet_01v8 or nfet_01v8
       pair.
     - Blocks INL
     - The buffer input is a native nfet_03v3_nvt pair with no hand-over inside the swing.
     - ``make buffer_sweep`` (0.2 to 1.6 V, every corner) and the linearity bench at every corner
       (INL 0.63 % or less). Closed for range.
   * - R4
     - The shaper2 divider pulled its level-shift current through the filtered VREF.
     - Risks gain and INL
     - The filtered VREF drives gates only. VREFB, a low-impedance copy, takes the divider current,
       which is now 0.6 uA because the divider is high-valued.
     - Pulse bench prints ``vref_offset`` (VREF minus V_in) at every corner: 6 to 10 mV. Closed.
   * - R5
     - At ss, 0 C, 1.71 V with low cap, 2 pC moves X below the floor of the X driver.
     - Risks INL and gain
     - C1 = 4.3 pF and C2 = 21.5 pF. X is driven by an NMOS common-source sink, which still sinks
       250 uA with X at 0.19 V.
     - Drive bench (``make drive``) prints the lowest X at 2 pC: 0.31 V at ss_cold. The crossing
       run at ss, 0 C, 1.71 V with res and cap low gives 0.19 V, and there the gain is 0.582 V/pC,
       above its row. Listed as ``crossings`` in the pending list until the trim is built.
   * - R6
     - At 2 pC, X must sink about 250 uA, and OTA1, OTA2 and the buffer must move about 160 uA.
     - Risks INL and gain
     - X is pulled down by an NMOS sink whose gate is the preamp's gain node, so the sink current is
       not limited by a bias. The OTAs and the buffer have class-AB outputs.
     - Drive bench (``make drive``) at every corner: X sinks 252 uA at ss_cold and 225 uA at ff_hot,
       OTA1 sources up to 244 uA, OTA2 sinks up to 194 uA and the buffer up to 100 uA, all at ff_hot.
       Closed.
   * - R7
     - With VFB = VDD - 0.20 V, M1 sits at threshold at ff_hot and the square-law M2 compresses 2 pC.
     - Risks INL and model
     - VFB = VDD - 0.10 V, unit devices W/L = 0.42/16.
     - Pulse bench prints ``tau1`` at every corner (3.4 to 5.1 us); linearity bench at ff_hot
       (0.63 %). Closed.
   * - R8
     - cap_mim_m3_1 moves by +12.0 % and -11.4 %, wider than the gain window.
     - Blocks gain at the cap corners
     - Gain is centred at tt. The two-bit Rf2 trim is listed as not built.
     - Pulse bench, untrimmed: 0.462 V/pC at ss_cold, 0.510 at tt, 0.522 at ff_hot. At the crossings
       with the passives against the transistors the gain reaches 0.582 and 0.407. Open until the
       trim is built.
   * - R9
     - The offset budget used the wrong gains; with an ordinary OTA2 the baseline sigma is 14.9 mV.
     - Risks baseline sigma
     - OTA2 has a large-area input pair. The baseline bench prints the offset of each stage.
     - Baseline row, 30 samples: 9.5 mV after the buffer's devices were enlarged. Closed.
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
