* latch_fixture: ars_latch as the latch benches (blk_latch, model_latch) drive it: LCLK from a bench
* pulse with 50 ps edges (falls at 1 ns and 6 ns); VOP/VON at 0.2 V through 2 kOhm, the first
* decision 10 mV times pr times the sign of vod, the second vod; outputs loaded as in ars_top;
* included by both decks, which set vod and pr.
VDD vdd 0 {vdd}
VL lclk 0 pulse({vdd} 0 1n 50p 50p 2.45n 5n)
VOD vod 0 dc 1m
VPR pr 0 dc -1
VSG first 0 pwl(0 1 5n 1 5.05n 0)
BP vp 0 v = 0.2 + 0.5*(v(first) > 0.5 ? 10m*v(pr)*sgn(v(vod)) : v(vod))
BN vn 0 v = 0.2 - 0.5*(v(first) > 0.5 ? 10m*v(pr)*sgn(v(vod)) : v(vod))
RP vp vop 2k
RN vn von 2k
* the latch's VSS on a named 0 V node, for the stress list
VSS vss 0 0
X1 vdd vss lclk vop von outi outbi validi ars_latch
XBO out outi vdd 0 sg13g2_buf_1
XBB outb outbi vdd 0 sg13g2_buf_1
XBV valid validi vdd 0 sg13g2_buf_1
XLO lo out vdd 0 sg13g2_buf_1
XLB lb outb vdd 0 sg13g2_buf_1
XLV lv valid vdd 0 sg13g2_buf_1
XGP gx validi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XGN gx validi 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
