AwareRailSlicer: review cases and their status
==============================================

One row a case: the findings R1 to R9 of *AwareRailSlicer: design review of the plan*, the second
review's cases 1 to 3 (section "Second review"), the findings F1 to F9 of its section "Review of
the first cut", and what the runs found beside them. Severity: **high** can give a wrong decision
or break a row of the specification; **medium** eats a margin or a budget of the plan; **low**
costs a figure nothing gates. A figure names its bench, corner and the run that made it:
*CI* is ``signoff run signoff/ars.toml`` of commit 2db7ffb (``.ci/run`` in a fresh clone; later commits change records only),
*block* a ``signoff sim`` of a block bench outside CI, and doc/crossings.md holds the crossing
corners. doc/failures.md has each failure's cause and the attempts.

.. list-table::
   :header-rows: 1
   :widths: 6 26 7 29 16 16

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - latest figure
   * - R1
     - booster swing grows with VDD
     - high
     - two cap_cmim charged to VSHIFT and stacked (ars_booster); drawn and extracted
     - blk_booster rows booster_swing_peak / _settled and their mismatch rows; stress
       bst_swing; the fault booster_charged_from_vdd
     - peak 1.378 V, settled 1.357 V; under mismatch 1.377 / 1.357 V (CI)
   * - R2
     - latch strobed before the input switch opens
     - high
     - LCLK pulled down by a device gated by TRKB_BST itself (ML1N, L 0.4u so it is weaker at ff),
       no sense inverters
     - blk_clkgen lclk_after_tg_ps, at VIN = 0.6 V and VIN = VDD
     - 63.0 ps ss, 47.5 ps tt, 43.8 ps ff, 44.1 ps ff_wcs, 39.6 ps ss_cold_1v32 (block,
       the clkgen of e21b783: ML1N L 0.4u, ML2P 2u)
   * - R3
     - precharge leaves the previous input on the plates at ss -40 C
     - medium
     - Cb about 0.66 pF (four 10.48 um cap_cmim units a side), 24u precharge switches; PRE ends
       from CD1, after the latch's reset kick; the preamp output equalizer (2db7ffb) raised it 2.42 to 2.75 %
     - decide isi_pct (row decide_isi)
     - 2.747 % at ss (CI): missed, signoff/pending; 2.416 % before the preamp output equalizer (CI of 31286b1)
   * - R4
     - preamp gain about 1, latch offset and noise reach the pins
     - medium
     - 160u weak-inversion pMOS pair on triode nMOS + rhigh loads: A about 3.5; a_DM is about
       0.55, not 0.8 (the pair's gate load), so a_DM * A is about 1.9, not 2.4
     - blk_preamp gain_a (row preamp_gain on the extracted preamp); noise gain_adm_a
     - gain_a 3.49 tt, 3.75 ss, 3.57 ff (CI, signoff/ars_core.toml, the extracted preamp)
   * - R5
     - common-mode shift gain starves the tail at VIN = VDD
     - medium
     - tail 208u x 0.5u for Vdsat about 0.1 V; S0 divider sets VR
     - decide tail_vsd_v
     - tail_vsd_v 0.203 V at ss (CI)
   * - R6
     - pair in triode at VIN = 0.6 V, ff 105 C
     - medium
     - S0 0.455 VDD (RTOP 24u); the preamp's current at 0.8 with its load L 1.3u lowers the
       output CM
     - decide pair_margin_v (row decide_pair_margin)
     - 35.3 mV at ff 105 C (CI); negative at ff 1.08 V and 1.0 V (crossings): open, signoff/pending (crossings)
   * - R7
     - calibration short off at low common mode; a live line leaks through
     - low
     - transmission-gate short (ars_caltg), x4 stdcell drive on CAL/CALB
     - blk_caltg cal_r_ohm; offset_trim residual_live_mv (``make offset-full``, outside CI since f89c5e8)
     - 111 to 258 ohm over the crossings against 300 ohm (block, 6d77677); cal_r_ohm at most 223 ohm (CI, offset_trim); residual_live_mv at most 0.94 mV (``make offset-full CORNER=tt`` on the tree of 51be0d7, ten samples)
   * - R8
     - minimum-length latch cannot regenerate at ss cold
     - high
     - new clock path and latch (F1); OA-OB and XA-XB equalised in reset
     - tcq tcq_ns (row tcq); blk_latch
     - tcq 1.245 / 1.292 ns at ss -40 / 105 C (CI, the latch as schematic); 1.768 / 1.738 ns with the drawn latch (outside CI, e22bf2c): missed, signoff/pending
   * - R9
     - noise recipe integrates past the preamp's bandwidth
     - low
     - band-limiting MIM caps on VOP/VON; vn over a_DM * A, kT/C printed beside it
     - noise vn_mv_rms (an estimate from .noise)
     - 0.283 mV at ff (CI)
   * - case 1
     - a held trim code drifts with temperature
     - medium
     - the DAC unit from its own replica pair at the main pair's density (a gm-based unit)
     - offset_trim residual_held_mv (row offset_held_temp)
     - 11.94 mV (ss sample 2, CI), 13 of 20 samples over 2 mV: missed, signoff/pending; the datasheet
       requires a re-trim at the operating temperature
   * - case 2
     - the VSHIFT switch's n-well forward biased near VDD
     - high
     - the precharge pMOS's n-well on the plate; the booster's S4 well on the higher of T2 and
       VSHIFT (MW4T, MW4S)
     - stress pplus_over_nwell_v (row stress_pplus_nwell)
     - 0.255 V at ff -40 C (CI)
   * - case 3
     - the boosted input switch is weakest at ss -40 C, 1.32 V, VIN = 0.6 V
     - high
     - input pMOS w=4u l=0.2u; the nMOS carries the low common mode at high VDD
     - decide at ss 1.32 V (row decide_ss_1v32)
     - 0 wrong at ss 1.32 V (CI)
   * - F1
     - tcq 1.655 ns on the schematic, more once extracted
     - high
     - a new timing design (doc/failures.md): no stdcell buffer on the clock, LCLK gated by
       TRKB_BST, faster latch, SR stage one gate after SA/SB
     - tcq prints each path; blk_clkgen; blk_latch
     - as R8
   * - F2
     - stress margin 2 to 4 mV; a forward-biased well
     - high
     - booster swing peak 1.36 V; S4's well; junction rows; the pin drivers x1
     - stress max_terminal_v, pplus_over_nwell_v, nplus_below_sub_v; blk_booster mismatch rows
     - 1.4455 V at ff -40 C (CI), with the pin drivers x1 (1.4517 V behind the x2, CI of f89c5e8):
       met; junction rows met (0.255 / 0.304 V)
   * - F3
     - calibration after power-up finds code 0
     - high
     - the DAC bias settles from the supply ramp (unit L 0.5u, 4:1 start current)
     - powerup powerup_wrong, code_steps (rows powerup_decide, powerup_code)
     - 6 wrong, code 48 against 31 (17 steps) at ss; tt and ff met (CI): missed, signoff/pending
   * - F4
     - DAC step twice the target
     - medium
     - dV resistor R1 12 um (7.5 um gave +/-19.2 mV at the pins, 3.0 sigma of the untrimmed offset,
       which the model's yield record showed); the search reads each trial two cycles after the bit
     - model blk_step_pin_mv (nominal, each corner); offset_trim dac_step_mv, dac_range_mv
       (``make offset-full``); the model's yield record (row model_yield_worst)
     - step 0.78 mV tt, 0.59 mV ss, 1.01 mV ff at the pins (CI, model bench): the 0.8 mV target
       missed at ff only; offset_trimmed 1.56 mV worst (CI, met); the 1.6x unit tried and not kept
   * - F5
     - a held code drifts past 2 mV
     - medium
     - as case 1; the split per sample (untrimmed offset and DAC correction at both ends) is
       printed by ``make offset-full``, outside CI; the trial fix of f89c5e8 finds the code right and
       leaves the drift, which the DAC's correction makes: at tt, 27 C to 105 C, the untrimmed
       offset moves by 0 to 3 mV while the correction grows 1.1 to 1.4 times (sample 7: -14.3 to
       -18.3 mV); the unit made from PB, which holds its correction at the preamp's output, is the
       next step
     - offset_trim residual_held_mv; untrimmed_other_mv, dac_corr_mv, dac_corr_other_mv
     - as case 1; split: ``make offset-full CORNER=tt`` on the tree of 51be0d7 (DAC range 27 to
       43 mV and step 0.86 to 1.37 mV at the pins by sample; residual_live_mv at most 0.94 mV)
   * - F6
     - R3 and R6 open at the corners
     - medium
     - as R3 and R6
     - decide isi_pct, pair_margin_v
     - as R3 and R6
   * - F7
     - power margin thin (543 uW of 600 uW)
     - high
     - the power bench prints each pin, window and the booster; preamp and PB mirrors at 0.8
       of their current after the extracted booster took 42 uW more
     - power power_mw (row power)
     - 0.588 mW at tt (CI)
   * - F8
     - the review record split over two folders, in prose
     - low
     - this table; doc/ is the one folder of documents
     - read
     - docs/ removed
   * - F9
     - CI could not land from a 2-core machine (about 300 core-minutes)
     - high
     - shorter benches (fewer passes and cycles, shorter searches), no row or sample dropped
     - .ci/run prints its CPU time
     - 265.9 core-minutes (CI 44800df, 8 cores, 43 minutes): missed, signoff/pending ci_time;
       the tree of 2db7ffb read 125.2 on an earlier day, and 56a1efa 262.9 on this machine the
       same day as 44800df (doc/failures.md, CI time)
   * - run
     - the latch kept its last decision (two equal signs decided 1, 0)
     - high
     - OA-OB and XA-XB equalisers in reset; OUT pull-downs from SAN/SBN
     - blk_latch repeats decisions of the same sign; decide
     - 0 sign errors of 8 (blk_latch ss, block, 6d77677); decide 0 wrong at every corner (CI)
   * - run
     - extraction costs the booster swing and power (about 130 fF of wiring)
     - medium
     - power paid in the preamp (F7); the swing at bcs passives is open
     - blk_booster; power
     - swing 1.29 V at ss_bcs and ff_hot_1v08 (crossings): open, signoff/pending (crossings)
   * - run
     - the plate does not settle within 1 % in the track phase at VIN = 0.6 V
     - low
     - none: a gain loss, not memory (the plate is reset each cycle); decide holds
     - blk_shift settle_err_pct
     - 5.6 to 14 % over the crossings (doc/crossings.md)
   * - run
     - the trim search decided each trial before the DAC step had settled (residual 6.06 mV)
     - high
     - ars_cal holds each trial two cycles and reads the second decision
     - offset_trim residual_mv (row offset_trimmed); logic bench (the two-cycle schedule)
     - 1.56 mV worst of 20 samples (CI): met
   * - run
     - the comparator remembers its last decision (1.63 mV at the pins at tt)
     - medium
     - an nMOS between VOP and VON during PRE (ars_top): 0.81 mV left, the plates' ISI
     - model_core's threshold after a 0 and after a 1 (scratch copies of its run, tt)
     - 0.81 mV (tt, outside CI); the core's decisions in the model bench follow a 0
   * - run
     - a falling trim bit lifted its complement node TkD past VDD (1.4775 V, ss 1.32 V -40 C)
     - high
     - a gate-capacitor pair on every TkB and TkD
     - stress_trim (rows stress_trim_bits, _ss_1v32)
     - 1.4467 V, ss 1.32 V -40 C (CI 44800df)
   * - model
     - the model against the core (issue 7)
     - medium
     - ars_model, parameters from block benches at each corner
     - model tdec_err_pct (row model_agree); model_prbs, model_yield_worst; the fault
       trimdac_r1_unit_slip
     - 4.89 % worst (ss, CI); 0 PRBS errors; 1.75 mV worst draw (ff)
