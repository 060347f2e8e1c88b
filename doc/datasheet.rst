lumcsa datasheet
================

lumcsa is one charge-sensitive readout channel for a gas TPC pad. It converts a positive charge of
0 to 2 pC on a 10 pF pad into a negative CR-RC² pulse of 0.50 V/pC on the baseline set by VPRE, and
drives a 40 MS/s digitizer through 10 pF. It runs from one supply of 1.71 to 1.89 V over 0 to 70 C,
in SKY130.

The preamp core (csa_core) is drawn in Magic, and every channel figure below is simulated on its
extraction, with the shapers, the buffer and the bias block from their schematics (junction areas
and estimated wire loads). The core's own figures come from its extraction alone. Each figure names
its bench. All were run with ``signoff sim`` on 2026-12-23, from the same configuration that the
sign-off run uses.

Operation
---------

The input device, a 1000/0.5 um pfet_01v8 at 155 uA in weak inversion, holds IN at V_in = VDD - Vsg,
0.69 to 1.04 V over the corners. Its drain folds into one long NMOS sink, and an NMOS cascode carries
a 10 uA branch into an lvt PMOS diode at G. G is mirrored 1:1 into D, which drives an NMOS sink at X
with a 22 uA PMOS pull-up, so IN to X inverts once. A Miller capacitor of 3.6 pF sits between X and
D. When a charge arrives, the input device turns off and the whole fold current slews D, so X can
sink the Rd current and C1's charging current of a 2 pC pulse. C1 = 4.1 pF (4.3 pF with the fringe
that the extraction adds) and the MOS resistor M1
close the loop from X to IN, so X falls by Q/C1 and returns with tau1 = R1 C1 (3.3 to 4.7 us from
the decay of X after 1 pC).

X drives P through C2 = 5 C1 in parallel with M2. M1 and M2 are nfet_01v8 units of W/L = 0.42/16,
each drawn as two series halves, one unit for M1 and five for M2, all with their gates at
VFB = VDD - 0.10 V. Since C2/M2 = C1/M1 and both have one end at X and the other at V_in, the pole of
the preamp is cancelled at every corner and at large signals too. Rd = 3.7 kOhm carries the
pole-zero current from P into OTA1's summing node and sets the differentiator time constant of
79 ns.

Shaper1 (Rf1 = 14.4 kOhm, Cf1 = 5.0 pF, G1 = 3.90) and shaper2 (Rin2 = 3.0 kOhm at code 0,
Rf2 = 6.64 kOhm, Cf2 = 11.9 pF, G2 = 2.21) are inverting low-pass stages. Most of the gain sits in
shaper1, so the noise of shaper2 and the buffer divides by G1. Shaper1 works about VREF, a replica of
V_in made by a pfet at the input device's current density and filtered by 1 MOhm and 50 pF.
Shaper2's + input is a divider from VPRE to VREFB in the ratio G2, filtered by 200 pF, which places
its output baseline at VPRE. VREFB is a low-impedance copy of VREF. The buffer is a class-AB follower
whose dominant pole is the 10 pF load, driven through 1 kOhm inside its loop and 600 Ohm outside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - IN
     - input
     - charge input, DC level V_in; connect the pad and the test capacitor here
   * - OUT
     - output
     - pulse output on the VPRE baseline, into up to 10 pF
   * - VFB
     - input
     - gate voltage of the MOS resistors, VDD - 0.10 V; draws no current
   * - VPRE
     - input
     - output baseline, 1.30 V; draws about 0.6 uA
   * - IBIAS
     - input
     - bias current, 10 uA into the pin
   * - TRIM0, TRIM1
     - input
     - static gain trim, each at VSS or VDD
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V

Gain trim
---------

Two static pins select one of four gains. Rin2 is split into a base and three equal branches, each
switched by an lvt device at the summing-node end, and the divider arm that carries the level-shift
current is switched in the same proportions. The trim moves the gain alone, so the FWHM and the
baseline stay put (``make trim``, pulse bench at tt).

.. list-table::
   :header-rows: 1

   * - Code
     - TRIM1
     - TRIM0
     - Step
     - Gain at tt
     - FWHM at tt
     - Baseline at tt
   * - 0
     - 0
     - 0
     - none
     - 0.517 V/pC
     - 291.1 ns
     - 1.2956 V
   * - 1
     - 0
     - 1
     - -10 %
     - 0.464 V/pC
     - 291.6 ns
     - 1.2960 V
   * - 2
     - 1
     - 0
     - +10 %
     - 0.570 V/pC
     - 290.7 ns
     - 1.2952 V
   * - 3
     - 1
     - 1
     - +20 %
     - 0.622 V/pC
     - 290.3 ns
     - 1.2949 V

To choose a code, inject 1 pC through a known capacitor at each code and keep the code whose gain is
nearest 0.50 V/pC. That is what the pulse bench does at every corner.

Characteristics
---------------

The slow corner is ss at 1.71 V and 0 C with resistors and capacitors high, the fast corner ff at
1.89 V and 70 C with both low. The gain row gives the code that the search chooses. Every other row
is at code 0.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Bench, condition
     - ss_cold
     - tt
     - ff_hot
     - Limit
   * - Gain (code)
     - pulse, 1 pC
     - 0.505 (2)
     - 0.517 (0)
     - 0.523 (1)
     - 0.45 to 0.55 V/pC
   * - Gain at code 0
     - pulse, 1 pC
     - 0.459
     - 0.517
     - 0.583
     - V/pC
   * - FWHM
     - pulse, 1 pC
     - 363
     - 291
     - 229
     - 200 to 400 ns
   * - Undershoot
     - undershoot, 2 pC, 20 us after the peak
     - 0.04
     - 0.05
     - 0.11
     - 1 % of peak
   * - INL
     - linearity, 0.25 to 2 pC
     - 0.29
     - 0.36
     - 0.32
     - 1 % of full scale
   * - ENC
     - noise, 10 pF, 100 Hz to 1 GHz
     -
     - 1,424
     -
     - 1500 e- rms
   * - Baseline sigma
     - baseline, 30 mismatch samples
     -
     - 3.9
     -
     - 15 mV
   * - Baseline, OUT - VPRE
     - baseline, idle
     - -1.3
     - -4.4
     - -7.9
     - mV
   * - Power
     - power, idle, VDD and VPRE
     -
     - 0.938
     -
     - 0.95 mW
   * - Settling after power-up
     - startup, 10 us supply ramp, within 5 mV
     - 420
     - 344
     - 273
     - 500 us
   * - Phase margin, preamp / shaper1 / shaper2 / buffer
     - loops
     - 72 / 78 / 82 / 94
     - 72 / 70 / 71 / 83
     - 70 / 60 / 58 / 73
     - 45 deg
   * - Lowest X
     - drive, 2 pC
     - 0.28
     - 0.39
     - 0.52
     - V
   * - VREF - V_in
     - pulse, idle
     - 1.3
     - -1.0
     - -4.4
     - mV
   * - MOS resistor ratio spread
     - mosratio, 30 mismatch samples
     -
     - 1.4
     -
     - % (sigma over mean)

ENC is the output noise of ``.noise``, integrated from 100 Hz to 1 GHz, divided by the transient gain
of the same run. By block it is: preamp 764 e-, shaper1 851 e- (OTA1 about 620 e-, Rd and Rf1 about
580 e-), shaper2 722 e-, buffer 353 e- and bias block 255 e-.

The drawn core alone, loaded by shaper1 and the bias block, gives a charge gain at X of 0.207, 0.233
and 0.267 V/pC at ss_cold, tt and ff_hot for 1 pC (core bench, limit 0.20 to 0.27 V/pC).

Crossings
---------

The corners above put the passives and the supply on the same side as the transistors. Three
crossings of the specification's ranges were also run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - Gain
     - FWHM
     - INL
     - Undershoot
     - Start-up
     - Baseline
   * - ss, 1.71 V, 0 C, res and cap low (ss_lowrc)
     - 1
     - 0.512 V/pC
     - 233 ns
     - 0.34 %
     - 0.04 %
     - 256 us
     - -10.8 mV
   * - ff, 1.71 V, 70 C, res and cap low (ff_lowvdd)
     - 1
     - 0.509 V/pC
     - 234 ns
     - 0.31 %
     - 0.08 %
     - 271 us
     - -11.7 mV
   * - ff, 1.89 V, 70 C, res and cap high
     - 3
     - 0.502 V/pC
     - 385 ns
     - 1.41 %
     - 0.05 %
     - 451 us
     - +0.9 mV

The first two are corners of the channel's configuration at code 1, so every row that holds at
every corner is run there. At the
third, INL misses its 1 % because OTA1's output stage hands over from its sink to its source near
0.5 pC. OTA1 idles sinking the shaper2 level-shift current of about 45 uA, and the handover costs
about 8 % of the gain at 0.5 pC at that corner. The gain, FWHM and INL at the crossings are from the
pulse and linearity benches, the start-up and undershoot figures at code 0 for the third crossing.

Curves
------

The output for 1 pC at each corner:

.. image:: pulse_corners.png

The output at tt for 0.25 to 2 pC:

.. image:: pulse_charges.png

The output noise density at tt:

.. image:: noise_tt.png

The drawn core, 232 by 229 um: the MIM array with C1 in the middle of C2 and a ring of dummy units on
top, the M1 and M2 row under it, and the bias, input and X-stage rows below:

.. image:: csa_core_layout.png

The curves are drawn by ``make plots`` from fresh runs of the pulse, linearity and noise benches, and
the layout picture from ``build/layout/csa_core.gds``.

Changes from the original chain
-------------------------------

The chain is that of the LEPS2 TPC front-end ASIC described in the master's thesis "Development of
front-end circuits for the LEPS2 TPC" (Kyoto University), sections 3.2 and 3.3.

.. list-table::
   :header-rows: 1

   * - Item
     - Original chain
     - lumcsa
     - Reason
   * - Supply
     - ±2.5 V
     - 1.71 to 1.89 V
     - single supply in SKY130
   * - Gain
     - 1 V/pC
     - 0.50 V/pC, with a two-bit trim
     - the 2 pC pulse must fit the 1.8 V swing, and C1 moves by 12 % either way
   * - Preamp feedback
     - C1 = 3 pF, C2 = 10 pF, M1 : M2 = 3 : 10 units
     - C1 = 4.1 pF in four MIM units, C2 in twenty, M1 : M2 = 1 : 5 units
     - X must stay above 0.14 V at 2 pC with low cap at ss and 0 C
   * - MOS resistor gates
     - the Vpre pin, which also set the output offset
     - VFB = VDD - 0.10 V; VPRE sets the output baseline alone
     - at least 0.11 V of overdrive at every corner, with V_in following VDD
   * - Preamp
     - operational amplifier with a source follower
     - folded cascode with a non-inverting X stage (mirror into an NMOS sink)
     - X sinks the 2 pC current while it idles near V_in, and the fold inverts the gain node
   * - Shaping
     - two active low-pass stages of about 50 to 60 ns
     - two active low-pass stages near 75 ns, CR-RC²
     - FWHM near 290 ns for the 40 MS/s digitizer, under 400 ns with res and cap high
   * - Power
     - about 7 mW per channel
     - 0.94 mW per channel
     - some 10,000 pads in one cooling budget
