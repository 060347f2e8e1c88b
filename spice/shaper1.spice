* first low-pass stage

* passive network
.subckt shaper1_network P SUM S1 VSS

* input resistor, 4.0 kOhm: with C2 (21.5 pF) it sets the 85 ns differentiator
XRD P SUM VSS sky130_fd_pr__res_high_po W=1.41 L=16.14 mult=1

* feedback, 15.6 kOhm for a gain of 3.90, 5.0 pF for 78 ns
* G1 carries most of the chain's gain, so the noise of shaper2 and the buffer divides by it. The
* pole is shortened from 85 ns for the peaking time that the OTAs add.
XRF1 SUM S1 VSS sky130_fd_pr__res_high_po W=1.41 L=66.08 mult=1
XCF1 SUM S1 sky130_fd_pr__cap_mim_m3_1 W=49.87 L=49.87

* bottom plate of CF1 on the OTA output, wire loads
CBF1 S1 VSS 93f
CWS SUM VSS 20f
CWO S1 VSS 30f
.ends shaper1_network

.subckt shaper1 P S1 VREF VDD VSS IB
XNET P SUM S1 VSS shaper1_network
XOTA VREF SUM S1 VDD VSS IB ota_lvt
.ends shaper1
