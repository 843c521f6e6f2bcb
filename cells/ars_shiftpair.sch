v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_shiftpair: the two switched-capacitor input level shifters (INP -> VGP, INN -> VGN) in one leaf, so that the layout interdigitates the units of the two Cb. Each side: Cb holds VSHIFT - VR from precharge; the boosted TG hangs it from IN while TRK is high, so G = VR + a (IN - VSHIFT).} -400 -460 0 0 0.3 0.3 {}
T {VDD is a port for the interface only: no device here needs it (wells sit on IN and on the plate).} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -340 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -300 0 0 {name=p3 lab=INP}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=INN}
C {iopin.sym} -400 -260 0 0 {name=p5 lab=VSHIFT}
C {iopin.sym} -400 -240 0 0 {name=p6 lab=VR}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=TRK}
C {ipin.sym} -400 -200 0 0 {name=p8 lab=TRKB_BST}
C {ipin.sym} -400 -180 0 0 {name=p9 lab=PRE}
C {ipin.sym} -400 -160 0 0 {name=p10 lab=PREB}
C {opin.sym} -400 -140 0 0 {name=p11 lab=VGP}
C {opin.sym} -400 -120 0 0 {name=p12 lab=VGN}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNTGP l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input TG nMOS: booster load cap w=2u l=0.13u; carries low-CM tracking at high VDD} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=INP}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=PP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPTGP l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input TG pMOS: W at the 4u cap; L 0.2u beats 0.4u (1.35k vs 2.2k at ss 1.08 V, VIN 0.6 V: W/L wins over the lower |Vth|); well on IN, no back bias} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=INP}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRKB_BST}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=PP}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=INP}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNDUMP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy: half of MNTG, shorted on the plate, opposite phase, takes back its channel charge (R2)} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=PP}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TRKB_BST}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=PP}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPDUMP l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: half of MPTG (2u/0.2u), shorted on the plate, in the TG IN well, opposite phase (R2)} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=PP}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=TRK}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=PP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=INP}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPPREP l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge: w=24u l=0.13u (20u left 2.7 % ISI at ss on the extracted leaf, 24u 1.44 %), the PREB load cap (R3); sets most of the (Rpre + Rrst) Cb loop, 0.26 ns at ss -40 C, so ISI <= 2 % in a 1.0 ns PRE; well on the plate, not VSHIFT: worst p+ forward bias 0.15 V} -60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VSHIFT}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=PREB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=PP}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=PP}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNRSTP l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset G to VR: w=24u (with the precharge, for the extracted leaf at ss), about 1/4 of Rpre in the (Rpre + Rrst) Cb loop (ISI at ss -40 C, 1.0 ns PRE); 30u gains 0.1 % ISI for more G load and leak; G sits near 0 V at VIN 0.6 V with the real VR, so ff 105 C leak stays small; its charge at PRE off is signal-free} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=VGP}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=PRE}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VR}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CBP1 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
T {Cb 0.68 pF as 4 units of 10.48 um square (4 x 166.4 fF = 665.7 fF, the 21 um plate was 664.9 fF), interdigitated with the other side in layout: the largest Cb that keeps ISI <= 2 % at ss -40 C in a 1.0 ns PRE; a_DM only 0.54..0.59, since the real pair loads G with 0.54 pF; PLUS (top) on G, MINUS on the driven plate} 540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=VGP}
C {lab_pin.sym} 600 330 0 0 {name=l26 lab=PP}
C {sg13g2_pr/cap_cmim.sym} 900 300 0 0 {name=CBP2 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 900 270 0 0 {name=l27 lab=VGP}
C {lab_pin.sym} 900 330 0 0 {name=l28 lab=PP}
C {sg13g2_pr/cap_cmim.sym} 1200 300 0 0 {name=CBP3 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l29 lab=VGP}
C {lab_pin.sym} 1200 330 0 0 {name=l30 lab=PP}
C {sg13g2_pr/cap_cmim.sym} 1500 300 0 0 {name=CBP4 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l31 lab=VGP}
C {lab_pin.sym} 1500 330 0 0 {name=l32 lab=PP}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MNTGN l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input TG nMOS, INN side: as MNTGP} -60 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 670 0 0 {name=l33 lab=INN}
C {lab_pin.sym} -20 700 0 0 {name=l34 lab=TRK}
C {lab_pin.sym} 20 730 0 0 {name=l35 lab=PN}
C {lab_pin.sym} 20 700 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 700 0 0 {name=MPTGN l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input TG pMOS, INN side: as MPTGP} 240 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 670 0 0 {name=l37 lab=INN}
C {lab_pin.sym} 280 700 0 0 {name=l38 lab=TRKB_BST}
C {lab_pin.sym} 320 730 0 0 {name=l39 lab=PN}
C {lab_pin.sym} 320 700 0 0 {name=l40 lab=INN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=MNDUMN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy, INN side: as MNDUMP} 540 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 670 0 0 {name=l41 lab=PN}
C {lab_pin.sym} 580 700 0 0 {name=l42 lab=TRKB_BST}
C {lab_pin.sym} 620 730 0 0 {name=l43 lab=PN}
C {lab_pin.sym} 620 700 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MPDUMN l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy, INN side: as MPDUMP} 840 750 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 670 0 0 {name=l45 lab=PN}
C {lab_pin.sym} 880 700 0 0 {name=l46 lab=TRK}
C {lab_pin.sym} 920 730 0 0 {name=l47 lab=PN}
C {lab_pin.sym} 920 700 0 0 {name=l48 lab=INN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPPREN l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge, INN side: as MPPREP} -60 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 0 {name=l49 lab=VSHIFT}
C {lab_pin.sym} -20 1000 0 0 {name=l50 lab=PREB}
C {lab_pin.sym} 20 1030 0 0 {name=l51 lab=PN}
C {lab_pin.sym} 20 1000 0 0 {name=l52 lab=PN}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=MNRSTN l=0.13u w=24u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset, INN side: as MNRSTP} 240 1050 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 970 0 0 {name=l53 lab=VGN}
C {lab_pin.sym} 280 1000 0 0 {name=l54 lab=PRE}
C {lab_pin.sym} 320 1030 0 0 {name=l55 lab=VR}
C {lab_pin.sym} 320 1000 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=CBN1 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 600 970 0 0 {name=l57 lab=VGN}
C {lab_pin.sym} 600 1030 0 0 {name=l58 lab=PN}
C {sg13g2_pr/cap_cmim.sym} 900 1000 0 0 {name=CBN2 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 900 970 0 0 {name=l59 lab=VGN}
C {lab_pin.sym} 900 1030 0 0 {name=l60 lab=PN}
C {sg13g2_pr/cap_cmim.sym} 1200 1000 0 0 {name=CBN3 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 970 0 0 {name=l61 lab=VGN}
C {lab_pin.sym} 1200 1030 0 0 {name=l62 lab=PN}
C {sg13g2_pr/cap_cmim.sym} 1500 1000 0 0 {name=CBN4 model=cap_cmim w=10.48u l=10.48u m=1 spiceprefix=X}
C {lab_pin.sym} 1500 970 0 0 {name=l63 lab=VGN}
C {lab_pin.sym} 1500 1030 0 0 {name=l64 lab=PN}
