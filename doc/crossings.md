# AwareRailSlicer crossings: each block bench outside the specification's three corners

A crossing is a mix of process, passives, supply and temperature that the corners tt, ss (1.08 V, -40 C, wcs) and ff (1.32 V, 105 C, bcs) do not run: ss -40 C at 1.32 V (ss_cold_1v32), ff 105 C at 1.08 V (ff_hot_1v08), ss devices with bcs passives at 1.08 V -40 C (ss_bcs), ff devices with wcs passives at 1.32 V 105 C (ff_wcs), and the 1.0 V stretch supply (ss_1v0 at -40 C with wcs, ff_1v0 at 105 C with bcs), as signoff/crossings/ars_crossings.toml defines them. Each block bench ran once at each crossing with `signoff sim signoff/crossings/ars_crossings.toml BENCH --corner X -j 1 --samples 0 --at temp=T` (T the crossing's own temperature, so that no row adds its other temperature end or mismatch samples) on HEAD 6d77677, whose netlists of every simulated cell stayed unchanged during the runs (cells/ars_latch.sch, modified in the tree, was netlisted again only after the last blk_latch run); blk_booster, blk_clkgen, blk_shift and blk_preamp simulate the extracted ars_booster, ars_shiftpair and ars_preamp (their layout keys in signoff/ars.toml), the others the schematics.

Limits: the rows of signoff/ars.limits.toml, ars.toml and ars_core.toml, else the budgets of the plan (../shared/architecture.md: the tcq paths, latch tau, R2 to R7). 'miss' marks a figure outside its limit; at 1.0 V a miss is a stretch miss. max_terminal_v is held to the schematic budget of 1.42 V; '(row)' marks a figure over the 1.45 V row itself.

## ars_booster (blk_booster, extracted leaf)

| crossing | swing_max_v (<= 1.40) | swing_end_min_v (>= 1.30) | startup_cycles (1 to 4) | max_terminal_v (<= 1.42; row 1.45) | pplus_nwell_v (<= 0.3) | psub_nplus_v (<= 0.4) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 1.35 | 1.33 | 1 | 1.40 | 0.216 | 0.0689 | pass |
| ff_hot_1v08 | 1.29 | 1.28 miss | 0 miss | 1.31 | 0.103 | 0.210 | miss: swing_end_min_v, startup_cycles |
| ss_bcs | 1.29 | 1.29 miss | 0 miss | 1.33 | 0.117 | 0.220 | miss: swing_end_min_v, startup_cycles |
| ff_wcs | 1.35 | 1.34 | 1 | 1.41 | 0.157 | 0.0480 | pass |
| ss_1v0 | 1.31 | 1.30 | 1 | 1.36 | 0.115 | 0.321 | pass |
| ff_1v0 | 1.27 | 1.26 miss | 0 miss | 1.29 | 0.115 | 0.273 | stretch miss: swing_end_min_v, startup_cycles |

startup_cycles is the first tracking phase whose end lies inside 1.30 to 1.40 V; 0 means none does.

## ars_booster (blk_booster with `--schematic`, the leaf's schematic)

| crossing | swing_max_v (<= 1.40) | swing_end_min_v (>= 1.30) | startup_cycles (1 to 4) | max_terminal_v (<= 1.42; row 1.45) | pplus_nwell_v (<= 0.3) | psub_nplus_v (<= 0.4) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 1.38 | 1.36 | 1 | 1.44 miss | 0.121 | 0.120 | miss: max_terminal_v |
| ff_hot_1v08 | 1.32 | 1.31 | 1 | 1.35 | 0.111 | 0.244 | pass |
| ss_bcs | 1.34 | 1.33 | 1 | 1.39 | 0.130 | 0.261 | pass |
| ff_wcs | 1.38 | 1.37 | 1 | 1.41 | 0.102 | 0.0698 | pass |
| ss_1v0 | 1.35 | 1.35 | 1 | 1.41 | 0.138 | 0.358 | pass |
| ff_1v0 | 1.31 | 1.28 miss | 0 miss | 1.32 | 0.124 | 0.312 | stretch miss: swing_end_min_v, startup_cycles |

## ars_clkgen (blk_clkgen; the booster in it is the extracted leaf)

| crossing | clk_to_trk_ps (<= 120) | trk_to_lclk_ps (<= 200) | lclk_after_tg_ps (>= 30) | lclk_after_tg_ps at VIN = VDD (>= 30) | pre_trk_gap_ps (>= 50) | max_terminal_v (<= 1.42; row 1.45) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 60.6 | 130 | 35.6 | 35.6 | 183 | 1.41 | pass |
| ff_hot_1v08 | 63.1 | 147 | 44.7 | 44.4 | 206 | 1.28 | pass |
| ss_bcs | 99.2 | 224 miss | 65.9 | 65.8 | 319 | 1.29 | miss: trk_to_lclk_ps |
| ff_wcs | 45.4 | 99.4 | 28.4 miss | 28.1 miss | 147 | 1.39 | miss: lclk_after_tg_ps at both VIN |
| ss_1v0 | 126 miss | 293 miss | 87.2 | 87.1 | 421 | 1.31 | stretch miss: clk_to_trk_ps, trk_to_lclk_ps |
| ff_1v0 | 72.9 | 174 | 53.6 | 53.4 | 242 | 1.27 | pass |

The VIN = VDD column is the same bench with `--at vin=VDD` (R2 is set at CM = VDD, where the input switch turns off last).

## ars_latch (blk_latch, schematic)

| crossing | sign_errors (0) | tau_ps (<= 80) | lclk_to_oab_ps (<= 600) | oab_to_out_ps (<= 250) | tdec_1mv_ps (no limit) | max_terminal_v (<= 1.42; row 1.45) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 0 | 39.0 | 405 | 167 | 552 | 1.46 miss (row) | miss: max_terminal_v |
| ff_hot_1v08 | 0 | 48.8 | 484 | 165 | 638 | 1.19 | pass |
| ss_bcs | 0 | 83.5 miss | 726 miss | 300 miss | 980 | 1.22 | miss: tau_ps, lclk_to_oab_ps, oab_to_out_ps |
| ff_wcs | 0 | 35.0 | 366 | 109 | 471 | 1.43 miss | miss: max_terminal_v |
| ss_1v0 (run.log) | 1 miss | 151 miss | 1050 miss | 396 miss | 1390 | 1.13 | stretch miss: no figure from signoff; sign_errors, tau_ps, lclk_to_oab_ps, oab_to_out_ps |
| ff_1v0 | 0 | 56.8 | 548 | 198 | 730 | 1.11 | pass |

ss_1v0: signoff took no figure, since the 0.1 mV decision after 10 mV of the other sign came out wrong, OUT never crossed, and the deck's measure of OUT found nothing; the figures in that row are the deck's own lines in run.log. The latch has no passives, so ss_bcs is the ss corner.

## ars_caltg (blk_caltg, schematic)

| crossing | cal_r_ohm, mid CM (<= 300) | cal_r_lo_ohm, CM 0.6 V (no limit) | cal_r_hi_ohm, CM VDD (no limit) | pass or miss |
|---|---|---|---|---|
| ss_cold_1v32 | 158 | 577 | 94.7 | pass |
| ff_hot_1v08 | 136 | 239 | 96.5 | pass |
| ss_bcs | 222 | 1190 | 126 | pass |
| ff_wcs | 111 | 176 | 78.7 | pass |
| ss_1v0 | 258 | 1200 | 145 | pass |
| ff_1v0 | 147 | 255 | 106 | pass |

## ars_shiftpair (blk_shift, extracted leaf, on the extracted preamp)

| crossing | isi_pct (<= 2) | settle_err_pct (<= 1) | a_dm_min (>= 0.75, stretch row) | pre_7tau_ns (<= 1.0) | well_fwd_v (<= 0.3) | max_terminal_v (<= 1.42; row 1.45) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 1.48 | 14.0 miss | 0.551 miss | 1.66 miss | 0.165 | 1.36 | miss: settle_err_pct, a_dm_min, pre_7tau_ns |
| ff_hot_1v08 | 0.242 | 6.17 miss | 0.495 miss | 1.57 miss | 0.171 | 1.35 | miss: settle_err_pct, a_dm_min, pre_7tau_ns |
| ss_bcs | 0.772 | 9.89 miss | 0.507 miss | 1.38 miss | 0.169 | 1.35 | miss: settle_err_pct, a_dm_min, pre_7tau_ns |
| ff_wcs | 0.150 | 5.58 miss | 0.553 miss | 1.29 miss | 0.170 | 1.36 | miss: settle_err_pct, a_dm_min, pre_7tau_ns |
| ss_1v0 | 1.44 | 9.45 miss | 0.538 miss | 1.67 miss | 0.166 | 1.35 | stretch miss: settle_err_pct, a_dm_min, pre_7tau_ns |
| ff_1v0 | 0.293 | 5.81 miss | 0.486 miss | 1.64 miss | 0.170 | 1.35 | stretch miss: settle_err_pct, a_dm_min, pre_7tau_ns |

The row on a_dm_min (shiftpair_a_dm) is a stretch row; settle_err_pct (1 % of final 0.2 ns before CLK falls) and pre_7tau_ns (7 tau <= 1 ns, R3) are the plan's budgets.

## ars_preamp (blk_preamp, extracted leaf, schematic bias and trim DAC)

| crossing | gain_a (>= 3.2) | pair_margin_v (>= 0.03) | tail_vsd_v (>= 0.15) | out_cm_v (0.15 to 0.25) | dac_step_mv (<= 0.8) | dac_range_mv (>= 21) | pass or miss |
|---|---|---|---|---|---|---|---|
| ss_cold_1v32 | 3.55 | 0.164 | 0.273 | 0.165 | 0.429 | 13.5 miss | miss: dac_range_mv |
| ff_hot_1v08 | 3.88 | -0.0660 miss | 0.321 | 0.249 | 0.543 | 17.1 miss | miss: pair_margin_v, dac_range_mv |
| ss_bcs | 3.41 | 0.141 | 0.267 | 0.144 miss | 0.317 | 9.99 miss | miss: out_cm_v, dac_range_mv |
| ff_wcs | 3.63 | 0.00857 miss | 0.299 | 0.243 | 0.636 | 20.0 miss | miss: pair_margin_v, dac_range_mv |
| ss_1v0 | 4.10 | 0.0968 | 0.265 | 0.174 | 0.330 | 10.4 miss | stretch miss: dac_range_mv |
| ff_1v0 | 3.94 | -0.103 miss | 0.334 | 0.267 miss | 0.529 | 16.7 miss | stretch miss: pair_margin_v, out_cm_v, dac_range_mv |

dac_step_mv and dac_range_mv are at the pins with the deck's assumed a_DM = 0.8; the range is held to the plan's +/-21 mV full scale (issue 6, item 4).

## Whole macro at ss_cold_1v32 (stress; decide is the row decide_ss_1v32)

`signoff sim signoff/ars.toml stress --corner ss --at vdd=1.32` on 6d77677 with the preamp's
current at 0.8 and its load L 1.3u (the power fix, doc/failures.md), extracted booster, shifter
pair and preamp, schematic latch:

| figure | -40 C | 105 C | limit | pass or miss |
|---|---|---|---|---|
| max_terminal_v, every device of the bench | 1.486 | 1.446 | 1.45 (row) | miss at -40 C: the bench's pin loads (sg13g2_buf_1 outside the macro, nMOS d-s) |
| max_terminal_v, the macro's devices only | 1.436 | not split (1.446 all devices) | 1.42 budget, 1.45 row | over the budget: the clkgen's X NAND (MX2P d-s) |
| pplus_over_nwell_v | 0.305 | 0.242 | 0.3 | miss at -40 C: the booster's S4 finger (x7) |
| bst_swing_min_v .. max_v | 1.285 .. 1.299 | 1.286 .. 1.300 | 1.30 .. 1.40 | miss: the extracted booster's swing under 1.30 V |
| startup_cycles | 20 (never settled inside 1.30 .. 1.40 V) | 20 | 4 | miss, from the swing |

The latch's 1.46 V in blk_latch at this crossing comes from the bench's ideal 50 ps LCLK edge; in
the macro (LCLK from the clkgen) no latch device is among the five worst (1.43 V and above).
decide ss at 1.32 V: 0 wrong (decide_ss_1v32, same tree).

## Whole macro while the trim bits change (stress_trim)

`signoff sim signoff/crossings/ars_crossings.toml stress_trim --corner X -j 1 --samples 0 --at
temp=T` at each crossing (ss_cold_1v32 from `signoff sim signoff/ars.toml stress_trim --corner ss
--at vdd=1.32`), on the tree of 126fcf7: the whole macro calibrating while each trim bit is raised
and lowered through a sg13g2_buf_1 and 10 fF (benches/stress_trim.sp), with the DAC's gate-capacitor
pairs on TkB and TkD; extracted booster, shifter pair and preamp, the other cells as schematics.
Limit: the rows stress_trim_bits and stress_trim_bits_ss_1v32 (1.45 V); the 1.42 V schematic
budget of this file is marked where it is passed.

| crossing | max_terminal_v | worst device | pass or miss |
|---|---|---|---|
| ss_cold_1v32 | 1.4467 | the macro's OUT buffer (xbo, nMOS d-s), kicked by the load cell's input; the DAC's worst 1.421 (XMI1Nk g-s, the pin buffer's edge; the DAC's figures in this table read over each run's raw file by a scratch script) | pass (row); over the 1.42 V budget |
| ff_hot_1v08 | 1.3581 | the clkgen's ML2P and ML1N (d-g, on LCLK); the DAC's worst 1.135 (XMI1Nk g-s) | pass |
| ss_bcs | 1.3613 | the clkgen's ML2P and ML1N (d-g, on LCLK); the DAC's worst 1.197 (XMI1Nk g-s) | pass |
| ff_wcs | 1.4197 | the clkgen's ML2P and ML1N (d-g, on LCLK); the DAC's worst 1.378 (XMI1Nk g-s) | pass |
| ss_1v0 | 1.3649 | the clkgen's ML2P and ML1N (d-g, on LCLK); the DAC's worst 1.113 (XMI1Nk g-s) | pass |
| ff_1v0 | 1.3339 | the clkgen's ML2P and ML1N (d-g, on LCLK); the DAC's worst 1.052 (XMI1Nk g-s) | pass |

## What is mended and what is listed

Mended after the tables above were made (the tables keep the figures of 6d77677):
- ars_booster: C1 and C2 34u, a shorter TRKB_BST track, S5P 4u (0478bb9). blk_booster on the
  extracted leaf with 31u: swing_end_min_v 1.320 V at ss_bcs, 1.314 V at ff_hot_1v08, 1.362 V at
  ss_cold_1v32, 1.367 V at ff_wcs (ff_1v0 1.289 V, a stretch miss); with 34u at ss_cold_1v32:
  peak 1.393 V, max_terminal_v 1.425 V (over the 1.42 V budget). In the macro (stress, ss and
  ff): swing 1.311 to 1.336 V, startup met.
- ars_clkgen: ML1N L 0.4u, ML2P 2u, the X NAND's stack swapped with a 14 fF capacitor on NX.
  blk_clkgen (schematic clkgen, extracted booster): lclk_after_tg_ps at VIN 0.6 V / VDD 63.0 / 62.9
  at ss, 47.5 / 47.3 at tt, 43.8 / 43.5 at ff, 44.1 / 43.7 at ff_wcs, 62.9 at ss_bcs, 39.6 at
  ss_cold_1v32; trk_to_lclk_ps 225.2 at ss (223.7 at ss_bcs, budget 200); max_terminal_v 1.417 V
  at ff_wcs and 1.418 V at ss_cold_1v32 (budget 1.42 V); X - NX in the late-VALID cycle 1.357 V at
  tt, 1.393 V at ff, 1.406 V at ss_cold_1v32 (it read 1.575 V there before).

The misses not mended are listed in signoff/pending under the key crossings, with this file as
their record.
