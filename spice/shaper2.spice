* second low-pass stage with baseline shift

* passive network, also probed by the loop-gain bench
.subckt shaper2_network S1 SUM S2 REF VPRE VREFB VSS

* input resistor, 3.00 kOhm
XRIN2 S1 SUM VSS sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1

* feedback, 7.95 kOhm for a gain of 2.65, 10.69 pF for 85 ns
XRF2 SUM S2 VSS sky130_fd_pr__res_high_po W=1.41 L=33.26 mult=1
XCF2 SUM S2 sky130_fd_pr__cap_mim_m3_1 W=72.97 L=72.97

* divider onto the + input, same ratio as RF2 to RIN2 so that S2 idles at VPRE
XRA VPRE REF VSS sky130_fd_pr__res_high_po W=1.41 L=33.26 mult=1
XRB VREFB REF VSS sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1

* filter the divider noise, corner 3654 kHz
XCFLT REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85

* bottom plates and wire loads
CBF2 S2 VSS 160f
CWS SUM VSS 20f
CWR REF VSS 20f
CWO S2 VSS 30f
.ends shaper2_network

.subckt shaper2 S1 S2 VPRE VREFB VDD VSS IB
XNET S1 SUM S2 REF VPRE VREFB VSS shaper2_network
XOTA REF SUM S2 VDD VSS IB ota_n
.ends shaper2
