lumcsa datasheet
================

lumcsa is one charge-sensitive readout channel for a gas TPC pad. It converts a positive charge of
0 to 2 pC on a 10 pF pad into a negative CR-RC² pulse of 0.50 V/pC on the baseline set by VPRE, and
drives a 40 MS/s digitizer through 10 pF. It runs from one supply of 1.71 to 1.89 V over 0 to 70 C,
in SKY130. The figures below are from the schematic, with junction areas and estimated wire loads,
from the sign-off run recorded in the README. No layout has been extracted yet.

Operation
---------

The input device, a 1000/0.5 um pfet_01v8 at 100 uA, holds IN at V_in = VDD - Vsg, 0.71 to 1.07 V over
the corners. Its drain current is folded into a 1:1 NMOS mirror whose output G is the high-gain node.
G drives an NMOS sink at X with a 25 uA PMOS pull-up, so X can sink the 250 uA that a 2 pC pulse needs
while it idles at V_in. C1 = 4.3 pF and the MOS resistor M1 close the loop from X to IN, so X falls by
Q/C1 and returns with tau1 = R1 C1, 3.4 to 5.1 us.

X drives P through C2 = 21.5 pF in parallel with M2. M1 and M2 are nfet_01v8 units of W/L = 0.42/16
in triode, one for M1 and five for M2, all with their gates at VFB = VDD - 0.10 V. Since
C2/M2 = C1/M1 and both have one end at X and the other at V_in, the pole of the preamp is cancelled
at every corner and at large signals too. Rd = 4.0 kOhm carries the pole-zero current from P into
OTA1's summing node, which sets the differentiator time constant C2 Rd = 85 ns.

Shaper1 (Rf1 = 13.7 kOhm, Cf1 = 5.70 pF, G1 = 3.42, 78 ns) and shaper2 (Rin2 = 3.0 kOhm,
Rf2 = 7.95 kOhm, Cf2 = 10.7 pF, G2 = 2.65, 85 ns) are inverting low-pass stages. Shaper1 works about VREF, a replica
of V_in made by a pfet at the input device's current density and filtered by 500 kOhm and 25 pF.
Shaper2's + input is a 530/200 kOhm divider from VPRE to VREFB, filtered by 20 pF, which places its
output baseline at VPRE. VREFB is a low-impedance copy of VREF. The class-AB buffer follows S2 and drives the
10 pF load through 1.6 kOhm, whose 16 ns pole lies outside the buffer's loop and is the last pole
of the shaping.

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
     - output baseline, 1.30 V; draws 0.6 uA
   * - IBIAS
     - input
     - bias current, 10 uA into the pin
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V

Characteristics
---------------

The slow corner is ss at 1.71 V and 0 C with resistors and capacitors high, the fast corner ff at
1.89 V and 70 C with both low.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - ss_cold
     - tt
     - ff_hot
     - Limit
   * - Gain
     - 1 pC
     - 0.462
     - 0.510
     - 0.522
     - 0.45 to 0.55 V/pC
   * - FWHM
     - 1 pC
     - 379
     - 308
     - 242
     - 200 to 400 ns
   * - Undershoot
     - 2 pC, 20 us after the peak
     - 0.01
     - 0.02
     - 0.06
     - 1 % of peak
   * - INL
     - 0.25 to 2 pC
     - 0.06
     - 0.19
     - 0.63
     - 1 % of full scale
   * - ENC
     - 10 pF, 100 Hz to 1 GHz
     -
     - 5,100
     -
     - 1500 e- rms
   * - Baseline sigma
     - 30 mismatch samples
     -
     - 9.5
     -
     - 15 mV
   * - Power
     - idle, VDD and VPRE
     -
     - 0.896
     -
     - 0.95 mW
   * - Settling after power-up
     - 10 us supply ramp, within 5 mV
     - 100
     - 92
     - 85
     - 500 us
   * - Lowest X
     - 2 pC
     - 0.31
     - 0.42
     - 0.55
     - above 0.14 V
   * - Peak sink current at X
     - 2 pC
     - 252
     - 227
     - 225
     - uA
   * - VREF - V_in
     - idle
     - 9.6
     - 8.0
     - 6.4
     - mV
   * - tau1
     - from the X decay after 1 pC
     - 3.4
     - 3.8
     - 5.1
     - us

ENC is the output noise of ``.noise``, integrated from 100 Hz to 1 GHz, divided by the transient gain
of the same run. It does not meet its limit. The output buffer gives about 4,600 e-, the two shaper
OTAs with their resistors 1,800 e-, the preamp 1,000 e- and the bias block 700 e-. The part below
100 kHz, which a digitizer's pedestal subtraction would remove, is about 1,400 e- of the total.

The output for 1 pC at each corner:

.. image:: pulse_corners.png

The output at tt for 0.25 to 2 pC:

.. image:: pulse_charges.png

The output noise density at tt:

.. image:: noise_tt.png

The curves are drawn by ``make plots`` from fresh runs of the pulse, linearity and noise benches.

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
     - 0.50 V/pC
     - the 2 pC pulse must fit the 1.8 V swing
   * - Preamp feedback
     - C1 = 3 pF, C2 = 10 pF, M1 : M2 = 3 : 10 units
     - C1 = 4.3 pF, C2 = 21.5 pF, M1 : M2 = 1 : 5 units
     - X must stay above 0.14 V at 2 pC with low cap at ss and 0 C
   * - MOS resistor gates
     - the Vpre pin, which also set the output offset
     - VFB = VDD - 0.10 V; VPRE sets the output baseline alone
     - at least 0.11 V of overdrive at every corner, with V_in following VDD
   * - Preamp output
     - operational amplifier with a source follower
     - mirror-folded gain stage and an NMOS sink at X
     - X sinks 250 uA at 2 pC while idling near V_in
   * - Shaping
     - two active low-pass stages of about 50 to 60 ns
     - two active low-pass stages of 85 ns, CR-RC²
     - FWHM near 300 ns for the 40 MS/s digitizer
   * - Power
     - about 7 mW per channel
     - 0.90 mW per channel
     - some 10,000 pads in one cooling budget
