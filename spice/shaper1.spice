* first low-pass stage

* passive network
.subckt shaper1_network P SUM S1 VSS

* input resistor, 3.81 kOhm: with C2 (21.3 pF as drawn) it sets the 81 ns differentiator
XRD P SUM VSS sky130_fd_pr__res_high_po W=1.41 L=15.49 mult=1

* feedback, 14.0 kOhm for a gain of 3.68, 5.0 pF for 70 ns
* G1 carries most of the chain's gain, so the noise of shaper2 and the buffer divides by it. The
* poles sit near 75 ns, under the 85 ns of the plain CR-RC2, because the OTAs and the buffer add
* about 20 ns of their own and the FWHM must stay under 400 ns with res and cap high.
* G1 is set for 0.51 V/pC at tt with OTA1's class-AB stage biased near the sink current it carries
* at idle, where the stage no longer loses part of the peak in its hand-over.
XRF1 SUM S1 VSS sky130_fd_pr__res_high_po W=1.41 L=59.89 mult=1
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
