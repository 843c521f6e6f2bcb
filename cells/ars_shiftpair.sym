v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=VDD dir=inout}
B 5 -82.5 -102.5 -77.5 -97.5 {name=VSS dir=inout}
B 5 -82.5 -82.5 -77.5 -77.5 {name=INP dir=in}
B 5 -82.5 -62.5 -77.5 -57.5 {name=INN dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VSHIFT dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VR dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRK dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=TRKB_BST dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=PRE dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=PREB dir=in}
B 5 77.5 -12.5 82.5 -7.5 {name=VGP dir=out}
B 5 77.5 7.5 82.5 12.5 {name=VGN dir=out}
T {@symname} -40 -150 0 0 0.25 0.25 {}
T {@name} -40 135 0 0 0.25 0.25 {}
