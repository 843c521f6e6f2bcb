* shift_slice: one input slice of the shifter benches (blk_shift, model_shift): ars_shiftpair on
* its real next stage, inputs through 1 kOhm + 50 fF at common mode vc; included by both decks.
.subckt slice vdd vshift trk trkb pre preb dp dn vc=0.6
VCP sp dp {vc}
VCN sn dn {vc}
RSP sp inp 1k
RSN sn inn 1k
CIP inp 0 50f
CIN inn 0 50f
XSH vdd 0 inp inn vshift vr trk trkb pre preb gp gn ars_shiftpair
* the real next stage: bias (PB, VR from its replica) and preamp, each output loaded by the
* StrongARM input device (sg13_lv_pmos w=8u l=0.3u, gate on the output, rest at VDD)
IBIAS vdd ibias {ibias_bench}
XBIAS vdd 0 ibias pb vr ars_bias
XPRE vdd 0 gp gn pb outp outn ars_preamp
XLIP vdd outp vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
XLIN vdd outn vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
.ends
