v {xschem version=3.4.5 file_version=1.2}
G {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=VDD dir=inout}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VSS dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=LCLK dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VOP dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=VON dir=in}
B 5 97.5 -42.5 102.5 -37.5 {name=OUT dir=out}
B 5 97.5 -22.5 102.5 -17.5 {name=OUTB dir=out}
B 5 97.5 -2.5 102.5 2.5 {name=VALID dir=out}
L 4 -100 -80 -80 -80 {}
L 4 -100 -60 -80 -60 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 0 -80 0 {}
L 4 80 -40 100 -40 {}
L 4 80 -20 100 -20 {}
L 4 80 0 100 0 {}
T {VDD} -75 -86 0 0 0.15 0.15 {}
T {VSS} -75 -66 0 0 0.15 0.15 {}
T {LCLK} -75 -46 0 0 0.15 0.15 {}
T {VOP} -75 -26 0 0 0.15 0.15 {}
T {VON} -75 -6 0 0 0.15 0.15 {}
T {OUT} 45 -46 0 0 0.15 0.15 {}
T {OUTB} 40 -26 0 0 0.15 0.15 {}
T {VALID} 35 -6 0 0 0.15 0.15 {}
T {@symname} -40 50 0 0 0.25 0.25 {}
T {@name} -40 -110 0 0 0.2 0.2 {}
