v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT W=32 L=2 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l1 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 200 0 0 {name=l2 sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 20 230 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 200 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {tail 8 x MB0, about 42 uA; the pair sets the noise of the cell} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=M1 W=160 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 170 0 1 {name=l5 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 400 200 0 0 {name=l6 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 440 230 0 1 {name=l7 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 440 200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {lvt: nearly free of 1/f noise, lower Vgs leaves tail headroom; W/L = 160 for weak inversion} 460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 200 0 0 {name=M2 W=160 L=1 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 170 0 1 {name=l9 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 820 200 0 0 {name=l10 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 860 230 0 1 {name=l11 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {as M1} 880 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 200 0 0 {name=M3 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 230 0 1 {name=l13 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1240 200 0 0 {name=l14 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1280 170 0 1 {name=l15 sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {lvt, wide for a low saturation voltage; RL3 degenerates it} 1300 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 200 0 0 {name=M4 W=40 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 230 0 1 {name=l17 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1660 200 0 0 {name=l18 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1700 170 0 1 {name=l19 sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 1700 200 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {as M3} 1720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=MB0 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l21 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l22 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {IB diode, 5 uA, long for mirror accuracy} 2140 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=MB1 W=12.8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 430 0 1 {name=l25 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} -20 460 0 0 {name=l26 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 490 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 460 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {half of IB, 2.5 uA, feeds the PMOS reference; long for low 1/f noise} 40 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=MB2 W=16 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 490 0 1 {name=l29 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 400 460 0 0 {name=l30 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 430 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 460 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {PMOS reference diode at 2 uA, long for low 1/f noise; W/L = 2 keeps MA1 and MA5 near 0.2 V of saturation voltage} 460 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 460 0 0 {name=MA1 W=16 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 490 0 1 {name=l33 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 820 460 0 0 {name=l34 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 860 430 0 1 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 860 460 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {2.5 uA into GP, long for low noise; with less, GN stalls after 2 pC and both outputs conduct} 880 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 460 0 0 {name=MA2 W=12.8 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 430 0 1 {name=l37 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1240 460 0 0 {name=l38 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1280 490 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {2.5 uA out of GN, matches MA1, long for the same reason} 1300 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 460 0 0 {name=MA3 W=6 L=0.5 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 430 0 1 {name=l41 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1660 460 0 0 {name=l42 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1700 490 0 1 {name=l43 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1700 460 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {floating NMOS, 1.25 uA; 0.6 x MA6: idle 8 x 0.6 x 1.25 = 6 uA} 1720 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 460 0 0 {name=MA4 W=6 L=1 nf=3 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l45 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2080 460 0 0 {name=l46 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l47 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 2120 460 0 1 {name=l48 sig_type=std_logic lab=GP}
T {floating PMOS, 1.25 uA, in its own n-well; 0.3 x MA9: idle 16 x 0.3 x 1.25 = 6 uA} 2140 500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MA5 W=8 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} -20 720 0 0 {name=l50 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 20 690 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 720 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {1.25 uA for the NMOS translinear stack} 40 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 720 0 0 {name=MA6 W=10 L=0.5 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 690 0 1 {name=l53 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 400 720 0 0 {name=l54 sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 440 750 0 1 {name=l55 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 440 720 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {replica of MA3} 460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 720 0 0 {name=MA7 W=4 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 690 0 1 {name=l57 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 820 720 0 0 {name=l58 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} 860 750 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 860 720 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {MO2 / 8} 880 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 720 0 0 {name=MA8 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 750 0 1 {name=l61 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1240 720 0 0 {name=l62 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 720 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MO1 / 16 at MO1's density} 1300 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 720 0 0 {name=MA9 W=20 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 750 0 1 {name=l65 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1660 720 0 0 {name=l66 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l67 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 1700 720 0 1 {name=l68 sig_type=std_logic lab=SP}
T {replica of MA4, its own n-well} 1720 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 720 0 0 {name=MA10 W=6.4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l69 sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2080 720 0 0 {name=l70 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2120 720 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {1.25 uA for the PMOS translinear stack} 2140 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 980 0 0 {name=MO1 W=32 L=1 nf=16 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l73 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} -20 980 0 0 {name=l74 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 950 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 980 0 1 {name=l76 sig_type=std_logic lab=VDD}
T {lvt, 2 um fingers, L = 1 for a small drain-induced offset from its replica; W/L = 32 for 0.15 V of headroom at VPRE = 1.5 V; idles at 7.5 uA} 40 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 980 0 0 {name=MO2 W=32 L=0.5 nf=16 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 950 0 1 {name=l77 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 400 980 0 0 {name=l78 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 440 1010 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 980 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {lvt, 2 um fingers; L = 0.5 and W/L = 64 for a low gate drive at the 2 pC peak, where it sinks about 250 uA with S2 at 0.25 V, MSP's level-shift current included, while GN stays within the level-shifted first stage's swing} 460 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 980 0 0 {name=CC1 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 950 0 1 {name=l81 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 840 1010 0 1 {name=l82 sig_type=std_logic lab=CP}
T {Miller cap on the PMOS gate, small: after a fast fall of S2 it would drag GP down faster than MA1 pulls it up, and MO1 would fight MO2} 880 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 980 0 0 {name=RZ1 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 950 0 1 {name=l83 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 1260 1010 0 1 {name=l84 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 1240 980 0 0 {name=l85 sig_type=std_logic lab=VSS}
T {about 7.6 kOhm, three times 1/gm of the idling output; its zero near the crossing buys back phase at ff_hot} 1300 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 980 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 950 0 1 {name=l86 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1680 1010 0 1 {name=l87 sig_type=std_logic lab=CN}
T {Miller cap on the first-stage output G1, ahead of the level shift: on GN its charge would have to pass through CG and would hold GN back on a 2 pC edge} 1720 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 980 0 0 {name=RZ2 W=1.41 L=32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 950 0 1 {name=l88 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 2100 1010 0 1 {name=l89 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 2080 980 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {as RZ1} 2140 1020 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1240 0 0 {name=CB1 value=7f}
C {devices/lab_pin.sym} 0 1210 0 1 {name=l91 sig_type=std_logic lab=CP}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {MIM bottom plate} 40 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1240 0 0 {name=CB2 value=7f}
C {devices/lab_pin.sym} 420 1210 0 1 {name=l93 sig_type=std_logic lab=CN}
C {devices/lab_pin.sym} 420 1270 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {MIM bottom plate} 460 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1240 0 0 {name=CW1 value=10f}
C {devices/lab_pin.sym} 840 1210 0 1 {name=l95 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 840 1270 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {wire} 880 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1240 0 0 {name=CW2 value=10f}
C {devices/lab_pin.sym} 1260 1210 0 1 {name=l97 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1260 1270 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {wire} 1300 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 1680 1240 0 0 {name=CW3 value=20f}
C {devices/lab_pin.sym} 1680 1210 0 1 {name=l99 sig_type=std_logic lab=OUT}
C {devices/lab_pin.sym} 1680 1270 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {wire} 1720 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 2100 1240 0 0 {name=CW4 value=5f}
C {devices/lab_pin.sym} 2100 1210 0 1 {name=l101 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 2100 1270 0 1 {name=l102 sig_type=std_logic lab=VSS}
T {wire} 2140 1280 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1500 0 0 {name=CW5 value=10f}
C {devices/lab_pin.sym} 0 1470 0 1 {name=l103 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 0 1530 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {wire} 40 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1500 0 0 {name=CW6 value=10f}
C {devices/lab_pin.sym} 420 1470 0 1 {name=l105 sig_type=std_logic lab=INP}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {wire} 460 1540 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1500 0 0 {name=CW7 value=10f}
C {devices/lab_pin.sym} 840 1470 0 1 {name=l107 sig_type=std_logic lab=INN}
C {devices/lab_pin.sym} 840 1530 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {wire} 880 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=RL3 W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 1 {name=lRL3a sig_type=std_logic lab=S3}
C {devices/lab_pin.sym} 0 1790 0 1 {name=lRL3b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 1760 0 0 {name=lRL3c sig_type=std_logic lab=VSS}
T {about 14 kOhm, 0.30 V at 21 uA; below 0.15 V it adds more noise than it removes} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1760 0 0 {name=RL4 W=1.41 L=60 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 1730 0 1 {name=lRL4a sig_type=std_logic lab=S4}
C {devices/lab_pin.sym} 420 1790 0 1 {name=lRL4b sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 1760 0 0 {name=lRL4c sig_type=std_logic lab=VSS}
T {as RL3} 460 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1760 0 0 {name=RBT W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1730 0 1 {name=lRBTa sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 840 1790 0 1 {name=lRBTb sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 820 1760 0 0 {name=lRBTc sig_type=std_logic lab=VSS}
T {400 kOhm, with CV1 a pole near 55 kHz on the tail gate} 880 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1760 0 0 {name=CV1 model=cap_mim_m3_1 W=60 L=60 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=lCV1a sig_type=std_logic lab=VBN}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=lCV1b sig_type=std_logic lab=VSS}
T {about 7.2 pF, filters the IB noise that the tail copies 8 times} 1300 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 1760 0 0 {name=CV2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=lCV2a sig_type=std_logic lab=VABN}
C {devices/lab_pin.sym} 1680 1790 0 1 {name=lCV2b sig_type=std_logic lab=VSS}
T {class-AB bias filter} 1720 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1760 0 0 {name=CV3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=lCV3a sig_type=std_logic lab=VABP}
C {devices/lab_pin.sym} 2100 1790 0 1 {name=lCV3b sig_type=std_logic lab=VDD}
T {class-AB bias filter} 2140 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2020 0 0 {name=CB3 value=12f}
C {devices/lab_pin.sym} 0 1990 0 1 {name=lCB3a sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 0 2050 0 1 {name=lCB3b sig_type=std_logic lab=VSS}
T {MIM bottom plate of CV3} 40 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1500 0 0 {name=MX1 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1530 0 1 {name=ln126 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=ln127 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 1280 1470 0 1 {name=ln128 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 1500 0 1 {name=ln129 sig_type=std_logic lab=VDD}
T {0.7 uA through RG, MB2 / 4} 1300 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=MX2 W=3.2 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1470 0 1 {name=ln130 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=ln131 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 1700 1530 0 1 {name=ln132 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1700 1500 0 1 {name=ln133 sig_type=std_logic lab=VSS}
T {returns MX1's current from GN} 1720 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1500 0 0 {name=RG W=0.35 L=515 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 1470 0 1 {name=ln134 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 2100 1530 0 1 {name=ln135 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=ln136 sig_type=std_logic lab=VSS}
T {about 510 kOhm: G1 idles 0.36 V above GN, at M3's drain level, so that the pair and the mirror see equal drain voltages and the systematic offset goes. The first stage drives GN, so that GN rises with the first stage's current on a falling S2} 2140 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2020 0 0 {name=CG model=cap_mim_m3_1 W=50 L=50 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1990 0 1 {name=ln137 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 420 2050 0 1 {name=ln138 sig_type=std_logic lab=GN}
T {about 5 pF across RG, many times GN's own capacitance, so that GN follows G1 above 60 kHz without loss} 460 2060 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2020 0 0 {name=CW8 value=60f}
C {devices/lab_pin.sym} 840 1990 0 1 {name=ln139 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 840 2050 0 1 {name=ln140 sig_type=std_logic lab=VSS}
T {wire and CG bottom plate} 880 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 2020 0 0 {name=MC1 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1990 0 1 {name=ln141 sig_type=std_logic lab=D1}
C {devices/lab_pin.sym} 1240 2020 0 0 {name=ln142 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1280 2050 0 1 {name=ln143 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 1280 2020 0 1 {name=ln144 sig_type=std_logic lab=VSS}
T {cascode, holds M1's drain 0.12 V over TAIL} 1300 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 2020 0 0 {name=MC2 W=40 L=0.5 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1990 0 1 {name=ln145 sig_type=std_logic lab=G1}
C {devices/lab_pin.sym} 1660 2020 0 0 {name=ln146 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1700 2050 0 1 {name=ln147 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1700 2020 0 1 {name=ln148 sig_type=std_logic lab=VSS}
T {as MC1: M1 and M2 see equal drain voltages, and G1's output resistance rises well above RG} 1720 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 2020 0 0 {name=MD W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1990 0 1 {name=ln149 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2080 2020 0 0 {name=ln150 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 2120 2050 0 1 {name=ln151 sig_type=std_logic lab=YC}
C {devices/lab_pin.sym} 2120 2020 0 1 {name=ln152 sig_type=std_logic lab=VSS}
T {MC1 / 40 at MC1's density} 2140 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2280 0 0 {name=RC W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2250 0 1 {name=ln153 sig_type=std_logic lab=YC}
C {devices/lab_pin.sym} 0 2310 0 1 {name=ln154 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} -20 2280 0 0 {name=ln155 sig_type=std_logic lab=VSS}
T {about 240 kOhm, the 0.12 V of the pair's drain headroom} 40 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2280 0 0 {name=MSC W=3 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 2310 0 1 {name=ln156 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 400 2280 0 0 {name=ln157 sig_type=std_logic lab=VBP}
C {devices/lab_pin.sym} 440 2250 0 1 {name=ln158 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 440 2280 0 1 {name=ln159 sig_type=std_logic lab=VDD}
T {0.5 uA into MD and RC, returned through the tail} 460 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 2280 0 0 {name=CW9 value=5f}
C {devices/lab_pin.sym} 840 2250 0 1 {name=ln160 sig_type=std_logic lab=X1}
C {devices/lab_pin.sym} 840 2310 0 1 {name=ln161 sig_type=std_logic lab=VSS}
T {wire} 880 2320 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 2280 0 0 {name=CW10 value=5f}
C {devices/lab_pin.sym} 1260 2250 0 1 {name=ln162 sig_type=std_logic lab=X2}
C {devices/lab_pin.sym} 1260 2310 0 1 {name=ln163 sig_type=std_logic lab=VSS}
T {wire} 1300 2320 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p_INP lab=INP}
C {devices/ipin.sym} -300 -160 0 0 {name=p_INN lab=INN}
C {devices/opin.sym} -300 -120 0 0 {name=p_OUT lab=OUT}
C {devices/iopin.sym} -300 -80 0 0 {name=p_VDD lab=VDD}
C {devices/iopin.sym} -300 -40 0 0 {name=p_VSS lab=VSS}
C {devices/ipin.sym} -300 0 0 0 {name=p_IB lab=IB}
