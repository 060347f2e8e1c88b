* second low-pass stage with baseline shift

* passive network
.subckt shaper2_network S1 SUM S2 REF VPRE VREFB VSS

* input resistor, 3.00 kOhm
* Lower values cut the RIN2 and RF2 noise (it scales with the square root of RF2) but load OTA1 and
* raise the static level-shift current that flows from S2 through RF2 and RIN2 into S1.
XRIN2 S1 SUM VSS sky130_fd_pr__res_high_po W=1.41 L=11.8 mult=1

* feedback, 7.95 kOhm for a gain of 2.65, 10.69 pF for 85 ns
XRF2 SUM S2 VSS sky130_fd_pr__res_high_po W=1.41 L=33.26 mult=1
XCF2 SUM S2 sky130_fd_pr__cap_mim_m3_1 W=72.97 L=72.97

* divider onto the + input in the ratio of RF2 to RIN2, so that S2 idles at VPRE
* High values keep its current near 0.6 uA and let XCFLT filter VREFB and its own noise.
XRA VPRE REF VSS sky130_fd_pr__res_high_po W=0.35 L=570 mult=1
XRB VREFB REF VSS sky130_fd_pr__res_high_po W=0.35 L=215 mult=1

* divider filter, 20 pF with 145 kOhm, corner near 55 kHz
XCFLT REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85

* bottom plate of CF2 on the OTA output, wire loads
CBF2 S2 VSS 160f
CWS SUM VSS 20f
CWR REF VSS 20f
CWO S2 VSS 30f
.ends shaper2_network

.subckt shaper2 S1 S2 VPRE VREFB VDD VSS IB
XNET S1 SUM S2 REF VPRE VREFB VSS shaper2_network
XOTA REF SUM S2 VDD VSS IB ota_n
.ends shaper2
