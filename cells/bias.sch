v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference} -40 -140 0 0 0.35 0.35 {}
T {Block currents} 480 -140 0 0 0.35 0.35 {}
T {VREF filter} 1000 -140 0 0 0.35 0.35 {}
T {VREFB copy} 1520 -140 0 0 0.35 0.35 {}
T {} 2040 -140 0 0 0.35 0.35 {}
T {Wire loads} 2560 -140 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mr W=4 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bench current, 10 uA; long for 1/f} 60 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=Mn1 W=1.15 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=PBB}
C {devices/lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {devices/lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {2.5 uA into the PMOS diode; W = 1.15 allows for its lower Vds} 60 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=Mp0 W=16 L=8 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 290 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 320 0 0 {name=l10 sig_type=std_logic lab=PBB}
C {devices/lab_pin.sym} 20 350 0 1 {name=l11 sig_type=std_logic lab=PBB}
C {devices/lab_pin.sym} 20 320 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {PMOS reference, 2.5 uA; each output copies it twice; long for 1/f, wide for headroom at ss_cold} 60 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 480 0 0 {name=Rpb W=0.35 L=640 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 0 450 0 1 {name=l13 sig_type=std_logic lab=PBB}
C {devices/lab_pin.sym} 0 510 0 1 {name=l14 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} -20 480 0 0 {name=l15 sig_type=std_logic lab=VSS}
T {600 kOhm; filters the reference noise for every block} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 640 0 0 {name=Cpb W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 610 0 1 {name=l16 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 0 670 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {25 pF to VDD, 11 kHz} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=Mo1 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 0 0 0 {name=l19 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 540 30 0 1 {name=l20 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 540 0 0 1 {name=l21 sig_type=std_logic lab=VDD}
T {5 uA to the preamp} 580 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 160 0 0 {name=Mo2 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 130 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 160 0 0 {name=l23 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 540 190 0 1 {name=l24 sig_type=std_logic lab=IBOTA1}
C {devices/lab_pin.sym} 540 160 0 1 {name=l25 sig_type=std_logic lab=VDD}
T {5 uA to OTA1} 580 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=Mo3 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 290 0 1 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 320 0 0 {name=l27 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 540 350 0 1 {name=l28 sig_type=std_logic lab=IBOTA2}
C {devices/lab_pin.sym} 540 320 0 1 {name=l29 sig_type=std_logic lab=VDD}
T {5 uA to OTA2} 580 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=Mo4 W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 540 450 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 500 480 0 0 {name=l31 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 540 510 0 1 {name=l32 sig_type=std_logic lab=IBBUF}
C {devices/lab_pin.sym} 540 480 0 1 {name=l33 sig_type=std_logic lab=VDD}
T {5 uA to the buffer} 580 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=Msu W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l34 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l35 sig_type=std_logic lab=IBCSA}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l37 sig_type=std_logic lab=VREF}
T {start-up clamp: holds VREF near one PMOS threshold until the core's bias is up, then off by 0.8 V} 1100 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1040 320 0 0 {name=Rf W=0.35 L=1075 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1040 290 0 1 {name=l42 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 1040 350 0 1 {name=l43 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {1 MOhm filter from the replica in csa_core} 1100 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 480 0 0 {name=Cf W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 450 0 1 {name=l45 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1040 510 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {25 pF to VDD, with Cf2 50 us; VREF follows VDD} 1100 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 640 0 0 {name=Cf2 W=112 L=112 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 610 0 1 {name=lCf2a sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1040 670 0 1 {name=lCf2b sig_type=std_logic lab=VDD}
T {second 25 pF; the OTA1 input pair couples the step at its summing node into VREF} 1100 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1560 0 0 0 {name=Mt W=32 L=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -30 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l48 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 1580 30 0 1 {name=l49 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l50 sig_type=std_logic lab=VDD}
T {tail 5 uA} 1620 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 160 0 0 {name=Ma W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 130 0 1 {name=l51 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1540 160 0 0 {name=l52 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 1580 190 0 1 {name=l53 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1580 160 0 1 {name=l54 sig_type=std_logic lab=VDD}
T {lvt pair, VREF down to 0.66 V; W/L = 40 for weak inversion, since its noise does not cancel at OUT} 1620 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 320 0 0 {name=Mb W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l55 sig_type=std_logic lab=TL}
C {devices/lab_pin.sym} 1540 320 0 0 {name=l56 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 1580 350 0 1 {name=l57 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1580 320 0 1 {name=l58 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 480 0 0 {name=Mla W=6 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l59 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1540 480 0 0 {name=l60 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1580 510 0 1 {name=l61 sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1580 480 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {mirror load, lvt for headroom; L = 16 for 1/f noise; W = 6 keeps Mlb saturated} 1620 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1560 640 0 0 {name=Mlb W=6 L=16 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 610 0 1 {name=l63 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 1540 640 0 0 {name=l64 sig_type=std_logic lab=NA}
C {devices/lab_pin.sym} 1580 670 0 1 {name=l65 sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1560 800 0 0 {name=RLa W=0.35 L=107 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 770 0 1 {name=lRLaa sig_type=std_logic lab=SA}
C {devices/lab_pin.sym} 1560 830 0 1 {name=lRLab sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 800 0 0 {name=lRLac sig_type=std_logic lab=VSS}
T {100 kOhm, 0.25 V at 2.5 uA} 1620 750 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1560 960 0 0 {name=RLb W=0.35 L=107 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 1560 930 0 1 {name=lRLba sig_type=std_logic lab=SB}
C {devices/lab_pin.sym} 1560 990 0 1 {name=lRLbb sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1540 960 0 0 {name=lRLbc sig_type=std_logic lab=VSS}
T {as RLa} 1620 910 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2080 0 0 0 {name=Msk W=3 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l67 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l68 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2100 0 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {sink for the pull-up current and the divider current of 0.6 uA; W/L = 3 lifts its gate, so Mlb stays saturated at ff_lowvdd and ff_highrc} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2080 160 0 0 {name=Mpu W=10 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2100 130 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2060 160 0 0 {name=l72 sig_type=std_logic lab=PBF}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l73 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2100 160 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {pull-up 1.5 uA; the divider adds 0.6 uA to the sink} 2140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 320 0 0 {name=Ccb W=64 L=64 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 290 0 1 {name=l75 sig_type=std_logic lab=O1}
C {devices/lab_pin.sym} 2080 350 0 1 {name=l76 sig_type=std_logic lab=CZB}
T {Miller 8 pF; the loads' pole lies near 2 MHz and the sink idles at 2 uA} 2140 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2080 480 0 0 {name=Rzb W=1 L=100 mult=1 model=res_high_po spiceprefix=X}
C {devices/lab_pin.sym} 2080 450 0 1 {name=l77 sig_type=std_logic lab=CZB}
C {devices/lab_pin.sym} 2080 510 0 1 {name=l78 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l79 sig_type=std_logic lab=VSS}
T {nulling 33 kOhm} 2140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 640 0 0 {name=Cdb W=30 L=30 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 2080 610 0 1 {name=l80 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2080 670 0 1 {name=l81 sig_type=std_logic lab=VSS}
T {decoupling 1.8 pF} 2140 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 0 0 0 {name=Cwref value=20f}
C {devices/lab_pin.sym} 2600 -30 0 1 {name=l82 sig_type=std_logic lab=VREF}
C {devices/lab_pin.sym} 2600 30 0 1 {name=l83 sig_type=std_logic lab=VSS}
T {wire, VREF} 2660 -50 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 160 0 0 {name=Cwrefb value=50f}
C {devices/lab_pin.sym} 2600 130 0 1 {name=l84 sig_type=std_logic lab=VREFB}
C {devices/lab_pin.sym} 2600 190 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {wire, VREFB} 2660 110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 320 0 0 {name=Cbzb value=120f}
C {devices/lab_pin.sym} 2600 290 0 1 {name=l86 sig_type=std_logic lab=CZB}
C {devices/lab_pin.sym} 2600 350 0 1 {name=l87 sig_type=std_logic lab=VSS}
T {bottom plate of Ccb} 2660 270 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 480 0 0 {name=Cwvr value=100f}
C {devices/lab_pin.sym} 2600 450 0 1 {name=l88 sig_type=std_logic lab=VR}
C {devices/lab_pin.sym} 2600 510 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {wire, VR from the core} 2660 430 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=IBIAS}
C {devices/opin.sym} -300 40 0 0 {name=p2 lab=VREF}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=VREFB}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=IBCSA}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=IBOTA1}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=IBOTA2}
C {devices/opin.sym} -300 240 0 0 {name=p7 lab=IBBUF}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VSS}
C {devices/ipin.sym} -300 360 0 0 {name=p10 lab=VR}
