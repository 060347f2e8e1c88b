v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB0 W=10 L=2 nf=5 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA, long for mirror accuracy} 50 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MT1 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {half tail 2 uA, W/L 2 keeps Vds,sat near 0.1 V for IN = 0.2 V} 470 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MT2 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {half tail 2 uA, matches MT1} 890 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1260 0 0 0 {name=MN1A W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {native pair, two in series: Vgs high enough that D1 - S1 > 0.1 V at IN = 1.55 V} 1310 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1680 0 0 0 {name=MN1B W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {lower half of MN1} 1730 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 0 0 0 {name=MN2A W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {native pair, matches MN1} 2150 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 260 0 0 {name=MN2B W=4 L=0.5 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l25 sig_type=std_logic lab=N2}
C {devices/lab_pin.sym} -20 260 0 0 {name=l26 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 20 290 0 1 {name=l27 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {lower half of MN2} 50 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 260 0 0 {name=RD W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l29 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 420 290 0 1 {name=l30 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 400 260 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {degeneration, sets Gm1 near 10 uS and the linear range} 470 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 260 0 0 {name=MP1 W=16 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 290 0 1 {name=l32 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 820 260 0 0 {name=l33 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 860 230 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 260 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {fold source 4 uA, long for matching} 890 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 260 0 0 {name=MP2 W=16 L=2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 290 0 1 {name=l36 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 1240 260 0 0 {name=l37 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 260 0 1 {name=l39 sig_type=std_logic lab=VDD}
T {fold source 4 uA} 1310 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 260 0 0 {name=MC1 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 290 0 1 {name=l40 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l41 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l42 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1700 260 0 1 {name=l43 sig_type=std_logic lab=VDD}
T {cascode, 2 uA} 1730 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MC2 W=4 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 290 0 1 {name=l44 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2080 260 0 0 {name=l45 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l46 sig_type=std_logic lab=D2}
C {devices/lab_pin.sym} 2120 260 0 1 {name=l47 sig_type=std_logic lab=VDD}
T {cascode, 2 uA} 2150 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MM1 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l48 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} -20 520 0 0 {name=l49 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 20 550 0 1 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 520 0 1 {name=l51 sig_type=std_logic lab=VSS}
T {fold mirror 2 uA, long for gain and matching} 50 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MM2 W=4 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l52 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 400 520 0 0 {name=l53 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 440 550 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 520 0 1 {name=l55 sig_type=std_logic lab=VSS}
T {fold mirror output} 470 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 520 0 0 {name=MFP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 550 0 1 {name=l56 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 820 520 0 0 {name=l57 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 490 0 1 {name=l58 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 860 520 0 1 {name=l59 sig_type=std_logic lab=VDD}
T {class-AB control, 1 uA, copy of MRP2} 890 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 520 0 0 {name=MFN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l60 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1240 520 0 0 {name=l61 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1280 550 0 1 {name=l62 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1280 520 0 1 {name=l63 sig_type=std_logic lab=VSS}
T {class-AB control, 1 uA, copy of MRN2} 1310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 520 0 0 {name=MPO W=16 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 550 0 1 {name=l64 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1660 520 0 0 {name=l65 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l66 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1700 520 0 1 {name=l67 sig_type=std_logic lab=VDD}
T {output source, 8 x MRP1: 8 uA idle, >160 uA} 1730 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 520 0 0 {name=MNO W=8 L=0.5 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l68 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l69 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l71 sig_type=std_logic lab=VSS}
T {output sink, 8 x MRN1: 8 uA idle, >160 uA} 2150 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 780 0 0 {name=CC1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 750 0 1 {name=l72 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 0 810 0 1 {name=l73 sig_type=std_logic lab=OUT}
T {Miller, with CC2 sets the unity-gain frequency} 50 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 780 0 0 {name=CC2 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 750 0 1 {name=l74 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 420 810 0 1 {name=l75 sig_type=std_logic lab=OUT}
T {Miller, bottom plate on OUT} 470 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 780 0 0 {name=MBN1 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 750 0 1 {name=l76 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 820 780 0 0 {name=l77 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 810 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 780 0 1 {name=l79 sig_type=std_logic lab=VSS}
T {1 uA for the PMOS reference} 890 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 780 0 0 {name=MBP W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 810 0 1 {name=l80 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 1240 780 0 0 {name=l81 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l82 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 780 0 1 {name=l83 sig_type=std_logic lab=VDD}
T {PMOS reference, one finger of MP1} 1310 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 780 0 0 {name=MBCX W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 810 0 1 {name=l84 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 1660 780 0 0 {name=l85 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l86 sig_type=std_logic lab=VX}
C {devices/lab_pin.sym} 1700 780 0 1 {name=l87 sig_type=std_logic lab=VDD}
T {cascode copy, MBP sees the Vsd of MP1} 1730 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MBN2 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l88 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l89 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l91 sig_type=std_logic lab=VSS}
T {1 uA for the cascode bias} 2150 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1040 0 0 {name=RC W=0.35 L=145 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1010 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l93 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l94 sig_type=std_logic lab=VSS}
T {drop near 0.15 V leaves MP1/MP2 that much Vsd} 50 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1040 0 0 {name=MBC W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l95 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 400 1040 0 0 {name=l96 sig_type=std_logic lab=VCP}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l97 sig_type=std_logic lab=VCS}
C {devices/lab_pin.sym} 440 1040 0 1 {name=l98 sig_type=std_logic lab=VDD}
T {cascode replica at MC density} 470 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MBN3 W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1010 0 1 {name=l99 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 820 1040 0 0 {name=l100 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l101 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {1 uA for the PMOS class-AB stack} 890 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1040 0 0 {name=MRP1 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1070 0 1 {name=l103 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1240 1040 0 0 {name=l104 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1280 1010 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1040 0 1 {name=l106 sig_type=std_logic lab=VDD}
T {replica of MPO, 1/8} 1310 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1040 0 0 {name=MRP2 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1070 0 1 {name=l107 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1660 1040 0 0 {name=l108 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1700 1010 0 1 {name=l109 sig_type=std_logic lab=RP}
C {devices/lab_pin.sym} 1700 1040 0 1 {name=l110 sig_type=std_logic lab=VDD}
T {replica of MFP} 1730 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1040 0 0 {name=MBP2 W=4 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l111 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 2080 1040 0 0 {name=l112 sig_type=std_logic lab=VPB}
C {devices/lab_pin.sym} 2120 1010 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 1040 0 1 {name=l114 sig_type=std_logic lab=VDD}
T {1 uA for the NMOS class-AB stack} 2150 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1300 0 0 {name=MRN2 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l115 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l116 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l117 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l118 sig_type=std_logic lab=VSS}
T {replica of MFN} 50 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MRN1 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1270 0 1 {name=l119 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 400 1300 0 0 {name=l120 sig_type=std_logic lab=RN}
C {devices/lab_pin.sym} 440 1330 0 1 {name=l121 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 1300 0 1 {name=l122 sig_type=std_logic lab=VSS}
T {replica of MNO, 1/8} 470 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1300 0 0 {name=CW1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l123 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 840 1330 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {wiring} 890 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1300 0 0 {name=CW2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l125 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1260 1330 0 1 {name=l126 sig_type=std_logic lab=VSS}
T {wiring} 1310 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1300 0 0 {name=CW3 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l127 sig_type=std_logic lab=E1}
C {devices/lab_pin.sym} 1680 1330 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {wiring} 1730 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1300 0 0 {name=CW4 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l129 sig_type=std_logic lab=S1}
C {devices/lab_pin.sym} 2100 1330 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {wiring} 2150 1240 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1560 0 0 {name=CW5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l131 sig_type=std_logic lab=S2}
C {devices/lab_pin.sym} 0 1590 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {wiring} 50 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1560 0 0 {name=CB1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l133 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 420 1590 0 1 {name=l134 sig_type=std_logic lab=VSS}
T {CC1 bottom plate} 470 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1560 0 0 {name=CB2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l135 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 840 1590 0 1 {name=l136 sig_type=std_logic lab=VSS}
T {CC2 bottom plate} 890 1500 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1560 0 0 {name=CW6 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 1530 0 1 {name=l137 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1260 1590 0 1 {name=l138 sig_type=std_logic lab=VSS}
T {wiring} 1310 1500 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=OUT}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VSS}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=IB}
