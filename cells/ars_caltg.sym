v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 60 -70 60 70 {}
L 4 60 70 -60 70 {}
L 4 -60 70 -60 -70 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VDD dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=INN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=CAL dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CALB dir=in}
T {@symname} -40 -90 0 0 0.25 0.25 {}
T {@name} -40 75 0 0 0.25 0.25 {}
