# Review table

The project's own answer to each finding of *AwareRailSlicer: design review of the plan* (R1 to
R9), and to what the runs found beside them. Every figure is from the schematic, and from the
`signoff run signoff/ars.toml` of commit 3b71aa1 (the CI run of f88163b gave the same figures)
unless a block bench is named (block benches are
`signoff sim` runs outside CI, on the cells of the same commit). "Holds" means the figure meets
the plan's target at the named corner; a finding not answered stays open, and a row it feeds
stands in `signoff/pending`.

| id | finding | bench figure | value seen (corner) | target | status |
|---|---|---|---|---|---|
| R1 | booster swing grows with VDD | blk_booster swing_max_v / swing_end_min_v (rows booster_swing_peak, booster_swing_settled); stress bst_swing_min_v / max_v | 1.365..1.385 V over tt, ss, ff at -40 C and 105 C; stress 1.370..1.387 V (ff -40 C) | 1.30..1.40 V, VDD-independent | holds: two cap_cmim charged to VSHIFT and stacked (ars_booster); the planted fault booster_charged_from_vdd is caught |
| R2 | latch strobed before the input switch opens | blk_clkgen lclk_after_tg_ps; blk_shift hold_step_mv | 84 ps (tt), 133 ps (ss), 60 ps (ff); hold step 10.8 / 14.1 / 7.3 mV | >= 30 ps | holds: LCLK = NAND(CLK low, TRKB_BST sensed high) |
| R3 | precharge switch to VSHIFT weak at ss cold | decide isi_pct | 4.1 % (ss, CM 0.6 V worst); 0.015 % (tt); 0.010 % (ff); 27 % at ss 1.0 V (stretch) | <= 2 % | open: the window from VALID to CLK rise is about 1 ns at ss; 0 wrong decisions at every corner all the same |
| R4 | preamp gain about 1, latch offset and noise reach the pins | noise gain_adm_a; offset_trim untrimmed_mv (sigma), dac_range_mv, dac_step_mv | a_DM*A 1.74 (tt), 2.02 (ss), 1.65 (ff); untrimmed sigma 3.35 mV (tt), 2.55 mV (ss); DAC range >= +/-39.8 mV, step <= 1.64 mV (tt, ss, 10 samples each) | a_DM*A >= 2.4; sigma <= 4 mV; range >= +/-24 mV; step <= 0.8 mV | open: a_DM is about 0.55, not 0.8 (the 160u pair loads each gate with about 0.55 pF, Miller included; Cb is capped at 0.68 pF by R3); sigma and range hold, the step does not (residual row met all the same: 1.55 mV worst) |
| R5 | common-mode shift gain near 0.95 starves the tail at VIN = VDD | decide tail_vsd_v | 0.167 V (ss -40 C), 0.348 V (tt), 0.332 V (ff) | >= 0.15 V at ss -40 C | holds, with little margin at ss |
| R6 | pair in triode at VIN = 0.6 V, ff 105 C | decide pair_margin_v (pair Vsd less a weak-inversion Vdsat of 4 kT/q) | 0.010 V (ff 105 C), 0.026 V (tt), 0.263 V (ss); -0.077 V at ff 1.0 V (stretch) | >= 0.030 V | open at ff: VR is 0.26 V there (ars_bias), the preamp's output CM rises hot |
| R7 | calibration short off at low common mode; live line leaks through | offset_trim cal_r_ohm; residual_live_mv | 178 ohm (tt), 223 ohm (ss -40 C), worst of 10 samples; residual with 2 mV on the line during CAL <= 1.70 mV (tt), 1.36 mV (ss) | <= 300 ohm at mid CM, ss -40 C | holds |
| R8 | minimum-length latch cannot regenerate at ss cold | tcq tcq_ns (row tcq) | 1.655 ns (ss -40 C), 1.657 ns (ss 105 C) | 1.2 ns target, row 1.5 ns | open: row missed after three attempts (docs/failures.md), in signoff/pending |
| R9 | noise recipe integrates past the preamp's bandwidth | noise vn_mv_rms (estimate from .noise: output noise over a_DM*A), ktc_mv_rms beside it | 0.280 mV (tt), 0.211 mV (ss), 0.327 mV (ff); kT/C 0.306 / 0.254 / 0.368 mV | <= 0.5 mV target, row 0.8 mV | holds |

## Found in the runs, beside R1 to R9

| finding | figure | value seen | status |
|---|---|---|---|
| the booster's S4 (T2 to VSHIFT) has its n-well on VSHIFT and T2 rises above it | stress well_fwd_v, device xbst.xs4 | 0.43 V (ff 105 C), 0.45 V (ff -40 C) | open: the hazard of second-review case 2, in the booster |
| the trim DAC's bias starts slowly after power-up | decide, with the supplies ramped from 0 V | about 4 pF of unit-source gates charged by about 1 uA: microseconds; the search then found code 0 | open: the benches start from the operating point; a designer must calibrate after the bias has settled, which is not yet specified |
| the plate does not settle within 1 % in the track phase at VIN = 0.6 V | blk_shift settle_err_pct | 7.5 % (tt), 9.6..12.8 % (ss at 1.08 / 1.2 / 1.32 V), 3.7 % (ff) | open: a gain loss, not memory (the plate is reset each cycle); the 1 kOhm source and the switch into the pair's 0.55 pF |
| a held trim code at the other temperature end | offset_trim residual_held_mv (row offset_held_temp) | 3.67 mV worst of 20 samples (tt) | open, in signoff/pending (second review, case 1) |
| stress margin | stress max_terminal_v | 1.448 V (ff -40 C), 1.4465 V (ss -40 C) against 1.45 V | holds, with 2 to 4 mV to spare |

## Finds in documents the project does not edit

Found by the block work in *AwareRailSlicer: architecture* (and the briefs taken from it); the
design follows the runs, and the documents are left as they are:

- Timing (R3) still puts the VSHIFT switch's n-well on VSHIFT; the second review (case 2) and the
  stress run put it on the plate (doc/design_review.rst, case 2).
- Stress and R1 give the input switch's pMOS "longer L (lower threshold in this kit)"; at W 4 um
  the lower |Vth| of a longer L does not make up for the W/L lost (ss -40 C, VIN 0.6 V, gate at
  VDD - 1.35 V: 2.2 kOhm at L 0.4 um, 1.35 kOhm at L 0.2 um, at 1.08 V; blk_shift sweeps).
- Offset and trim takes a_DM = Cb / (Cb + Cg) with the pair's Cgs; the real load on each gate is
  about 0.55 pF (0.20 pF intrinsic, 0.13 pF overlap, and the gate-drain overlap times 1 + A), so
  a_DM is about 0.55 with the largest Cb that R3's precharge allows.
- R8's latch devices at L 0.3 to 0.5 um: the cross-coupled pMOS measured faster at L 0.15 um
  (blk_latch, ss); the nMOS keep L 0.3 um.
