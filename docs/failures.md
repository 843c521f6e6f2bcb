# Design failures met

Each entry: what failed, its cause, its fix. Figures name the bench and corner they came from;
"block bench" runs are `signoff sim` of the block's own deck, outside CI.

## ars_latch

- **Decision too slow at ss -40 C** (blk_latch, ss: 1.43 ns at 1 mV, 1.08 ns at 10 mV with the
  first cut: input pair 4u x 0.4u, cross pMOS 2u x 0.3u, cross nMOS 1u x 0.3u, tail 8u). Cause:
  after the common-mode rise both outputs stall near 0.5 V, where the cross-coupled nMOS sit near
  threshold and carry little current; the cross pMOS at L 0.3u add gate load on the outputs.
  Fix: tail 16u, input pair 8u x 0.3u, cross pMOS 4u x 0.15u, cross nMOS 2u x 0.3u: 0.93 ns at
  1 mV, 0.72 ns at 10 mV (blk_latch, ss). The plan's L 0.3-0.5 um (review R8) is kept for the
  nMOS; the pMOS measured faster at 0.15 um.
- **Bench: sign check always failed.** Cause: `>` in the ngspice control language is output
  redirection, so `let okp = sg > 0` wrote a file named 0. Fix: `gt` / `lt`.
- **Bench: `let vh = 0.5*v(vdd)[0]` before any analysis** has no vector to read. Fix:
  `.csparam vh = {vdd/2}`.

## ars_shift (block bench blk_shift)

- **ISI 2.7 % at tt and 5.4 % at ss** with Cb 0.87 pF and a w=2u reset switch. Cause: the charge on
  Cb drains through the loop Rpre + Cb + Rrst, tau = (Rpre + Rrst) Cb, about 0.6 ns or more.
  Fix: Cb 0.49 pF, reset switch w=6u: 1.91 % at ss.
- **Plate settling 1.5 % at ss 1.08 V, VIN = 0.6 V** with the input pMOS at L 0.4u. Cause: about
  2.2 kOhm there, the nMOS being off (Vgs 0.48 V). Fix: L 0.2u: 0.23 %. In this kit at W 4u the
  lower |Vth| of a longer L does not make up for the W/L lost (the plan said longer L).
- **ff 105 C, VIN = 0.6 V: a_dm fell to 0.68 and settling error reached 8.8 %.** Cause: G sits
  near -0.1 V, the reset nMOS (gate low, source on VR) then has Vgs about +0.1 V and leaks VR into
  G. Fix: reset switch 8u -> 6u; the error is 0.67 % with VR at 0.1 V, where review R6 puts VR at
  ff hot.
- **Bench: the ngspice `?:` operator in the control language gave a wrong worst terminal
  voltage; a measure named `gnd` clashed with ground.** Fix: arithmetic min/max and other names.

## ars_preamp, ars_bias, ars_trimdac (block bench blk_preamp)

- **Stand-in pair too small:** w=40u gave gm/Id 13.2 at tt and 11.3 at ff (moderate inversion).
  Fix: w=160u l=0.3u ng=32 per side (gm/Id 20.5 tt, 17 ff).
- **Tail at 174 uA instead of 150 uA.** Cause: channel-length modulation, tail Vsd 0.68 V against
  the diode's 0.47 V. Fix: 52 fingers instead of 60.
- **Output common mode drifted 0.17 V to 0.37 V over -40..105 C on a plain nMOS triode load**
  (mobility), driving the ff pair margin to -42 mV. Fix: a short rhigh in series with each nMOS
  load; its negative tempco offsets the nMOS.
- **First DAC generator did not track temperature:** its replica gates at VSS left the replica
  pair in triode (Vsd 0.09 V), so its current difference was not gm dV; the held correction
  grew 1.36x from -40 C to 105 C. Fix: replica gates lifted to about 0.23 V.
- **Low-current nMOS mirrors off by 15-21 %** (l=2u at 1-2 uA). Fix: l=6u at matched density;
  the cold-to-hot ratio of a held code's correction went to 1.10.
