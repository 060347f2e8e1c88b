v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias} -40 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mib W=2 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias diode, 5 uA in, a 30th of the fold sink} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 160 0 0 {name=Rnf W=0.35 L=540 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 130 0 1 {name=l5 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 0 190 0 1 {name=l6 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {500 kOhm gate filter of the fold sink} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=Mcnf W=40 L=20 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 320 0 0 {name=l9 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 320 0 1 {name=l11 sig_type=std_logic lab=VSS}
T {7 pF of gate: the sink copies its diode 30 times} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mn1 W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l12 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} -20 480 0 0 {name=l13 sig_type=std_logic lab=IB}
C {devices/lab_pin.sym} 20 510 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 480 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {2.2 uA into the PMOS reference, half of Mib} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=Mpr W=10 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 610 0 1 {name=l16 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 640 0 0 {name=l17 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 670 0 1 {name=l18 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 640 0 1 {name=l19 sig_type=std_logic lab=VDD}
T {PMOS reference diode, one Mpx finger; wide so that Mn1 keeps 0.16 V at ss_cold} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mcpb W=20 L=20 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l21 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 830 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 20 800 0 1 {name=l23 sig_type=std_logic lab=VDD}
T {bypass, pull-up gate} 60 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=Mpr2 W=10 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 930 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 960 0 0 {name=l25 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 20 990 0 1 {name=l26 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 960 0 1 {name=l27 sig_type=std_logic lab=VDD}
T {2.2 uA into the cascode bias} 60 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1120 0 0 {name=Mcb W=0.42 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l28 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l29 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1150 0 1 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1120 0 1 {name=l31 sig_type=std_logic lab=VSS}
T {cascode gate diode, long like the sink and at 2.4 times its current density, so F follows the sink's Vdsat 0.16 V above it} 60 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=Mccn W=20 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l36 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l38 sig_type=std_logic lab=VSS}
T {bypass, cascode gate} 60 1390 0 0 0.2 0.2 {}
T {Input and fold} 560 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Min W=1000 L=0.5 nf=100 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 620 30 0 1 {name=l41 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 620 0 0 1 {name=l42 sig_type=std_logic lab=VDD}
T {input device, 155 uA in weak inversion; gate about 4 pF} 660 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 160 0 0 {name=Mf W=60 L=8 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 130 0 1 {name=l43 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 580 160 0 0 {name=l44 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 190 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 160 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {fold sink, 165 uA at 0.43 V overdrive for low gm and 1/f} 660 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 320 0 0 {name=Mc W=10 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 290 0 1 {name=l47 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 580 320 0 0 {name=l48 sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 620 350 0 1 {name=l49 sig_type=std_logic lab=F}
C {devices/lab_pin.sym} 620 320 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {cascode, 10 uA idle, the whole input current on a pulse} 660 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 480 0 0 {name=Mpd W=8 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l51 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 480 0 0 {name=l52 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 510 0 1 {name=l53 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 480 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {load diode, four 2/1 um fingers; short for a mirror pole far above the crossing, long enough that Mp's higher Vds adds little current} 660 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 640 0 0 {name=Mp W=8 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 610 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 640 0 0 {name=l56 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 620 670 0 1 {name=l57 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 620 640 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {1:1 copy into D} 660 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 800 0 0 {name=Mnb W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l59 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 580 800 0 0 {name=l60 sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 620 830 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 620 800 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {10 uA sink at D, filtered gate} 660 750 0 0 0.2 0.2 {}
T {Output to X} 1160 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Ms W=20 L=0.5 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l63 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l64 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l65 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {X sink, 22 uA idle; X reaches 0.18 V at 2 pC with low cap} 1260 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=Mpx W=100 L=4 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l68 sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l69 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l70 sig_type=std_logic lab=VDD}
T {X pull-up, ten times Mpr: 22 uA idle} 1260 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 320 0 0 {name=Cca W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 290 0 1 {name=l71 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 350 0 1 {name=l72 sig_type=std_logic lab=CZ}
T {Miller 5.4 pF from X to D in three units, crossing 9 to 14 MHz} 1260 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 480 0 0 {name=Ccb W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 450 0 1 {name=l73 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 510 0 1 {name=l74 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 640 0 0 {name=Ccc W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 610 0 1 {name=l174 sig_type=std_logic lab=D}
C {devices/lab_pin.sym} 1200 670 0 1 {name=l175 sig_type=std_logic lab=CZ}
C {sky130_fd_pr/res_high_po.sym} 1200 800 0 0 {name=Rz W=1.41 L=16.9 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1200 770 0 1 {name=l75 sig_type=std_logic lab=CZ}
C {devices/lab_pin.sym} 1200 830 0 1 {name=l76 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l77 sig_type=std_logic lab=VSS}
T {nulling 3.9 kOhm, over 1/gm of Ms at every corner, so its zero stays in the left half-plane} 1260 750 0 0 0.2 0.2 {}
T {Feedback} 1760 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 0 0 0 {name=C1a W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l78 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l79 sig_type=std_logic lab=X}
T {C1, four units, 4.1 pF drawn} 1860 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 160 0 0 {name=C1b W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 130 0 1 {name=l80 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 190 0 1 {name=l81 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 320 0 0 {name=C1c W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 290 0 1 {name=l82 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 350 0 1 {name=l83 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=C1d W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 450 0 1 {name=l84 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1800 510 0 1 {name=l85 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8.sym} 1800 640 0 0 {name=M1a W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 610 0 1 {name=l86 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 1780 640 0 0 {name=l87 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l88 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {M1 as two series halves, tau1 near 4 us} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M1b W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l90 sig_type=std_logic lab=N1}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l91 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l92 sig_type=std_logic lab=IN}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l93 sig_type=std_logic lab=VSS}
T {Pole-zero} 2360 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 0 0 0 {name=C2a W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -30 0 1 {name=l94 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 30 0 1 {name=l95 sig_type=std_logic lab=X}
T {C2, twenty units of C1's size} 2460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 160 0 0 {name=C2b W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l96 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 190 0 1 {name=l97 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 320 0 0 {name=C2c W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 290 0 1 {name=l98 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 350 0 1 {name=l99 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 480 0 0 {name=C2d W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 450 0 1 {name=l100 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 510 0 1 {name=l101 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 640 0 0 {name=C2e W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 610 0 1 {name=l102 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 670 0 1 {name=l103 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 800 0 0 {name=C2f W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 770 0 1 {name=l104 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 830 0 1 {name=l105 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 960 0 0 {name=C2g W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 930 0 1 {name=l106 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 990 0 1 {name=l107 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1120 0 0 {name=C2h W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1090 0 1 {name=l108 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1150 0 1 {name=l109 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1280 0 0 {name=C2i W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1250 0 1 {name=l110 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1310 0 1 {name=l111 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1440 0 0 {name=C2j W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1410 0 1 {name=l112 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1470 0 1 {name=l113 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1600 0 0 {name=C2k W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1570 0 1 {name=l114 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1630 0 1 {name=l115 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1760 0 0 {name=C2l W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1730 0 1 {name=l116 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1790 0 1 {name=l117 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 1920 0 0 {name=C2m W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 1890 0 1 {name=l118 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 1950 0 1 {name=l119 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2080 0 0 {name=C2n W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2050 0 1 {name=l120 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2110 0 1 {name=l121 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2240 0 0 {name=C2o W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2210 0 1 {name=l122 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2270 0 1 {name=l123 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=C2p W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2370 0 1 {name=l124 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2430 0 1 {name=l125 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2560 0 0 {name=C2q W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2530 0 1 {name=l126 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2590 0 1 {name=l127 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2720 0 0 {name=C2r W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2690 0 1 {name=l128 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2750 0 1 {name=l129 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2880 0 0 {name=C2s W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2850 0 1 {name=l130 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 2910 0 1 {name=l131 sig_type=std_logic lab=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 3040 0 0 {name=C2t W=22.4 L=22.4 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 3010 0 1 {name=l132 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 2400 3070 0 1 {name=l133 sig_type=std_logic lab=X}
T {Pole-zero resistor} 2960 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M2aa W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 1 {name=l134 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l135 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 30 0 1 {name=l136 sig_type=std_logic lab=N2a}
C {devices/lab_pin.sym} 3020 0 0 1 {name=l137 sig_type=std_logic lab=VSS}
T {M2, five units of M1, each two halves} 3060 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 160 0 0 {name=M2ab W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 130 0 1 {name=l138 sig_type=std_logic lab=N2a}
C {devices/lab_pin.sym} 2980 160 0 0 {name=l139 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 190 0 1 {name=l140 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3020 160 0 1 {name=l141 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 320 0 0 {name=M2ba W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 290 0 1 {name=l142 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2980 320 0 0 {name=l143 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 350 0 1 {name=l144 sig_type=std_logic lab=N2b}
C {devices/lab_pin.sym} 3020 320 0 1 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 480 0 0 {name=M2bb W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 450 0 1 {name=l146 sig_type=std_logic lab=N2b}
C {devices/lab_pin.sym} 2980 480 0 0 {name=l147 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 510 0 1 {name=l148 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3020 480 0 1 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 640 0 0 {name=M2ca W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 610 0 1 {name=l150 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2980 640 0 0 {name=l151 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 670 0 1 {name=l152 sig_type=std_logic lab=N2c}
C {devices/lab_pin.sym} 3020 640 0 1 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=M2cb W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 770 0 1 {name=l154 sig_type=std_logic lab=N2c}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l155 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 830 0 1 {name=l156 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3020 800 0 1 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 960 0 0 {name=M2da W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 930 0 1 {name=l158 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2980 960 0 0 {name=l159 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 990 0 1 {name=l160 sig_type=std_logic lab=N2d}
C {devices/lab_pin.sym} 3020 960 0 1 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1120 0 0 {name=M2db W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1090 0 1 {name=l162 sig_type=std_logic lab=N2d}
C {devices/lab_pin.sym} 2980 1120 0 0 {name=l163 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 1150 0 1 {name=l164 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3020 1120 0 1 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1280 0 0 {name=M2ea W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1250 0 1 {name=l166 sig_type=std_logic lab=X}
C {devices/lab_pin.sym} 2980 1280 0 0 {name=l167 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 1310 0 1 {name=l168 sig_type=std_logic lab=N2e}
C {devices/lab_pin.sym} 3020 1280 0 1 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1440 0 0 {name=M2eb W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 1410 0 1 {name=l170 sig_type=std_logic lab=N2e}
C {devices/lab_pin.sym} 2980 1440 0 0 {name=l171 sig_type=std_logic lab=VFB}
C {devices/lab_pin.sym} 3020 1470 0 1 {name=l172 sig_type=std_logic lab=P}
C {devices/lab_pin.sym} 3020 1440 0 1 {name=l173 sig_type=std_logic lab=VSS}
T {VREF replica} 3560 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 0 0 0 {name=Mr W=32.76 L=0.5 nf=3 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 -30 0 1 {name=lr1d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 0 0 0 {name=lr1g sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3580 30 0 1 {name=lr1s sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 3580 0 0 1 {name=lr1b sig_type=std_logic lab=VDD}
T {three input fingers, 10.92 um for the current density of Min; drain at the fold level} 3620 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 160 0 0 {name=Msra W=7 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 130 0 1 {name=lr2d sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 3540 160 0 0 {name=lr2g sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3580 190 0 1 {name=lr2s sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 3580 160 0 1 {name=lr2b sig_type=std_logic lab=VSS}
T {sink, 5.2 uA: Mf over 31.7 on the fold sink's own gate} 3620 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 320 0 0 {name=Msrb W=15 L=20 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 290 0 1 {name=lr3d sig_type=std_logic lab=SR}
C {devices/lab_pin.sym} 3540 320 0 0 {name=lr3g sig_type=std_logic lab=NB}
C {devices/lab_pin.sym} 3580 350 0 1 {name=lr3s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 320 0 1 {name=lr3b sig_type=std_logic lab=VSS}
T {the 7 and 15 um pair tracks Mf within 0.2 % over the corners} 3620 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 480 0 0 {name=Mcr W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 450 0 1 {name=lr4d sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3540 480 0 0 {name=lr4g sig_type=std_logic lab=VCN}
C {devices/lab_pin.sym} 3580 510 0 1 {name=lr4s sig_type=std_logic lab=FR}
C {devices/lab_pin.sym} 3580 480 0 1 {name=lr4b sig_type=std_logic lab=VSS}
T {cascode on VCN, holds FR at F} 3620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3560 640 0 0 {name=Mur W=0.42 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 610 0 1 {name=lr5d sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3540 640 0 0 {name=lr5g sig_type=std_logic lab=PB}
C {devices/lab_pin.sym} 3580 670 0 1 {name=lr5s sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3580 640 0 1 {name=lr5b sig_type=std_logic lab=VDD}
T {0.2 uA through the cascode; small so that its spread barely moves VR} 3620 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3560 800 0 0 {name=Mcvr W=20 L=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 770 0 1 {name=lr6d sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3540 800 0 0 {name=lr6g sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 3580 830 0 1 {name=lr6s sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3580 800 0 1 {name=lr6b sig_type=std_logic lab=VSS}
T {1.7 pF at VR, damps the replica loop} 3620 750 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=P}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=VFB}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=VSS}
C {devices/ipin.sym} -300 200 0 0 {name=p6 lab=IB}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=VR}
