v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -40 -140 0 0 0.35 0.35 {}
T {Input and fold} 480 -140 0 0 0.35 0.35 {}
T {Output to X} 1000 -140 0 0 0.35 0.35 {}
T {Feedback} 1520 -140 0 0 0.35 0.35 {}
T {Pole-zero} 2040 -140 0 0 0.35 0.35 {}
T {Wire loads} 3080 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mib W=2 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 5 uA in} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mn1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {twice the diode, 10 uA} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Mpd W=12 L=4 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {load reference, 10 uA} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rpb W=0.35 L=640 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l13 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 0 510 0 1 {name=l14 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {600 kOhm; the 100 uA load would copy the bias noise tenfold} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=Cpb W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l16 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 0 670 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {25 pF to VDD, 11 kHz} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Min W=1000 L=0.5 nf=100 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l19 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 540 0 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {input device, 100 uA in weak inversion; gate about 3 pF} 580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=Md W=16 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 130 0 1 {name=l22 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 500 160 0 0 {name=l23 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 540 190 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 160 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {fold diode, 0.6 V overdrive for low gm; large for 1/f} 580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 320 0 0 {name=Mm W=16 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 290 0 1 {name=l26 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 500 320 0 0 {name=l27 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 540 350 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 320 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {1:1 copy into the gain node} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=Mpg W=120 L=4 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 450 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 480 0 0 {name=l31 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 540 510 0 1 {name=l32 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 540 480 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {100 uA, sets the input current; long for low gm} 580 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=Ms W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l34 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l35 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {sink, 25 uA idle, 250 uA with X at 0.19 V} 1100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 160 0 0 {name=Mpx W=30 L=4 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 130 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l39 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1060 190 0 1 {name=l40 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1060 160 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {pull-up, 25 uA; recovery needs a few uA} 1100 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 320 0 0 {name=Cc W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l42 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l43 sig_type=std_logic lab=CZ}
T {Miller 3.2 pF, 71 to 75 deg over the corners} 1100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 480 0 0 {name=Rz W=1 L=10 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l44 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l45 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l46 sig_type=std_logic lab=VSS}
T {nulling 3.3 kOhm} 1100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=C1 W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1560 -30 0 1 {name=l47 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1560 30 0 1 {name=l48 sig_type=std_logic lab=X}
T {C1 4.3 pF, X floor at ss_cold, cap high} 1620 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 160 0 0 {name=M1 W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l49 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l50 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l51 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {unit, tau1 3.4 to 5.1 us at 1 pC} 1620 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 0 0 0 {name=C2a W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 -30 0 1 {name=l53 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 30 0 1 {name=l54 sig_type=std_logic lab=X}
T {C2, five units of C1} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 160 0 0 {name=C2b W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 130 0 1 {name=l55 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 190 0 1 {name=l56 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 320 0 0 {name=C2c W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l57 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l58 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 480 0 0 {name=C2d W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 450 0 1 {name=l59 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 510 0 1 {name=l60 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 640 0 0 {name=C2e W=46.4 L=46.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 610 0 1 {name=l61 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2080 670 0 1 {name=l62 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M2a W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l63 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l64 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l65 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {M2, five units of M1} 2660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 160 0 0 {name=M2b W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l67 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 160 0 0 {name=l68 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 2620 190 0 1 {name=l69 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 160 0 1 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 320 0 0 {name=M2c W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 290 0 1 {name=l71 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 320 0 0 {name=l72 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 2620 350 0 1 {name=l73 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 320 0 1 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 480 0 0 {name=M2d W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 450 0 1 {name=l75 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 480 0 0 {name=l76 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 2620 510 0 1 {name=l77 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 480 0 1 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 640 0 0 {name=M2e W=0.42 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 610 0 1 {name=l79 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2580 640 0 0 {name=l80 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 2620 670 0 1 {name=l81 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2620 640 0 1 {name=l82 sig_type=std_logic lab=VSS}
C {devices/capa.sym} 3120 0 0 0 {name=Cwin value=50f}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l83 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {wire, input} 3180 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 160 0 0 {name=Cwx value=100f}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l85 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3120 190 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {wire, X} 3180 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 320 0 0 {name=Cwg value=20f}
C {devices/lab_pin.sym} 3120 290 0 1 {name=l87 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 3120 350 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {wire, gain node} 3180 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 480 0 0 {name=Cwf value=20f}
C {devices/lab_pin.sym} 3120 450 0 1 {name=l89 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 3120 510 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {wire, fold node} 3180 430 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 640 0 0 {name=Cwp value=50f}
C {devices/lab_pin.sym} 3120 610 0 1 {name=l91 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3120 670 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {wire, P} 3180 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 800 0 0 {name=Cbx value=390f}
C {devices/lab_pin.sym} 3120 770 0 1 {name=l93 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 3120 830 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {bottom plates of C1 and C2} 3180 750 0 0 0.2 0.2 {}
C {devices/capa.sym} 3120 960 0 0 {name=Cbz value=48f}
C {devices/lab_pin.sym} 3120 930 0 1 {name=l95 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 3120 990 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {bottom plate of Cc} 3180 910 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=P}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VFB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IB}
