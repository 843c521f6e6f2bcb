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
- **Bench: LCLK-to-OUT never measured** (`meas ... when v(out)` out of interval). Cause: each
  `tran` restarts from the operating point, so OUT did not carry the previous run's decision and
  did not change. Fix: each run makes two decisions, the first 10 mV of the other sign.

- **A new timing design, not a fourth attempt at the old one (F1).** The first cut's clock path
  and latch missed tcq after three recorded attempts (1.655 ns at ss -40 C). The new design: no
  stdcell buffer in the clock path, LCLK pulled down by a device gated by TRKB_BST itself (no
  sense inverters), cross nMOS 4u x 0.3u, cross pMOS 5u x 0.13u, reset switches 0.2u, an SR stage
  whose both outputs move one gate after SA/SB. blk_clkgen (ss): CLK to TRK falling 95 ps, TRK to
  LCLK falling 191 ps, LCLK after the switch off 65 ps; blk_latch (ss): LCLK to OA - OB 561 ps.
- **The latch kept its last decision** (decide, ss 1.08 V: 6 wrong of 27, two equal signs in a
  row decided as 1 then 0; the search found code 26 against 30; tcq read an 8 mV threshold at
  -40 C). Cause: the timing rework had dropped the reset switches of XA and XB, the input pair's
  drains, to save about 60 ps; they then started each evaluation from a level set by the previous
  decision. blk_latch did not see it: its first decision is always of the other sign. First fix:
  XA and XB reset to VSS (0.2u): decide ss 0 wrong, code 30, but blk_latch with a prior decision of
  the same sign (added for this) still gave 3 sign errors of 8 at ss (0.1 mV and +/-1 mV), and
  LCLK to OA - OB 1.01 ns. Two more causes: the OUT pull-downs' gates sat on OA and OB, so their
  load followed OUT (the last decision), and the winner's charge was still 0.12 V up on OA or OB at
  the next strobe. Fix: OA-OB (0.3u) and XA-XB (1u) equalisers in reset, the OUT pull-downs gated
  from SAN/SBN one inverter after SA/SB: blk_latch ss 0 sign errors of 8, LCLK to OA - OB 726 ps
  worst of both priors, LCLK to OUT 1.03 ns at 1 mV.

## ars_latch layout (layout/ars_latch.tcl; blk_latch on the extracted leaf)

- **Metal shorts on the first build** (VDD, VSS, LCLK, OUT, OUTB, XA and XB one net). Cause: MEX's
  Metal3 ring pad touched the XA/XB stubs. Fix: ring pads at the corner away from the stubs.
- **About 215 DRC errors at the small devices and the MEQ/MEX stack** (M1, V1, M2, M3, V3, pSD).
  Cause: the generator's guard ring 0.4 um from the active left no room for the Metal1 strips and
  their Via1 (and its origin sits off the active's centre when a gate contact is left out). Fix:
  the ring 0.65 um farther out on devices under 1 um wide, Metal2 strips trimmed, Via3 pads 0.4 um,
  bars 0.15 um longer: DRC 0, LVS match (signoff run signoff/ars_core.toml).
- **The extracted latch chose OB at +10 mV and at -10 mV.** Cause: the wiring was not a mirror
  image (in an ABBA pair XA's bar ran beside VOP's; OA and OB on different levels with different
  drops, 0.2 fF apart to NT). Fix: a mirror-image layout; the pair D AAAA BBBB D (interdigitated,
  not common-centroid: an ABBA pair cannot be wired as a mirror image; centroids 2.7 um apart),
  OA/OB crossing over on Metal4/Metal5 at one height, a 0.08 um trim on OB's track: +/-0.1 mV
  decided right after both priors at tt, ss and ff (hand runs of blk_latch).
- **VON kicked 0.6 mV more than VOP when the latch fired**: VON's port track ran 0.07 fF longer
  over MCV. Fix: the VOP and VON tracks end at the pair's columns.
- **max_terminal_v 1.51 V at ff**: OUT, VALID and NV side by side (10 fF), VALID's fall at reset
  pulled OUT to -0.15 V. Fix: 1.2 um gaps: 1.447 V.
- **Decision time 1579 ps at ss against 1200 ps** (row latch_tdec_drawn; schematic 980 ps).
  Cause: the two rows and a channel put about 28 fF of wiring on OA and OB each (3 fF estimated)
  and 11.6 fF on XA and XB. Not fixed: it needs a compact core with the cross-coupled devices
  wired locally; listed in signoff/pending. Until then the whole-macro rows simulate the latch's
  schematic (no layout key in signoff/ars.toml).
- **Third layout: core and logic apart** (the pair, cross pairs, tail, reset and equalisers in
  the middle, the SA/SB logic beyond, OUT/OUTB/VALID over the core on Metal3 bridges, 0.2 um
  signal drops): OA and OB 19.8 fF each, tdec_1mv_ps 1363 at ss (tt 813, ff 616), DRC 0, LVS
  match, +/-0.1 mV right after both priors at tt, ss and ff (blk_latch on the extracted leaf).
  Still over 1200 ps. Zeroing wiring in the extracted netlist at ss: all OA/OB wiring -436 ps,
  SA/SB -203 ps, VALID -96 ps; with no signal wiring the leaf gives 732 ps. Meeting the row needs
  OA/OB near 10 fF: terminals strapped in place (shared diffusion), not stubs, columns and tracks.
- **A sign error at tt after lengthening OB's trim to equal OA's total wiring**: OB then had
  0.005 fF more to VDD (worth 0.06 mV) and the OA/OB-to-XA/XB couplings 0.002 to 0.003 fF apart.
  Fix: the trim set from the measured decision threshold (0.115 um), not from equal totals.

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

## ars_booster, ars_clkgen (block benches blk_booster, blk_clkgen)

- **Booster caps undercharged, swing drifting from 0.24 V to 0.96 V over the cycles.** Cause: 2 um
  VSHIFT pMOS switches at Vsg 0.75 V. Fix: S1 16u with its n-well on T1, S4 12u with its n-well on
  VSHIFT.
- **Slow booster settling at ss (about 1 ns).** Cause: the stack's middle switch S5 runs at Vgs
  about VSHIFT. Partly fixed: L 0.22u, 12u and the S5P helper; ss still takes about 1 ns.
- **Stress at release, 1.51 V:** S8 gated by TRK pulled the stack up while S7 was still on. Gating
  S8 from the idle phase made the release 400 ps and let the output float to -0.36 V (1.59 V).
  Fix: S7 and S8 share gate A, plus S8A on TRK.
- **Output dip to -0.36 V at release.** Cause: S2 let go of T1 before A fell. Fix: S2 split into an
  early and a late half.
- **Floating series nodes in the clock generator's NAND/NOR kicked past the rails at ff
  (1.47-1.66 V).** Fix: the fast input at the rail, and a small rail-side device in the PRE NOR.
- **No precharge at ss in the whole macro** (decide, ss: 103 % of the previous input left on the
  plates). Cause: PRE and PREB were sized for the brief's 2u/8u switches; the shifter's are
  20u ng=4 on both, so PRE rose over about 1 ns and PREB fell only as CLK rose. Fix: PRE = NOR
  buffered through a PREB driver (8u/4u) and a PRE driver (12u/6u); TRK delayed by two more
  inverters so PRE is still off >= 50 ps before TRK (blk_clkgen ff: 25 ps with four gates, 58 ps
  with six). decide ss then: 3.5 % worst (CM 0.6 V).
- **tcq 1.87 ns (ss -40 C) and 1.97 ns (ss 105 C) against 1.5 ns** (tcq, first whole-macro runs,
  with a fixed trim and no threshold search). Attempts, each run at ss both temperatures:
  1. latch resized (see ars_latch below): the latch alone 1.43 -> 0.93 ns at 1 mV;
  2. TRK = AND(CLK, CLK delayed): the sample edge falls two gates after CLK, not six
     (blk_clkgen ss: TRK fall 355 -> 121 ps); tcq 1.68 / 1.66 ns;
  3. the strobe path: sense nMOS 2u, SNSB 4u/2u, LCLK pull-down 8u (blk_clkgen ss: LCLK after the
     TG off 174 -> 133 ps); tcq at a searched threshold +/-1 mV: 1.61 ns (-40 C), 1.62 ns (105 C).
  Still out by about 0.12 ns: the latch's regeneration at about 1.7 mV (0.9 ns) and the CLK buffer,
  booster release and sense (0.56 ns to the strobe) dominate. Listed in signoff/pending.

- **Stress 1.442 V at ss -40 C 1.32 V in the booster** (blk_booster at that crossing): TRK's
  edge overshoot carried through to the stack. Fix: C1 and C2 28u x 28u; 1.416 V at ss and ff at
  both temperature ends on the schematic (blk_booster), 1.397 V extracted at ss_cold_1v32; the
  schematic at that crossing still reads 1.440 V (crossings table, doc/crossings.md).
- **A kicked past its rail by the TRKB_BST edge** (stress in blk_booster). Fix: a hold-up pMOS MAH
  on A gated by TRKB_BST, MAIP 6u and MAIN 12u. A smaller S8A (the second pull-up on TRKB_BST)
  was tried and left out: the release slowed.
- **The kit's stdcell buffer in a configuration of kind analog**: blk_booster drives TRK through a
  sg13g2_buf_4, which the analog configuration did not know as a cell. Fix: the kit's stdcell
  SPICE comes in through [spice] include in signoff/ars_core.toml.
- **A layout fault that edits only the netlist is not a layout fault**: the substrate-tie fault
  must edit the layout script (layout/ars_booster.tcl), so that DRC, LVS and the rule bench see it.
- **Extraction costs the booster swing, speed and power** (blk_booster, tt: schematic swing
  settled 1.345 V, TRKB_BST low 0.5 ns after TRK rises, 103 uW; extracted 1.312 V, 0.9 ns, 145
  uW). Cause: about 130 fF of wiring on the internal nodes A, B, B2, M1 and the cap plates, which
  the drivers charge every cycle. The macro's power row rose from 0.581 mW (schematic booster) to
  0.628 mW (power, tt, frozen 6d77677): the row is missed; see signoff/pending.

- **The extracted booster's swing under 1.30 V with bcs passives** (blk_booster: 1.281 V at
  ff_hot_1v08, 1.286 V at ss_bcs) **and in the macro** (stress at ss and ff: 1.29 V, startup never
  settled, the startup row missed). Cause: the 28u caps were sized on the schematic; extraction
  adds about 21 fF on TRKB_BST (about 1.8 mV of swing a fF; the internal nodes cost little) and
  the bcs cap_cmim is about 10 % smaller; the macro loads TRKB_BST more than blk_booster (the
  clkgen's gates and the shifter pair's wiring: 0.04 to 0.05 V less swing). Attempts: C 30u with
  the TRKB_BST track trimmed (1.305 V at ff_hot_1v08); 31u with T1, T2, B2 tracks narrowed
  (nothing gained, kept 0.6 um); 31u, TRKB_BST track 0.3 um ending at its last tap (-2.7 fF), S5P
  4u (blk_booster >= 1.314 V at every crossing but the macro still 1.29 V at ss and ff); 34u:
  the macro 1.311 to 1.336 V, startup 2 cycles at ss and 0 at ff (stress, tree 0070697 with
  this booster and trim DAC), blk_booster peak 1.393 V and max_terminal 1.425 V at ss_cold_1v32
  (over the 1.42 V budget, under the row).

- **R2 short at ff: LCLK fell 28 ps after the input switch was off (30 ps)** (blk_clkgen ff and
  ff_wcs). Cause: the 0.13u LCLK pull-down ML1N is strong at ff 1.32 V, and ML2P (6u) let go only
  near VDD - |Vtp|, which at ss comes before the switch is off, so it mostly slowed ss. Fix: ML1N
  L 0.4u (weaker at ff, earlier at ss -40 C by its lower threshold), ML2P 2u (1u let LCLK -
  TRKB_BST reach 1.422 V at ff_wcs): R2 43.8 ps at ff, 63.0 ps at ss; trk_to_lclk at ss 227.9 ->
  225.2 ps.
- **X - NX 1.46 to 1.48 V at tt, 1.45 V at ff, 1.575 V at ss_cold_1v32 when VALID falls late**
  (blk_clkgen's late-VALID cycle). Cause: with the TRKB_BST nMOS at the output, NX floated when
  VALID fell while TRKB_BST was low or falling, and the two gate edges pulled it to -0.26 V. Fix:
  the stack swapped (VALID nMOS at the output) and MCX, a 14 fF nMOS capacitor on NX: 1.357 V at
  tt, 1.406 V at ss_cold_1v32. Rejected: the swap alone (1.428 V), a capacitor alone (NP1 rose to
  1.453 V), an nMOS on TRK holding NX (+13 uW).

## Whole macro (decide, tcq, stress, offset_trim)

- **Stress 1.485 V at ff in the latch's NAND SR** (stress, ff: d-s of the stacked nMOS). Cause: the
  stack's middle node floats while its lower device is off, and that device's gate edge kicks it
  0.17 V below ground. Fix: a pMOS capacitor (1u x 1u, about 15 fF while the node is low) on each
  stack node: 1.443 V.
- **Stress 1.467 V at ff on the CALB inverter** (sg13g2_inv_1 driving the calibration switch's
  wide gates, which the input steps couple into). Fix: CAL through sg13g2_buf_4, CALB through
  sg13g2_inv_4.
- **Stress 1.4517 V at ff -40 C in the stdcell after OUTB** (stress, CI of f89c5e8: the bench's
  sg13g2_buf_1 load on the pin, its output nMOS d-s). The macro's x2 pin driver's edges reach the
  next stdcell's input stage, whose fast internal edge kicks its own lightly loaded output 131 mV
  above VDD (the pin itself 1.404 V). Fix (ars_top, first attempt on this row): the pin drivers
  x1 (OUT, OUTB, VALID): 1.4455 V in a copy of the same run (the worst is then the same device;
  the macro's own devices 1.4281 V, the latch's keepers d-g), and with 5 fF on each load's output
  instead (a bench change, only to find the cause, not kept) 1.4268 V.
- **Operating point failed at ss -40 C** ("timestep too small" in the transient's operating
  point: floating plates and the SR latch). Ramping the supplies from 0 V instead let the trim
  DAC's bias start far from its point: its unit sources' gates (about 4 pF) are charged by about
  1 uA and take microseconds, so the search found code 0 and the decide bench made 9 wrong
  decisions (decide, tt). Fix: DC supplies again, and 1 GOhm from every node to ground in the
  transient decks (.options rshunt=1e9). The DAC bias's slow start after power-up stays open.
- **Bench: d_cosim cannot run a second transient** ("This VVP simulation has already run and can
  not be reused"). The tcq bench's threshold and overdrive now share one transient (bench logic
  ars_tcq_logic).
- **Bench: the DAC range read +44 / -11 mV at ss** (offset_trim, ss). Cause: the search DAC's
  scale flag `wide` fell at the clock rise that made pass 5's result final, so its last code was
  read at a quarter of its scale. Fix: `wide` registered with the code; the bench-logic test
  (tests/cases/bench_logic_tb.sv) reads every pass at the decks' read cycle.

- **Bench: isi_pct read the plates 50 ps before the CLK rise**, while PRE was still on (about
  270 ps more precharge at ss before TRK rises), so it was not the residual when the next track
  starts. Read at TRK's rise through 0.3 V instead, the plates also carry a static differential
  (-0.48 mV at ss, -0.59 mV at ff: the precharge switches' charge injection on the extracted
  leaf, which the trim takes out) that divided by +/-4 mV read as 15 % at ff. Fix: at each common
  mode the plate differential at the track start is fitted as isi * VD + offset over the nine
  judged cycles; isi_pct is the worst slope, plate_offset_mv the static part (scratch copies of
  decide with XA, XB reset: ss 2.65 %, ff 1.17 %; the old reading gave 2.89 % at ss).

- **isi_pct 5.15 % at ss after the latch rework** (decide ss, frozen 6d77677; 2.65 % with the
  latch before it). Read in a copy of that run with the latch and plate nodes saved (cycles 38 to
  43): the plate differential at the next track start sits at -0.71 or -0.31 mV by the sign of the
  last decision, opposite to it. It appears after PRE has fallen (0.42 ns after CLK rises): LCLK
  rises only 30 ps before that, and the latch's reset (OA from VDD to 0 through the 0.2u reset
  switch, about 0.9 ns; XA - XB still 69 mV apart at the track start) kicks VOP and VON, and
  through the pair's gate-drain capacitance the floating gates and plates. Tried: an nMOS 4u
  between VOP and VON while PRE is high (in a copy of ars_top): 6.12 %, worse, not taken. At the
  next strobe the gate differential moves by about 0.1 mV with the previous decision's sign
  (about 2 % of the input, same sign), so most of what the row reads at the track start is the
  reset's transient on floating nodes. Fix: PRE ends from CD1 (CLK two inverters later) instead
  of CLK, so the precharge outlasts the latch's reset kick: isi_pct 1.50 % at ss 1.08 V, 2.32 % at
  ss 1.32 V (no row), 1.71 % at ss 1.0 V (decide, the clkgen change and RTOP 24u, on 6d77677);
  1.756 % on e21b783, but 2.416 % in the CI run of e22bf2c (the trim DAC of c5c3e35, code 32 in
  that run): the row is marginal and moves with the DAC's state; listed in signoff/pending.
- **The first PRE-from-CD1 put 1.456 V across the PRE NOR's stack at ff** (blk_clkgen): with the
  CD1 device at the rail, X rising first left NP1 floating at VDD for the CD1 edge to kick; the
  pull-down alone on CD1 gave 1.49 V (PRN floated). Fix: the stack swapped (X device at the rail,
  CD1 at the output) and MCP1 2u: 1.413 V (1u: 1.438 V).
- **blk_clkgen's VALID stand-in falls 50 ps after CLK rises**, where the macro's latch drops VALID
  about 1.15 ns after it at ss, so the bench's pre_trk_gap_ps was PRE ended through X, not through
  CLK. A seventh cycle with VALID late measures the CLK path (pre_trk_gap_late_ps). It also shows
  X - NX at 1.46 V at tt when VALID falls while TRKB_BST is low (the first cut's X NAND too): the
  bench's case, not yet seen in the macro's stress bench; listed in signoff/pending (crossings).
- **Pair margin 25.2 mV at ff 105 C against 30 mV** (decide ff). Fix: RTOP 25u -> 24u, S0 from
  0.44 to 0.455 VDD (VR up 3.6 mV at ss, 13.5 mV at ff): 32.9 mV; the tail's Vsd at ss 0.267 V in
  blk_preamp (0.15 V needed).
- **Power 0.628 mW at tt against 0.6 mW** once the booster was extracted (power, tt, frozen
  6d77677: booster 171 uW in the macro). Fix: the preamp tail and every PB mirror at 0.8 of their
  current (ars_bias MNPB 2u, MNVR 0.8u so the VR replica keeps the pair's density) and the load
  nMOS MLN/MLP L 1u -> 1.3u, so the gain holds (blk_preamp gain_a 3.48 tt, 3.74 ss, 3.55 ff against
  3.44, 3.86, 3.41; tail 118 uA at tt): power 0.579 mW (power tt); decide ss and ff 0 wrong.

- **Trim searches that failed at ss** (offset_trim, c5c3e35: samples 3, 9 and 10 ended their
  residual search at its +/-16 mV edge, so offset_trimmed had no value). The DAC's full scale varies
  13 to 40 mV from sample to sample (its replica pair's offset against a 5 to 6 mV dV), and the
  untrimmed offset's sigma is about 7 mV, not the first cut's 3.4 mV (the same with the first
  cut's latch in a copy: tt sample 10, 17.25 against 19.25 mV, so the new latch is not its cause).
  Tried: the unit 1.6 times (MN6 8:1, MP3 ten units; run of 0478bb9, 17 of 20 samples read): ss
  sample 3 then trims (0.94 mV), but four tt samples and one ss sample end 3.06 to 4.44 mV from
  zero, and tt sample 7's range passed the +/-64 mV window of its own search: worse, so the DAC of
  c5c3e35 stands. A residual near 15 mV in a sample whose offset is 7.75 mV means the search ran
  to the wrong end, and 3 to 4 mV means it stopped two to five steps off: the trials are not
  reliable. Not found; a guess to test first: each trial's bit change kicks PD (the units'
  shared gate, a diode node of about 1.6 uA) and the trial is decided before PD recovers. Listed.
- **The trials were decided before the DAC step had settled** (the cause of the unreliable
  searches above; offset_trim tt sample 7 of 31286b1, residual 6.06 mV, code 15). Read in a copy of
  its run with VOP, VON, the gates and the T pins saved: a trim bit changes the T pins 1.02 ns
  after the CLK rise (d_cosim's output delay of 1 ns: ngspice's default, which the decks keep)
  and VOP - VON moves to its new level with a time constant of about 1.7 ns (PD was not saved, so
  whether the pole is the preamp's output or the DAC's current is not known), so at the CLK fall
  1.3 ns after the bit only about half of the step had arrived: at the
  bit-4 trial VOP - VON read -10.6 mV at the fall against about -20.7 mV settled, the latch (its
  trip in this sample at about -16 mV of VOP - VON) said 1 and the bit was cleared; the settled
  trial would have kept it. Fix (ars_cal, design):
  each trial holds two cycles and only the decision of its second fall is read (6.5 ns after the
  bit); the search takes 15 cycles instead of 10, and every bench's schedule moves 5 cycles. Same
  sample after the fix: code 19, residual 1.81 mV (passes 0 to 3, a scratch copy); ss sample 2
  unchanged (0.94 mV, code 39).
- **Power-up at ss: code 60 against 31** (powerup, ss, 4:1 and 8:1 alike). Read in a copy of the
  ramped run with the DAC nodes saved: the replica tail node CR, with the replica pair's n-wells
  on it, charges from 3.2 uA and reaches its level only about 45 ns after the ramp starts; the
  DAC current appears at about 50 ns and PD settles by about 80 ns, after the first trial (48.5
  ns). Not fixed: a start-up path on CR or a counted hold-off of start in ars_cal (which moves
  every bench's schedule) is the next attempt; listed.

- **Stress 1.4518 V at ff -40 C in the stress bench's pin loads** (stress, CI runs of e22bf2c and
  66b2449): the sg13g2_buf_1 after each output pin, nMOS d-s, whose own outputs carry no load and
  are kicked past the rail; the macro's own devices reach 1.4266 V (the latch's keeper). Not
  fixed, no attempt yet (the pin driver's edge, or what the bench's load cells drive, is where to
  look); listed in signoff/pending. The row is left as it is: the bench's devices count.
- **A trim DAC with a four times larger replica pair and dV about 20 mV** (an unfinished helper's
  edit found in the tree at the start, never committed): blk_preamp tt gave a range of only
  +/-9.5 mV (with the deck's a_DM 0.8) and its PD start current was 1:1; not taken, the DAC of
  c5c3e35 stands (see the trim searches above).

## Model bench (scripts/model_bench.py)

- **The core's decisions at 0.1 and 0.3 mV came out of the wrong sign** (model_core, tt, the
  first version: the threshold searched two cycles a trial, then + and - each overdrive in
  turn). Read in a copy of its run with the input and OUT saved: the search's trials after a 0
  settle on a threshold near 0 mV, but a -0.116 mV and a -0.316 mV input after a 1 still gave 1,
  and the threshold of a 0 -> 1 decision after a 0 is +0.578 mV (model_core's second version,
  tt): the comparator remembers its last decision by at least 0.9 mV at the pins at tt. The latch
  alone remembers too at ss 1.0 V (model_latch: a +0.1 and a +0.3 mV input after -10 mV decide 0).
  A likely cause, not yet shown: the latch's decision kicks VOP and VON back through its input
  pair, and the preamp's output (about 1.7 ns, above) keeps about 5 % of that kick into the next
  decision. Not fixed (a design change to the preamp's output or the latch's input; it also
  enters the offset searches, whose trials each follow the decision before). The bench: every
  core decision now follows a 0 (a cycle at -8 mV before each trial and each overdrive), the
  threshold is that of a 0 -> 1 decision, and the latch fit takes only its decisions of the right
  sign (at least three). doc/design_review.rst lists it.
- **The DAC's range covered 3.0 sigma of the untrimmed offset** (model bench, tt, first run: the
  yield record's worst of 1,000 draws 6.76 mV, a 25.3 mV draw left at code 63). Cause: R1 of the
  DAC at 7.5 um gave +/-19.2 mV at the pins with the shifter's measured a = 0.54 (blk_preamp's DAC
  figures assume 0.8), against an rms untrimmed offset of 6.32 mV at tt. Fix: R1 12 um, +/-24.6 mV at
  tt (blk_preamp): worst draw 1.45 mV at tt, 1.75 mV at ff (CI).
- **Bench: model_core read the search's code at 100 ns**, 2 ns before its last bit was written
  and before `after` rose (the cycle index of ars_model_logic counted from the rise after
  rst_n): the check reported a search outside its window. Fix: read at 110 ns.
- **Tools, met by the helpers** (their reports): Icarus 13's $isunknown on a concatenation
  returned 1 for known values (ars_model tests each signal alone; on the pending list for the
  shared notes); Icarus rejects an inout argument of a function and Icarus 12 array initialisers;
  `within` is an SV keyword; after the two-cycle ars_cal the clock tree got dummy-load inverters
  whose outputs are on no net, which OpenSTA reports as unannotated (flow_figures.py allows those
  alone, and OpenSTA names their net NULL); the six-corner decision-time plot was 76 kB (now a
  64-colour PNG, and the script fails a plot over 60 kB).
- **`let bad = ($z32 > 1) ...` in model_preamp**: the control language read `>` as an output
  redirect inside `let` ("ambiguous output redirect"). Fix: `gt`.

## CI time (F9)

- **The first cut's CI took about 300 core-minutes of simulation** (offset_trim about 230: 40 runs of
  about 10 minutes; decide 36, tcq 15, stress 11). Cause: each offset_trim run searched the
  threshold in five full 8-bit passes with two guard cycles each and stepped at 10 ps; decide ran 20
  cycles per common mode at reltol 1e-4. Fix: the search logic (benches/ars_offset_logic.sv) keeps
  8-bit passes with one guard cycle where the threshold is first found and 6-bit passes around it
  afterwards, the held-code run does one search before and one after the temperature step,
  offset_trim and decide run at reltol 1e-3 with a 50 ps step ceiling (the same figures at tt, one
  run of each before and after), decide judges 27 of 10 cycles per common mode, the power bench
  averages 8 cycles per common mode. offset_trim at tt: about 2.5 minutes a run (was about 10).
- **A meas result named pdd made v(pdd) read the scalar** in the power bench's second window (the
  control language takes the vector of that name first). Fix: measures named avdd, avsh, avib.

- **CI at 204 core-minutes on 8 cores** (.ci/run of 31286b1; offset_trim 118 of them, tcq 21,
  stress 17, decide 13, blk_booster 12, power 7, powerup 7), over the 150 of issue 6, item 0.
  Measured one run of each before and after, on copies of that run's folders:
  offset_trim's CI run stops after pass 3 (the passes 4 to 6 of DAC range and step and of the
  live residual move to `make offset-full`; passes 0 to 3 are the same transient, so they read
  the same): the main run's transient is 310 ns instead of 500. A step ceiling of 100 ps instead
  of 50 ps changed no figure there but saved only 4 %: not taken. blk_booster at a 5 ps step
  ceiling instead of 1 ps: swing_max_v 0.3 to 0.8 mV lower, max_terminal_v up to 1.1 mV lower
  (ss/ff -40 C, tt 105 C), in a fifth of the time. tcq at reltol 1e-3 and a 20 ps ceiling instead
  of 1e-4 and 5 ps: tcq_ns 1.2677 against 1.2746 ns (ss -40 C), in 0.42 of the time (stop and
  resume with a tighter reltol for the last decisions broke the measures: not kept). power at a
  20 ps ceiling: power_mw 0.58415 against 0.58477 mW (tt), in half the time. KLU in place of
  ngspice's sparse solver: 8 % faster and a pass-0 result 0.25 mV apart (the same size as the
  search's resolution and the spread between step ceilings): not taken.
  With these and the held run reading pass 0 alone (its pass 3, the untrimmed offset at the other
  end, moves to `make offset-full` too), and the model (six runs) and flow benches added, the CI
  run of f89c5e8 took 150.0 core-minutes (8 cores, 25 minutes; wall time of the runs summed:
  offset_trim 76, stress 15, decide 12, model 10, powerup 7, tcq 7, power 6.5, blk_booster 2.6,
  flow 1.3; the faults about 3), the power bench still at 5 ps there: not under 150. The power
  bench at 20 ps then; the CI run of 51be0d7 took 153.1 core-minutes with seven other ngspice
  runs on the machine beside it (CPU time grows with the load). offset_trim then with
  trapezoidal integration (the header's gear elsewhere): tt sample 7 and ss samples 2 and 9 read
  the same passes, codes and held residuals but one pass 0 0.25 mV apart, in 0.75 of the time (a
  copy of 51be0d7's runs); powerup too (the ramped run at ss: the same code 48 and 6 wrong). decide
  not (isi_pct read 2.713 against 2.747 % at ss with trap). The CI run of 2db7ffb (with these, and
  the x1 pin drivers): 125.2 core-minutes, 20 minutes on 8 cores, nothing else running.
- **CI at 265.9 core-minutes** (.ci/run of 44800df, 8 cores, about 43 minutes; spec check
  1944 s, faults 449 s), over the 150. Cause: the machine, not the tree. .ci/run of 56a1efa (the
  tree before the trim DAC's capacitor pairs and stress_trim, 118.7 core-minutes in an earlier
  session's CI) read 262.9 core-minutes on the same machine the same day, one run after the other
  with nothing else of the project's running: every bench's run takes about twice the CPU time it
  took then (the wall times of the runs summed, against those of f89c5e8 above: offset_trim 112
  minutes, stress 37, decide 27, model 21, tcq 16). The two runs differ by 3.0 core-minutes, less
  than stress_trim's own seven runs (9.5 minutes of run time): the measure moves by some minutes
  from run to run on this machine. Not mended yet: listed as ci_time in signoff/pending.

## Trim DAC and power-up (F3, F4)

- **The trim DAC's bias took microseconds to settle after power-up** (first cut: about 0.8 uA into
  3 to 4 pF of unit gates at l=2u; the search then found code 0). Fix: units at l=0.5u, the
  reference mirror's output device 8u x 0.5u ng=8 and a 3.2u x 2u ng=4 sink: the DAC alone settles
  to 1 % about 60 ns after a 20 ns supply ramp (a scratch transient of the DAC
  alone, tt). powerup (tt): trim code 42 after the ramp against 30 from a settled start with the
  old DAC (12 steps), 32 against 30 with the new one (2 steps; the row allows 1), ss 30 against 30.
- **Full scale +/-40 mV and a 1.6 mV step** (F4, first cut). Cause: the DAC's unit sized for the
  plan's first range. Fix: R1 of the DAC's reference lengthened (6.3 um: +/-21 mV, 0.667 mV a step
  at tt, offset_trim nominal).
- **A trim bit's complement node rose past the stress limit when the bit fell** (slow, 1.32 V,
  -40 C, a corner of the stated supply and temperature ranges). When bit k falls, TkB rises fast
  and couples through the second inverter's gate-drain capacitance into TkD, which carried only one
  steering gate (1 / 0.13 for bits 0 to 3): TkD rose about 0.16 V over VDD before XMI2Nk pulled it
  down. stress_trim (the whole macro calibrating, each bit raised and lowered through a
  sg13g2_buf_1 and 10 fF; ss, 1.32 V, -40 C) on the DAC of 56a1efa: XMI2Nk d-s 1.4775, 1.4753,
  1.4715, 1.4673 V for bits 0 to 3 (bit 4 under 1.44 V). The stress bench had not seen it: it holds
  the code at 100000, so no bit ever changes. Fix: a gate-capacitor pair (nMOS and pMOS 1 / 0.5,
  about 7 fF each) on every TkB and TkD; the slower TkB edge and the larger TkD load keep both
  nodes near their rails. stress_trim at ss, 1.32 V, -40 C then reads 1.4467 V (126fcf7), the macro's OUT
  buffer (the DAC's worst device 1.421 V, XMI1Nk g-s: the pin buffer's edge, read over the raw file by a scratch script); the other corners
  and crossings in doc/crossings.md. Tried first on a one-bit slice (a scratch deck, ss, 1.32 V,
  -40 C; 1.477 V as built): steering gates 4u (1.447 V), capacitors on TkD alone (TkB stays at
  1.435 V), the first inverter at L 0.26u or 0.5u (TkD lower, but TkB rose to 1.505 and 1.638 V:
  the weaker inverter holds TkB less against the pin edge), the second inverter at L 0.5u (1.695 V);
  the pair on both nodes read 1.372 V.
- **The capacitor pairs first moved every mismatch sample.** ngspice draws each device's mismatch
  in netlist order, and the core is netlisted after the DAC, so 24 more devices in ars_trimdac gave
  the core new draws: offset_trim at ss, sample 2, read an untrimmed offset of -5.25 mV against
  +6.25 mV before, with no change in its circuit (residual_held_mv 7.19 against 11.94 mV, code 24
  against 39): the offset rows were read on other dice. Fix: mm_ok=0 on the 24 capacitors (a load
  on a logic node, whose mismatch bears on no figure), so they take no draw and every other device
  keeps its own (checked on a two-device deck: the second device's current is the same with and
  without a mm_ok=0 device before it).
- **Bench: offset_trim's operating point failed at tt, 1.0 V, sample 5** with the capacitor pairs
  in the DAC: Newton, gmin stepping and source stepping all failed, and the transient stopped at
  its first point (the run gave no figure, so offset_trimmed_1v0 could not be judged). With the DAC
  of 56a1efa the same run had failed Newton and gmin stepping too and was saved by source stepping:
  the whole macro's operating point at 1.0 V is near the edge of what the three methods find.
  Fix: offset_trim.sp enables ngspice's optran (a 10 ns transient with the sources held) after the
  three; the sample then reads pass 0 0.1875 mV and code 31, as with the old DAC (a copy of the
  run's deck, outside signoff), and runs whose operating point converged before do not reach it.
- **Bench: stress_trim's output load cells and start.** With no load on their own outputs, the
  stdcell buffers that load OUT, OUTB and VALID read 1.48 V d-s on that bare output at ss, 1.32 V,
  -40 C (the kit's buf_1, outside the macro); stress_trim gives each 10 fF of wire, as the trim
  pins' drivers have. The stress bench keeps them bare (its 1.486 V at ss_cold_1v32 in
  doc/crossings.md). Started from an operating point instead of the supply ramp, the booster's
  floating well W4 sat 0.77 V under its p+ for tens of ns (rshunt pulls it to 0 V at the operating
  point): the bench ramps the supplies as the stress bench does.
