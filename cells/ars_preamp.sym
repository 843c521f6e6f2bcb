v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VDD dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VSS dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VGP dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=VGN dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=PB dir=in}
B 5 -82.5 97.5 -77.5 102.5 {name=VOP dir=out}
B 5 -82.5 117.5 -77.5 122.5 {name=VON dir=out}
T {@symname} -40 -40 0 0 0.25 0.25 {}
T {@name} -40 160 0 0 0.25 0.25 {}
