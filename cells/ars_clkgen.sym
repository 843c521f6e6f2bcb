v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -100 60 -100 {}
L 4 60 -100 60 100 {}
L 4 60 100 -60 100 {}
L 4 -60 100 -60 -100 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=VDD dir=inout}
L 7 -80 -80 -60 -80 {}
T {VDD} -55 -86 0 0 0.2 0.2 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=VSS dir=inout}
L 7 -80 -60 -60 -60 {}
T {VSS} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
L 7 -80 -40 -60 -40 {}
T {CLK} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=VALID dir=in}
L 7 -80 -20 -60 -20 {}
T {VALID} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=TRKB_BST dir=in}
L 7 -80 0 -60 0 {}
T {TRKB_BST} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=TRK dir=out}
L 7 -80 20 -60 20 {}
T {TRK} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=LCLK dir=out}
L 7 -80 40 -60 40 {}
T {LCLK} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=PRE dir=out}
L 7 -80 60 -60 60 {}
T {PRE} -55 54 0 0 0.2 0.2 {}
B 5 -82.5 77.5 -77.5 82.5 {name=PREB dir=out}
L 7 -80 80 -60 80 {}
T {PREB} -55 74 0 0 0.2 0.2 {}
T {@symname} -40 -120 0 0 0.25 0.25 {}
T {@name} -40 105 0 0 0.25 0.25 {}
