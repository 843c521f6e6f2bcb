ars_booster block bench: swing, settling, release, stress and power
* Supplies ramp from 0 in 1 ns (power-up), CLK starts at 6 ns, 200 MHz, 50 % duty; six cycles.
* TRK comes from a kit sg13g2_buf_4 (stand-in for the clkgen's TRK driver, 50 ps input edges).
* Figures: swing = VDD - TRKB_BST. swing_max over each tracking phase from TRK rise to 300 ps
* after TRK fall (edge peaks included); swing_min from 0.5 ns after TRK rise to 50 ps before
* TRK fall; swing_end_min/max_v the settled level 50 ps before TRK falls; settle_ns: last time the swing is outside 10 mV of its end-of-track value;
* release_ps: TRK fall (VDD/2) to TRKB_BST back above VDD - 0.1 V (and VDD - 0.3 V);
* startup_cycles: first tracking phase ending inside 1.30..1.40 V; max_terminal_v: every pair
* of terminals of every booster MOS over the whole run, power-up included; power_uw: booster
* VDD and VSHIFT pins over cycles 4..6. Cycles 4..6 are taken as settled.
.param vin=0.6
.options method=gear reltol=1e-4
VSS vss 0 0
VDDB vddb vss pwl(0 0 1n {vdd})
VDDL vddl vss pwl(0 0 1n {vdd})
VSH vsh vss pwl(0 0 1n {vshift})
* clock: 50 ps edges into a kit buffer, as the clkgen's TRK driver stands in
VCK ck vss pulse(0 {vdd} 6n 50p 50p 2.45n 5n)
XBUF trk ck vddl vss sg13g2_buf_4
XB vddb vss vsh trk trkb ars_booster
* load: two input-TG pMOS gates (n-well on IN), the clkgen's sense inverter, wire-load estimate
* VIN stands in for the input common mode at the TG (0.6 V by default; vin=... moves it)
VIN vinn vss {vin}
XL1 vinn trkb vinn vinn sg13_lv_pmos w=4u l=0.4u ng=1 m=1
XL2 vinn trkb vinn vinn sg13_lv_pmos w=4u l=0.4u ng=1 m=1
XSP sns trkb vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XSN sns trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
CSNS sns vss 5f
CW trkb vss 15f
.save v(trk) v(trkb) v(vddb) v(vss) v(vsh) i(VDDB) i(VSH) v(vinn)
.save v(xb.a) v(xb.ab) v(xb.an) v(xb.b) v(xb.b2) v(xb.bb) v(xb.bbs) v(xb.m1) v(xb.na1) v(xb.nb1) v(xb.t1) v(xb.t2)
.control
tran 1p 36.2n
let vd = v(vddb)[length(v(vddb))-1]
let sw = v(vddb) - v(trkb)
let vh = vd/2
* settled cycles: 4th, 5th and 6th tracking phases (TRK rise near 21, 26, 31 ns)
let smax = 0
let smin = 10
let emax = 0
let emin = 10
let sett = 0
let k = 4
while k < 7
  let tr = 6n + (k-1)*5n
  meas tran trise when v(trk)=vh rise=1 from=$&tr
  meas tran tfall when v(trk)=vh fall=1 from=$&trise
  let t0 = trise
  let t1 = trise + 0.5n
  let t2 = tfall - 50p
  let t3 = tfall + 300p
  meas tran pk max sw from=$&t0 to=$&t3
  meas tran lo min sw from=$&t1 to=$&t2
  meas tran fin find sw at=$&t2
  if pk > smax
    let smax = pk
  end
  if lo < smin
    let smin = lo
  end
  if fin > emax
    let emax = fin
  end
  if fin < emin
    let emin = fin
  end
  let out = (abs(sw - fin) gt 0.01) * (time gt t0) * (time lt t2)
  let ts = vecmax(out * time)
  if ts - t0 > sett
    let sett = ts - t0
  end
  let k = k + 1
end
* release: TRK falls at VDD/2 until TRKB_BST is back within 0.1 V (and 0.3 V) of VDD
let vr1 = vd - 0.1
let vr3 = vd - 0.3
meas tran tf6 when v(trk)=vh fall=6
meas tran tr1 when v(trkb)=vr1 rise=1 from=$&tf6
meas tran tr3 when v(trkb)=vr3 rise=1 from=$&tf6
let rel = (tr1 - tf6)*1e12
let rel3 = (tr3 - tf6)*1e12
* start-up: the first tracking phase whose swing lies inside 1.30..1.40 V at its end
let nst = 0
let k = 1
while k < 7
  let tr = 6n + (k-1)*5n
  meas tran tfk when v(trk)=vh fall=1 from=$&tr
  let tq = tfk - 20p
  meas tran fk find sw at=$&tq
  if nst = 0
    if fk > 1.30
      if fk < 1.40
        let nst = k
      end
    end
  end
  let k = k + 1
end
* power over the three settled cycles 21..36 ns, booster pins VDD and VSHIFT only
meas tran ivdd avg i(VDDB) from=21n to=36n
meas tran ivsh avg i(VSH) from=21n to=36n
let pw = -(ivdd*vd + ivsh*0.75)*1e6
* stress: every pair of terminals of every booster device, whole run from power-up
set nl = ( xb.an trk vddb vddb xb.an xb.bb vddb vddb xb.an xb.bb xb.na1 vss xb.na1 trk vss vss xb.a xb.an vddb vddb xb.a xb.an vss vss xb.ab xb.a vddb vddb xb.ab xb.a vss vss xb.nb1 trk vddb vddb xb.b xb.a xb.nb1 vddb xb.b trk vss vss xb.b xb.a vss vss xb.bb xb.b vddb vddb xb.bb xb.b vss vss xb.bbs xb.b vsh vsh xb.bbs xb.b vss vss xb.t1 xb.bb vsh xb.t1 xb.t1 xb.ab vddb vddb xb.t1 xb.an vddb vddb xb.m1 xb.b vss vss xb.t2 xb.bbs vsh vsh xb.m1 xb.a xb.t2 vss xb.m1 trkb xb.t2 xb.t2 xb.b2 xb.b vss vss xb.b2 xb.a trkb vss trkb xb.a vddb vddb trkb trk vddb vddb )
let ndev = 27
let i = 0
let mst = 0
while i < ndev
  let ka = 0
  while ka < 3
    let kb = ka + 1
    while kb < 4
      let ia = 4*i + ka + 1
      let ib = 4*i + kb + 1
      set na = $nl[$&ia]
      set nb = $nl[$&ib]
      let dd = vecmax(abs(v($na) - v($nb)))
      if dd > 1.4
        echo "stress pair $na $nb : $&dd"
      end
      if dd > mst
        let mst = dd
      end
      let kb = kb + 1
    end
    let ka = ka + 1
  end
  let i = i + 1
end
let setps = sett*1e9
echo "swing_min_v = $&smin"
echo "swing_max_v = $&smax"
echo "swing_end_min_v = $&emin"
echo "swing_end_max_v = $&emax"
echo "settle_ns = $&setps"
echo "release_ps = $&rel"
echo "release_0v3_ps = $&rel3"
echo "startup_cycles = $&nst"
echo "max_terminal_v = $&mst"
echo "power_uw = $&pw"
.endc
.end
