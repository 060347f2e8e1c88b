Design notes
============

Each note records a failure met while the channel was designed, its cause and the fix. Figures are
from ``signoff sim`` runs on the schematic at the corner named.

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
phase margin at the three corners and rang by about 5 % on a 2 pC step. Cc is now 3.2 pF with 3.3 kOhm,
which gives 71 to 76 deg in the channel.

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

Weak PMOS diodes in the bias
----------------------------

After the bias mirrors were lengthened to L = 8 for 1/f noise, the PMOS reference needed 1.55 V of
Vsg at W/L = 1, which left its NMOS feed in triode at 0.25 V. Block currents fell by 12 %, and the
operating point needed gmin stepping. The PMOS references and outputs are now four times wider.

Gain at tt with the real buffer
-------------------------------

With transistor OTAs and buffer in place the gain at tt fell to 0.449 V/pC. The buffer's closed-loop
bandwidth is 4 to 6 MHz and the OTAs add about 20 ns of peaking time. G1 is now 3.40 (Rf1 13.6 kOhm,
Cf1 6.25 pF), which centres the gain between ss_cold (0.453) and ff_hot (0.536).

Buffer offset and phase margin
------------------------------

The first buffer had an offset sigma of 18 mV, which put the baseline sigma at 22 mV against 15. Its
degenerated native pair has a transconductance of about 9 uS, so the small fold and mirror devices'
mismatch appeared at the input magnified. Those devices and the native pair are now four times larger
in area, which brings the buffer to 6.2 mV and the channel to 13.1 mV. The larger fold nodes cost
phase margin at ff_hot (33 deg with the old 0.25 pF compensation), so the output stage idles at twice
the current and the compensation is 0.29 pF, which gives 52 deg at ff_hot.

Noise
-----

The ENC row (1500 e-) is not met. Four attempts have been made.

1. First channel on transistors: 17,200 e- at tt, of which the buffer gave 11,600 e-, OTA1 3,000 e-
   and OTA2 2,200 e-.
2. Preamp and bias: a wider input device (1000/0.5 um), longer mirror and load devices, and filtered
   bias gates brought the preamp to 1,080 e- and the bias block to 1,000 e-. The channel read
   15,300 e-, still led by the buffer.
3. A class-AB transconductor buffer with the load as its dominant pole reached about 1,450 e- on its
   own block bench, but slewed at ff_hot and was not put into the channel.
4. Bypass capacitors on the buffer's fold and cascode bias lines and larger fold devices brought the
   channel to 13,900 e-. What remains in the buffer is the thermal noise of its fold and mirror
   devices, referred to the input through the 9 uS transconductance of the degenerated pair. The
   degeneration is there because the follower lags the pulse by about 0.35 V at a 4.5 MHz loop
   bandwidth, so the pair must stay linear over that range.

By hand, the buffer alone needs an effective compensation capacitance near 10 pF (the load itself)
and a class-AB input stage that can deliver about 120 uA to reach 300 to 500 e-. OTA1's noise reaches
the input through C1 = 4.3 pF, so it must be 3 to 4 nV/rtHz, about 50 uA in its input pair. Both fit
the power row only with less current in the preamp mirror branch.

Cap model multiplier
--------------------

cap_mim_m3_1 gives the capacitance of one unit whatever its MF, so C2 is drawn as five separate
instances of the C1 unit, which also gives each its own mismatch draw.
