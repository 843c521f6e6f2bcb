v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_bias: the bench current (5 uA from a source tied to VDD) flows into IBIAS into a diode nMOS; a mirror sets the pMOS diode PB for the preamp tail (x30) and the trim DAC's generator. VR = S0 - Vsg(replica pair device), S0 = 0.455 VDD from a rhigh divider (ratio only); the sink below the replica clamps VR at about 0 V when Vsg > S0 (ss cold).} -400 -460 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IBIAS}
C {opin.sym} -400 -240 0 0 {name=p4 lab=PB}
C {opin.sym} -400 -220 0 0 {name=p5 lab=VR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNIB l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {IBIAS diode: 5 uA; L=2u for mirror accuracy, w=2.5u keeps Vgs below 0.6 V at ss -40 C so the bench source keeps headroom} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNPB l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.8:1 mirror of MNIB: sinks 4 uA from the PB diode, so every PB mirror (preamp tail 120 uA, DAC generator) runs at 0.8 of the first cut's current: the power row (0.628 mW at tt with the extracted booster) needed about 40 uW} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPPB l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {PB diode 4 uA: the unit of every PB mirror (tail = 60 of its 4 um fingers, DAC generator 2 and 1 fingers); low density keeps the tail's Vdsat near 0.1 V} 240 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -230 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 320 -170 0 0 {name=l11 lab=PB}
C {lab_pin.sym} 320 -200 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/rhigh.sym} 600 -200 0 0 {name=RTOP w=0.5e-6 l=24e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {divider top, 72 kOhm: with RBOT sets S0 = 0.455 VDD less the replica current's drop; a ratio, so the rhigh spread and tempco cancel; about 9 uA. 0.455, not 0.44: the pair then keeps 30 mV over Vdsat at VIN 0.6 V, ff 105 C (R6), and the tail still 0.15 V of Vsd at VIN = VDD, ss (R5)} 540 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=S0}
C {sg13g2_pr/rhigh.sym} 600 0 0 0 {name=RBOT w=0.5e-6 l=20e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {divider bottom, 60 kOhm (see RTOP)} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=l15 lab=S0}
C {lab_pin.sym} 600 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MREP l=0.3u w=4.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica pair device: 1.6 uA on w=4.4u l=0.3u is the main pair's density (60 uA on 160u/0.3u), well on its source like the pair, so Vsg tracks the pair's over corner and temperature; diode to VR, 1/gm about 25 kOhm} 840 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 0 {name=l17 lab=S0}
C {lab_pin.sym} 880 -200 0 0 {name=l18 lab=VR}
C {lab_pin.sym} 920 -170 0 0 {name=l19 lab=VR}
C {lab_pin.sym} 920 -200 0 0 {name=l20 lab=S0}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNVR l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {replica sink 1.6 uA (0.8u/2.5u of MNIB), the main pair's density at its 120 uA tail; goes to triode and clamps VR near 0 V when Vsg > S0} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l21 lab=VR}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=IBIAS}
C {lab_pin.sym} 920 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 920 0 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CVR model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {VR decoupling about 2 pF: holds VR while the two precharge switches return their charge (ideally zero net), the replica's 25 kOhm restores it over cycles} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l25 lab=VR}
C {lab_pin.sym} 1200 30 0 0 {name=l26 lab=VSS}
