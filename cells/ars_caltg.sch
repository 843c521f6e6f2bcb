v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_caltg: shorts INP to INN while CAL is high (CAL/CALB from stdcell buffers, 0/VDD). The pMOS carries mid and high CM; the nMOS the low end. The pMOS is split in two halves, each with its n-well on one signal side: no back bias, and INP and INN see the same off-state load.} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -260 0 0 {name=p3 lab=INP}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=CAL}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=CALB}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPA l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half pMOS, well on INP: with MPB 20u/0.13u gives <= 300 Ohm at mid CM, ss -40 C, Vsg 0.84 V; min L for W/L} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CALB}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=INN}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPB l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {half pMOS, well on INN: mirror of MPA so both pins carry one well and equal junctions} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=INN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CALB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {nMOS: helps at 0.6 V CM and high VDD only (Vgs 0.48 V at ss 1.08 V); kept small for off-state load} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=CAL}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=INN}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {devices/capa.sym} 0 300 0 0 {name=CWP value=3f m=1}
T {n-well estimate: MPA's well (about 12 x 4 um) to substrate, on INP} -60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 0 {name=l13 lab=INP}
C {lab_pin.sym} 0 330 0 0 {name=l14 lab=VSS}
C {devices/capa.sym} 300 300 0 0 {name=CWN value=3f m=1}
T {n-well estimate: MPB's well to substrate, on INN} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 0 {name=l15 lab=INN}
C {lab_pin.sym} 300 330 0 0 {name=l16 lab=VSS}
