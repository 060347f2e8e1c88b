v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=20 L=4 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA in 4 um fingers, the unit of every NMOS mirror} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=MT W=224 L=4 nf=56 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -30 0 1 {name=l5 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 740 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 780 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {single tail, 56 fingers of MB0, about 57 uA; its noise is common to both sides} 810 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MBN1 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 -30 0 1 {name=l9 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1500 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1540 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {2 uA into the fold reference} 1570 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=MPB W=13 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 30 0 1 {name=l13 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l14 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2300 -30 0 1 {name=l15 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {fold reference diode at 2 uA; MP1 / 20 sets the branch idle near 3 uA} 2330 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3040 0 0 0 {name=RSB W=1 L=150 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3040 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 30 0 1 {name=l18 sig_type=std_logic lab=AB}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {about 50 kOhm, 0.1 V at 2 uA as RS1 has at 31 uA} 3090 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 0 0 0 {name=RFP W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 -30 0 1 {name=l20 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 3800 30 0 1 {name=l21 sig_type=std_logic lab=VPBF}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {about 480 kOhm, filters the fold gates} 3850 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=CBP W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 1 {name=l23 sig_type=std_logic lab=VPBF}
C {devices/lab_pin.sym} 0 290 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 pF to VDD, keeps the reference noise off MP1 and MP2} 50 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 260 0 0 {name=MBN2 W=8 L=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 230 0 1 {name=l25 sig_type=std_logic lab=VCQ}
C {devices/lab_pin.sym} 740 260 0 0 {name=l26 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 780 290 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {2 uA into the cascode reference} 810 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 260 0 0 {name=RR W=1 L=401 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l30 sig_type=std_logic lab=VCR}
C {devices/lab_pin.sym} 1500 260 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {about 135 kOhm; its 0.27 V drop sets D1 and D2 below VDD} 1570 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 260 0 0 {name=MBN3 W=4 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l32 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l33 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2300 290 0 1 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l35 sig_type=std_logic lab=VSS}
T {1 uA into the catch reference} 2330 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3040 260 0 0 {name=RK W=0.35 L=250 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3040 230 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3040 290 0 1 {name=l37 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 3020 260 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {about 230 kOhm: VCK sits near the idle D1 and D2, so the catches hold them within about 0.25 V} 3090 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 260 0 0 {name=MBC W=23 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 290 0 1 {name=l39 sig_type=std_logic lab=VCQ}
C {devices/lab_pin.sym} 3780 260 0 0 {name=l40 sig_type=std_logic lab=VCQ}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l41 sig_type=std_logic lab=VCR}
C {devices/lab_pin.sym} 3820 260 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {cascode reference at the density of MC1} 3850 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=RFC W=0.35 L=500 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 1 {name=l43 sig_type=std_logic lab=VCQ}
C {devices/lab_pin.sym} 0 550 0 1 {name=l44 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} -20 520 0 0 {name=l45 sig_type=std_logic lab=VSS}
T {about 480 kOhm, filters the cascode gates} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 520 0 0 {name=CBC W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 490 0 1 {name=l46 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 760 550 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {2 pF to VDD} 810 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1520 520 0 0 {name=MN1A W=80 L=0.9 nf=16 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 490 0 1 {name=l48 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1500 520 0 0 {name=l49 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1540 550 0 1 {name=l50 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1540 520 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {native pair, two devices a side at 14 uA each (the model bins stop at W = 100)} 1570 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2280 520 0 0 {name=MN1B W=80 L=0.9 nf=16 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 490 0 1 {name=l52 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2260 520 0 0 {name=l53 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2300 550 0 1 {name=l54 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 2300 520 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {second half of MN1A} 2330 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3040 520 0 0 {name=MN2A W=80 L=0.9 nf=16 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3060 490 0 1 {name=l56 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3020 520 0 0 {name=l57 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 3060 550 0 1 {name=l58 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3060 520 0 1 {name=l59 sig_type=std_logic lab=VSS}
T {matches MN1A; its gate takes the tap FB} 3090 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3800 520 0 0 {name=MN2B W=80 L=0.9 nf=16 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 490 0 1 {name=l60 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3780 520 0 0 {name=l61 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 3820 550 0 1 {name=l62 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 3820 520 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {second half of MN2A} 3850 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 780 0 0 {name=RS1 W=1 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 750 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 810 0 1 {name=l65 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} -20 780 0 0 {name=l66 sig_type=std_logic lab=VSS}
T {about 3 kOhm, 0.1 V like RSB: the fold source noise falls to about that of a resistor} 50 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 780 0 0 {name=MP1 W=264 L=1 nf=33 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 810 0 1 {name=l67 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 740 780 0 0 {name=l68 sig_type=std_logic lab=VPBF}
C {devices/lab_pin.sym} 780 750 0 1 {name=l69 sig_type=std_logic lab=A1}
C {devices/lab_pin.sym} 780 780 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {fold source 31 uA, wide for a low Vds,sat under IN = 1.55 V} 810 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 780 0 0 {name=RS2 W=1 L=9.06 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l72 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 1500 780 0 0 {name=l73 sig_type=std_logic lab=VSS}
T {as RS1} 1570 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 780 0 0 {name=MP2 W=264 L=1 nf=33 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 810 0 1 {name=l74 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2260 780 0 0 {name=l75 sig_type=std_logic lab=VPBF}
C {devices/lab_pin.sym} 2300 750 0 1 {name=l76 sig_type=std_logic lab=A2}
C {devices/lab_pin.sym} 2300 780 0 1 {name=l77 sig_type=std_logic lab=VDD}
T {as MP1} 2330 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 780 0 0 {name=MC1 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3060 810 0 1 {name=l78 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 3020 780 0 0 {name=l79 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3060 750 0 1 {name=l80 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 3060 780 0 1 {name=l81 sig_type=std_logic lab=VDD}
T {cascode, 3 uA idle; wide so D1 moves little up to 31 uA} 3090 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 780 0 0 {name=MC2 W=40 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 810 0 1 {name=l82 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3780 780 0 0 {name=l83 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 3820 750 0 1 {name=l84 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 3820 780 0 1 {name=l85 sig_type=std_logic lab=VDD}
T {as MC1} 3850 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 1040 0 0 {name=MK1 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l86 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l87 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l88 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {catch, 20 nA at idle (ff_hot); holds D1 while MN1A and MN1B take the whole tail} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 760 1040 0 0 {name=MK2 W=4 L=0.9 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 1010 0 1 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 740 1040 0 0 {name=l91 sig_type=std_logic lab=VCK}
C {devices/lab_pin.sym} 780 1070 0 1 {name=l92 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 780 1040 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {as MK1; without it the IN side keeps half the tail on a falling edge} 810 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1520 1040 0 0 {name=RGN W=1 L=44.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1520 1010 0 1 {name=l94 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l95 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 1500 1040 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {about 15 kOhm: lifts the MNO gate as the branch current grows} 1570 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2280 1040 0 0 {name=MM1 W=24 L=0.5 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 1010 0 1 {name=l97 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2260 1040 0 0 {name=l98 sig_type=std_logic lab=F1}
C {devices/lab_pin.sym} 2300 1070 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2300 1040 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {lvt diode, 0.11 V below MNO, so MNO idles near 1 uA} 2330 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1040 0 0 {name=MNO W=32 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3060 1010 0 1 {name=l101 sig_type=std_logic lab=OUTI}
C {devices/lab_pin.sym} 3020 1040 0 0 {name=l102 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 3060 1070 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3060 1040 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {sink, 1 uA idle, above 300 uA on a 1 V step} 3090 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1040 0 0 {name=MM2 W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 1010 0 1 {name=l105 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3780 1040 0 0 {name=l106 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3820 1070 0 1 {name=l107 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3820 1040 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {long diode, strong inversion for low gm} 3850 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MX W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l109 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l110 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {copy of MM2 into the PMOS side} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 760 1300 0 0 {name=RGP W=1 L=35.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 1270 0 1 {name=l113 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 760 1330 0 1 {name=l114 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l115 sig_type=std_logic lab=VSS}
T {about 12 kOhm, as RGN} 810 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 1300 0 0 {name=MQ W=24 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1540 1330 0 1 {name=l116 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1500 1300 0 0 {name=l117 sig_type=std_logic lab=H2}
C {devices/lab_pin.sym} 1540 1270 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 1300 0 1 {name=l119 sig_type=std_logic lab=VDD}
T {diode, 0.075 V of Vsg below the hvt MPO} 1570 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2280 1300 0 0 {name=MPO W=16 L=0.5 nf=4 mult=1 model=pfet_01v8_hvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2300 1330 0 1 {name=l120 sig_type=std_logic lab=OUTI}
C {devices/lab_pin.sym} 2260 1300 0 0 {name=l121 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 2300 1270 0 1 {name=l122 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2300 1300 0 1 {name=l123 sig_type=std_logic lab=VDD}
T {source, 1 uA idle, 60 to 76 uA on a 1 V step} 2330 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3040 1300 0 0 {name=RISO W=1.41 L=4.375 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3040 1270 0 1 {name=l124 sig_type=std_logic lab=OUTI}
C {devices/lab_pin.sym} 3040 1330 0 1 {name=l125 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 3020 1300 0 0 {name=l126 sig_type=std_logic lab=VSS}
T {1 kOhm inside the loop: the load is the dominant pole} 3090 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3800 1300 0 0 {name=RISO2 W=1.41 L=2.625 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3800 1270 0 1 {name=l127 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 3800 1330 0 1 {name=l128 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 3780 1300 0 0 {name=l129 sig_type=std_logic lab=VSS}
T {600 Ohm outside the loop, 6 ns with the load: trims the peak by 1.5 % and the noise above 27 MHz} 3850 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CW1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l130 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l131 sig_type=std_logic lab=VSS}
T {wiring} 50 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1560 0 0 {name=CW2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 1530 0 1 {name=l132 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 760 1590 0 1 {name=l133 sig_type=std_logic lab=VSS}
T {wiring} 810 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1560 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1520 1530 0 1 {name=l134 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 1520 1590 0 1 {name=l135 sig_type=std_logic lab=VSS}
T {wiring} 1570 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 2280 1560 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2280 1530 0 1 {name=l136 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 2280 1590 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {wiring} 2330 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3040 1560 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3040 1530 0 1 {name=l138 sig_type=std_logic lab=E2}
C {devices/lab_pin.sym} 3040 1590 0 1 {name=l139 sig_type=std_logic lab=VSS}
T {wiring} 3090 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 1560 0 0 {name=CW6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 3800 1530 0 1 {name=l140 sig_type=std_logic lab=H}
C {devices/lab_pin.sym} 3800 1590 0 1 {name=l141 sig_type=std_logic lab=VSS}
T {wiring} 3850 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1820 0 0 {name=CW7 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l142 sig_type=std_logic lab=OUTI}
C {devices/lab_pin.sym} 0 1850 0 1 {name=l143 sig_type=std_logic lab=VSS}
T {wiring} 50 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 1820 0 0 {name=CW8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 760 1790 0 1 {name=l144 sig_type=std_logic lab=FB}
C {devices/lab_pin.sym} 760 1850 0 1 {name=l145 sig_type=std_logic lab=VSS}
T {wiring} 810 1760 0 0 0.2 0.2 {}
C {devices/capa.sym} 1520 1820 0 0 {name=CWO m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1520 1790 0 1 {name=l146 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1520 1850 0 1 {name=l147 sig_type=std_logic lab=VSS}
T {wiring to the pad} 1570 1760 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=IB}
