v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -180 80 -180 {}
L 4 80 -180 80 180 {}
L 4 80 180 -80 180 {}
L 4 -80 180 -80 -180 {}
L 4 -100 -160 -80 -160 {}
B 5 -102.5 -162.5 -97.5 -157.5 {name=IBIAS dir=in}
T {IBIAS} -75 -166 0 0 0.2 0.2 {}
L 4 100 -160 80 -160 {}
B 5 97.5 -162.5 102.5 -157.5 {name=VREF dir=out}
T {VREF} 75 -166 0 1 0.2 0.2 {}
L 4 100 -120 80 -120 {}
B 5 97.5 -122.5 102.5 -117.5 {name=VREFB dir=inout}
T {VREFB} 75 -126 0 1 0.2 0.2 {}
L 4 100 -80 80 -80 {}
B 5 97.5 -82.5 102.5 -77.5 {name=IBCSA dir=out}
T {IBCSA} 75 -86 0 1 0.2 0.2 {}
L 4 100 -40 80 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=IBOTA1 dir=out}
T {IBOTA1} 75 -46 0 1 0.2 0.2 {}
L 4 100 0 80 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=IBOTA2 dir=out}
T {IBOTA2} 75 -6 0 1 0.2 0.2 {}
L 4 100 40 80 40 {}
B 5 97.5 37.5 102.5 42.5 {name=IBBUF dir=out}
T {IBBUF} 75 34 0 1 0.2 0.2 {}
L 4 100 80 80 80 {}
B 5 97.5 77.5 102.5 82.5 {name=VDD dir=inout}
T {VDD} 75 74 0 1 0.2 0.2 {}
L 4 100 120 80 120 {}
B 5 97.5 117.5 102.5 122.5 {name=VSS dir=inout}
T {VSS} 75 114 0 1 0.2 0.2 {}
L 4 -100 -120 -80 -120 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=VR dir=in}
T {VR} -75 -126 0 0 0.2 0.2 {}
T {@symname} -40 185 0 0 0.3 0.3 {}
T {@name} -80 -205 0 0 0.2 0.2 {}
