model_shift: ars_shiftpair differential gain at mid common mode, for the model's a
* Not run alone: scripts/model_bench.py puts signoff's header and cells in front of it. The mid
* common-mode slices of blk_shift (ars_shiftpair on its real next stage: ars_bias, ars_preamp,
* latch-input gates; inputs through 1 kOhm + 50 fF; clocks from bench sources, TRKB_BST swinging
* swing_bst below VDD as the booster does). The input steps to +5 mV at 5 ns.
* a_track: gate differential over the input's, 0.2 ns before TRK falls at the end of the first
* 5 ns-clock track (the value the latch strobes at 200 MS/s); a_settled: the same after a 6.9 ns
* track (slice xmidr). The model takes a_track.
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13
.param swing_bst=1.35 ibias_bench=5u
.param vmid={(0.6+vdd)/2}
VDD vdd 0 {vdd}
VSH vshift 0 {vshift}
* 5 ns clock, 50 ps edges: TRK high 5.1..7.6 ns; PRE falls 250 ps ahead of TRK
VTRK  trk  0 pulse(0 {vdd} 5.1n 50p 50p 2.45n 5n)
VTRKB trkb 0 pulse({vdd} {vdd-swing_bst} 5.1n 50p 50p 2.45n 5n)
VPRE  pre  0 pulse({vdd} 0 4.8n 50p 50p 3.95n 5n)
VPREB preb 0 pulse(0 {vdd} 4.8n 50p 50p 3.95n 5n)
* reference clocks: precharged until 4.85 ns, then one long track from 5.1 ns
VTRKR  trkr  0 pwl(0 0 5.1n 0 5.15n {vdd})
VTRKBR trkbr 0 pwl(0 {vdd} 5.1n {vdd} 5.15n {vdd-swing_bst})
VPRER  prer  0 pwl(0 {vdd} 4.8n {vdd} 4.85n 0)
VPREBR prebr 0 pwl(0 0 4.8n 0 4.85n {vdd})
VDP dp 0 pwl(0 0 5n 0 5.05n 2.5m)
VDN dn 0 pwl(0 0 5n 0 5.05n -2.5m)
.include $ROOT/benches/shift_slice.sp
XMID  vdd vshift trk  trkb  pre  preb  dp dn slice vc={vmid}
XMIDR vdd vshift trkr trkbr prer prebr dp dn slice vc={vmid}
.save v(xmid.inp) v(xmid.inn) v(xmid.gp) v(xmid.gn) v(xmidr.inp) v(xmidr.inn) v(xmidr.gp) v(xmidr.gn)
.control
tran 2p 12.1n 0 10p
meas tran gps find v(xmid.gp) at=7.4n
meas tran gns find v(xmid.gn) at=7.4n
meas tran ips find v(xmid.inp) at=7.4n
meas tran ins find v(xmid.inn) at=7.4n
meas tran gpr find v(xmidr.gp) at=12n
meas tran gnr find v(xmidr.gn) at=12n
meas tran ipr find v(xmidr.inp) at=12n
meas tran inr find v(xmidr.inn) at=12n
let a_track = (gps - gns)/(ips - ins)
let a_settled = (gpr - gnr)/(ipr - inr)
echo "a_track = $&a_track"
echo "a_settled = $&a_settled"
.endc
.end
