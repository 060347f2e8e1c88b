* second low-pass stage with baseline shift and gain trim

* passive network
.subckt shaper2_network S1 SUM S2 REF VPRE VREFB ENA ENB ENC VSS

* input resistor, 3.00 kOhm at code 0, in four parallel branches
* The base holds 0.894 of the code-0 conductance and each trim branch 0.106, so code 0 (base and A)
* is the untrimmed 3.00 kOhm. Rin2 sits in no time constant, so the trim moves G2 alone. The steps
* are slightly over a tenth because the loss in OTA2 grows with the noise gain.
XRIN2 S1 SUM VSS sky130_fd_pr__res_high_po W=1.41 L=20.61 mult=1
XRIN2A S1 NA VSS sky130_fd_pr__res_high_po W=1.41 L=181.4 mult=1
XRIN2B S1 NB VSS sky130_fd_pr__res_high_po W=1.41 L=181.4 mult=1
XRIN2C S1 NC VSS sky130_fd_pr__res_high_po W=1.41 L=181.4 mult=1

* trim switches at the summing-node end
* SUM idles at 0.71 V or more, where a regular nfet gated from VDD is barely on at ff, 70 C, 1.71 V,
* so the switches are lvt. They measure 230 to 730 Ohm over the corners, and each branch is shortened
* by the 310 Ohm of its switch at tt.
XSWA NA ENA SUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XSWB NB ENB SUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XSWC NC ENC SUM VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* feedback, 6.64 kOhm for a gain of 2.21, 11.9 pF for 79 ns
XRF2 SUM S2 VSS sky130_fd_pr__res_high_po W=1.41 L=42.27 mult=1
XCF2 SUM S2 sky130_fd_pr__cap_mim_m3_1 W=62.87 L=62.87

* divider onto the + input in the ratio of RF2 to RIN2 (2.21), so that S2 idles at VPRE
* RIN2 carries the level-shift current, so RB is split and switched in the same proportions. Its
* switches are scaled replicas of those in RIN2, for the 72 times higher branch resistance.
XRA VPRE REF VSS sky130_fd_pr__res_high_po W=0.35 L=476.1 mult=1
XRB VREFB REF VSS sky130_fd_pr__res_high_po W=0.35 L=240.6 mult=1
XRBA VREFB RA VSS sky130_fd_pr__res_high_po W=0.35 L=2016 mult=1
XRBB VREFB RB VSS sky130_fd_pr__res_high_po W=0.35 L=2016 mult=1
XRBC VREFB RC VSS sky130_fd_pr__res_high_po W=0.35 L=2016 mult=1
XSWRA RA ENA REF VSS sky130_fd_pr__nfet_01v8_lvt L=0.4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XSWRB RB ENB REF VSS sky130_fd_pr__nfet_01v8_lvt L=0.4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XSWRC RC ENC REF VSS sky130_fd_pr__nfet_01v8_lvt L=0.4 W=0.42 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* divider filter, 200 pF with about 140 kOhm, corner near 6 kHz
* Its kT/C noise reaches S2 with the noise gain of 3.21 whatever the resistors, so the capacitor is
* ten times the 20 pF that the corner alone would need.
XCFLT1 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT2 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT3 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT4 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT5 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT6 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT7 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT8 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT9 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85
XCFLT10 REF VSS sky130_fd_pr__cap_mim_m3_1 W=99.85 L=99.85

* bottom plate of CF2 on the OTA output, wire loads
CBF2 S2 VSS 179f
CWS SUM VSS 40f
CWR REF VSS 40f
CWO S2 VSS 30f
CWA NA VSS 10f
CWB NB VSS 10f
CWC NC VSS 10f
.ends shaper2_network

* trim decoder, thermometer code from TRIM1 TRIM0
* code 0 (00) enables A, code 1 (01) none, code 2 (10) A and B, code 3 (11) all three
.subckt shaper2_decoder TRIM0 TRIM1 ENA ENB ENC VDD VSS

* TRIM1 inverted, then buffered into ENB
XMI1N T1N TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMI1P T1N TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMI2N ENB T1N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMI2P ENB T1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* ENA, NAND of TRIM0 and T1N
XMA1N ENA TRIM0 XA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMA2N XA T1N VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMA1P ENA TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMA2P ENA T1N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1

* ENC, AND of TRIM0 and TRIM1
XMC1N CN TRIM0 XC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMC2N XC TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMC1P CN TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMC2P CN TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMC3N ENC CN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
XMC3P ENC CN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1
.ends shaper2_decoder

.subckt shaper2 S1 S2 VPRE VREFB TRIM0 TRIM1 VDD VSS IB
XDEC TRIM0 TRIM1 ENA ENB ENC VDD VSS shaper2_decoder
XNET S1 SUM S2 REF VPRE VREFB ENA ENB ENC VSS shaper2_network
XOTA REF SUM S2 VDD VSS IB ota_n

* level-shift current supplied at S2 and returned at S1 from a 1:20 copy of Rin2 and Rf2
XSHIFT VPRE VREFB ENA ENB ENC S1 S2 VDD VSS IB level_shift
.ends shaper2
