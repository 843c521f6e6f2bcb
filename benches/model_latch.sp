model_latch: ars_latch decision time at five input differentials, for the model's tau and t0
* Not run alone: scripts/model_bench.py puts signoff's header and cells in front of it. The
* circuit of blk_latch (LCLK from a bench pulse with 50 ps edges, falling at 1 ns and 6 ns; VOP/VON
* at the preamp's output common mode, 0.2 V, through 2 kOhm; outputs loaded as in ars_top), without
* its stress and glitch scans. The first decision is 10 mV of the other sign, so VALID and OUT
* move at the second, which has the differential under test. tdec is LCLK fall (VDD/2) to VALID
* rise (VDD/2), second decision; sign_ok_K is 0 where that decision is unlike its input's sign
* (the latch remembers the 10 mV before it) and sign_errors counts those.
* Prints vin_mv_K, tdec_ps_K and sign_ok_K for K = 0..4 (0.1, 0.3, 1, 3, 10 mV).
.include $ROOT/benches/latch_fixture.sp
.options method=gear reltol=1e-4
.csparam vh={vdd/2}
.save v(lclk) v(out) v(validi)
.control
let ods = vector(5)
let ods[0] = 1e-4
let ods[1] = 3e-4
let ods[2] = 1e-3
let ods[3] = 3e-3
let ods[4] = 1e-2
let td = vector(5)
let ok = vector(5)
let wrong = 0
let i = 0
while i lt 5
  let odv = ods[i]
  alter vod dc = $&odv
  tran 2p 8.5n
* a measure that fails leaves the value set just before it: 0 here, caught below
  let tl = 0
  let tv = 0
  meas tran tl when v(lclk)=$&vh fall=2
  meas tran tv when v(validi)=$&vh rise=2
  meas tran vo find v(out) at=8.4n
  let td[i] = tv - tl + 1*((tl eq 0) + (tv eq 0))
  let ok[i] = vo gt vh
  let wrong = wrong + (vo lt vh)
  let i = i + 1
end
let tdp = td*1e12
let odm = ods*1e3
let k = 0
while k lt 5
  let a = odm[k]
  let b = tdp[k]
  let c = ok[k]
  echo "vin_mv_$&k = $&a"
  echo "tdec_ps_$&k = $&b"
  echo "sign_ok_$&k = $&c"
  let k = k + 1
end
echo "sign_errors = $&wrong"
.endc
.end
