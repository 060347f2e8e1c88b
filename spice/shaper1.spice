* first low-pass stage

* passive network
.subckt shaper1_network P SUM S1 VSS

* input resistor, 4.0 kOhm: with C2 (21.5 pF) it sets the 85 ns differentiator
XRD P SUM VSS sky130_fd_pr__res_high_po W=1.41 L=16.14 mult=1

* feedback, 13.7 kOhm for a gain of 3.42, 5.70 pF for 78 ns
* G1 is raised from 3.00 and its pole shortened to make up for the output isolation pole (16 ns)
* and to centre the gain between ss_cold and ff_hot.
XRF1 SUM S1 VSS sky130_fd_pr__res_high_po W=1.41 L=57.9 mult=1
XCF1 SUM S1 sky130_fd_pr__cap_mim_m3_1 W=53.27 L=53.27

* bottom plate of CF1 on the OTA output, wire loads
CBF1 S1 VSS 106f
CWS SUM VSS 20f
CWO S1 VSS 30f
.ends shaper1_network

.subckt shaper1 P S1 VREF VDD VSS IB
XNET P SUM S1 VSS shaper1_network
XOTA VREF SUM S1 VDD VSS IB ota_lvt
.ends shaper1
