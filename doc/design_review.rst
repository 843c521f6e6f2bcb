Second review of the plan: cases held
=====================================

Cases from a second reading of the plan (``architecture.md``) and the specification, entered here
where the shortest simulation showed that they held for the plan as written. Each names the run
that showed it, what the design does instead, and the row that keeps it. Runs are ``signoff sim``
of the named bench at the named corner on the schematic, outside CI unless the row is in
``signoff/ars.toml``.

Case 1: a held trim code drifts with temperature
-----------------------------------------------

*Plan:* the trim DAC and the preamplifier tail share the bias PB, and the pair is in weak
inversion. The trim's value at the pins is I_DAC / (a_DM gm); with I_DAC tracking the tail and gm
falling about as 1/T, a code found cold over-corrects hot (about 1.5 times from -40 C to 105 C).

*Shown:* the first DAC bias built (a replica pair whose gates sat at VSS, so it did not track)
grew a held code's correction 1.36 times from -40 C to 105 C (``blk_preamp``, tt, at both
temperature ends). The plan's shared PB was not simulated on its own; the 1.36 times of a
non-tracking bias is the run that stands for it.

*Design:* ``ars_trimdac`` makes its unit current from its own replica pair at the main pair's
current density with a fixed input difference, so the unit is gm times a voltage and the
correction at the pins does not depend on gm to first order. ``blk_preamp`` (tt) now gives 1.10
times from -40 C to 105 C for code 46 (11.98 mV to 13.15 mV), from compression in the replica
and the reference mirror.

*Row:* ``offset_held_temp`` in ``signoff/ars.toml``: the offset_trim command trims at the corner's
temperature, holds the code, and measures the residual at the other temperature end, in every
mismatch sample (residual_held_mv, 2 mV, the trimmed row's bound). The signoff run of commit
3b71aa1 missed it: 3.67 mV in the worst of 20 samples (tt, trimmed at 27 C, measured at 105 C),
6 samples over 2 mV; it stands in ``signoff/pending``. How much of that is the DAC (1.10 times
in ``blk_preamp``) and how much the untrimmed offset's own drift with temperature was not
measured apart.

Case 2: the VSHIFT switch's n-well forward biased near VDD
----------------------------------------------------------

*Plan:* the pMOS that restores the plate to VSHIFT has its n-well on VSHIFT (0.75 V). With the
input at VDD = 1.32 V the plate sits at 1.32 V through track and hold, so the switch's p+ on the
plate is 0.57 V over its well, at 105 C.

*Shown:* the stress bench at ff (1.32 V, 105 C) with that switch's well moved to VSHIFT in a copy of
the netlist: well_fwd_v = 0.62 V, on both shifters' precharge pMOS.

*Design:* its n-well is on the plate P. Same run with the product netlist: the shifters' worst
forward bias is 0.19 V (precharge pMOS, with the plate near 0.6 V); the stress bench prints
well_fwd_v from the first clock edge on.

*Found in the same run:* the booster's S4 (T2 to VSHIFT, n-well on VSHIFT) shows 0.43 V of forward
bias at ff; it stays open and is listed in ``docs/review.md``.

Case 3: the boosted input gate is weakest at 1.32 V, slow and cold
--------------------------------------------------------------------

*Plan:* the booster's swing is fixed at 1.30 to 1.40 V below VDD, so at VIN = 0.6 V the input
pMOS has Vsg = 1.95 V - VDD: 0.87 V at 1.08 V but only about 0.63 V at 1.32 V. The corner table
runs slow process only at 1.08 V.

*Shown:* the input switch's resistance at ss -40 C, VIN = 0.6 V, with its gate at VDD - 1.35 V:
2.2 kOhm at 1.08 V but 5.4 kOhm at 1.32 V for the plan's longer L (w=4u l=0.4u), ``blk_shift``
sweeps of the switch alone.

*Design:* the input pMOS is w=4u l=0.2u (3.97 kOhm at 1.32 V, 1.35 kOhm at 1.08 V); the nMOS carries
the low common mode at high VDD. With the real pair's gate load (about 0.55 pF a side) the plate
is still 9.6, 12.8 and 11.3 % short of its final value 0.2 ns before the sample at ss -40 C,
VIN = 0.6 V, 1.08 / 1.2 / 1.32 V (``blk_shift``): the 1 kOhm source and the switch into that load,
a gain loss rather than memory, since the plate is reset every cycle. It stays open in
``docs/review.md``; the decide row below is what holds the case.

*Row:* ``decide_ss_1v32`` in ``signoff/ars.toml``: the decide bench at slow process, -40 C,
1.32 V.
