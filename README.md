# AwareRailSlicer

A clocked comparator macro for IHP SG13G2 (sg13_lv devices), built at transistor level: it decides
at 200 MS/s with input common mode from 0.6 V to VDD, from 1.08 V to 1.32 V and -40 C to 105 C, for
the lane receivers and signal-detect paths of Ethernet PHYs. Its input rides on a switched-capacitor
level shifter (a cap_cmim plate charged to VSHIFT = 0.75 V and hung from the input by a transmission
gate driven by a low-voltage clock booster), so a pMOS preamplifier sees VIN - VSHIFT at any input
level up to the rail. A StrongARM latch with a NAND SR latch decides; a 6-bit current-steering trim
DAC, a calibration switch and a SystemVerilog successive-approximation search (`ars_cal`) trim its
offset. The requirement is *AwareRailSlicer specification*; the plan is *AwareRailSlicer:
architecture*, with the faults found in it in *AwareRailSlicer: design review of the plan*.

## Block diagram

```
            CAL (stdcell buffers: CAL, CALB)                VSHIFT      IBIAS
             |                                                 |           |
 INP --+--[ars_caltg]--+                                       |       [ars_bias]--PB------+--------+
       |               |                                       |           |--VR (reset)   |        |
       +---------------|-----[ars_shift]--VGP--+               |           |          [ars_trimdac]<-- T5..T0 (stdcell buffers)
                       |         |             +--[ars_preamp]--VOP,VON----+---------------+
 INN ------------------+-----[ars_shift]--VGN--+                            |
                                 | TRK, TRKB_BST, PRE, PREB            [ars_latch]--OUT, OUTB, VALID (stdcell buffers)
           TRKB_BST <--[ars_booster]<--TRK                                  ^ LCLK        |
                             [ars_clkgen] <-- CLK (sg13g2_buf_4) ----------+---- VALID <--+
```

`ars_core` (hand-written SPICE) is the booster, both shifters, the preamp and the latch;
`ars_top` adds the bias, clock generator, trim DAC, calibration switch and the stdcell buffers on
every digital pin. Leaf cells are xschem schematics in `cells/` (ars_booster and ars_clkgen are
typed out from device tables by `cells/gen/mksch.py`; the tables hold the reasons for the sizes).

## Results

All figures: schematic, `signoff run signoff/ars.toml` of commit 3b71aa1, the same in the CI run
(`.ci/run`, fresh clone, empty HOME) of commit f88163b, worst over the corners,
temperatures and mismatch samples the row names (tt 1.2 V 27 C, ss 1.08 V -40 C, ff 1.32 V 105 C).

| row (specification) | bench | figure | worst | where | limit | status |
|---|---|---|---|---|---|---|
| decide_tt | decide | wrong_decisions | 0 | tt | 0 | met |
| decide | decide | wrong_decisions | 0 | tt, ss, ff | 0 | met |
| tcq | tcq | tcq_ns | 1.657 ns | ss 105 C (1.655 at -40 C) | 1.5 ns | missed, pending |
| offset_trimmed | offset_trim | residual_mv | 1.55 mV | tt 1.08 V, sample 6 | 2 mV | met |
| offset_sigma_untrimmed | offset_trim | untrimmed_mv (sigma) | 3.35 mV | tt 1.08 V, 10 samples | reported | - |
| stress | stress | max_terminal_v | 1.448 V | ff -40 C | 1.45 V | met |
| startup | stress | startup_cycles | 0 | all | 4 | met |
| noise | noise | vn_mv_rms (estimate, .noise) | 0.327 mV | ff | 0.8 mV | met |
| power | power | power_mw | 0.543 mW | tt | 0.6 mW | met |
| model_agree | (model) | tdec_err_pct | - | - | 20 % | not built, pending |
| logic_bench, flow_* | (logic bench, flow) | - | - | - | - | not built, pending |
| logic_reset | logic | reset_unknowns | 0 | (RTL) | 0 | met (CI run of f88163b) |
| decide_ss_1v32 (own) | decide | wrong_decisions | 0 | ss 1.32 V | 0 | met |
| offset_held_temp (own) | offset_trim | residual_held_mv | 3.67 mV | tt, 27 C -> 105 C | 2 mV | missed, pending |
| booster_swing_peak / _settled (own) | blk_booster | swing_max_v / swing_end_min_v | 1.385 / 1.365 V | ff 105 C / ss -40 C | <= 1.40 / >= 1.30 V | met |
| stretch: decide_1v0, offset_trimmed_1v0, stress_1v0, startup_1v0, noise_1v0, power_1v0 | | | 0; 1.77 mV; 1.446 V; 0; 0.603 mV; 0.404 mW | | | met |
| stretch: tcq_1v0 | tcq | tcq_ns | 2.21 ns | ss -40 C 1.0 V | 1.5 ns | missed |
| stretch: offset_cm_shift | offset_trim | cm_shift_mv | 1.50 mV | ss 1.08 V | 3 mV | met |

The review of R1 to R9 with their figures is `docs/review.md`; the cases of the second review
are in `doc/design_review.rst`.

Every figure above is from the schematic (no layout is drawn yet) and from the `signoff run` named
in its row. Rows not met stand in `signoff/pending` with their best figure and reason.

## Set up and run the main job

The machine image carries the tools: ngspice 45 (with d_cosim for Icarus), Icarus Verilog, xschem,
Yosys, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and **`signoff`**, the project's
sign-off command, which the project needs and does not contain (`signoff help`). Then:

    make && make decide

builds the netlists and the logic and runs the decide bench at typical, printing its decisions
(wrong_decisions, the trim code, and the headroom and ISI figures).

## Test

    make test

is what `.ci/run` calls: the unit tests of the project's own measurement scripts, then
`signoff run` on each configuration in `signoff/`, then the list `signoff/pending`. Only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means all that failed is on the pending list.

## Layout of the repository

- `cells/`: leaf schematics and symbols, `ars_core.spice`, `ars_top.spice`; `cells/gen/` the
  generators of the generated ones.
- `rtl/ars_cal.sv`: the calibration logic.
- `benches/`: ngspice decks (decide, tcq, stress, noise, power, blk_*), the offset_trim command's
  deck, and the bench-only logic run in d_cosim (`ars_decide_logic.sv`, `ars_offset_logic.sv`).
- `scripts/`: the project's own measurements (stress_scan, offset_trim), tested in `tests/`.
- `signoff/`: `ars.toml` (kind models), the locked `ars.limits.toml` (copied unchanged), `pending`.
- `docs/review.md`: the review table R1 to R9; `docs/failures.md`; `doc/design_review.rst`: the
  cases of the second review that held.
