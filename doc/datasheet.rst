lumcsa datasheet
================

lumcsa is one charge-sensitive readout channel for a gas TPC pad. It converts a positive charge of
0 to 2 pC on a 10 pF pad into a negative CR-RC² pulse of 0.50 V/pC on the baseline set by VPRE, and
drives a 40 MS/s digitizer through 10 pF. It runs from one supply of 1.71 to 1.89 V over 0 to 70 C,
in SKY130, and draws 0.93 mW at tt (power bench).

The preamp core (csa_core) is drawn in Magic, and every channel figure below is simulated on its
extraction, with the shapers, the buffer and the bias block from their schematics (junction areas
and estimated wire loads). Figures marked *model* come from the Verilog-A model, which is fitted to
block runs of the same netlists at the same corner. Each figure names its bench or make target. All
were run with ``signoff sim`` on 2026-12-23, from the same configuration that the sign-off run uses.
The trim table, Noise (apart from its ENC at tt and the split by block), Linearity, Operating ranges,
Power-up, Overload, Power by block, the model tables and the figures in the changes table (apart
from its baseline and noise rows) were taken on the circuit before the present revision and have not
been rerun.

Operation
---------

The input device, a 1000/0.5 um pfet_01v8 at 155 uA in weak inversion, holds IN at V_in = VDD - Vsg,
0.69 to 1.04 V over the corners. Its drain folds into one long NMOS sink, and an NMOS cascode carries
a 10 uA branch into an lvt PMOS diode at G. G is mirrored 1:1 into D, which drives an NMOS sink at X
with a 22 uA PMOS pull-up, so IN to X inverts once. A Miller capacitor of 5.4 pF, with a 3.9 kOhm
nulling resistor, sits between X and D. When a charge arrives, the input device turns off and the
whole fold current slews D, so X can sink the Rd current and C1's charging current of a 2 pC pulse.
C1 = 4.1 pF (4.3 pF with the fringe that the extraction adds) and the MOS resistor M1 close the loop
from X to IN, so X falls by Q/C1 and returns with tau1 = R1 C1 (2.6 to 6.3 us over the
corners, from the decay of X after 1 pC).

X drives P through C2 = 5 C1 in parallel with M2. M1 and M2 are nfet_01v8 units of W/L = 0.42/16,
each drawn as two series halves, one unit for M1 and five for M2, all with their gates at
VFB = VDD - 0.10 V. Since C2/M2 = C1/M1 and both have one end at X and the other at V_in, the pole of
the preamp is cancelled at every corner and at large signals too. Rd = 3.81 kOhm carries the
pole-zero current from P into OTA1's summing node and sets the differentiator time constant of
81 ns.

Shaper1 (Rf1 = 14.0 kOhm, Cf1 = 5.0 pF, G1 = 3.68) and shaper2 (Rin2 = 3.0 kOhm at code 0,
Rf2 = 6.64 kOhm, Cf2 = 11.9 pF, G2 = 2.21) are inverting low-pass stages. Most of the gain sits in
shaper1, so the noise of shaper2 and the buffer divides by G1. Shaper1 works about VREF, a replica of
V_in made by a pfet at the input device's current density and filtered by 1 MOhm and 50 pF.
Shaper2's + input is a divider from VPRE to VREFB in the ratio G2, filtered by 200 pF, which places
its output baseline at VPRE. VREFB is a low-impedance copy of VREF. The buffer is a class-AB follower
whose dominant pole is the 10 pF load, driven through 1 kOhm inside its loop and 600 Ohm outside it.
The buffer is stable only with the 10 pF load on OUT. With OUT open it oscillates.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Range run at tt
     - Function
   * - IN
     - input
     - V_in = VDD - Vsg, 0.69 to 1.04 V over the corners
     - leakage into IN 0 to 10 nA
     - charge input for the pad and the test capacitor
   * - OUT
     - output
     - 3.8 to 15.1 mV below VPRE at rest over the corners, falls 0.50 V/pC
     - 10 pF load
     - pulse output to the digitizer
   * - VFB
     - input
     - VDD - 0.10 V, draws no current
     - VDD - 0.05 to VDD - 0.15 V
     - gate of the MOS resistors M1 and M2
   * - VPRE
     - input
     - 1.30 V, draws about 0.6 uA
     - 1.1 to 1.5 V
     - output baseline
   * - IBIAS
     - input
     - 10 uA into the pin
     - 8 to 12 uA
     - bias current for every block
   * - TRIM0, TRIM1
     - input
     - VSS or VDD, static
     -
     - gain trim code
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
     - ramps of 1 us to 1 ms
     - supply

The operating ranges below give what each pin does to the main figures.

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
     - 0.510 V/pC
     - 290.6 ns
     - 1.2956 V
   * - 1
     - 0
     - 1
     - -10 %
     - 0.458 V/pC
     - 291.3 ns
     - 1.2960 V
   * - 2
     - 1
     - 0
     - +10 %
     - 0.563 V/pC
     - 290.0 ns
     - 1.2953 V
   * - 3
     - 1
     - 1
     - +20 %
     - 0.615 V/pC
     - 289.6 ns
     - 1.2949 V

To choose a code, inject 1 pC through a known capacitor at each code and keep the code whose gain is
nearest 0.50 V/pC. That is what the pulse bench does at every corner. The untrimmed gain reads
0.452 V/pC at ss_cold and 0.582 V/pC at ff_hot, because C1 moves by about 12 % either way, so every
part needs its code. The code leaves the pulse shape and the baseline as they are.

Characteristics
---------------

The rows are the specification's, with two of the channel's own: the gain at 5 fC and the power at
every corner. The corners are tt, ss_cold (ss, 1.71 V, 0 C, res and cap high), ff_hot (ff, 1.89 V,
70 C, res and cap low), three crossings of the specification's ranges (ss_lowrc: ss, 1.71 V, 0 C,
res and cap low; ff_lowvdd: ff, 1.71 V, 70 C, res and cap low; ff_highrc: ff, 1.89 V, 70 C, res and
cap high), and ss_cold_trim and ff_hot_trim, which are ss_cold and ff_hot again at the trim code that
the gain search finds there. Every corner but tt, ss_cold and ff_hot runs its benches at its code,
which the gain search must confirm. The margin is the distance to the limit at the worst corner. The
tables are generated from the sign-off run by ``make characteristics``.

.. include:: characteristics.rst

ENC is the output noise of ``.noise``, integrated from 100 Hz to 1 GHz, divided by the gain of a 5 fC
pulse in the same run. The drawn core alone, loaded by shaper1 and the bias block, gives a charge gain at X
of 0.210, 0.229 and 0.263 V/pC at ss_cold, tt and ff_hot for 1 pC (core bench, limit 0.20 to
0.27 V/pC).

Noise
-----

At tt the ENC with the 10 pF pad is 1,553 e- (noise bench), which misses the specification's limit of
1500 e-. By block it is: preamp 797 e-, shaper1 937 e-, shaper2 828 e-, buffer 375 e- and bias block
251 e-, added in quadrature. The output noise density below and the ENC against the detector
capacitance, with its table and curve, were taken on the earlier circuit and divide by its 1 pC gain,
so they read lower than the noise bench does now.

.. image:: noise_tt.png

Only the preamp's share grows with the detector capacitance. The total follows 27.8 e-/pF as a
straight line (1,154 e- at 0 pF, largest residual 42 e-), and the preamp share 39.1 e-/pF, while the
shapers, the buffer and the bias block hardly move. The gain stays between 0.509 and 0.511 V/pC over
this range (``make enc_cdet``, noise bench at tt).

.. list-table::
   :header-rows: 1

   * - Cdet
     - ENC
     - Preamp
     - Shaper1
     - Shaper2
     - Buffer
     - Bias
     - Gain
   * - 5 pF
     - 1,331 e-
     - 564
     - 851
     - 732
     - 358
     - 242
     - 0.509 V/pC
   * - 10 pF
     - 1,423 e-
     - 752
     - 850
     - 731
     - 358
     - 256
     - 0.510 V/pC
   * - 20 pF
     - 1,668 e-
     - 1,142
     - 849
     - 729
     - 357
     - 294
     - 0.511 V/pC
   * - 30 pF
     - 1,969 e-
     - 1,537
     - 849
     - 729
     - 357
     - 339
     - 0.511 V/pC
   * - 40 pF
     - 2,301 e-
     - 1,931
     - 850
     - 731
     - 358
     - 391
     - 0.510 V/pC

.. image:: enc_cdet.png

Linearity
---------

The chain's gain rises slightly with the charge, from 0.493 V/pC at 0.25 pC to 0.516 V/pC at 2 pC
at tt (linearity bench), so the peaks bow above a straight line. The INL is 0.10 to 0.26 % over the
six corners. The fine sweep runs the model from 0 to 2 pC in 0.05 pC steps at every corner
(``make fine_linearity``, fine_linearity bench). The model carries the back end's static curve and
M1's conductance law, fitted from the block runs, and reads 0.31 to 0.48 %, under the 1 % limit at
every corner. The largest residual sits at 0 pC, where the straight line through the peaks misses
the origin, except at ff_hot and ff_highrc, where it sits at 2 pC. The model reads 0.1 to 0.3 %
higher than the transistors. Its curvature comes from the back end's DC sweep, which need not be the
curvature at the peak of a 290 ns pulse.

.. image:: inl.png

The INL at each corner, from the model's fine sweep (fine_linearity bench, 41 points from 0 to
2 pC) and from the transistors (linearity bench):

.. list-table::
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - ss_lowrc
     - ff_lowvdd
     - ff_highrc
   * - Code
     - 0
     - 0
     - 0
     - 1
     - 1
     - 2
   * - INL, model
     - 0.39 %
     - 0.34 %
     - 0.36 %
     - 0.47 %
     - 0.48 %
     - 0.31 %
   * - INL, transistors, 0.25 to 2 pC
     - 0.15 %
     - 0.26 %
     - 0.10 %
     - 0.23 %
     - 0.16 %
     - 0.13 %

Operating ranges
----------------

Each pin was moved over its range at tt with every other pin at its default, at code 0
(``make ranges``). A figure outside its row's limit is marked.

.. list-table:: IBIAS
   :header-rows: 1

   * - Figure (bench)
     - 8 uA
     - 9 uA
     - 10 uA
     - 11 uA
     - 12 uA
   * - Gain at 1 pC (pulse)
     - 0.505
     - 0.508
     - 0.510
     - 0.511
     - 0.511 V/pC
   * - FWHM (pulse)
     - 301
     - 295
     - 291
     - 288
     - 286 ns
   * - ENC (noise)
     - 1,444
     - 1,433
     - 1,422
     - 1,413
     - 1,405 e-
   * - Power (power)
     - 0.762
     - 0.850
     - 0.936
     - 1.022, over 0.95
     - 1.108 mW, over 0.95

IBIAS sets every block current, so the power follows it at about 87 uW per uA. The range was run at
tt only. Hold IBIAS at 10 uA at the other corners, because at 8 uA the 1 pC FWHM at the slow corner
at 1.71 V and 70 C fails the 400 ns limit.

.. list-table:: VFB, given as VDD - VFB
   :header-rows: 1

   * - Figure (bench)
     - 0.05 V
     - 0.075 V
     - 0.10 V
     - 0.125 V
     - 0.15 V
   * - Gain at 1 pC (pulse)
     - 0.509
     - 0.509
     - 0.510
     - 0.511
     - 0.512 V/pC
   * - FWHM (pulse)
     - 290.2
     - 290.4
     - 290.6
     - 290.8
     - 291.0 ns
   * - tau1 (pulse)
     - 3.0
     - 3.3
     - 3.6
     - 4.0
     - 4.4 us
   * - ENC (noise)
     - 1,433
     - 1,428
     - 1,422
     - 1,418
     - 1,413 e-
   * - Power (power)
     - 0.937
     - 0.937
     - 0.936
     - 0.936
     - 0.936 mW

VFB sets the on-resistance of M1 and M2 together, so it moves tau1 and leaves the pulse alone. The
undershoot was not run across VFB.

.. list-table:: VPRE
   :header-rows: 1

   * - Figure (bench)
     - 1.1 V
     - 1.2 V
     - 1.3 V
     - 1.4 V
     - 1.5 V
   * - Gain at 1 pC (pulse)
     - 0.517
     - 0.513
     - 0.510
     - 0.508
     - 0.504 V/pC
   * - FWHM (pulse)
     - 287
     - 289
     - 291
     - 292
     - 293 ns
   * - ENC (noise)
     - 1,446
     - 1,439
     - 1,422
     - 1,394
     - 1,342 e-
   * - Power (power)
     - 0.902
     - 0.919
     - 0.936
     - 0.954, over 0.95
     - 0.972 mW, over 0.95
   * - INL, 0.25 to 2 pC (linearity)
     - 0.26
     - 
     - 
     - 
     - 0.18 %
   * - OUT at rest (pulse)
     - 1.099
     - 1.197
     - 1.296
     - 1.393
     - 1.489 V

OUT follows VPRE, and the 2 pC pulse still fits at 1.1 V. The supply current rises by about 10 uA per
100 mV of VPRE, so 1.3 V is the highest of these settings that holds the power limit.

.. list-table:: Detector leakage into IN
   :header-rows: 1

   * - Figure (bench)
     - 0 nA
     - 1 nA
     - 2 nA
     - 5 nA
     - 10 nA
   * - Undershoot at 2 pC (undershoot)
     - 0.049
     - 0.049
     - 0.050
     - 0.050
     - 0.051 %
   * - OUT at rest (pulse)
     - 1.2956
     - 1.2954
     - 1.2953
     - 1.2948
     - 1.2941 V
   * - Baseline shift (pulse)
     - 0.0
     - -0.2
     - -0.3
     - -0.8
     - -1.5 mV

The leakage flows through M1, so X sits a little lower and tau1 shortens from 3.6 to 3.4 us at
10 nA. The baseline moves by 1.5 mV and the undershoot hardly changes. The pulse bench prints the
baseline to 0.1 mV, which sets the resolution of the shift.

Power-up
--------

After a supply ramp the channel comes up in its working state from every ramp that was run (start-up
bench at tt, ``make ranges``). The start-up row holds the settling after a 10 us ramp, counted from
the start of the ramp, to 500 us.

.. list-table::
   :header-rows: 1

   * - Supply ramp
     - 1 us
     - 10 us
     - 1 ms
   * - Settled within 5 mV, from the start of the ramp
     - 342 us
     - 344 us
     - 1,094 us
   * - Settled within 5 mV, from the end of the ramp
     - 341 us
     - 334 us
     - 94 us
   * - Gain at 1 pC after the ramp
     - 0.5107 V/pC
     - 0.5108 V/pC
     - 0.5108 V/pC

A 1 ms ramp lets the channel follow the supply, so it settles 94 us after the ramp ends. Take the
first pulse 0.5 ms after the supply is up.

These figures hold with VPRE from 1.30 V through 100 Ohm with no filter capacitor, and VFB through
1 kOhm. A filter on VPRE adds its own settling time, because OUT follows VPRE.

Overload
--------

Inputs of 4 pC and 10 pC (twice and five times full scale) were run at three corners (``make
overload``, overload bench). Recovery is counted from the injection until OUT stays within 10 mV (1 %
of the 1 V full scale) of its level before the pulse. No node was left off its level at the end of
the 40 us run.

.. list-table::
   :header-rows: 1

   * - Corner
     - Charge
     - OUT recovered
     - OUT lowest
     - OUT highest
     - X back within 10 mV
   * - tt
     - 4 pC
     - 1.3 us
     - 0.032 V
     - 1.49 V
     - 17 us
   * - tt
     - 10 pC
     - 3.4 us
     - 0.032 V
     - 1.53 V
     - 19 us
   * - ss_cold
     - 4 pC
     - 1.7 us
     - 0.022 V
     - 1.42 V
     - 14 us
   * - ss_cold
     - 10 pC
     - 4.2 us
     - 0.022 V
     - 1.42 V
     - 17 us
   * - ff_hot
     - 4 pC
     - 0.7 us
     - 0.043 V
     - 1.31 V
     - 29 us
   * - ff_hot
     - 10 pC
     - 2.9 us
     - 0.046 V
     - 1.62 V
     - 30 us

During an overload OUT bottoms out 20 to 47 mV above VSS. Above 4 pC X reaches the bottom of its
range and the preamp loses its virtual ground: IN rises by up to 0.64 V, and OUT holds a plateau near
0.86 V (tt, 10 pC) until C1 has discharged. On the way back OUT overshoots its baseline by up to
0.33 V. X returns to its level only at the preamp's own decay rate, which the pole-zero network
hides from OUT, so a pulse within about 30 us of an overload sees less room at X. Reject samples for
5 us after an overflow.

.. image:: overload_tt.png

Power by block
--------------

Each block has its own supply ammeter in the power_blocks bench (``make power_blocks``). The VPRE pin
feeds only the shaper2 divider, so shaper2 carries its power, and the bias block carries the 10 uA
of IBIAS and the reference currents that it sources into the other blocks. The sum equals the power
bench's figure at each corner.

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
   * - Preamp (csa_core)
     - 372 uW
     - 339 uW
     - 403 uW
   * - Shaper1 (OTA1)
     - 181 uW
     - 152 uW
     - 215 uW
   * - Shaper2 (OTA2, level-shift current, VPRE)
     - 180 uW
     - 174 uW
     - 164 uW
   * - Buffer
     - 130 uW
     - 111 uW
     - 151 uW
   * - Bias
     - 74 uW
     - 67 uW
     - 82 uW
   * - Channel
     - 0.936 mW
     - 0.845 mW
     - 1.015 mW

The power row holds at tt only. The preamp takes 40 % of the channel, and its input device alone
draws 155 uA, which the noise needed.

Behavioural model
-----------------

model/lumcsa.va is a continuous-time Verilog-A model of the channel with the same nine pins. ``make
model`` compiles it with OpenVAF into ``build/lumcsa.osdi``. In ngspice, load it and give it a
parameter card from the model bench's run at your corner:

::

   .include build/signoff/lumcsa.sim.model/spec/model/tt/model.lib
   Nchan IN OUT VFB VPRE IBIAS TRIM0 TRIM1 VDD VSS channel
   .control
   pre_osdi build/lumcsa.osdi
   .endc

The model follows the signal path of the circuit. IN is a virtual ground at VDD - vsg, reached
through rin with lin in series, so the charge on the pad is collected as in the preamp. X integrates
the collected charge on cf and decays through M1 with tau1, whose conductance grows by kmos per volt
as X falls. The pole-zero network has its zero at tauz and follows the same law, so the cancellation
holds at large signals as it does in the circuit. Shaper1 (g1 with poles taud, tau_s1 and tau_o1) and
shaper2 (g2, tau_s2 and tau_o2) invert, and TRIM0 and TRIM1 step g2 by step1 to step3. The buffer is
second order (tau_buf, q_buf) and drives OUT through rout = 600 Ohm on VPRE + vbase, with a static
curvature a2. The noise of the channel is five sources sized to the transistors' ``.noise`` at OUT:
a white and a 1/f series source at IN (en, kf), a parallel source at IN (in_white), and a white and a
1/f source at the shaper2 input (en2, kf2).

The model bench fits every parameter from block runs of the same netlists at the same corner, the
extracted core included. The preamp block (csa_core and shaper1, loaded by shaper2) gives tau1 and
tauz from its ``.ac`` transfer, the trim steps come from shaper2's at each code, and cf, rin, lin and
the shaper1 poles come from its waveforms at 1 pC. A second run drives shaper2 and the buffer with
the S1 of that run and gives their parameters. Each stage's gain is then held to that stage's own
peak, and the whole cascade, from the charge to OUT, to the peak of that chain of block runs through
the buffer's gain. kmos comes from the decay of X after 2 pC, and a2 from a DC sweep of shaper2 and
the buffer. The bench then runs the model and the transistor chain at 1 pC at the code that the
gain search chooses, and prints the difference of the peaks.

.. list-table:: Model against transistors (model bench)
   :header-rows: 1

   * - Corner
     - Code
     - Gain, transistors
     - Gain, model
     - Peak error
     - FWHM, transistors / model
     - ENC, transistors / model
     - tauz / tau1
   * - tt
     - 0
     - 0.5102
     - 0.5165
     - 1.23 %
     - 291 / 281 ns
     - 1,423 / 1,398 e-
     - 1.010
   * - ss_cold
     - 2
     - 0.4981
     - 0.5040
     - 1.20 %
     - 363 / 349 ns
     - 1,283 / 1,265 e-
     - 1.015
   * - ff_hot
     - 1
     - 0.5224
     - 0.5274
     - 0.95 %
     - 229 / 219 ns
     - 1,578 / 1,553 e-
     - 0.997
   * - ss_lowrc
     - 1
     - 0.5020
     - 0.5096
     - 1.50 %
     - 233 / 212 ns
     - 1,160 / 1,143 e-
     - 1.020
   * - ff_lowvdd
     - 1
     - 0.5109
     - 0.5187
     - 1.53 %
     - 233 / 219 ns
     - 1,533 / 1,502 e-
     - 1.001
   * - ff_highrc
     - 2
     - 0.5002
     - 0.5050
     - 0.97 %
     - 371 / 367 ns
     - 1,628 / 1,583 e-
     - 0.989

.. image:: model_tt.png

.. list-table:: Model parameters (model bench)
   :header-rows: 1

   * - Parameter
     - Meaning
     - tt
     - Lowest to highest over the six corners
   * - vsg
     - VDD - V_in
     - 0.948 V
     - 0.846 to 1.018 V
   * - rin
     - virtual ground at IN, resistive
     - 986 Ohm
     - 810 to 1403 Ohm
   * - lin
     - virtual ground at IN, inductive
     - 2.0 uH
     - 1.2 to 6.7 uH
   * - cf
     - charge gain at X is 1/cf
     - 4.34 pF
     - 3.85 to 4.85 pF
   * - tau1
     - decay of X, small signal
     - 5.85 us
     - 3.66 to 14.78 us
   * - kmos
     - conductance change of M1 and M2 per volt at X
     - 4.8 /V
     - 3.4 to 9.5 /V
   * - tauz
     - pole-zero zero
     - 5.90 us
     - 3.73 to 14.62 us
   * - g1
     - shaper1 gain
     - 6.50
     - 2.57 to 7.01
   * - taud
     - differentiator pole
     - 48 ns
     - 35 to 94 ns
   * - tau_s1
     - shaper1 pole
     - 118 ns
     - 28 to 158 ns
   * - tau_o1
     - OTA1 pole
     - 11 ns
     - 10 to 24 ns
   * - g2
     - shaper2 gain at code 0
     - 2.167
     - 2.140 to 2.184
   * - tau_s2
     - shaper2 pole
     - 82 ns
     - 58 to 108 ns
   * - tau_o2
     - OTA2 pole
     - 6.7 ns
     - 5.3 to 10.5 ns
   * - step1
     - trim step, code 1
     - -10.4 %
     - -10.5 to -10.3 %
   * - step2
     - trim step, code 2
     - +10.4 %
     - +10.3 to +10.5 %
   * - step3
     - trim step, code 3
     - +20.9 %
     - +20.6 to +21.0 %
   * - gbuf
     - buffer gain
     - 1.026
     - 1.010 to 1.035
   * - tau_buf
     - buffer time constant
     - 3.6 ns
     - 3.1 to 4.7 ns
   * - q_buf
     - buffer quality factor
     - 0.20
     - 0.20 to 0.20
   * - vbase
     - OUT - VPRE at rest
     - -9.4 mV
     - -17.5 to -2.1 mV
   * - a2
     - back-end gain change per volt at OUT
     - -0.024 /V
     - -0.030 to -0.018 /V
   * - en
     - series white noise at IN
     - 5.6 nV/rtHz
     - 1.6 to 6.2 nV/rtHz
   * - kf
     - series 1/f noise at IN, at 1 Hz
     - 3.8 e-11 V²
     - 2.3 to 4.9 e-11 V²
   * - in_white
     - parallel noise at IN
     - 0.23 pA/rtHz
     - 0.00 to 0.30 pA/rtHz
   * - en2
     - back-end white noise at the shaper2 input
     - 12.6 nV/rtHz
     - 4.0 to 26.9 nV/rtHz
   * - kf2
     - back-end 1/f noise, at 1 Hz
     - 2.4 e-11 V²
     - 1.9 to 3.1 e-11 V²

The fitted zero follows the circuit. With one of M2's five units left as a dummy (the planted fault
of the sign-off), the model bench reads tauz / tau1 = 1.26 at tt instead of 1.01, and the
undershoot bench reads 1.55 to 1.99 % over the six corners.

Only g1 times taud and the set of three poles show in the shape of the first stage, so the fit names
the pole nearest the small-signal differentiator taud, and g1 follows from it. The five noise
sources share out the spectrum differently from corner to corner, while their sum gives the ENC
within 3 %, on the low side. The buffer's q_buf sits at the lower bound of its fit (0.2), so the
buffer behaves as two real poles. The supply current (idd = 520 uA), the VPRE input resistance and the IBIAS pin level are
fixed defaults, not fits.

Keep the following in mind when you use the model:

- It is fitted at 1 pC, the pins at their defaults and the trim code of the corner. Its FWHM reads 1
  to 9 % short of the transistors', because the preamp and buffer are faster with a large signal
  than the fitted stages.
- It has no supply rails, so an overload is not clipped and the recovery of the overload section is
  not modelled. It has no mismatch, no supply rejection and no dependence on IBIAS or VFB.
- vbase comes from the shaper2 block and differs from the channel's own baseline by up to 7 mV.

The model carries the pile-up record and the fine linearity sweep. The pile-up bench sends ten 2 pC
pulses 100 us apart into the model and reads OUT 1 us before each pulse and at the end. The baseline
shift is 0.000 mV at every corner but ff_highrc, where it is -0.0001 mV (model, pileup bench,
printed to 0.1 uV). tau1 is 15 us at the most and the pole-zero network is matched within 2 %, so
less than 1 uV of each pulse is left after 100 us.

Layout
------

The drawn core is 232 by 263 um: the MIM array with C1 in the middle of C2 and a ring of dummy units
on top, the M1 and M2 row under it, and the bias, input and X-stage rows below, with the three Miller
units at their right. It passes DRC and LVS in its own sign-off configuration, and the channel runs on
its extraction.

.. image:: csa_core_layout.png

The curves in this datasheet are drawn by ``make plots`` from fresh runs of the pulse, linearity,
fine_linearity, model and noise benches, and from the plots of ``make enc_cdet`` and ``make
overload``. The layout picture is drawn from ``build/layout/csa_core.gds``.

Changes from the original chain
-------------------------------

lumcsa keeps the chain of the LEPS2 TPC front-end ASIC described in the master's thesis "Development
of front-end circuits for the LEPS2 TPC" (Kyoto University): a charge amplifier with pole-zero
cancellation, two active low-pass stages and an output buffer, for 0 to 2 pC. That chip ran from
±2.5 V in a 0.25 um process, and most of the changes below follow from moving it to one 1.8 V supply.
The table gives the thesis section or table for every original figure. Where the thesis text gives no
value, the cell says "not stated". Details that appear only in its schematics (figures 3.8 and 3.9)
are left out.

.. list-table::
   :header-rows: 1

   * - Item
     - Original chain (thesis section)
     - lumcsa
     - Reason
   * - Process and supply
     - 0.25 um process, eight channels on a 2.8 by 2.8 mm chip, ±2.5 V from regulators on the test
       board (3.2, Table 3.1, 3.6.1)
     - SKY130, one channel, one supply of 1.71 to 1.89 V
     - The channel is built on SKY130's 1.8 V core devices (nfet_01v8, pfet_01v8 and the lvt
       nfet), so it runs from their single supply, which has no mid-rail ground.
   * - Gain and range
     - 1 V/pC for 0 to 2 pC, single-ended output (Table 3.1). The shaper output reaches -2 V at 2 pC
       (3.3.3).
     - 0.50 V/pC for 0 to 2 pC, falling from the VPRE baseline of 1.30 V
     - A 2 V pulse does not fit in a 1.71 V supply. At 0.50 V/pC a 2 pC pulse falls by 1.0 V, from
       1.30 V to about 0.30 V, and the INL stays at 0.10 to 0.26 % (linearity bench).
   * - Preamp
     - An operational amplifier block reused from an earlier, proven ASIC with its internal
       parameters changed, and a source follower as level shifter. Its input and output stage
       currents are set by the IPREB and ICBIAS pins (3.3.1). Input device type and size, cascode or
       folding, and load are not stated.
     - Folded cascode. A 1000/0.5 um pfet_01v8 at 155 uA folds into one NMOS sink, and the cascode
       branch (10 uA) feeds an lvt PMOS diode at G. G is mirrored 1:1 into D, and D drives the X
       stage, an NMOS sink at X with a 22 uA PMOS pull-up. The Miller capacitor (5.4 pF) sits between
       X and D.
     - At 2 pC, X must sink about 250 uA (the Rd current and C1's charge) while it idles near V_in,
       0.69 to 1.04 V. A follower can only source, so X is a common-source sink. The fold inverts, and
       the mirror into D restores the sign of the loop. The folded cascode also saved the current and
       noise of the first mirror-loaded design (preamp 752 e- at tt).
   * - Feedback and pole-zero capacitors and resistors
     - C1 = 3 pF and C2 = 10 pF. The feedback and pole-zero resistors are NMOS devices of equal W and
       L in the ratio M1 : M2 = 3 : 10 (3.3.1). Their W and L and the preamp decay time in the ASIC
       are not stated. C1 is a MIM capacitor (3.6.6).
     - C1 = 4.1 pF (4.3 pF with the extracted fringe) and C2 = 5 C1 in MIM units. M1 and M2 are one
       and five units of a 0.42/16 um nfet_01v8, each drawn as two series halves. tau1 = R1 C1 is
       2.6 to 6.3 us over the six corners (decay of X after 1 pC).
     - X falls by Q/C1 from V_in, so the larger C1 keeps X in the sink's range at 2 pC. The lowest X
       is 0.28 V at ss_cold (drive bench). Rd with C2 sets the 81 ns differentiator.
   * - MOS resistor gates and pole-zero tracking
     - Both NMOS gates are on the Vpre pin, and C1/M1 = C2/M2 holds the two time constants equal
       (3.3.1). Vpre also sets the current in the two NMOS devices and with it the output offset
       (3.3.1). The levels at their other terminals are not stated. The offset moved by about 20 mV
       from 20 to 60 C (3.6.6, Table 3.8).
     - Both gates are on VFB = VDD - 0.10 V. M1 and M2 each have one end at X and the other at the
       level of V_in (IN for M1, P for M2). They share one common-centroid row, and C1 sits in the
       middle of C2's MIM array. The ratio spread is 1.4 % (sigma over mean, mosratio bench, 30
       mismatch samples).
     - Equal gate, source and drain levels keep C1/M1 = C2/M2 at every corner and at large signal,
       although the value of each MOS resistor moves widely. VFB gives at least 0.11 V of overdrive at
       every corner while V_in follows VDD. Taking the gate off the baseline pin means that the
       baseline can be set without touching the time constants.
   * - Shaper stages
     - Two active low-pass stages on a reused operational amplifier block, with time constants of
       about 50 ns set by the feedback resistors and capacitors (3.3.2). Stage gains are not stated.
       The simulated FWHM is 230 ns at TT (Table 3.2), the measured FWHM 220 to 230 ns (Table 3.9).
     - Shaper1 (Rd = 3.81 kOhm, Rf1 = 14.0 kOhm, Cf1 = 5.0 pF, G1 = 3.68) around ota_lvt and shaper2
       (Rin2 = 3.0 kOhm at code 0, Rf2 = 6.64 kOhm, Cf2 = 11.9 pF, G2 = 2.21) around ota_n. The three
       time constants are 70 ns (Rf1 Cf1), 79 ns (Rf2 Cf2) and 81 ns (Rd C2), and the FWHM is 229, 291
       and 363 ns at ff_hot, tt and ss_cold.
     - The FWHM is centred in the 200 to 400 ns window because the corners, with their resistor and
       capacitor spread, move it by about -21 % and +25 % from tt. The poles are shorter than a plain
       CR-RC² would need because the OTAs and the buffer add about 20 ns. Most of the gain sits in
       shaper1, so the noise of shaper2 and the buffer divides by G1.
   * - Shaper levels
     - Not stated. The reference levels of the two low-pass stages are not given in the text (3.3.2).
     - Shaper1 works about VREF, a replica of V_in at the input device's current density, filtered by
       1 MOhm and 50 pF. Shaper2's + input is a divider from VPRE to VREFB in the ratio G2, filtered by
       200 pF, so S2 idles at VPRE. VREFB is a low-impedance copy of VREF.
     - With one supply there is no ground to work about. X and P idle at V_in, so shaper1 must work
       about the same level to keep DC out of Rd and M2. Shaper2 then moves the level to VPRE. Because S1
       idles at VREF and OTA2's summing node near 0.96 V, about 43 uA flows through Rf2 and Rin2 at tt,
       and this current is counted in the power.
   * - Baseline
     - Set by the Vpre pin through the preamp's NMOS currents (3.3.1). At Vpre = 500 mV the output
       offset averaged -251 mV on one test board and -294 mV on the other, with under 20 mV between
       channels (3.6.4, Table 3.4).
     - Set by VPRE (1.30 V, about 0.6 uA) through the shaper2 divider. OUT - VPRE is -6.5, -7.6 and
       -15.1 mV at ss_cold, tt and ff_hot (pulse bench), and the sigma is 4.5 mV over 30 mismatch
       samples (baseline bench).
     - The pulse falls, so the baseline sits high in the supply to leave room for 1.0 V of swing.
       The baseline set at the last stage does not change M1, M2 or the preamp's operating point.
   * - Gain trim
     - None stated. The gain rests on the MIM feedback capacitor (3.6.6). The corners varied the
       transistors only and gave 0.99 to 1.01 V/pC (3.4, Table 3.2). The measured gain was
       0.996 ± 0.016 V/pC (Table 3.9).
     - Two static pins, TRIM0 and TRIM1, select one of four gains in steps of about 10 % by switching
       three branches of Rin2, with the divider arm switched in the same proportions. FWHM and
       baseline stay put across the codes.
     - C1 moves by 12 % either way over the corners against a gain window of ±10 %, so the untrimmed
       gain reads 0.452 to 0.582 V/pC. You choose the code by injecting 1 pC at each code and keeping
       the one nearest 0.50 V/pC.
   * - Output buffer
     - ABUF, a buffer block reused from other ASICs. It drives 10 pF at 2 pC and follows the -2 V
       shaper output, with its bias set by the OBIAS pin (about 60 uA or more) (3.3.3).
     - Class-AB follower whose dominant pole is the 10 pF load, driven through 1 kOhm inside its loop
       and 600 Ohm outside it
     - The earlier degenerated buffer gave about 4,600 e-, nearly all of the channel's noise. The
       load-compensated follower gives 358 e- at tt (noise bench).
   * - Bias
     - Five external pins (Vpre, IPREB, ICBIAS, IBAMP and OBIAS) set by trimmers on the test board, at
       -1.17, -1.58, +1.24 and -1.49 V for the four bias pins (3.3.1 to 3.3.3, 3.6.1, 3.6.2)
     - One 10 uA current into IBIAS. The bias block makes the block currents, VREF and VREFB. VFB and
       VPRE are the only bias voltages you supply.
     - VREF must follow V_in over process, supply and temperature, so it is made on chip from a
       replica of the input device.
   * - Noise
     - About 1,000 e- specified (Table 3.1), about 2,000 e- measured (3.6.4, Table 3.9). The input
       capacitance for these figures is not stated.
     - 1,553 e- at tt with a 10 pF pad (noise bench), which misses the limit of 1500 e-
     - The project's limit is set with the 10 pF pad at the input. The thesis figures give no input
       capacitance, so you cannot compare the two directly.
   * - Power
     - Under 20 mW per channel specified (Table 3.1), about 7 mW per channel measured (3.6.7,
       Table 3.9)
     - 0.936 mW at tt (power bench), against a limit of 0.95 mW
     - The TPC has about 10,000 channels and its whole readout must stay under 800 W (Abstract).
   * - Temperature and corners
     - 20 to 60 C (Table 3.1, 3.6.6). Corners FF, FS, SF and SS varied the transistors only (3.4).
     - 0 to 70 C. The corners combine process, supply, temperature and the resistor and capacitor
       spread.
     - The 0 to 70 C range is the project's own specification. The corners include the passives
       because C1 alone moves the gain by 12 % either way, which transistor corners do not show.
