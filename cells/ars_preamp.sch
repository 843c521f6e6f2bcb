v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ars_preamp: pMOS-input preamplifier. Tail from PB, wide pair in weak inversion with n-wells on the common source, nMOS triode loads (gate at VDD) with a short rhigh in series that cancels their temperature drift. VOP - VON = +A (VGP - VGN): VOP is the VGN device's drain. A = gm Rload.} -400 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=VGP}
C {ipin.sym} -400 -240 0 0 {name=p4 lab=VGN}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=PB}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VOP}
C {opin.sym} -400 -180 0 0 {name=p7 lab=VON}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MTAIL l=0.5u w=208u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
T {tail 120 uA: 26 of the bias cell's PB-diode 4 um fingers (w=8u l=0.5u ng=2 at 4 uA), 26 not 30 since the tail's Vsd (0.6 V) exceeds the diode's; wide for Vdsat about 0.1 V so Vsd >= 0.15 V holds at ss -40 C with the gates at VIN = VDD (R5); L=0.5u for output resistance at low Vsd} 260 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -230 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l2 lab=PB}
C {lab_pin.sym} 220 -170 0 0 {name=l3 lab=CS}
C {lab_pin.sym} 220 -200 0 0 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MINP l=0.3u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, VGP side: w=160u l=0.3u ng=32 (4x the 40u stand-in) so gm/Id is 20 at tt, 16 at ff 105 C, which a_DM*A >= 2.4 at ff needs; sigma(Vos) 2.2/sqrt(48) = 0.3 mV; n-well on CS} -60 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=CS}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=VGP}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=VON}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=CS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MINN l=0.3u w=160u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
T {pair, VGN side: same as MINP; its drain is VOP so VOP - VON = +A (VGP - VGN)} 340 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=CS}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=VGN}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=VOP}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=CS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MLN l=1.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VON load in triode, gate at VDD: w=2u l=1.3u, about 2.2 kOhm at tt, so the gain holds at the 120 uA tail (blk_preamp gain_a 3.48 tt, 3.74 ss, 3.55 ff); its resistance rises with temperature (mobility) and falls ss to ff} -60 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 0 {name=l13 lab=MN}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 230 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MLP l=1.3u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {VOP load: same as MLN} 340 250 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=MP}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=RLN w=4e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VON load, series part: rhigh about 0.55 kOhm; its -2300 ppm/K and ss-high/ff-low spread offset the nMOS part, so the output CM stays 0.2 V +/- 0.02 over tt/ss/ff (0.16..0.26 V at tt over -40..105 C); 6 um2 for 2 % matching on a quarter of the load} -60 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=l29 lab=VON}
C {lab_pin.sym} 0 430 0 0 {name=l30 lab=MN}
C {sg13g2_pr/rhigh.sym} 400 400 0 0 {name=RLP w=4e-6 l=1.5e-6 model=rhigh body=VSS spiceprefix=X b=0 m=1}
T {VOP load, series part: same as RLN} 340 450 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=l31 lab=VOP}
C {lab_pin.sym} 400 430 0 0 {name=l32 lab=MP}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 700 0 0 0 {name=CBLP model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {band-limit, VOP: 8x8 um cmim about 97 fF; output pole near 0.5 GHz cuts the noise integrated to 10 GHz (R9), still about 6 tau in the 2 ns track} 640 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 700 -30 0 0 {name=l21 lab=VOP}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1000 0 0 0 {name=CBLN model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
T {band-limit, VON: same as CBLP} 940 50 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=l23 lab=VON}
C {lab_pin.sym} 1000 30 0 0 {name=l24 lab=VSS}
