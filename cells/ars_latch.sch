v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_latch: pMOS-input StrongARM (the preamp outputs sit at 0.15..0.25 V), output inverters,
an SR stage driven from SA/SB (SAN/SBN) with a weak keeper that holds OUT through reset,
VALID = a side has regenerated. LCLK high: reset (OA, OB to VSS and equalised, XA, XB equalised, VALID low); LCLK low: evaluate.
OUT high when VOP > VON.} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -380 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=LCLK}
C {ipin.sym} -400 -320 0 0 {name=p4 lab=VOP}
C {ipin.sym} -400 -300 0 0 {name=p5 lab=VON}
C {opin.sym} -400 -280 0 0 {name=p6 lab=OUT}
C {opin.sym} -400 -260 0 0 {name=p7 lab=OUTB}
C {opin.sym} -400 -240 0 0 {name=p8 lab=VALID}

C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MT l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l2 lab=LCLK}
C {lab_pin.sym} 220 -270 0 0 {name=l3 lab=NT}
C {lab_pin.sym} 220 -300 0 0 {name=l4 lab=VDD}
T {tail: short L, 16u: a strong start charges XA, XB and the outputs fast, and the pair keeps Vsd} 260 -310 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MI1 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=NT}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=VOP}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=XA}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=NT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=MI2 l=0.3u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=NT}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=VON}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=XB}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=NT}
T {input pair: 8u x 0.3u = 2.4 um2 each, latch offset sigma about 1.4 mV (Avt 2.2 mV um, review R4);
L 0.3u lowers |Vth| for ss cold (review R8); 8u carries the regeneration current.
n-wells of the input and cross pMOS on NT: no body effect, and XA, XB kicked below ground
at the strobe edge no longer see VDD across their junction (stress, ff: 1.52 V with wells on VDD)} 460 -120 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=XA}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=OB}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=OA}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=NT}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP2 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=XB}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=OA}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=OB}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=NT}
T {cross-coupled pMOS: 5u x 0.13u; at ss -40 C longer L (0.2u, 0.3u) regenerates slower in blk_latch: its gate load on OA/OB costs more than its lower Vth buys} 460 90 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MN1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l21 lab=OA}
C {lab_pin.sym} -20 300 0 0 {name=l22 lab=OB}
C {lab_pin.sym} 20 330 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MN2 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 0 {name=l25 lab=OB}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=OA}
C {lab_pin.sym} 420 330 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 300 0 0 {name=l28 lab=VSS}
T {cross-coupled nMOS: L 0.3u, the most current per gate area at ss cold (reverse short-channel effect: 0.13u carries a tenth at Vgs 0.5 V, 0.5u no more than 0.3u); 4u: OA and OB regenerate about 0.5 V above ground at ss -40 C, where this pair sets the e-fold time} 460 290 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MR1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 0 {name=l29 lab=OA}
C {lab_pin.sym} -20 500 0 0 {name=l30 lab=LCLK}
C {lab_pin.sym} 20 530 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 500 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 500 0 0 {name=MR2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l33 lab=OB}
C {lab_pin.sym} 180 500 0 0 {name=l34 lab=LCLK}
C {lab_pin.sym} 220 530 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 220 500 0 0 {name=l36 lab=VSS}
T {reset switches on OA, OB only: 0.2u with the OA-OB equaliser clears them within the reset; 0.5u cost about 60 ps at ss -40 C (drain load and the LCLK edge through its overlap). XA, XB are not reset: they fall through the cross pMOS to about |Vtp| and start there, not from ground} 660 490 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -100 0 0 {name=MIAP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 980 -100 0 0 {name=l46 lab=OA}
C {lab_pin.sym} 1020 -70 0 0 {name=l47 lab=SA}
C {lab_pin.sym} 1020 -100 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MIAN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l49 lab=SA}
C {lab_pin.sym} 980 100 0 0 {name=l50 lab=OA}
C {lab_pin.sym} 1020 130 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1020 100 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=MIBP l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l54 lab=OB}
C {lab_pin.sym} 1220 -70 0 0 {name=l55 lab=SB}
C {lab_pin.sym} 1220 -100 0 0 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MIBN l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l57 lab=SB}
C {lab_pin.sym} 1180 100 0 0 {name=l58 lab=OB}
C {lab_pin.sym} 1220 130 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1220 100 0 0 {name=l60 lab=VSS}
T {output inverters, equal on both sides so OA and OB carry the same load; SA, SB are high in reset; 0.8u nMOS: SA/SB fall is the timed edge, the rise has the reset} 1000 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=MEQ l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 470 0 0 {name=l200 lab=OA}
C {lab_pin.sym} 380 500 0 0 {name=l201 lab=LCLK}
C {lab_pin.sym} 420 530 0 0 {name=l202 lab=OB}
C {lab_pin.sym} 420 500 0 0 {name=l203 lab=VSS}
T {OA-OB equaliser in reset: the winner's charge (and NT's, through its cross pMOS) leaves through both reset switches and lifts the loser, whose cross nMOS then pulls the winner down; without it the winner was still 0.12 V up at the next strobe (tcq, ss -40 C, 1.0 V) and the latch favoured the other sign by more than 10 mV} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -100 0 0 {name=MEX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 0 {name=l204 lab=XA}
C {lab_pin.sym} 180 -100 0 0 {name=l205 lab=LCLK}
C {lab_pin.sym} 220 -70 0 0 {name=l206 lab=XB}
C {lab_pin.sym} 220 -100 0 0 {name=l207 lab=VSS}
T {XA-XB equaliser in reset: XA, XB settle near |Vtp| from where the last decision left them, only 0.5 to 0.6 V under VDD; 0.5u left about 0.3 mV between them at the strobe, enough for a wrong sign at 0.1 mV (blk_latch ss 1.08 V); 1u: none} 200 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -300 0 0 {name=MJAP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -330 0 0 {name=l208 lab=VDD}
C {lab_pin.sym} 1380 -300 0 0 {name=l209 lab=SA}
C {lab_pin.sym} 1420 -270 0 0 {name=l210 lab=SAN}
C {lab_pin.sym} 1420 -300 0 0 {name=l211 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -200 0 0 {name=MJAN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 0 {name=l212 lab=SAN}
C {lab_pin.sym} 1380 -200 0 0 {name=l213 lab=SA}
C {lab_pin.sym} 1420 -170 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 1420 -200 0 0 {name=l215 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MJBP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l216 lab=VDD}
C {lab_pin.sym} 1380 300 0 0 {name=l217 lab=SB}
C {lab_pin.sym} 1420 330 0 0 {name=l218 lab=SBN}
C {lab_pin.sym} 1420 300 0 0 {name=l219 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MJBN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l220 lab=SBN}
C {lab_pin.sym} 1380 400 0 0 {name=l221 lab=SB}
C {lab_pin.sym} 1420 430 0 0 {name=l222 lab=VSS}
C {lab_pin.sym} 1420 400 0 0 {name=l223 lab=VSS}
T {SAN, SBN: the OUT pull-downs' gates, one gate after SA/SB; 2u pMOS: the rise is the timed edge} 1400 460 0 0 0.2 0.2 {}


C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -300 0 0 {name=MOP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 0 {name=l1000 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l1001 lab=SB}
C {lab_pin.sym} 1620 -270 0 0 {name=l1002 lab=OUT}
C {lab_pin.sym} 1620 -300 0 0 {name=l1003 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -100 0 0 {name=MON l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l1004 lab=OUT}
C {lab_pin.sym} 1580 -100 0 0 {name=l1005 lab=SAN}
C {lab_pin.sym} 1620 -70 0 0 {name=l1006 lab=VSS}
C {lab_pin.sym} 1620 -100 0 0 {name=l1007 lab=VSS}
T {OUT stage: up on SB falling (OB won), down on SAN rising (OA won). Nothing but the SA/SB inverters hangs on OA/OB: a gate there whose drain is OUT loads OA or OB by the last decision (1u on OA: a wrong sign at 0.1 mV after a decision of the same sign, blk_latch ss)} 1600 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -300 0 0 {name=MOBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 0 {name=l1008 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l1009 lab=SA}
C {lab_pin.sym} 2020 -270 0 0 {name=l1010 lab=OUTB}
C {lab_pin.sym} 2020 -300 0 0 {name=l1011 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -100 0 0 {name=MOBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -130 0 0 {name=l1012 lab=OUTB}
C {lab_pin.sym} 1980 -100 0 0 {name=l1013 lab=SBN}
C {lab_pin.sym} 2020 -70 0 0 {name=l1014 lab=VSS}
C {lab_pin.sym} 2020 -100 0 0 {name=l1015 lab=VSS}
T {OUTB stage, the mirror: OA and OB carry the same load} 2000 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MKP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l1016 lab=VDD}
C {lab_pin.sym} 1580 100 0 0 {name=l1017 lab=OUTB}
C {lab_pin.sym} 1620 130 0 0 {name=l1018 lab=OUT}
C {lab_pin.sym} 1620 100 0 0 {name=l1019 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=MKN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 0 {name=l1020 lab=OUT}
C {lab_pin.sym} 1580 300 0 0 {name=l1021 lab=OUTB}
C {lab_pin.sym} 1620 330 0 0 {name=l1022 lab=VSS}
C {lab_pin.sym} 1620 300 0 0 {name=l1023 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=MKBP l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 70 0 0 {name=l1024 lab=VDD}
C {lab_pin.sym} 1980 100 0 0 {name=l1025 lab=OUT}
C {lab_pin.sym} 2020 130 0 0 {name=l1026 lab=OUTB}
C {lab_pin.sym} 2020 100 0 0 {name=l1027 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MKBN l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 270 0 0 {name=l1028 lab=OUTB}
C {lab_pin.sym} 1980 300 0 0 {name=l1029 lab=OUT}
C {lab_pin.sym} 2020 330 0 0 {name=l1030 lab=VSS}
C {lab_pin.sym} 2020 300 0 0 {name=l1031 lab=VSS}
T {keeper: weak cross-coupled inverters hold OUT and OUTB through reset (OA = OB = 0, SA = SB = 1: all drivers off)} 1600 380 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -300 0 0 {name=MVP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l94 lab=SA}
C {lab_pin.sym} 2420 -270 0 0 {name=l95 lab=VALID}
C {lab_pin.sym} 2420 -300 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -300 0 0 {name=MVP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l98 lab=SB}
C {lab_pin.sym} 2620 -270 0 0 {name=l99 lab=VALID}
C {lab_pin.sym} 2620 -300 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MVN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 0 {name=l101 lab=VALID}
C {lab_pin.sym} 2380 -100 0 0 {name=l102 lab=SA}
C {lab_pin.sym} 2420 -70 0 0 {name=l103 lab=NV}
C {lab_pin.sym} 2420 -100 0 0 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 100 0 0 {name=MVN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l105 lab=NV}
C {lab_pin.sym} 2380 100 0 0 {name=l106 lab=SB}
C {lab_pin.sym} 2420 130 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 2420 100 0 0 {name=l108 lab=VSS}
T {VALID = NAND(SA, SB): high once either side has regenerated; drives clkgen (PRE) and a buffer} 2400 -400 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=MCV l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 0 {name=l121 lab=VDD}
C {lab_pin.sym} 2380 300 0 0 {name=l122 lab=NV}
C {lab_pin.sym} 2420 330 0 0 {name=l123 lab=VDD}
C {lab_pin.sym} 2420 300 0 0 {name=l124 lab=VDD}
T {pMOS capacitor (about 15 fF, inverted while the node is low) on the VALID NAND stack node: the stress
bench at ff saw a floating stack node kicked 0.17 V below ground by its gate edge (1.485 V d-s)} 2400 380 0 0 0.2 0.2 {}
