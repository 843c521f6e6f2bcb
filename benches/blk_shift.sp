blk_shift: the ars_shiftpair level shifters on the real preamp and bias, three input common modes
* One slice = ars_shiftpair (INP and INN shifters) + ars_preamp (pair w=160u l=0.3u ng=32 a side,
* about 0.21 pF a gate) + its own ars_bias (5 uA bench IBIAS from VDD: PB for the 150 uA tail,
* VR) + latch-input loads + 1 kOhm / 50 fF sources, at common mode vc. Slices xlo/xmid/xhi see
* the 5 ns clock; xlor/xmidr/xhir track from 5.1 ns on and give the settled ("final")
* differential and the gains.
* Input differential (global dp/dn, +/- vd/2): 0 in cycle 0, +5 mV in cycles 1..4 (a run of one
* sign), 0 in cycle 5. PRE is high for tpre before it falls 250 ps ahead of TRK (R3: 1.0..1.4 ns
* from VALID to CLK rise; 1.0 ns is the worst case and the default).
.options method=gear reltol=1e-5 vntol=1e-7 abstol=1e-13

.param swing_bst=1.35 tpre=1.0n ibias_bench=5u
.param vmid={(0.6+vdd)/2}

VDD vdd 0 {vdd}
VSH vshift 0 {vshift}
* tpre as a voltage, read back in .control for the measure instants
VTP tpv 0 {tpre*1e9}

* clocks, 5 ns period, 50 ps edges: cycle 0 is precharge only; then TRK high 5.1..7.65 ns (+5k),
* CLK falls with TRK; PRE rises tpre before it falls at 9.8 ns (+5k), 250 ps before TRK rises
VTRK  trk  0 pulse(0 {vdd} 5.1n 50p 50p 2.45n 5n)
VTRKB trkb 0 pulse({vdd} {vdd-swing_bst} 5.1n 50p 50p 2.45n 5n)
VPRE  pre  0 pulse({vdd} 0 4.8n 50p 50p {4.95n-tpre} 5n)
VPREB preb 0 pulse(0 {vdd} 4.8n 50p 50p {4.95n-tpre} 5n)
* reference clocks: precharged until 4.85 ns, then one long track from 5.1 ns
VTRKR  trkr  0 pwl(0 0 5.1n 0 5.15n {vdd})
VTRKBR trkbr 0 pwl(0 {vdd} 5.1n {vdd} 5.15n {vdd-swing_bst})
VPRER  prer  0 pwl(0 {vdd} 4.8n {vdd} 4.85n 0)
VPREBR prebr 0 pwl(0 0 4.8n 0 4.85n {vdd})

* input differential halves, stepping at the start of tracking (TRK rises 0.1 ns later)
VDP dp 0 pwl(0 0 5n 0 5.05n 2.5m 25n 2.5m 25.05n 0)
VDN dn 0 pwl(0 0 5n 0 5.05n -2.5m 25n -2.5m 25.05n 0)

.include $ROOT/benches/shift_slice.sp

XLO  vdd vshift trk  trkb  pre  preb  dp dn slice vc=0.6
XMID vdd vshift trk  trkb  pre  preb  dp dn slice vc={vmid}
XHI  vdd vshift trk  trkb  pre  preb  dp dn slice vc={vdd}
XLOR  vdd vshift trkr trkbr prer prebr dp dn slice vc=0.6
XMIDR vdd vshift trkr trkbr prer prebr dp dn slice vc={vmid}
XHIR  vdd vshift trkr trkbr prer prebr dp dn slice vc={vdd}

.save v(vdd) v(vshift) v(tpv) v(trk) v(trkb) v(pre) v(preb)
.save v(xlo.inp) v(xlo.inn) v(xlo.gp) v(xlo.gn) v(xlo.xsh.pp) v(xlo.xsh.pn) v(xlo.xpre.cs) v(xlo.outp) v(xlo.outn) v(xlo.vr)
.save v(xmid.inp) v(xmid.inn) v(xmid.gp) v(xmid.gn) v(xmid.xsh.pp) v(xmid.xsh.pn) v(xmid.xpre.cs) v(xmid.outp) v(xmid.outn) v(xmid.vr)
.save v(xhi.inp) v(xhi.inn) v(xhi.gp) v(xhi.gn) v(xhi.xsh.pp) v(xhi.xsh.pn) v(xhi.xpre.cs) v(xhi.outp) v(xhi.outn) v(xhi.vr)
.save v(xlor.inp) v(xlor.inn) v(xlor.gp) v(xlor.gn)
.save v(xmidr.inp) v(xmidr.inn) v(xmidr.gp) v(xmidr.gn)
.save v(xhir.inp) v(xhir.inn) v(xhir.gp) v(xhir.gn)

.control
tran 2p 28n 0 10p
let vddv = v(vdd)[0]
* precharge decay instants: from 0.3 ns after PRE rises to 50 ps before it falls (24.8 ns)
let tp = v(tpv)[0] * 1e-9
let td1 = 24.8e-9 - tp + 0.3e-9
let tdd = 24.75e-9 - td1
let admmin = 1
let wfmax = -1
let wftg = -1
let wfpre = -1
let taumax = 0
let mtmax = 0
let errmax = 0
let isimax = 0
let holdmax = 0
foreach s lo mid hi
  setplot tran1
  * settled differential (reference slice, 6.9 ns of tracking, about 6 tau at ss -40 C, VIN 0.6 V;
  * the preamp bias still drifts a little, see droop) and gains
  meas tran gpr  find v(x{$s}r.gp) at=12n
  meas tran gnr  find v(x{$s}r.gn) at=12n
  meas tran ipr  find v(x{$s}r.inp) at=12n
  meas tran inr  find v(x{$s}r.inn) at=12n
  let fin = gpr - gnr
  * droop of the held differential by leakage at G (reset switch, G below ground), 12 to 19 ns
  meas tran gpl  find v(x{$s}r.gp) at=19n
  meas tran gnl  find v(x{$s}r.gn) at=19n
  let droop = 100 * (fin - (gpl - gnl)) / fin / 7
  echo "droop_pct_per_ns_$s = $&droop"
  let adm = fin / (ipr - inr)
  let gcm = (gpr + gnr) / 2
  let icm = (ipr + inr) / 2
  * settling: 5 mV step at 5 ns, sampled 0.2 ns before TRK falls at 7.6 ns
  meas tran gps  find v(x{$s}.gp) at=7.4n
  meas tran gns  find v(x{$s}.gn) at=7.4n
  let err = 100 * abs((gps - gns) - fin) / abs(fin)
  * hold step: G common mode just before TRK falls and after the TG is off, before PRE
  meas tran gpa  find v(x{$s}.gp) at=7.55n
  meas tran gna  find v(x{$s}.gn) at=7.55n
  meas tran gpb  find v(x{$s}.gp) at=8.2n
  meas tran gnb  find v(x{$s}.gn) at=8.2n
  let hold = 1000 * ((gpb + gnb) - (gpa + gna)) / 2
  * ISI: Cb differential left after precharge (24.75 ns) against the plate's differential at
  * the end of the last of four +5 mV tracks (22.55 ns)
  meas tran ppt  find v(x{$s}.xsh.pp) at=22.55n
  meas tran pnt  find v(x{$s}.xsh.pn) at=22.55n
  meas tran gpe  find v(x{$s}.gp) at=24.75n
  meas tran gne  find v(x{$s}.gn) at=24.75n
  meas tran ppe  find v(x{$s}.xsh.pp) at=24.75n
  meas tran pne  find v(x{$s}.xsh.pn) at=24.75n
  let isi = 100 * abs((gpe - ppe) - (gne - pne)) / abs(ppt - pnt)
  * precharge time constant of the Cb differential, (Rpre + Rrst) Cb, from its decay between
  * td1 (0.3 ns after PRE rises) and 24.75 ns
  meas tran gpd  find v(x{$s}.gp) at=$&td1
  meas tran gnq  find v(x{$s}.gn) at=$&td1
  meas tran ppd  find v(x{$s}.xsh.pp) at=$&td1
  meas tran pnd  find v(x{$s}.xsh.pn) at=$&td1
  let tau = 1e9 * tdd / ln(abs((gpd - ppd) - (gnq - pnd)) / abs((gpe - ppe) - (gne - pne)))
  if tau > taumax
    let taumax = tau
  end
  * tail headroom of the stand-in pair after the sample instant (R5 budget, for the preamp)
  meas tran csh  find v(x{$s}.xpre.cs) at=8.2n
  let tvsd = vddv - csh
  echo "tail_vsd_v_$s = $&tvsd"
  * the same seen at G: a zero-input cycle after the run, against the last +5 mV cycle
  meas tran gp4  find v(x{$s}.gp) at=22.4n
  meas tran gn4  find v(x{$s}.gn) at=22.4n
  meas tran gp5  find v(x{$s}.gp) at=27.4n
  meas tran gn5  find v(x{$s}.gn) at=27.4n
  let isin = 100 * abs(gp5 - gn5) / abs(gp4 - gn4)
  echo "a_dm_$s = $&adm"
  if adm < admmin
    let admmin = adm
  end
  meas tran vrs  find v(x{$s}.vr) at=8.2n
  echo "vr_v_$s = $&vrs"
  echo "vg_cm_$s = $&gcm"
  echo "vin_cm_$s = $&icm"
  echo "settle_err_pct_$s = $&err"
  echo "hold_step_mv_$s = $&hold"
  echo "isi_pct_$s = $&isi"
  echo "isi_next_pct_$s = $&isin"
  if err > errmax
    let errmax = err
  end
  if isi > isimax
    let isimax = isi
  end
  if abs(hold) > abs(holdmax)
    let holdmax = hold
  end
  let gcm_{$s} = gcm
  let icm_{$s} = icm
  let adm_{$s} = adm
  * worst p+ to n-well forward bias: TG pMOS and dummy p+ on P against the IN well,
  * precharge p+ on VSHIFT against the P well, pair drains against the common-source well
  foreach side p n
    let w = vecmax(v(x{$s}.xsh.p{$side}) - v(x{$s}.in{$side}))
    if w > wftg
      let wftg = w
    end
    if w > wfmax
      let wfmax = w
    end
    let w = vecmax(v(vshift) - v(x{$s}.xsh.p{$side}))
    if w > wfpre
      let wfpre = w
    end
    if w > wfmax
      let wfmax = w
    end
    let w = vecmax(v(x{$s}.out{$side}) - v(x{$s}.xpre.cs))
    if w > wfmax
      let wfmax = w
    end
  end
  * worst terminal-to-terminal voltage over the six shifter devices (each pair once)
  foreach side p n
    let vin = v(x{$s}.in{$side})
    let vp = v(x{$s}.xsh.p{$side})
    let vg = v(x{$s}.g{$side})
    let z = 0 * vin
    let d = vecmax(abs(vin - v(trk)))
    let t = vecmax(abs(vin - vp))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vin - z))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(trk) - vp))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(trk)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vp))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vin - v(trkb)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vp - v(trkb)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(trkb)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(vshift) - v(preb)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(vshift) - vp))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(preb) - vp))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vg - v(pre)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vg - v(x{$s}.vr)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(vg))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(pre) - v(x{$s}.vr)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(pre)))
    if t > d
      let d = t
    end
    let t = vecmax(abs(v(x{$s}.vr)))
    if t > d
      let d = t
    end
    if d > mtmax
      let mtmax = d
    end
  end
end
let acm = (gcm_hi - gcm_lo) / (icm_hi - icm_lo)
echo "a_dm = $&adm_mid"
echo "a_dm_min = $&admmin"
echo "a_cm = $&acm"
echo "settle_err_pct = $&errmax"
echo "hold_step_mv = $&holdmax"
echo "isi_pct = $&isimax"
let t7 = 7 * taumax
echo "pre_tau_ns = $&taumax"
echo "pre_7tau_ns = $&t7"
echo "well_fwd_tg_v = $&wftg"
echo "well_fwd_pre_v = $&wfpre"
echo "well_fwd_v = $&wfmax"
echo "max_terminal_v = $&mtmax"
.endc
.end
