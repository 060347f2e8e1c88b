Design notes
============

Each note records a failure met while the channel was designed, its cause and the fix. Figures are
from ``signoff sim`` runs at the corner named, on the schematic until the core was drawn and on the
extracted core after that.

Preamp output stage
-------------------

The plan drove X from the folded-cascode output through a push-pull driver. At 2 pC, X must sink the
Rd current and the charge of C1, about 250 uA, while the cascode output falls with the input. An NMOS
follower can only source, a flipped-voltage follower needs its internal node above X, and X follows
V_in from 0.66 V to 1.01 V over the corners while that node follows NMOS thresholds, so no single
level shift fits both ends. The input device now folds into a 1:1 NMOS mirror, which gives a gain node
G that rises with the input charge. G drives an NMOS common-source sink at X with a 25 uA PMOS pull-up,
so the sink current is set by the loop rather than by a bias. The cost is the mirror branch, 100 uA
beside the input device. The drive bench reads 250 uA at X with X at 0.19 V at ss, 0 C, 1.71 V with
low cap.

Preamp loop stability
---------------------

With a 1.8 pF Miller capacitor and a 1 kOhm nulling resistor, the preamp loop had 39 to 41 deg of
phase margin at the three corners and rang by about 5 % on a 2 pC step. Cc was then made 3.2 pF with
3.3 kOhm, which read 71 to 76 deg in the channel with the injection source still exciting the loop
(see Preamp margin without the injection source).

Bias noise copied into the preamp
---------------------------------

The first noise run read 9,600 e-, led by the preamp's own bias diode and the bias block's mirrors.
The 100 uA load on G copies the 10 uA reference current tenfold, and its noise reaches the gain node
as an input current. The load gate (PB) is now filtered by 600 kOhm and 25 pF to VDD, and the bias
block's output mirrors share a filtered gate line of the same kind.

VREFB noise through the level-shift divider
-------------------------------------------

The shaper2 divider was made of Rf2 and Rin2 copies, 3 and 7.95 kOhm, so the noise of the VREFB
amplifier reached the OTA2 input with little filtering, and the divider drew 43 uA from VPRE. The
divider is now 200 kOhm and 530 kOhm in the same ratio, with 20 pF on the OTA2 input, so its corner
is near 55 kHz and its current is 0.6 uA.

A second level-shift current
----------------------------

S1 idles at VREF and OTA2's summing node near 0.96 V, so a DC current of about 43 uA at tt flows from
S2 through Rf2 and Rin2 into S1. OTA2 sources it and OTA1 sinks it. It follows from the difference
stage with low Rf2 and Rin2, which the noise needs, and it is carried in the power figure.

Loop bench phase
----------------

The loop bench first took the phase margin from ngspice's continuous phase at the first unity
crossing, and read 440 deg for shaper1 and 125 deg for shaper2. The shaper loops interact through
the low loop gain of the preamp at X, so their loop gains gain phase between 100 kHz and 10 MHz, and
shaper2's crosses unity twice. The bench now folds the phase into the range -180 to 180 deg at every
crossing and reports the worst margin.

VREFB amplifier margin
----------------------

Once the loop bench also broke the VREFB amplifier's loop, it read 34 to 38 deg of phase margin at
8.6 MHz. Its output sink idles at the 10 uA of its pull-up, so the output pole lies close to that
crossing. The Miller capacitor is now 1.8 pF, which gives 66 to 71 deg at 2.7 to 2.9 MHz.

Weak PMOS diodes in the bias
----------------------------

After the bias mirrors were lengthened to L = 8 for 1/f noise, the PMOS reference needed 1.55 V of
Vsg at W/L = 1, which left its NMOS feed in triode at 0.25 V. Block currents fell by 12 %, and the
operating point needed gmin stepping. The PMOS references and outputs are now four times wider.

Gain at tt with the real buffer
-------------------------------

With transistor OTAs and buffer in place the gain at tt fell to 0.449 V/pC. The buffer's closed-loop
bandwidth is 4 to 6 MHz and the OTAs add about 20 ns of peaking time. The output isolation pole
(16 ns) later took another 2 %. G1 is now 3.42 (Rf1 13.7 kOhm) and shaper1's pole is 78 ns
(Cf1 5.70 pF), which centres the gain between ss_cold (0.462) and ff_hot (0.522) and keeps the FWHM
at ss_cold at 379 ns.

Buffer offset and phase margin
------------------------------

The first buffer had an offset sigma of 18 mV, which put the baseline sigma at 22 mV against 15. Its
degenerated native pair had a transconductance of about 9 uS, so the small fold and mirror devices'
mismatch appeared at the input magnified. Those devices and the native pair are now larger in area
and carry four times the current, which brings the buffer to 3.7 mV and the channel to 9.5 mV. The
larger fold nodes cost phase margin at ff_hot (33 deg with the old 0.25 pF compensation), so the
output stage idles at twice the current and the compensation is 1.15 pF, which gives 63 deg.

Noise
-----

The ENC row (1500 e-) was missed by the first six attempts, each measured with the noise bench at tt.

1. First channel on transistors: 17,200 e-, of which the buffer gave 11,600 e-, OTA1 3,000 e- and
   OTA2 2,200 e-.
2. Preamp and bias: a wider input device (1000/0.5 um), longer mirror and load devices and filtered
   bias gates brought the preamp to 1,080 e- and the bias block to 1,000 e-. The channel read
   15,300 e-, still led by the buffer.
3. A class-AB transconductor buffer with the load as its dominant pole reached about 1,450 e- on its
   own block bench, but slewed at ff_hot and was not put into the channel.
4. Bypass capacitors on the buffer's fold and cascode bias lines: 13,900 e-.
5. An isolation resistor of 3.2 kOhm between the buffer and the 10 pF load adds a 32 ns pole outside
   the buffer's loop, which cuts its noise above 5 MHz (8,480 e-). The buffer's input stage then got
   four times the current with a quarter of the degeneration, which keeps its linear range and
   quarters the referred noise of its fold devices (5,150 e-).
6. OTA1 and OTA2 got larger, more weakly inverted input pairs (OTA2's is nfet_01v8_lvt for its low
   1/f noise), degenerated loads and filtered tails: OTA1 fell from 2,480 to 1,250 e- and OTA2 from
   1,670 to 900 e-. The channel read 4,570 e-. At 2 pC, though, the buffer output glitched by
   0.25 V on the falling edge with 3.2 kOhm in series with the load, so the isolation resistor is now
   1.6 kOhm (16 ns) and the channel reads 5,100 e-.

Seven more attempts followed, block by block from the noise bench's list, each run with the noise
bench at tt on the extracted core once it existed (``signoff sim signoff/lumcsa.toml noise --corner
tt``, which prints the ENC of each block).

7. Folded-cascode preamp: the preamp fell from 1,018 to 907 e-, but the channel still read 5,109 e-
   behind the buffer.
8. Load-compensated class-AB buffer (below): the buffer fell from 4,612 to 340 e- and the channel
   to 2,038 e-.
9. OTA2 with a wider, more weakly inverted pair and long bias devices, and the shaper2 divider filter
   at 200 pF: shaper2 fell from 1,073 to 769 e-, the channel to 1,857 e-.
10. OTA1 with a 1000/1.2 um lvt pair at 45 uA each and a degenerated lvt tail, and a quieter bias block:
    shaper1 fell from 1,315 to 894 e-, the bias block from 544 to 281 e-, the channel to 1,525 e-.
11. G1 raised from 3.42 to 4.10 and G2 lowered from 2.65 to 2.10, so the noise of shaper2 and the
    buffer divides by the larger G1: 1,454 e-. At ff_hot, S1 then rose to 1.79 V on a 2 pC pulse,
    0.10 V from VDD, so G1 settled at 3.90 with G2 at 2.21.
12. Fold sink at 165 uA, which leaves 155 uA in the input device: the preamp fell from 854 to 764 e-
    and the channel to 1,406 e-, at 0.932 mW.
13. Shaping poles shortened by 7 % so that the FWHM at tt is 291 ns (below): 1,424 e-.

The row is met at 1,424 e- (gain 0.517 V/pC). By block: preamp 764, shaper1 851 (OTA1 about 620,
Rd and Rf1 about 580), shaper2 722, buffer 353, bias 255 e-. The power target of 0.86 mW was given up
for the input device's current, and the channel draws 0.938 mW.

Folded-cascode preamp
---------------------

The first preamp folded the input current into a 1:1 NMOS mirror loaded by a 100 uA PMOS source.
That cost about 90 uA, and the mirror and load devices each added as much noise as the input device.
The preamp is now a folded cascode. The input device folds into one long NMOS sink (Mf, 120 uA at
0.43 V of overdrive), and an NMOS cascode carries the 10 uA branch into an lvt PMOS diode at G. The
fold inverts, so G falls when IN rises, and an inverting X stage driven from G would close a positive
loop through C1. G is therefore mirrored 1:1 into D, a high-impedance node with a 10 uA sink, and D
drives the NMOS sink at X. IN to D is non-inverting and D to X inverts, so the Miller capacitor (3.6 pF
with 3.3 kOhm) sits between X and D. When a charge arrives, the input device turns off and the whole
fold current reaches D through the mirror, which slews D with about 100 uA. A PMOS diode at G that
is as long as the fold sink put the mirror pole at 13 MHz, under the loop's crossing, and the margin
was 8 deg. The diode was made 4/2 um, with the same overdrive. The loop bench read 74 to 79 deg at
7 to 10 MHz over the three corners, and the start-up bench settles with the right gain. The preamp
then drew 167 uA instead of 242 uA, and the channel 0.743 mW instead of 0.896 mW (power bench, tt),
before the fold sink was raised for noise (attempt 12 below).

The fold sink copies its 5 uA diode 30 times, so its gate is filtered by 500 kOhm and 7 pF of gate
capacitance. Without that filter and the bypass on the cascode gate, the bias devices gave 250 to
340 e- each.

Output buffer as a load-compensated follower
--------------------------------------------

The degenerated split-tail buffer gave 4,600 e-, nearly all of the channel's noise, from its fold
mirror, tails and fold sources referred through a 36 uS input stage. It is now a native pair with one
tail and no degeneration, folded into PMOS sources degenerated by 0.1 V, and its class-AB output
drives the 10 pF load as the dominant pole through 1 kOhm inside the loop. The output noise of such a
follower is about 2 gamma (1 + n) (G / gm1) kT/C, where G sets the unity-gain bandwidth and gm1 is the
pair's. The bandwidth was therefore raised with tail current, not with mirror gain, from 1.5 to
3.8 MHz at tt. The noise bench reads 340 e- for the buffer.

The first fold sources were 10 kOhm resistors against a cascode input of about 12 kOhm, so half the
signal current went into them and the bandwidth fell to 1.4 MHz. PMOS sources with 0.1 V of
degeneration keep a resistor's noise with a high output impedance.

On a falling edge the output side took the whole 41 uA tail while the fold carried only 23 uA. Its
drain collapsed onto the tail, the sink never expanded past 35 uA, and a 1 V pulse lost 49 %. Native
catch devices now hold both drains near the fold level, so the output sinks over 400 uA. Gated from
VDD, the catches let the cut-off drain fall to 1.1 V and recharge slowly after the peak, which
stretched the FWHM at ss_cold to 401 ns. They are now gated from a bias near the idle fold level.

The old buffer lost 5.7 % of the pulse and the shapers had been centred with that loss included. The
new one passes 0.997, so ff_hot read 0.551 V/pC. Feedback is taken from a tap 600 Ohm before OUT,
which adds a 6 ns pole outside the loop and brings ff_hot back to 0.545 V/pC.

Shaper2 gain at ff_hot
----------------------

At ff_hot, OTA2's lvt output PMOS sourced the 39 uA level-shift current with a source-gate voltage
near 0.4 V. That left GP within 0.28 V of the degenerated mirror, and M4 fell into triode. The shaper2
loop gain dropped to 20 at DC and 7.6 at 2 MHz, against 69 and 11 at tt, so OTA2 lost 14 % of the peak
against an ideal amplifier, and the output stage's crossover near 1 pC made the channel gain
non-monotonic. MO1 and its replica MA8 are now regular-Vt devices and M3 and M4 are wider. The loss
is 3 to 5 % at every corner. With the loss gone, ff_hot reads 0.586 V/pC at code 0, because C1 moves
by 12 % either way against a window of 10 %. The trim brings it into the window.

Halving OTA2's class-AB bias to 1.25 uA saved about 55 e-, but after a 2 pC pulse GN then recovered so
slowly that MO1 and MO2 conducted 300 uA together for 300 ns at ff_hot. The bias is back at 2.5 uA in
long devices. Doubling the input pair cut the shaper2 margin to 42 deg at ff_hot, and nulling
resistors of 7.6 kOhm, three times 1/gm of the idling output, restored 55 deg or more.

OTA1 and the bias block
-----------------------

With a 1000/0.6 um pair, OTA1's tail resistor rose to 400 e- at OUT. The pair's output conductance
against the degenerated mirror cut the mirror gain to 0.62, so the tail noise no longer cancelled.
The pair is now 1000/1.2 um, and the tail and its reference are lvt devices on matched source
resistors with a 1 MOhm, 3 pF gate filter. Putting MA1 on the filtered tail line added 135 e-, because
below the filter pole the resistor's noise times MA1's gm exceeds the reference's own, so MA1 and MA5
have their own low-gm reference.

Both Miller capacitors at 20 um made OTA1 source 369 uA and sink 299 uA together after a 2 pC pulse
at ff_hot, and the undershoot rose to 0.28 %. CC1 is back at 15 um, and only CC2 grew.

The VREFB copy amplifier's loads are now degenerated by 100 kOhm against their 1/f noise, which put a
mirror pole near 2 MHz and left 23 deg of margin. An 8 pF Miller capacitor with 33 kOhm gives 70 to
104 deg. VREF's filter is 1 MOhm with 50 pF, because VREF's noise does not cancel above the shaper2
divider's corner.

The drawn core and its extraction
---------------------------------

The first extraction of the core simulated with a gain of zero. The dummy MIM units had their plates
shorted but floated, which made the operating point singular, and ngspice fell back to a transient
start. The dummy ring is now tied to VSS. The extraction then read a core gain of 0.191 V/pC at ss_cold
against 0.20, because the units' fringe to the bottom plate adds about 4.7 % to C1 and 4.5 % to C2.
The units are now 22.4 um instead of 23.2 um, which centres the core gain at 0.207, 0.233 and
0.267 V/pC over ss_cold, tt and ff_hot. The ratio of C2 to C1 is unchanged, since both carry the same
fringe per unit.

Every MIM unit brings its bottom plate up to a metal4 strip on its right edge, so top plates are
joined on metal4 only down a column and across columns on metal5.

Extraction renumbers devices, so the benches that named devices of the core failed: the loop bench
now finds the drivers of X by their nodes, the drive bench no longer prints the sink current at X, and
the MOS resistor ratio is measured from the P and X node voltages.

Gain trim and its search
------------------------

Rin2 sets G2 alone and sits in no time constant, so it is split into a base of 0.894 of its
conductance and three branches of 0.106, each with an lvt switch at the summing-node end, decoded as a
thermometer from TRIM1 and TRIM0. Rin2 carries the level-shift current, so the divider arm RB is split
the same way with scaled replica switches. Across the four codes the baseline moves by under 1 mV and
the FWHM by under 4 ns. The pulse bench measures every code at 1 pC and keeps the one nearest
0.50 V/pC, as a production test would.

The start-up bench checked the gain after the ramp against the gain row's window. At ff_hot the
untrimmed channel reads 0.587 V/pC, so the check failed although the channel had settled correctly.
The bench now takes the gain of a pulse after an operating-point start in the same deck, and the gain
after the ramp must lie within 2 % of it.

Raising the input device's current to 155 uA moved V_in, and VREF, whose replica ran at the old
density, sat 28 mV above it. The replica is now 18 um wide for the new density, and VREF - V_in is
-1 mV at tt.

Pulse width
-----------

The OTAs and the buffer add about 20 ns to the width of the CR-RC² pulse, which read 311 ns at tt
and 410 ns at ff, 70 C, 1.89 V with res and cap high. Rd and Rf1 are now 7 % lower, with Cf1 kept and
Cf2 7 % smaller, so the poles sit near 75 ns. The FWHM is 291 ns at tt and 385 ns at that crossing.

Baseline above VPRE
-------------------

OUT idled 27 mV above VPRE at tt. The baseline bench splits it: S1 sat 3.2 mV below VREFB, which
shaper2 multiplied by G2 = 2.65 into 8.6 mV, the buffer added 1.8 mV, and the remaining 16 mV was
OTA2's own systematic offset of about 4.5 mV times its noise gain of 3.65. That offset came from the
output stage sourcing the 39 uA level-shift current with M4 near triode, the same fault that cost the
gain at ff_hot. With OTA2's output stage and mirror reworked, OUT sits 4.4 mV below VPRE at tt, 1.3 mV
below at ss_cold and 7.9 mV below at ff_hot (baseline bench, code 0).

Cap model multiplier
--------------------

cap_mim_m3_1 gives the capacitance of one unit whatever its MF, so C2 is drawn as five separate
instances of the C1 unit, which also gives each its own mismatch draw.

Behavioural model
-----------------

The model bench fits the Verilog-A model from block runs of the transistors at the corner and then
compares the model's peak at 1 pC with the transistor chain's at the code that the gain search
chooses. Three fitting methods were run in turn at all five corners of the channel's configuration.

1. Small-signal fits. Each block's ``.ac`` transfer was fitted from 1 kHz to 8 MHz. The model read
   1.8 % off at tt but 14.4 % low at ss_lowrc. At that corner the product of the blocks' ``.ac``
   transfers peaks at 433 mV for 1 pC, while the chain reaches 511 mV. The charge turns the input
   device off for anything above about 0.1 pC, and the class-AB buffer is far faster with a large
   error than its small-signal pole of 39 ns. No small-signal fit can describe the 1 pC pulse.
2. Waveform fits at 1 pC. The preamp block (loaded by shaper2) records X and S1 at 1 pC, and a
   second run drives shaper2 and the buffer with that S1 from an ideal source, because the recorded
   node already carries OTA1's own output impedance. This chain of block runs reproduces the
   transistor chain's peak within 0.4 % at ss_lowrc. Each stage was then fitted to its own recorded
   input and output, but their errors of 1 to 3 % of the peak added up to 7.7 % at ss_lowrc. The
   buffer fits worst, because it catches up on the falling edge faster than a linear stage can.
3. Each stage held to its own peak. After the shape fit, the gain of shaper1, shaper2 and the buffer
   is scaled so that the stage, driven by its recorded input, peaks where its recorded output does.
   The buffer takes the largest correction (-4 to -8 %). The model then agreed within 1.21 % at
   every corner (model bench, first full run).

After OTA1's class-AB stage was rebiased (below), the same fit read up to 2.2 % at ss_lowrc and
2.0 % at ff_hot, always low: the stages, each held to its own peak, lose a little of the peak when
they drive one another. The whole cascade of fitted stages, from the charge to OUT, is now held to
the 1 pC peak of the chain of block runs (the back-end run's OUT) through the buffer's gain, which
moves by 1 to 4 %. The model now agrees within 1.53 % at every corner (model bench, six corners),
which is about how far the chain of block runs lies from the transistor chain.

A first preamp compression term was taken from the peak of X at 0.25 and 2 pC and read -12 %. That
peak includes the preamp's ringing at small charges, while the shaped output stays linear, and the
term made the model 6 % low. The model now carries the physical law instead: M1's conductance grows
as X falls below V_in, at kmos = 1 / (2 Vov) per volt (4.8 /V at tt, from the decay of X after
2 pC), and M2 follows the same law, so the pole-zero cancellation holds at large signals exactly as
in the circuit.

In the shaper1 fit only the product of g1 and taud and the set of three poles show in the shape, so
the fitted g1 read from 2.6 to 8.6 over the corners. Holding g1 or taud at its small-signal value
gave a worse shape, and the peak error rose to 2.3 % at ss_cold and 2.7 % at ss_lowrc. The fit now
runs free from two starts and keeps the better one, and the pole nearest the small-signal taud is
named taud. The peak error was then 1.22 % or less at every corner.

The first noise fit weighed every frequency alike and missed the chain's shoulder at 1 to 10 kHz
(the divider and VREF filters), so the model's ENC read 5 % low. The fit now weighs each point by
its power per decade and has a back-end 1/f source, and the model's ENC is within 1.5 % at tt.

The block runs first shared one deck, in which three 8 us transients also carried the four shaper2
instances of the trim fit. It took 6.5 minutes a corner. The preamp, shaper2 and back-end runs are
now three decks, and a corner takes about 45 s for its block runs.

OTA1 hand-over at the hot, fast crossing
----------------------------------------

At ff, 70 C, 1.89 V with res and cap high the linearity bench read an INL of 1.41 % at trim code 3.
The gain per pC dipped to 0.458 V/pC at 0.5 pC, against 0.486 at 0.25 pC and 0.527 at 2 pC. Node
waveforms put the bend in shaper1 alone: S1 over X fell from 1.16 to 1.11 at 0.5 pC and rose to
1.30 at 2 pC, while shaper2 and the buffer stayed within 1 %. At idle OTA1's output sink MO2 carries
about 32 uA of shaper2's level-shift current there, six times its own class-AB bias, so MA3 was left
at 0.19 uA. GP barely moved while GN fell, and near 0.5 pC MO2 had shut off before MO1 took over. MA7
is now MO2/16, which puts MO2's class-AB bias near the current it sinks. MA8 is MO1/2, so that MO1
idles at about 2.6 uA at tt and the supply current does not rise.

Three attempts were recorded. MA7 and MA8 alone gave an INL of 0.130 % at code 2, but OTA1 no longer
lost part of the peak in the hand-over, and the gain at ff_hot rose to 0.538 V/pC against the
0.55 V/pC limit. Rd 3 % higher as well left 0.532 V/pC, because a longer differentiator also raises
the CR-RC² peak. Rf1 2.5 % lower as well brings G1 from 3.90 to 3.68, which recentres the gain. The
fix costs a little at ff_hot: the undershoot rose from 0.105 to 0.132 % and shaper2's phase margin
fell from 58.0 to 57.1 deg. On block decks, MA8 at MO1/4 gave back the margin but raised the power
at tt by about 1.5 uW, and MA1 and MA2 at 3.75 uA brought the undershoot back to about 0.09 % but cost
2 deg of margin, so neither was kept. The crossing is
now a corner of the sign-off (ff_highrc) at code 2.

Core bias and the V_in replica
------------------------------

The core's PMOS reference Mpr (4/4 um at 5 uA) needed 1.40 V of gate drive, which left its NMOS feed
Mn1 in triode at 1.71 V and let the X pull-up fall from 22.4 to 20.2 uA. The cascode gate came from
108 kOhm of poly, so the fold node F sat only 69 mV above Mf's saturation at ss_lowrc and fell to
0.12 V on a 2 pC pulse. Mpr is now one 10/4 um finger of the X pull-up Mpx at 2.2 uA, and the cascode
gate comes from Mcb, one 0.42/10 um diode as long as the fold sink at 2.4 times its current density,
so F follows Mf's own saturation voltage. Mf keeps 0.15 to 0.17 V of Vds - Vdsat at every corner
(0.07 to 0.29 V before), and the lowest F at 2 pC is 0.21 V at ss_lowrc (drive bench). Removing the
poly resistor from the schematic first dropped the bypass device Mccn as well, which LVS caught as an
unmatched VCN net.

VREF came from a PMOS diode at the input device's current density, which sat 4.2 to 4.4 mV from V_in
at ff_hot and ff_lowvdd, because the diode's drain sits 0.4 V higher than the input device's and its
current was a copy of IBIAS rather than of the input device's. The replica Mr now lives in the core.
Its drain is held at the fold level by a cascode on the core's own cascode gate, and its sink is a
7/20 over 15/20 um pair on the fold sink's gate NB, in Mf's own model bin. A 2 um copy tracked the
15 um fold fingers only within 3.7 % because of the kit's width term on the threshold, which alone
moves VREF by 2 mV. The first replica took 0.55 uA of cascode current from PB, whose spread put VR
3 to 4.5 mV off. At 0.2 uA VREF - V_in reads -0.10 to +0.07 mV at the six corners (pulse bench).

The replica only works once the core's bias is up, about 70 us after the supply ramp, so VREF's
50 us filter started its approach from VDD and the start-up at ff_highrc missed 500 us. A PMOS clamp
in the bias block (Msu, gated from IBCSA) holds VREF near one threshold below VDD until the core's
bias comes up, and the start-up reads 363 us at ff_highrc and 416 us at ss_cold. The VREFB copy
amplifier's sink Msk is now 3/1 um, so the mirror load keeps saturation at the fast corners. At
W/L = 1 its margin fell to 46 deg at ff_hot, and at 0.42/2 um to 24 deg.

Level-shift current and the OTA output stages
---------------------------------------------

S1 idles at VREF and S2 at VPRE, so a DC current of 31 to 72 uA over the corners (12 to 95 uA over
VPRE from 1.1 to 1.5 V) flowed from S2 through Rf2 and Rin2 into S1. OTA2's output sourced it and
OTA1's sank it, so it set their class-AB idle instead of their own loops. OTA2's floating PMOS was cut
off at every corner and its bias devices fell into triode at ss_lowrc. The current is now supplied at
S2 and returned at S1 by the level_shift cell. It holds a 1:20 copy of the whole Rin2 and Rf2 string,
made of twenty units of each resistor in series with the three trim branches and scaled switches on
the same enables, forced to VPRE - VREFB, and mirrors the copy's current into an lvt PMOS source at S2
and an NMOS sink at S1. Rin2 and Rf2 are half again as large, which pays for the copy's current.

Each OTA's output stage now idles on its own translinear loop (floating lvt pair MA3 and MA4, each
floating PMOS in its own n-well, replicas MA6 to MA9 at 1/8 of the output devices), with lvt output
devices. The idle is about 8 uA in OTA1 and 10 uA in OTA2. With the output stages no longer loaded,
the first stages became the offset's main source, so both input pairs are cascoded, and P now sits
within 0.1 mV of V_in at tt (pulse bench). The lower output idle moved the non-dominant poles, so the
Miller capacitors act on the first-stage outputs ahead of the level shift and the nulling resistors
sit near 4 kOhm. A Miller capacitor on GN first held GN back on the 2 pC edge, because its charge had
to pass through the level shift.

The operating-point table (``make optable``) shows OTA2 within -14 to +9 % of its idle at every case,
and OTA1 within -11 to +21 % except at the fast and hot corners, where it idles at 11.8 to 12.5 uA
(+48 to +56 %). The residual that the replicas leave in each output is 1.2 uA or less, under a fifth of the smaller idle in every case.

Output buffer idle
------------------

The buffer's output stage idles at 0.48 uA (ss_cold) to 1.78 uA (ff_highrc), set by threshold
differences between lvt, regular and hvt devices, so its pole on the 10 pF load moves with amplitude
and small pulses lose gain. Its redesign on a translinear idle loop of matched devices was not
finished in time to be merged, so the landed buffer stays, and the small-signal gain and the
operating-point table still show it (signoff/pending).

The channel also has two operating points with this buffer. A plain operating-point solve at tt
gives OUT at 1.2979 V and a 5 fC gain of 0.4890 V/pC, and the same deck after ``alterparam`` and
``reset``, which needs gmin stepping, gives 1.2956 V and 0.4835 V/pC. Both hold over a transient, so
the buffer's idle is not defined by its bias alone.

Preamp margin without the injection source
------------------------------------------

The loop decks inline the channel fixture, whose injection source carried an AC magnitude of 1. In
both runs of the Tian probe it also drove IN through the 1 pF test capacitor, so every margin that
the loop bench printed was off, and the preamp's compensation had been sized against 64 deg at tt
and 52 deg at ss_lowrc. With the source silent the preamp read 37.7 deg at 13.1 MHz at ss_lowrc,
45.3 deg at ff_lowvdd, 45.9 deg at ff_hot and 49.1 deg at tt, and the response from the test input to
X peaked 5.2 dB above its mid-band at ss_lowrc. The margins in the notes above were read with the
source exciting the loop. The loop decks now set the source's AC magnitude to 0.

The loop's phase fell from -131 deg at 10 MHz to -193 deg at 30 MHz at ss_lowrc. By estimate two
poles sat near 35 MHz, the mirror diode at G (4/2 um lvt fingers, 67 uS into about 0.3 pF) and the
fold node F behind the cascode's 5.6 kOhm. At ss_lowrc the nulling resistor (about 2.8 kOhm with res
low) barely exceeded 1/gm of the X sink (2.5 kOhm), so its zero lay far above the crossing. Three
attempts were run on the extracted netlist of the loop bench at the six corners:

1. Rz alone, 1.25 to 3 times: at best 53 deg (1.5 times, ss_lowrc and ss_cold). A larger Rz puts
   the zero below the crossing, which then moves into the poles near 35 MHz (4 deg at tt with 3 times).
2. The mirror at L = 0.5 um, which moves its pole to an estimated 200 MHz, with Rz 1.2 to 1.4 times:
   60.3 deg at worst with 1.4 times, but the response at X then peaked 4.0 dB at ff_highrc, where
   res high puts the zero low.
3. The mirror at L = 0.5 um, a third Miller unit (5.4 pF) and Rz 1.2 times (3.9 kOhm): 67.7 deg at
   worst (ss_lowrc), and the response at X peaked by 1.0 dB at most.

The third was drawn, and on its extraction the loop bench read 68.3 to 83.7 deg over the eight
corners of the configuration. Mpd and Mp became four 2/0.5 um fingers each, because with two
4/0.5 um fingers the gate riser came within 0.075 um of the drain riser on metal2, which DRC caught.
The sign-off run then showed VREF 0.66 to 1.41 mV above V_in (0.1 mV or less before). Mp's drain sits
0.5 to 0.7 V below Mpd's, and at L = 0.5 um that adds enough current to Mp to move the input device's
current and V_in. At L = 1 um VREF - V_in reads 0.14 to 0.23 mV, and the loop 67.6 deg at
worst with a peak at X of 0.4 dB, so the mirror is drawn as four 2/1 um fingers.

On the extraction the loop bench reads 67.5 to 87.0 deg at 9 to 14 MHz over the eight corners, and
the response from the test input to X peaks by 0.4 dB at most. The cascode keeps 0.44 V or more of
Vds at every corner. The ENC reads 1,553 e- at tt (1,550 before) and the power is unchanged (noise
and power benches, sign-off run).

The gains at 1 pC fell by about 1 % (pulse bench, 0.495 V/pC at tt against 0.500). That is the old
loop's overshoot. At ss_cold X peaked 82 ns after the charge in the old core and near 130 ns now,
and 200 ns after the charge the two lie within 0.5 % of each other. The core bench takes the lowest X
within 1 us, which at ss_cold now falls on a kick 9 ns after the 5 ns edge (0.210 V/pC), ahead of
the settled drop of 0.202 V/pC. What drives the kick was not traced. The 5 fC gain at ss_cold reads 0.452 V/pC, 2 mV/pC over its
limit, until the buffer's idle loop lands.

Operating points of the output stages
-------------------------------------

The table below is the output of ``make optable`` on the schematic blocks (their DC levels equal the
C-only extraction's), at the commit that merged the OTA and level-shift changes. Idle is the smaller
of the source and sink currents, and Output is their difference. The design idles are 22 uA (X
stage), 8 uA (OTA1), 10 uA (OTA2) and 6 uA (buffer). The buffer rows miss, as its output stage is
not yet on its own loop.

=================  ======  =========  ===============  ===========  ==========================================
Case               Stage   Idle (uA)  From design (%)  Output (uA)  Floating devices: current, Vds - Vdsat
=================  ======  =========  ===============  ===========  ==========================================
tt                 buffer  0.94       -84              +0.00        none
tt                 ota1    9.58       +20              +0.57        ma3 0.87 uA +0.803 V, ma4 1.28 uA +0.771 V
tt                 ota2    9.89       -1               -0.61        ma3 1.42 uA +0.748 V, ma4 1.41 uA +0.700 V
tt                 xstage  22.06      +0               +0.00        none
ss_cold            buffer  0.48       -92              +0.00        none
ss_cold            ota1    7.21       -10              +0.92        ma3 0.89 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_cold            ota2    8.67       -13              -0.78        ma3 1.44 uA +0.497 V, ma4 1.36 uA +0.455 V
ss_cold            xstage  19.69      -11              -0.00        none
ff_hot             buffer  1.60       -73              +0.00        none
ff_hot             ota1    12.32      +54              +1.03        ma3 0.87 uA +1.065 V, ma4 1.51 uA +1.019 V
ff_hot             ota2    10.77      +8               -1.18        ma3 1.30 uA +1.033 V, ma4 1.51 uA +0.973 V
ff_hot             xstage  24.57      +12              +0.00        none
ss_lowrc           buffer  0.50       -92              +0.00        none
ss_lowrc           ota1    7.20       -10              +0.95        ma3 0.90 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_lowrc           ota2    8.68       -13              -0.76        ma3 1.44 uA +0.497 V, ma4 1.36 uA +0.455 V
ss_lowrc           xstage  19.69      -11              +0.00        none
ff_lowvdd          buffer  1.35       -77              +0.00        none
ff_lowvdd          ota1    11.81      +48              +0.21        ma3 0.81 uA +0.894 V, ma4 1.53 uA +0.845 V
ff_lowvdd          ota2    10.44      +4               -0.40        ma3 1.35 uA +0.856 V, ma4 1.42 uA +0.799 V
ff_lowvdd          xstage  24.22      +10              +0.00        none
ff_highrc          buffer  1.78       -70              +0.00        none
ff_highrc          ota1    12.46      +56              +0.78        ma3 0.85 uA +1.065 V, ma4 1.52 uA +1.019 V
ff_highrc          ota2    10.91      +9               -0.89        ma3 1.32 uA +1.032 V, ma4 1.49 uA +0.974 V
ff_highrc          xstage  24.57      +12              +0.00        none
ss_cold_trim       buffer  0.48       -92              +0.00        none
ss_cold_trim       ota1    7.19       -10              +0.98        ma3 0.90 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_cold_trim       ota2    8.64       -14              -0.84        ma3 1.44 uA +0.497 V, ma4 1.37 uA +0.455 V
ss_cold_trim       xstage  19.69      -11              +0.00        none
ff_hot_trim        buffer  1.60       -73              +0.00        none
ff_hot_trim        ota1    12.37      +55              +0.94        ma3 0.86 uA +1.065 V, ma4 1.52 uA +1.019 V
ff_hot_trim        ota2    10.82      +8               -1.08        ma3 1.30 uA +1.032 V, ma4 1.50 uA +0.973 V
ff_hot_trim        xstage  24.57      +12              +0.00        none
tt code=0.0        buffer  0.94       -84              +0.00        none
tt code=0.0        ota1    9.58       +20              +0.57        ma3 0.87 uA +0.803 V, ma4 1.28 uA +0.771 V
tt code=0.0        ota2    9.89       -1               -0.61        ma3 1.42 uA +0.748 V, ma4 1.41 uA +0.700 V
tt code=0.0        xstage  22.06      +0               +0.00        none
tt code=1.0        buffer  0.94       -84              +0.00        none
tt code=1.0        ota1    9.62       +20              +0.50        ma3 0.87 uA +0.803 V, ma4 1.28 uA +0.771 V
tt code=1.0        ota2    9.93       -1               -0.53        ma3 1.42 uA +0.748 V, ma4 1.40 uA +0.700 V
tt code=1.0        xstage  22.06      +0               +0.00        none
tt code=2.0        buffer  0.94       -84              +0.00        none
tt code=2.0        ota1    9.54       +19              +0.64        ma3 0.88 uA +0.803 V, ma4 1.27 uA +0.771 V
tt code=2.0        ota2    9.85       -2               -0.69        ma3 1.41 uA +0.748 V, ma4 1.42 uA +0.700 V
tt code=2.0        xstage  22.06      +0               +0.00        none
tt code=3.0        buffer  0.94       -84              +0.00        none
tt code=3.0        ota1    9.51       +19              +0.72        ma3 0.88 uA +0.803 V, ma4 1.27 uA +0.771 V
tt code=3.0        ota2    9.80       -2               -0.77        ma3 1.40 uA +0.748 V, ma4 1.42 uA +0.700 V
tt code=3.0        xstage  22.06      +0               +0.00        none
ss_lowrc code=0.0  buffer  0.50       -92              +0.00        none
ss_lowrc code=0.0  ota1    7.20       -10              +0.95        ma3 0.90 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_lowrc code=0.0  ota2    8.67       -13              -0.77        ma3 1.44 uA +0.497 V, ma4 1.36 uA +0.455 V
ss_lowrc code=0.0  xstage  19.69      -11              +0.00        none
ss_lowrc code=1.0  buffer  0.50       -92              +0.00        none
ss_lowrc code=1.0  ota1    7.20       -10              +0.95        ma3 0.90 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_lowrc code=1.0  ota2    8.68       -13              -0.76        ma3 1.44 uA +0.497 V, ma4 1.36 uA +0.455 V
ss_lowrc code=1.0  xstage  19.69      -11              +0.00        none
ss_lowrc code=2.0  buffer  0.50       -92              +0.00        none
ss_lowrc code=2.0  ota1    7.18       -10              +0.99        ma3 0.90 uA +0.565 V, ma4 1.04 uA +0.544 V
ss_lowrc code=2.0  ota2    8.65       -14              -0.81        ma3 1.44 uA +0.497 V, ma4 1.37 uA +0.455 V
ss_lowrc code=2.0  xstage  19.69      -11              +0.00        none
ss_lowrc code=3.0  buffer  0.50       -92              +0.00        none
ss_lowrc code=3.0  ota1    7.16       -11              +1.04        ma3 0.90 uA +0.565 V, ma4 1.03 uA +0.544 V
ss_lowrc code=3.0  ota2    8.62       -14              -0.87        ma3 1.43 uA +0.497 V, ma4 1.37 uA +0.455 V
ss_lowrc code=3.0  xstage  19.69      -11              +0.00        none
tt vpre=1.1        buffer  1.10       -82              +0.00        none
tt vpre=1.1        ota1    9.51       +19              +0.70        ma3 0.88 uA +0.803 V, ma4 1.27 uA +0.771 V
tt vpre=1.1        ota2    9.76       -2               -0.74        ma3 1.34 uA +0.750 V, ma4 1.49 uA +0.699 V
tt vpre=1.1        xstage  22.06      +0               +0.00        none
tt vpre=1.5        buffer  0.80       -87              +0.00        none
tt vpre=1.5        ota1    9.64       +21              +0.45        ma3 0.87 uA +0.803 V, ma4 1.28 uA +0.771 V
tt vpre=1.5        ota2    9.91       -1               -0.52        ma3 1.51 uA +0.745 V, ma4 1.32 uA +0.700 V
tt vpre=1.5        xstage  22.06      +0               +0.00        none
=================  ======  =========  ===============  ===========  ==========================================
