v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_shift: switched-capacitor input level shifter. Cb holds VSHIFT - VR from precharge; the boosted TG hangs it from IN while TRK is high, so G = VR + a (IN - VSHIFT).} -400 -420 0 0 0.3 0.3 {}
T {VDD is a port for the interface only: no device here needs it (wells sit on IN and P).} -400 -380 0 0 0.2 0.2 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=IN}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VSHIFT}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VR}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=TRK}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=TRKB_BST}
C {ipin.sym} -400 -160 0 0 {name=p8 lab=PRE}
C {ipin.sym} -400 -140 0 0 {name=p9 lab=PREB}
C {opin.sym} -400 -120 0 0 {name=p10 lab=G}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNTG l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {input TG nMOS: booster load cap w=2u l=0.13u; carries low-CM tracking at high VDD} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=TRK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=P}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPTG l=0.2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {input TG pMOS: W at the 4u cap; L 0.2u beats 0.4u (1.35k vs 2.2k at ss 1.08 V, VIN 0.6 V: W/L wins over the lower |Vth|); well on IN, no back bias} 240 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=IN}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=TRKB_BST}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=P}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNDUM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {dummy: half of MNTG, shorted on P, opposite phase, takes back its channel charge (R2)} 540 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=P}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=TRKB_BST}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=P}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MPDUM l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {dummy: half of MPTG (2u/0.2u), shorted on P, in the TG's IN well, opposite phase (R2)} 840 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=P}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=TRK}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=P}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPPRE l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {precharge: w=20u l=0.13u, the PREB load cap (W/L 154 >= 20, R3); sets most of the (Rpre + Rrst) Cb loop, 0.26 ns at ss -40 C, so ISI <= 2 % in a 1.0 ns PRE; well on P, not VSHIFT: worst p+ forward bias 0.15 V} -60 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=VSHIFT}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=PREB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=P}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=P}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MNRST l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reset G to VR: w=20u, about 1/4 of Rpre in the (Rpre + Rrst) Cb loop (ISI at ss -40 C, 1.0 ns PRE); 30u gains 0.1 % ISI for more G load and leak; G sits near 0 V at VIN 0.6 V with the real VR, so ff 105 C leak stays small; its charge at PRE off is signal-free} 240 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l21 lab=G}
C {lab_pin.sym} 280 300 0 0 {name=l22 lab=PRE}
C {lab_pin.sym} 320 330 0 0 {name=l23 lab=VR}
C {lab_pin.sym} 320 300 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CB model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
T {Cb 0.68 pF (21 um square): the largest that keeps ISI <= 2 % at ss -40 C in a 1.0 ns PRE (22 um gives 2.0 %); a_DM only 0.54..0.59, since the real pair loads G with 0.54 pF (0.21 intrinsic, overlap, Miller at A 3.4); PLUS (top) on G, MINUS on driven P} 540 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 0 {name=l25 lab=G}
C {lab_pin.sym} 600 330 0 0 {name=l26 lab=P}
C {devices/capa.sym} 900 300 0 0 {name=CPBOT value=18f m=1}
T {bottom-plate estimate: Metal5 plate of Cb (441 um2) to substrate, plus wiring and the precharge pMOS n-well on P} 840 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 0 {name=l27 lab=P}
C {lab_pin.sym} 900 330 0 0 {name=l28 lab=VSS}
C {devices/capa.sym} 1200 300 0 0 {name=CGW value=5f m=1}
T {wire-load estimate: G route to the pair gate} 1140 350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 0 {name=l29 lab=G}
C {lab_pin.sym} 1200 330 0 0 {name=l30 lab=VSS}
