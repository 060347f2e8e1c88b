v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
T {INP} -56 -52 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=INN dir=in}
T {INN} -56 28 0 0 0.15 0.15 {}
L 4 80 0 60 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
T {OUT} 30 -12 0 0 0.15 0.15 {}
L 4 0 -80 0 -30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
T {VDD} -30 -42 0 0 0.15 0.15 {}
L 4 0 80 0 30 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {VSS} -30 18 0 0 0.15 0.15 {}
L 4 -20 80 -20 40 {}
B 5 -22.5 77.5 -17.5 82.5 {name=IB dir=in}
T {IB} -16 28 0 0 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} 20 -50 0 0 0.2 0.2 {}
