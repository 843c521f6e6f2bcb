v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_trimdac: 6-bit binary-weighted pMOS current trim, each source steered to VOP (Tk = 1) or VON (Tk = 0), total current constant with code. The unit current is made here from PB: a replica weak-inversion pair at the main pair's current density, gates at GA and GA + dV, dV = I(PB copy) x R1, gives I1 - I2 = gm_rep dV; so the correction at the pins, 63 Iu / (a gm), is 63 dV / (a x 2 x 30) and does not move with temperature (second review, case 1).} -400 -1000 0 0 0.3 0.3 {}
T {PB = the preamp tail's bias gate (from ars_bias); it sets the replica tail (4 uA) and the dV current (2 uA) here. T0..T5 = trim code, 0/VDD logic, T5 the MSB; complements made inside.} -400 -940 0 0 0.3 0.3 {}
C {iopin.sym} -400 -860 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -840 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -820 0 0 {name=p3 lab=PB}
C {ipin.sym} -400 -800 0 0 {name=p4 lab=T0}
C {ipin.sym} -400 -780 0 0 {name=p5 lab=T1}
C {ipin.sym} -400 -760 0 0 {name=p6 lab=T2}
C {ipin.sym} -400 -740 0 0 {name=p7 lab=T3}
C {ipin.sym} -400 -720 0 0 {name=p8 lab=T4}
C {ipin.sym} -400 -700 0 0 {name=p9 lab=T5}
C {opin.sym} -400 -680 0 0 {name=p10 lab=VOP}
C {opin.sym} -400 -660 0 0 {name=p11 lab=VON}
T {---- gm-tracking unit-current generator ----} 0 -660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MRT l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica tail 4 uA: one PB diode copy (same w, l, ng); 1/30 of the preamp tail} -60 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -630 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -600 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 20 -570 0 0 {name=l3 lab=CR}
C {lab_pin.sym} 20 -600 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -400 0 0 {name=MRA l=0.6u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica pair, gate at GA (about 0.2 V, so the pair keeps Vsd >= 0.25 V above the nMOS diodes): 2 uA on W/L 18, the main pair's density (60 uA on 533); L=0.6u doubles the area for sigma(Vos) about 0.9 mV against dV 21 mV; well on CR like the main pair} -360 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} -280 -430 0 0 {name=l5 lab=CR}
C {lab_pin.sym} -320 -400 0 0 {name=l6 lab=GA}
C {lab_pin.sym} -280 -370 0 0 {name=l7 lab=DA}
C {lab_pin.sym} -280 -400 0 0 {name=l8 lab=CR}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -400 0 0 {name=MRB l=0.6u w=10.8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {replica pair, gate at dV: same as MRA} 140 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -430 0 0 {name=l9 lab=CR}
C {lab_pin.sym} 180 -400 0 0 {name=l10 lab=GB}
C {lab_pin.sym} 220 -370 0 0 {name=l11 lab=DB}
C {lab_pin.sym} 220 -400 0 0 {name=l12 lab=CR}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MIR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dV current about 2.4 uA: one 4 um finger of the PB diode (more than 2 uA at its 1 V Vsd), so dV follows the bench current} 540 -550 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -630 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -600 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 620 -570 0 0 {name=l15 lab=GB}
C {lab_pin.sym} 620 -600 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R1 w=1e-6 l=12e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {dV resistor about 3 kOhm: 3 uA x R1 = 9.6 mV sets the DAC range (7.5 um gave +/-19.2 mV at the pins with the shifter's measured a = 0.54, 3.0 sigma of the untrimmed offset: the model's yield record; 12 um: about +/-24.6 mV and 0.78 mV a step at tt, +/-19 mV at ss, +/-31 mV at ff, blk_preamp with a = 0.54, F4); rppd for its low tempco (170 ppm/K); dV stays small against the pair's tanh} 540 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -430 0 0 {name=l17 lab=GB}
C {lab_pin.sym} 600 -370 0 0 {name=l18 lab=GA}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=R2 w=0.5e-6 l=150e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {replica gate level about 77 kOhm: lifts GA to about 0.23 V (the main pair's gates sit near VR + signal); rppd so it stays put over corners} 540 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -230 0 0 {name=l39 lab=GA}
C {lab_pin.sym} 600 -170 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MN2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode for I2 (about 2.3 uA); L=2u: long enough that the copies hold to a few % against Vds (DIBL), short enough that DA and DB settle within 35 ns of the supply ramp (F3)} 140 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l19 lab=DB}
C {lab_pin.sym} 180 -200 0 0 {name=l20 lab=DB}
C {lab_pin.sym} 220 -170 0 0 {name=l21 lab=VSS}
C {lab_pin.sym} 220 -200 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -500 -200 0 0 {name=MN5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1 copy of I2 taken out of DA, so DA keeps I1 - I2} -560 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -480 -230 0 0 {name=l23 lab=DA}
C {lab_pin.sym} -520 -200 0 0 {name=l24 lab=DB}
C {lab_pin.sym} -480 -170 0 0 {name=l25 lab=VSS}
C {lab_pin.sym} -480 -200 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -200 0 0 {name=MN1 l=2u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {diode for the difference I1 - I2 = gm_rep dV (about 1 uA); w=0.8u puts it at MN2's density so DA sits at DB and MN5 copies I2 at equal Vds} -260 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} -180 -230 0 0 {name=l27 lab=DA}
C {lab_pin.sym} -220 -200 0 0 {name=l28 lab=DA}
C {lab_pin.sym} -180 -170 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} -180 -200 0 0 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -200 0 0 {name=MN6 l=2u w=3.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4:1 copy of MN1 into the DAC reference diode: 4 uA pulls PD from VDD within 35 ns of the ramp (F3)} 840 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -230 0 0 {name=l31 lab=PD}
C {lab_pin.sym} 880 -200 0 0 {name=l32 lab=DA}
C {lab_pin.sym} 920 -170 0 0 {name=l33 lab=VSS}
C {lab_pin.sym} 920 -200 0 0 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -400 0 0 {name=MP3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {DAC reference diode, eight units: Iu = 4 gm_rep dV / 8} 840 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -430 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 880 -400 0 0 {name=l36 lab=PD}
C {lab_pin.sym} 920 -370 0 0 {name=l37 lab=PD}
C {lab_pin.sym} 920 -400 0 0 {name=l38 lab=VDD}
T {---- bits: unit sources 2^k x (w=1u l=0.5u): 71 unit gates on PD; L=0.5u keeps PD near 0.3 pF so the bias settles before the search (F3), at about 8 % unit matching (0.5 LSB at the MSB); Vsd >= 0.4 V everywhere so no cascode; pMOS steering pair on VDD wells, gate TkB steers to VOP, TkD to VON; two inverters give TkB and a matched TkD, each node loaded by a gate-capacitor pair} 0 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MU0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 0 source: 1 unit} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l102 lab=PD}
C {lab_pin.sym} 20 30 0 0 {name=l103 lab=X0}
C {lab_pin.sym} 20 0 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 200 0 0 {name=MSP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP: minimum L for low charge, w=1u} -160 250 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 170 0 0 {name=l105 lab=X0}
C {lab_pin.sym} -120 200 0 0 {name=l106 lab=T0B}
C {lab_pin.sym} -80 230 0 0 {name=l107 lab=VOP}
C {lab_pin.sym} -80 200 0 0 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 200 0 0 {name=MSN0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON: as MSP0} 90 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 170 0 0 {name=l109 lab=X0}
C {lab_pin.sym} 130 200 0 0 {name=l110 lab=T0D}
C {lab_pin.sym} 170 230 0 0 {name=l111 lab=VON}
C {lab_pin.sym} 170 200 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 400 0 0 {name=MI1P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T0 -> T0B, minimum logic} -160 450 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 370 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} -120 400 0 0 {name=l114 lab=T0}
C {lab_pin.sym} -80 430 0 0 {name=l115 lab=T0B}
C {lab_pin.sym} -80 400 0 0 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 550 0 0 {name=MI1N0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} -160 600 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 520 0 0 {name=l117 lab=T0B}
C {lab_pin.sym} -120 550 0 0 {name=l118 lab=T0}
C {lab_pin.sym} -80 580 0 0 {name=l119 lab=VSS}
C {lab_pin.sym} -80 550 0 0 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 400 0 0 {name=MI2P0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T0B -> T0D} 90 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 370 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 130 400 0 0 {name=l122 lab=T0B}
C {lab_pin.sym} 170 430 0 0 {name=l123 lab=T0D}
C {lab_pin.sym} 170 400 0 0 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 550 0 0 {name=MI2N0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 90 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 520 0 0 {name=l125 lab=T0D}
C {lab_pin.sym} 130 550 0 0 {name=l126 lab=T0B}
C {lab_pin.sym} 170 580 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 170 550 0 0 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MU1 l=0.5u w=2u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 1 source: 2 units} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l201 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l202 lab=PD}
C {lab_pin.sym} 620 30 0 0 {name=l203 lab=X1}
C {lab_pin.sym} 620 0 0 0 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 200 0 0 {name=MSP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP, w=1u} 440 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 170 0 0 {name=l205 lab=X1}
C {lab_pin.sym} 480 200 0 0 {name=l206 lab=T1B}
C {lab_pin.sym} 520 230 0 0 {name=l207 lab=VOP}
C {lab_pin.sym} 520 200 0 0 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 200 0 0 {name=MSN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON, w=1u} 690 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 170 0 0 {name=l209 lab=X1}
C {lab_pin.sym} 730 200 0 0 {name=l210 lab=T1D}
C {lab_pin.sym} 770 230 0 0 {name=l211 lab=VON}
C {lab_pin.sym} 770 200 0 0 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=MI1P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T1 -> T1B} 440 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 370 0 0 {name=l213 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l214 lab=T1}
C {lab_pin.sym} 520 430 0 0 {name=l215 lab=T1B}
C {lab_pin.sym} 520 400 0 0 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 550 0 0 {name=MI1N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 440 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 520 0 0 {name=l217 lab=T1B}
C {lab_pin.sym} 480 550 0 0 {name=l218 lab=T1}
C {lab_pin.sym} 520 580 0 0 {name=l219 lab=VSS}
C {lab_pin.sym} 520 550 0 0 {name=l220 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 400 0 0 {name=MI2P1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T1B -> T1D} 690 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 370 0 0 {name=l221 lab=VDD}
C {lab_pin.sym} 730 400 0 0 {name=l222 lab=T1B}
C {lab_pin.sym} 770 430 0 0 {name=l223 lab=T1D}
C {lab_pin.sym} 770 400 0 0 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 550 0 0 {name=MI2N1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 690 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 520 0 0 {name=l225 lab=T1D}
C {lab_pin.sym} 730 550 0 0 {name=l226 lab=T1B}
C {lab_pin.sym} 770 580 0 0 {name=l227 lab=VSS}
C {lab_pin.sym} 770 550 0 0 {name=l228 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MU2 l=0.5u w=4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 2 source: 4 units} 1140 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l301 lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l302 lab=PD}
C {lab_pin.sym} 1220 30 0 0 {name=l303 lab=X2}
C {lab_pin.sym} 1220 0 0 0 {name=l304 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 200 0 0 {name=MSP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP, w=1u} 1040 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 170 0 0 {name=l305 lab=X2}
C {lab_pin.sym} 1080 200 0 0 {name=l306 lab=T2B}
C {lab_pin.sym} 1120 230 0 0 {name=l307 lab=VOP}
C {lab_pin.sym} 1120 200 0 0 {name=l308 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 200 0 0 {name=MSN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON, w=1u} 1290 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 170 0 0 {name=l309 lab=X2}
C {lab_pin.sym} 1330 200 0 0 {name=l310 lab=T2D}
C {lab_pin.sym} 1370 230 0 0 {name=l311 lab=VON}
C {lab_pin.sym} 1370 200 0 0 {name=l312 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 400 0 0 {name=MI1P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T2 -> T2B} 1040 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 370 0 0 {name=l313 lab=VDD}
C {lab_pin.sym} 1080 400 0 0 {name=l314 lab=T2}
C {lab_pin.sym} 1120 430 0 0 {name=l315 lab=T2B}
C {lab_pin.sym} 1120 400 0 0 {name=l316 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 550 0 0 {name=MI1N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 1040 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 520 0 0 {name=l317 lab=T2B}
C {lab_pin.sym} 1080 550 0 0 {name=l318 lab=T2}
C {lab_pin.sym} 1120 580 0 0 {name=l319 lab=VSS}
C {lab_pin.sym} 1120 550 0 0 {name=l320 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 400 0 0 {name=MI2P2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T2B -> T2D} 1290 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 370 0 0 {name=l321 lab=VDD}
C {lab_pin.sym} 1330 400 0 0 {name=l322 lab=T2B}
C {lab_pin.sym} 1370 430 0 0 {name=l323 lab=T2D}
C {lab_pin.sym} 1370 400 0 0 {name=l324 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 550 0 0 {name=MI2N2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 1290 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 520 0 0 {name=l325 lab=T2D}
C {lab_pin.sym} 1330 550 0 0 {name=l326 lab=T2B}
C {lab_pin.sym} 1370 580 0 0 {name=l327 lab=VSS}
C {lab_pin.sym} 1370 550 0 0 {name=l328 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MU3 l=0.5u w=8u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 3 source: 8 units} 1740 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l401 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l402 lab=PD}
C {lab_pin.sym} 1820 30 0 0 {name=l403 lab=X3}
C {lab_pin.sym} 1820 0 0 0 {name=l404 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 200 0 0 {name=MSP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP, w=1u} 1640 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 170 0 0 {name=l405 lab=X3}
C {lab_pin.sym} 1680 200 0 0 {name=l406 lab=T3B}
C {lab_pin.sym} 1720 230 0 0 {name=l407 lab=VOP}
C {lab_pin.sym} 1720 200 0 0 {name=l408 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 200 0 0 {name=MSN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON, w=1u} 1890 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 170 0 0 {name=l409 lab=X3}
C {lab_pin.sym} 1930 200 0 0 {name=l410 lab=T3D}
C {lab_pin.sym} 1970 230 0 0 {name=l411 lab=VON}
C {lab_pin.sym} 1970 200 0 0 {name=l412 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 400 0 0 {name=MI1P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T3 -> T3B} 1640 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 370 0 0 {name=l413 lab=VDD}
C {lab_pin.sym} 1680 400 0 0 {name=l414 lab=T3}
C {lab_pin.sym} 1720 430 0 0 {name=l415 lab=T3B}
C {lab_pin.sym} 1720 400 0 0 {name=l416 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 550 0 0 {name=MI1N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 1640 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 520 0 0 {name=l417 lab=T3B}
C {lab_pin.sym} 1680 550 0 0 {name=l418 lab=T3}
C {lab_pin.sym} 1720 580 0 0 {name=l419 lab=VSS}
C {lab_pin.sym} 1720 550 0 0 {name=l420 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 400 0 0 {name=MI2P3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T3B -> T3D} 1890 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 370 0 0 {name=l421 lab=VDD}
C {lab_pin.sym} 1930 400 0 0 {name=l422 lab=T3B}
C {lab_pin.sym} 1970 430 0 0 {name=l423 lab=T3D}
C {lab_pin.sym} 1970 400 0 0 {name=l424 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 550 0 0 {name=MI2N3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 1890 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 520 0 0 {name=l425 lab=T3D}
C {lab_pin.sym} 1930 550 0 0 {name=l426 lab=T3B}
C {lab_pin.sym} 1970 580 0 0 {name=l427 lab=VSS}
C {lab_pin.sym} 1970 550 0 0 {name=l428 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MU4 l=0.5u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 4 source: 16 units} 2340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 2420 -30 0 0 {name=l501 lab=VDD}
C {lab_pin.sym} 2380 0 0 0 {name=l502 lab=PD}
C {lab_pin.sym} 2420 30 0 0 {name=l503 lab=X4}
C {lab_pin.sym} 2420 0 0 0 {name=l504 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 200 0 0 {name=MSP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP, w=2u for 8 uA} 2240 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 170 0 0 {name=l505 lab=X4}
C {lab_pin.sym} 2280 200 0 0 {name=l506 lab=T4B}
C {lab_pin.sym} 2320 230 0 0 {name=l507 lab=VOP}
C {lab_pin.sym} 2320 200 0 0 {name=l508 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 200 0 0 {name=MSN4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON, w=2u} 2490 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 170 0 0 {name=l509 lab=X4}
C {lab_pin.sym} 2530 200 0 0 {name=l510 lab=T4D}
C {lab_pin.sym} 2570 230 0 0 {name=l511 lab=VON}
C {lab_pin.sym} 2570 200 0 0 {name=l512 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 400 0 0 {name=MI1P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T4 -> T4B} 2240 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 370 0 0 {name=l513 lab=VDD}
C {lab_pin.sym} 2280 400 0 0 {name=l514 lab=T4}
C {lab_pin.sym} 2320 430 0 0 {name=l515 lab=T4B}
C {lab_pin.sym} 2320 400 0 0 {name=l516 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 550 0 0 {name=MI1N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 2240 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 520 0 0 {name=l517 lab=T4B}
C {lab_pin.sym} 2280 550 0 0 {name=l518 lab=T4}
C {lab_pin.sym} 2320 580 0 0 {name=l519 lab=VSS}
C {lab_pin.sym} 2320 550 0 0 {name=l520 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 400 0 0 {name=MI2P4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T4B -> T4D} 2490 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 370 0 0 {name=l521 lab=VDD}
C {lab_pin.sym} 2530 400 0 0 {name=l522 lab=T4B}
C {lab_pin.sym} 2570 430 0 0 {name=l523 lab=T4D}
C {lab_pin.sym} 2570 400 0 0 {name=l524 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 550 0 0 {name=MI2N4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 2490 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 520 0 0 {name=l525 lab=T4D}
C {lab_pin.sym} 2530 550 0 0 {name=l526 lab=T4B}
C {lab_pin.sym} 2570 580 0 0 {name=l527 lab=VSS}
C {lab_pin.sym} 2570 550 0 0 {name=l528 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 0 0 0 {name=MU5 l=0.5u w=32u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit 5 (MSB) source: 32 units} 2940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -30 0 0 {name=l601 lab=VDD}
C {lab_pin.sym} 2980 0 0 0 {name=l602 lab=PD}
C {lab_pin.sym} 3020 30 0 0 {name=l603 lab=X5}
C {lab_pin.sym} 3020 0 0 0 {name=l604 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=MSP5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VOP, w=4u for 16 uA} 2840 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 170 0 0 {name=l605 lab=X5}
C {lab_pin.sym} 2880 200 0 0 {name=l606 lab=T5B}
C {lab_pin.sym} 2920 230 0 0 {name=l607 lab=VOP}
C {lab_pin.sym} 2920 200 0 0 {name=l608 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 200 0 0 {name=MSN5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {steer to VON, w=4u} 3090 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 170 0 0 {name=l609 lab=X5}
C {lab_pin.sym} 3130 200 0 0 {name=l610 lab=T5D}
C {lab_pin.sym} 3170 230 0 0 {name=l611 lab=VON}
C {lab_pin.sym} 3170 200 0 0 {name=l612 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 400 0 0 {name=MI1P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T5 -> T5B} 2840 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 370 0 0 {name=l613 lab=VDD}
C {lab_pin.sym} 2880 400 0 0 {name=l614 lab=T5}
C {lab_pin.sym} 2920 430 0 0 {name=l615 lab=T5B}
C {lab_pin.sym} 2920 400 0 0 {name=l616 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 550 0 0 {name=MI1N5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 2840 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 520 0 0 {name=l617 lab=T5B}
C {lab_pin.sym} 2880 550 0 0 {name=l618 lab=T5}
C {lab_pin.sym} 2920 580 0 0 {name=l619 lab=VSS}
C {lab_pin.sym} 2920 550 0 0 {name=l620 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 400 0 0 {name=MI2P5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter T5B -> T5D} 3090 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 370 0 0 {name=l621 lab=VDD}
C {lab_pin.sym} 3130 400 0 0 {name=l622 lab=T5B}
C {lab_pin.sym} 3170 430 0 0 {name=l623 lab=T5D}
C {lab_pin.sym} 3170 400 0 0 {name=l624 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 550 0 0 {name=MI2N5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter nMOS} 3090 600 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 520 0 0 {name=l625 lab=T5D}
C {lab_pin.sym} 3130 550 0 0 {name=l626 lab=T5B}
C {lab_pin.sym} 3170 580 0 0 {name=l627 lab=VSS}
C {lab_pin.sym} 3170 550 0 0 {name=l628 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 750 0 0 {name=MCBN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on TkB: nMOS 1 / 0.5, about 7 fF while TkB is high; the pMOS below holds it while TkB is low. TkD carries the same pair. They slow the edge of TkB and load TkD, so the charge that a TkB edge couples through the second inverter does not lift TkD past VDD or pull it under VSS; on TkB the pair does the same against the pin edge (bench stress_trim: within 1.45 V at ss, 1.32 V, -40 C). mm_ok=0 on every such capacitor: a load on a logic node, whose mismatch bears on no figure, takes no mismatch draw, so the draws of the devices netlisted after it stay those the offset rows were read with} -160 800 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 720 0 0 {name=l700 lab=VSS}
C {lab_pin.sym} -120 750 0 0 {name=l701 lab=T0B}
C {lab_pin.sym} -80 780 0 0 {name=l702 lab=VSS}
C {lab_pin.sym} -80 750 0 0 {name=l703 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 900 0 0 {name=MCBP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T0B, pMOS 1 / 0.5 (while it is low)} -160 950 0 0 0.2 0.2 {}
C {lab_pin.sym} -80 870 0 0 {name=l704 lab=VDD}
C {lab_pin.sym} -120 900 0 0 {name=l705 lab=T0B}
C {lab_pin.sym} -80 930 0 0 {name=l706 lab=VDD}
C {lab_pin.sym} -80 900 0 0 {name=l707 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 750 0 0 {name=MCDN0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on TkD, nMOS 1 / 0.5, as on TkB} 90 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 720 0 0 {name=l708 lab=VSS}
C {lab_pin.sym} 130 750 0 0 {name=l709 lab=T0D}
C {lab_pin.sym} 170 780 0 0 {name=l710 lab=VSS}
C {lab_pin.sym} 170 750 0 0 {name=l711 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 900 0 0 {name=MCDP0 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T0D, pMOS 1 / 0.5 (while it is low)} 90 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 170 870 0 0 {name=l712 lab=VDD}
C {lab_pin.sym} 130 900 0 0 {name=l713 lab=T0D}
C {lab_pin.sym} 170 930 0 0 {name=l714 lab=VDD}
C {lab_pin.sym} 170 900 0 0 {name=l715 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 750 0 0 {name=MCBN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T1B, as bit 0} 440 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 720 0 0 {name=l716 lab=VSS}
C {lab_pin.sym} 480 750 0 0 {name=l717 lab=T1B}
C {lab_pin.sym} 520 780 0 0 {name=l718 lab=VSS}
C {lab_pin.sym} 520 750 0 0 {name=l719 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 900 0 0 {name=MCBP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T1B, pMOS 1 / 0.5 (while it is low)} 440 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 870 0 0 {name=l720 lab=VDD}
C {lab_pin.sym} 480 900 0 0 {name=l721 lab=T1B}
C {lab_pin.sym} 520 930 0 0 {name=l722 lab=VDD}
C {lab_pin.sym} 520 900 0 0 {name=l723 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 750 0 0 {name=MCDN1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T1D, as bit 0} 690 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 720 0 0 {name=l724 lab=VSS}
C {lab_pin.sym} 730 750 0 0 {name=l725 lab=T1D}
C {lab_pin.sym} 770 780 0 0 {name=l726 lab=VSS}
C {lab_pin.sym} 770 750 0 0 {name=l727 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 900 0 0 {name=MCDP1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T1D, pMOS 1 / 0.5 (while it is low)} 690 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 770 870 0 0 {name=l728 lab=VDD}
C {lab_pin.sym} 730 900 0 0 {name=l729 lab=T1D}
C {lab_pin.sym} 770 930 0 0 {name=l730 lab=VDD}
C {lab_pin.sym} 770 900 0 0 {name=l731 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 750 0 0 {name=MCBN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T2B, as bit 0} 1040 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 720 0 0 {name=l732 lab=VSS}
C {lab_pin.sym} 1080 750 0 0 {name=l733 lab=T2B}
C {lab_pin.sym} 1120 780 0 0 {name=l734 lab=VSS}
C {lab_pin.sym} 1120 750 0 0 {name=l735 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 900 0 0 {name=MCBP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T2B, pMOS 1 / 0.5 (while it is low)} 1040 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 870 0 0 {name=l736 lab=VDD}
C {lab_pin.sym} 1080 900 0 0 {name=l737 lab=T2B}
C {lab_pin.sym} 1120 930 0 0 {name=l738 lab=VDD}
C {lab_pin.sym} 1120 900 0 0 {name=l739 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1350 750 0 0 {name=MCDN2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T2D, as bit 0} 1290 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 720 0 0 {name=l740 lab=VSS}
C {lab_pin.sym} 1330 750 0 0 {name=l741 lab=T2D}
C {lab_pin.sym} 1370 780 0 0 {name=l742 lab=VSS}
C {lab_pin.sym} 1370 750 0 0 {name=l743 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1350 900 0 0 {name=MCDP2 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T2D, pMOS 1 / 0.5 (while it is low)} 1290 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1370 870 0 0 {name=l744 lab=VDD}
C {lab_pin.sym} 1330 900 0 0 {name=l745 lab=T2D}
C {lab_pin.sym} 1370 930 0 0 {name=l746 lab=VDD}
C {lab_pin.sym} 1370 900 0 0 {name=l747 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 750 0 0 {name=MCBN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T3B, as bit 0} 1640 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 720 0 0 {name=l748 lab=VSS}
C {lab_pin.sym} 1680 750 0 0 {name=l749 lab=T3B}
C {lab_pin.sym} 1720 780 0 0 {name=l750 lab=VSS}
C {lab_pin.sym} 1720 750 0 0 {name=l751 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 900 0 0 {name=MCBP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T3B, pMOS 1 / 0.5 (while it is low)} 1640 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 870 0 0 {name=l752 lab=VDD}
C {lab_pin.sym} 1680 900 0 0 {name=l753 lab=T3B}
C {lab_pin.sym} 1720 930 0 0 {name=l754 lab=VDD}
C {lab_pin.sym} 1720 900 0 0 {name=l755 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1950 750 0 0 {name=MCDN3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T3D, as bit 0} 1890 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 720 0 0 {name=l756 lab=VSS}
C {lab_pin.sym} 1930 750 0 0 {name=l757 lab=T3D}
C {lab_pin.sym} 1970 780 0 0 {name=l758 lab=VSS}
C {lab_pin.sym} 1970 750 0 0 {name=l759 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 900 0 0 {name=MCDP3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T3D, pMOS 1 / 0.5 (while it is low)} 1890 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 1970 870 0 0 {name=l760 lab=VDD}
C {lab_pin.sym} 1930 900 0 0 {name=l761 lab=T3D}
C {lab_pin.sym} 1970 930 0 0 {name=l762 lab=VDD}
C {lab_pin.sym} 1970 900 0 0 {name=l763 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 750 0 0 {name=MCBN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T4B, as bit 0} 2240 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 720 0 0 {name=l764 lab=VSS}
C {lab_pin.sym} 2280 750 0 0 {name=l765 lab=T4B}
C {lab_pin.sym} 2320 780 0 0 {name=l766 lab=VSS}
C {lab_pin.sym} 2320 750 0 0 {name=l767 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 900 0 0 {name=MCBP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T4B, pMOS 1 / 0.5 (while it is low)} 2240 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2320 870 0 0 {name=l768 lab=VDD}
C {lab_pin.sym} 2280 900 0 0 {name=l769 lab=T4B}
C {lab_pin.sym} 2320 930 0 0 {name=l770 lab=VDD}
C {lab_pin.sym} 2320 900 0 0 {name=l771 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2550 750 0 0 {name=MCDN4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T4D, as bit 0} 2490 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 720 0 0 {name=l772 lab=VSS}
C {lab_pin.sym} 2530 750 0 0 {name=l773 lab=T4D}
C {lab_pin.sym} 2570 780 0 0 {name=l774 lab=VSS}
C {lab_pin.sym} 2570 750 0 0 {name=l775 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2550 900 0 0 {name=MCDP4 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T4D, pMOS 1 / 0.5 (while it is low)} 2490 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2570 870 0 0 {name=l776 lab=VDD}
C {lab_pin.sym} 2530 900 0 0 {name=l777 lab=T4D}
C {lab_pin.sym} 2570 930 0 0 {name=l778 lab=VDD}
C {lab_pin.sym} 2570 900 0 0 {name=l779 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 750 0 0 {name=MCBN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T5B, as bit 0} 2840 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 720 0 0 {name=l780 lab=VSS}
C {lab_pin.sym} 2880 750 0 0 {name=l781 lab=T5B}
C {lab_pin.sym} 2920 780 0 0 {name=l782 lab=VSS}
C {lab_pin.sym} 2920 750 0 0 {name=l783 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 900 0 0 {name=MCBP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T5B, pMOS 1 / 0.5 (while it is low)} 2840 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 2920 870 0 0 {name=l784 lab=VDD}
C {lab_pin.sym} 2880 900 0 0 {name=l785 lab=T5B}
C {lab_pin.sym} 2920 930 0 0 {name=l786 lab=VDD}
C {lab_pin.sym} 2920 900 0 0 {name=l787 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3150 750 0 0 {name=MCDN5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T5D, as bit 0} 3090 800 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 720 0 0 {name=l788 lab=VSS}
C {lab_pin.sym} 3130 750 0 0 {name=l789 lab=T5D}
C {lab_pin.sym} 3170 780 0 0 {name=l790 lab=VSS}
C {lab_pin.sym} 3170 750 0 0 {name=l791 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3150 900 0 0 {name=MCDP5 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m mm_ok=0"}
T {gate capacitor on T5D, pMOS 1 / 0.5 (while it is low)} 3090 950 0 0 0.2 0.2 {}
C {lab_pin.sym} 3170 870 0 0 {name=l792 lab=VDD}
C {lab_pin.sym} 3130 900 0 0 {name=l793 lab=T5D}
C {lab_pin.sym} 3170 930 0 0 {name=l794 lab=VDD}
C {lab_pin.sym} 3170 900 0 0 {name=l795 lab=VDD}
