Design review
=============

The plan was reviewed before design against the specification and its locked rows, by hand
calculation and without simulation (findings R1 to R10). A second reading of the plan and the
specification added the cases S1 to S4. A second review, after the first version of the filter, added
R11 to R16 on the NRL's share and the drawn int2. A third review, after the specification was built,
added R17 to R21 on the benches, rows and records of the built filter, and R22 to R26 on the tuning
loop of the plan; the off state, the DAC, the master and the shifters of R21 to R25 are built, and
where a case needs the controller, not built yet, the last column names the bench that is to cover
it. A fourth review, of the landed off state, DAC, master and shifters and of CI's time, added R27 to
R35; R27, R31 and R33 are fixed or listed here, R35 in part, and R28 to R30, R32, R34 and the rest
of R35 are the master's repair, listed in signoff/pending until then. The table gives each failing case, its severity, the
fix now in the design or the reason for none, and the bench, row or run that covers it. Findings of the design runs that
stand as records, with no row of their own, follow the table.

Figures marked *extracted* are from ``make test`` (``signoff run signoff/rebrin.toml`` and
``signoff run signoff/int2.toml``) in .ci/run on a clean clone of commit 733192c, the filter before
the tuning DAC, the master, the level shifters and the off state, unless a row names another run;
R17 to R26 quote *CI-now*, ``make test`` in .ci/run on a clean clone of 860627e, the cells then,
whose figure for every row stands beside the earlier one in the README's table. The failing cases of
R27 to R35 quote the fourth review's own runs of 860627e; their fixes quote *CI-final*, ``make test``
in .ci/run on a clean clone of 057f9e4, the present cells and benches. In 733192c nrl_int and
int2 on their C-only extracted netlists and bias_tree, vc_gen and out_stage as schematics, at the
five locked corners (tt 3.3 V 27 C; ss 3.0 V -20/85 C with slow passives; ff 3.6 V -20/85 C with fast
passives). Figures marked *crossings* are from ``make crossings`` and *spread* from
``make intgain-spread``, both at commit c4168c9 (doc/crossings.md): the crossings' ac, intgain,
step and iref_off extracted, their nrl bench schematic. Other figures name their run where they
stand.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 32 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A plain mirror at its 34 dB floor with 40% NRL cancellation gives 38.4 dB, under the 40 dB
       row, at the hot corners.
     - high
     - Only the diode and the cross device (both at VDS = VGS) leave gds on the node; sources and
       incoming pairs are cascoded, L = 4 um. Extracted: NRL off 42.17 (ff_hot) to 43.62 dB (ss_cold), NRL on 49.15 (ff_hot) to 53.99 dB (ss_cold) over the
       corners.
     - intgain at every corner (rows int_gain_lo, int_gain_hi); NRL off printed as gain_off_lo_db,
       gain_off_hi_db.
   * - R2
     - With VDD - VC one diode drop, the VC-fed load is off at ss_cold, 3.0 V and the pair
       over-cancels and latches.
     - high
     - VDD - VC is an overdrive difference from three diode-connected load replicas and a follower:
       0.68 (ss_cold) to 0.93 V (ff_hot) in the filter (ac, extracted). The VC-fed load sits in its own n-well and keeps
       0.63 V of overdrive at ss_cold, 3.0 V (nrl, crossings, schematic), 0.57 V at ss_hot.
     - step and intgain at ss_cold (rows no_latch, int_gain_lo, int_gain_hi); ac prints delta_lo_v
       and delta_hi_v, judged by the design rows vc_delta_lo and vc_delta_hi (R20); nrl prints the loads' overdrive and saturation at every corner and crossing
       (doc/crossings.md).
   * - R3
     - The typical cutoff window that centres the corners is narrow; a 10 Mohm IREF shunt from VDD
       moved the cutoff with supply.
     - high
     - A sizing estimate, made on the schematic before the ladder was sized and not kept as a run:
       in an ngspice operating point of the unit device alone (12/4 um at 10 uA) gm is 0.875
       (ss_hot) to 1.11 (ff_cold) of typical, which with MIM +-10% leaves 616 to 737 kHz at typical.
       Target 670 kHz, sized by tools/ladder.py with all parasitics and the mixer, on the extracted
       integrators since c4168c9. The IREF bench shunt is 100 Mohm to VSS.
     - ac at every corner (rows function_typ, cutoff_lo): 532.9 kHz at ss_hot to 829.8 kHz at
       ff_cold, 670.0 kHz at typical (extracted); 568.1 kHz (ff_hot_wcs) to 773.4 kHz
       (ss_cold_bcs) at the crossings.
   * - R4
     - Range twins switched onto the nodes add 2.6 to 3.8% of capacitance in high range and move the
       cutoff ratio to 1.96.
     - medium
     - Twins keep their gates on the nodes and are switched at their drains or cascodes; a MOS
       capacitor on RNGB matches the off twins' triode capacitance, equal within 1 fF.
     - ac at every corner (row cutoff_ratio, 2.019 to 2.021 extracted) and 40 samples (row
       cutoff_ratio_mc, 1.991 to 2.046 extracted, from two filters a sample until R19).
   * - R5
     - The mixer's 200 kohm, left out of the source termination, costs 2 to 2.8% of cutoff and moves
       the ratio.
     - medium
     - The ladder is sized with the mixer's 200 kohm and 1 pF in the deck; its share in the ratio is
       about +1% and is inside the +-2% systematic budget.
     - ac with the mixer as specified; tools/ladder.py.
   * - R6
     - A VDD-fed load's current changes about 4x between the slow and fast corners and moves gm and the
       cutoff with supply.
     - medium
     - Loads are two 0.3/10 um devices in series. They draw 2.5% of the node's current at typical and
       4.7% at ff_cold (nrl, crossings, schematic), above the plan's 3% at 3.6 V: not fixed, listed in
       signoff/pending (nrl_load_current). The cutoff moves 1.1% between 3.0 and 3.6 V at typical
       (666.6 kHz at tt_3v0 and 674.2 kHz at tt_3v6, crossings, extracted), and the window absorbs
       the fast corner (829.8 kHz at ff_cold against 910, extracted).
     - ac at the fast and slow corners (row cutoff_lo); nrl prints load_share_pct; ac at tt_3v0 and
       tt_3v6 in make crossings.
   * - R7
     - A lone integrator's mismatch conductance (sigma about 0.4% of gm) is as large as its residual.
     - medium
     - No resizing: in the filter int1 and int3 are held by their terminations and int2 by the
       ladder.
     - rows settle_mc and no_latch_mc over 40 samples (extracted). The lone integrator over 40
       samples at typical (spread, extracted): 21 of 40 samples hold no balanced state alone and 3 more tip in the low range; the counted gains spread from 37.7 to 54.0 dB (doc/crossings.md), while the filter holds every sample.
   * - R8
     - Rail-to-rail RANGE logic and switch gates see 3.6 V gate-source at the fast corners.
     - low
     - RANGE reaches only a pass device whose gate is the reduced rail VH (three PMOS diodes, 2.4 to
       2.9 V); every switch gate swings 0 to VH.
     - ac prints vgs_max_v, the largest gate-source magnitude of every device in both ranges, at
       every corner, judged by the design row gate_source (R20).
   * - R9
     - Four unit devices and the 40 uA source give more output noise than the 2.5 nA budget.
     - low
     - Budget taken as a figure, not a limit; the stretch row rests on the largest input.
     - dr (stretch row dynamic_range): 63.0 dB: 6.55 nA rms of noise to the cutoff, 7.02 uA-peak largest input at typical (extracted).
   * - R10
     - One output pin's HD2 is about -44 dB at 1 uA.
     - low
     - THD is taken on I(OUTP) - I(OUTN), where HD2 cancels.
     - thd at every corner (row thd): -76.4 (ff_cold) to -73.5 dB (ss_hot) (extracted).
   * - S1
     - The gain bench fed each node from one incoming pair, so the diode and cross device ran at
       1.5 times their filter current and the bench hid an over-cancelling NRL.
     - high
     - Each node of the integrator under test gets two unit pairs gated by a driver integrator
       terminated by its own two pairs, whose nodes carry a filter node's load; the bench prints the
       integrator's offset from the driver's node and fails beyond 5 mV. When first built it read
       2.0 mV (low range) and 1.0 mV (high range) at typical (``signoff run`` of 6708561,
       schematic). Since the bench nulls the integrator's offset current (c4168c9) it reads
       0.004 (ss_hot) to 0.078 mV (ff_cold) in both ranges (``make signoff`` of d6fddb5, whose
       cells and intgain bench are those of 733192c, extracted).
     - intgain (node_offset_lo_mv, node_offset_hi_mv).
   * - S2
     - A latching integrator shows settled transient gains of the right sign from both steps, and a
       tall AC gain, and passes the gain rows.
     - high
     - One transient steps up, back to zero, down and back to zero; the gain counts only if the
       output returns to idle both times and both transient gains agree with the AC gain in sign and
       within 1 dB, else 0 dB is printed.
     - intgain; tests/test_post.py (Intgain.test_latched_integrator_reads_zero).
   * - S3
     - The 1 uA input has two readings a factor of two apart (Norton source current, or I(INP) -
       I(INN)), and halving it lowers third-order distortion by 12 dB.
     - medium
     - The 1 uA is the Norton source current: +1 uA into INP, -1 uA out of INN, so I(INP) - I(INN)
       is 2 uA and I(OUTP) - I(OUTN) is 2 x 2g/(2g + g_m), about 1.87 uA; the first version read 1.81 uA
       at typical through its shorted output cascodes, this one 1.860 uA (step_out_ua at tt,
       extracted). step and thd fail outside 1.6 to 2.1 uA.
     - step (step_out_ua), thd (out_peak_ua).
   * - S4
     - Drawing nrl_int alone leaves C2 (most of int2's area), its plate parasitics and wiring out of
       DRC, LVS and extraction.
     - medium
     - int2 is one cell (cells/int2.spice): nrl_int and C2 as four cap_cmim units in a 2x2 common
       centroid, drawn by tools/layout.py (184.8 x 163.2 um, ``make layout``) with nrl_int placed inside it, so
       int1 and int3 use the same extracted nrl_int.
     - signoff/int2.toml (drc, lvs, extraction; row int2_gain_lo, 49.15 (ff_hot) to 53.98 dB (ss_cold)) and every row of
       signoff/rebrin.toml on the extracted cells; layout fault twin_cross_gate_own_node fails lvs.
   * - R11
     - A stronger NRL lengthens a lone integrator's time constant (about 23 ns x A at ss_cold); with
       30 us levels the gain bench's return check rejects a good integrator above about 62%.
     - high
     - intgain holds idle and each level 60 us, over 5 tau at ss_cold (A = 500 at 54 dB gives
       11.5 us), with 2 us steps on the plateaus; the idle level is as long, since the extracted
       integrator leaves the operating-point transient off balance. Runtime 290 to 350 s a corner
       with the extracted cells in ``make test`` of 733192c, over the plan's 60 s; accepted, since
       intgain runs once a corner, beside the other corners and benches.
     - intgain at ss_cold (53.99 / 54.12 dB low / high range, extracted), and every corner.
   * - R12
     - With C2 inside int2, int2's time constant is about 0.48 us x A (134 to 290 us); 30 us
       levels would read 14 dB low.
     - medium
     - int2gain: one low-range rig, levels of 1 ms (4.1 tau at ss_cold), 2 us steps on the
       plateaus; the int2 spec takes 80 s for its five corners side by side (``make test`` of
       733192c). The layout fault fails lvs before any
       bench runs, so it adds no int2gain runs.
     - int2gain at every corner (row int2_gain_lo, 49.15 (ff_hot) to 53.98 dB (ss_cold), extracted); CI time: the whole of .ci/run took 26.7 minutes on 8 cores from a clean clone of 733192c.
   * - R13
     - A stronger NRL through the loads' beta raises the load current beyond the 3% budget and
       starves vc_gen's follower; through VDD - VC at 85% it leaves the VC-fed twin 0.13 V of
       overdrive.
     - medium
     - VDD - VC is the knob: three replica stacks in vc_gen in place of five (two gave 1.04 V at
       typical, four 0.64 V), for 0.68 (ss_cold) to 0.93 V (ff_hot) over the corners; the load devices are unchanged. The
       VC-fed twin keeps 0.57 V of overdrive at least (ss_hot) and the follower 3.5 uA at least
       (ff_cold, low range) (nrl, crossings, schematic). The load current is what it was (4.7% at ff_cold),
       listed as unmet against the 3% budget; three attempts with weaker loads (doc/failures.md)
       met the 3% only with VDD - VC over budget and the cancellation outside 50 to 75%.
     - nrl at every corner and crossing (doc/crossings.md); ac prints delta_lo_v and delta_hi_v.
   * - R14
     - The first NRL cancelled 35 to 42% of the residual conductance, not most of it, and every row
       passed.
     - high
     - Three replica stacks (R13). intgain prints cancel_lo_pct and cancel_hi_pct, 100 x (1 -
       10^(-(G_on - G_off)/20)), tested on a known answer (tests/test_post.py, Cancellation):
       53.6 (ff_cold) to 69.7% (ss_cold) in the low range, 53.5 to 70.1% in the high range (extracted), inside 50 to 75% at every corner; 53.6 to 70.0% at the crossings.
     - intgain at every corner, judged by the design rows nrl_cancel_lo and nrl_cancel_hi (R20);
       make crossings.
   * - R15
     - At 3.6 V the off twin cascodes of out_stage saw 3.42 V gate to drain, and the VBNC branch
       3.57 V with IREF absent; R8 covered gate to source only.
     - medium
     - The kit's SG13G2 Process Specification (sections 2.4 and 2.5, HV NMOS and HV PMOS) rates
       sg13_hv at 3.3 V gate to source and gives no gate-drain figure; the project holds gate to
       drain to the same 3.3 V. Fixed in operation: out_stage's twin cascodes stay gated at VBNC and
       NMOS switches under them turn the twins off, and nrl_int's twin switches sit under guard
       devices gated at VH; the largest gate-drain voltage in operation is 2.84 V (ff_cold) (ac, extracted).
       With IREF absent at 3.6 V gate to drain reaches 3.45 V (ff_hot) and gate to source 3.43 V
       (ff_cold), 0.15 and 0.13 V over (iref_off, crossings, extracted). Not fixed in the cells.
       The first reason given, that the reference is present in every specified operating state,
       does not hold (R21); the off state of R22 is the fix, and until it lands the case stays in
       signoff/pending (gate_drain_stress).
     - ac prints vgs_max_v and vgd_max_v at every corner, judged by the design rows gate_source and
       gate_drain (R20); iref_off in make crossings; bench off (R21, R22).
   * - R16
     - intgain drove and loaded the integrator through bench copies of its output pair and next
       node, so a resize of nrl_int or its extracted netlist did not reach them.
     - medium
     - benches/gainrig.spice drives the integrator under test from two real nrl_int drivers and
       loads it with a real nrl_int next stage and a common-mode return; int2gain uses the same rig
       around int2. With the extracted cells every one of them runs extracted.
     - intgain, int2gain.
   * - R17
     - Alone, an integrator's gain is decided by mismatch: the gm mismatch of its diode and cross
       devices (about 1%, 0.7 uS) is close to four times the 0.19 uS that the NRL leaves on the node.
       Over 40 samples at typical 21 lone integrators hold no balanced state, 3 more tip, and the
       rest reach 37.7 dB at least, while rows int_gain_lo and int_gain_hi, without mismatch, read
       over 49 dB.
     - medium
     - None in the circuit: bringing that mismatch down to a third of the residual would take about
       100 times the device area. The README and the datasheet state that the integrator gain rows
       are figures without mismatch and give the lone integrator's spread beside them (the
       datasheet's line under each row, run X1). In the filter the terminations and the ladder
       hold every integrator.
     - ``make intgain-spread`` (spread, extracted: 21 unbalanced, low range 3 tipped and 37.7 to
       54.0 dB); rows settle_mc and no_latch_mc over 40 samples; the master's period with a leaky or
       negative node in ``make tune-spread`` (R24).
   * - R18
     - The fault out_stage_on_int2 fails model_cutoff only because the transistor filter's cutoff
       moves; the model's block runs rebuild each node in a rig and never see the top's wiring.
     - low
     - None. Comparing the model with the transistor filter is meant to catch a slip in the top's
       wiring, and the fault moves the model bench's own figure past its limit, which is what the
       fault is there to show.
     - [[fault]] out_stage_on_int2 (spec:model_cutoff) in ``signoff run signoff/rebrin.toml``.
   * - R19
     - The ac bench held two filters, one in each range, so under mismatch each sample's cutoff
       ratio was the high-range cutoff of one chip over the low-range cutoff of another.
     - medium
     - benches/ac.sp runs one filter in both ranges: power-up in the low range, the operating
       point by a transient from rest checked against the power-up state, AC; then RANGE raised
       through its 1 kohm with a 10 ns edge, the high range's operating point from a transient
       checked against the state that the edge settles to, and a second AC. Every printed figure
       keeps its name and meaning; the gate voltages are the larger of the two ranges'.
     - ac at every corner (cutoff_ratio) and over 40 samples (cutoff_ratio_mc); tests/test_post.py
       (Ac). At tt, ss_cold and ff_cold (``signoff sim signoff/rebrin.toml ac --samples 0`` at
       0ad2f27, extracted) the cutoffs and ratios agree with the two-filter bench within 0.002%.
       Over 40 samples at tt (``signoff sim signoff/rebrin.toml ac --corner tt --samples 40`` at
       0ad2f27, extracted) the ratio spans 2.0111 to 2.0305 (sigma 0.0044), against 1.9915 to
       2.0465 (sigma 0.0138) with two filters a sample (``make signoff`` of d6fddb5, extracted).
   * - R20
     - The fix of R14 was printed but judged by no row: five replica stacks again (35 to 42%
       cancelled), or a VDD - V_C outside 0.6 to 0.95 V, would pass every row.
     - medium
     - The design's own rows in signoff/rebrin.toml, at every corner: nrl_cancel_lo and
       nrl_cancel_hi (intgain, 50 to 75%), vc_delta_lo and vc_delta_hi (ac, 0.6 to 0.95 V), and
       gate_source and gate_drain (ac, at most 3.3 V, the kit's sg13_hv gate rating, held for gate
       to drain as well; R8, R15).
     - intgain and ac at every corner; ``signoff validate signoff/rebrin.toml``. Last figures
       (extracted): 53.5 to 70.1% cancelled, VDD - V_C 0.682 to 0.927 V, gate-source 2.83 V and
       gate-drain 2.84 V at most.
   * - R21
     - The reason once given for leaving the gate stress without IREF (R15), that the reference is
       present in every specified state, is contradicted by the step bench: filter b runs 20 us at
       full supply before its reference arrives, and at 3.6 V that collapse gave 3.43 V
       gate-source (ff_cold) and 3.45 V gate-drain (ff_hot) in iref_off (crossings, extracted, the
       filter before the off state). The records also quoted figures from before the ladder was
       re-centred (R3, R6) and contradicted each other.
     - medium
     - The off state (R22): the bias tree parks every line whether PD is high or IREF is absent, so
       the state that filter b passes through is the off bench's IREF-absent phase, judged at every
       corner by the rows off_gate_source and off_gate_drain: 3.281 V gate-source and 3.285 V
       gate-drain at most, at ff_cold (CI-final, extracted; 3.247 and 3.248 V in CI-now). The pending row gate_drain_stress is withdrawn. Every
       figure in this table, the README, doc/crossings.md and doc/failures.md names its run.
     - bench off at every corner (rows off_gate_source, off_gate_drain, off_restart);
       iref_off in make crossings (the earlier figures, filter before the off state).
   * - R22
     - Stopping the master by taking away its reference repeats the collapse that iref_off measured
       (3.43 V and 3.45 V at ff, 3.6 V), and the master is stopped 98% of the time, so every
       untrimmed bench would hold it in that state.
     - high
     - bias_tree has PD. High, it turns off the header to VDDI and holds VDDI a diode over VSS, cuts
       every sink at its drain, holds VBNC a threshold under VL, and lets VH collapse with VDDI; the
       enable has no latch (one reference unit against a weak pull-up), so a lost reference or PD
       turns the tree off by the same path, and it restarts when both allow. The master's tree takes
       PD = not TEN, the filter's takes the PD pin. Off current 0.30 to 0.92 uA (PD high, VDD and VDDD,
       every corner), the master at most 0.035 uA while TEN is low, restart without a latch at every corner
       (CI-final, extracted).
     - bench off at every corner (rows off_gate_source, off_gate_drain, off_current, off_restart);
       bench master (row master_off).
   * - R23
     - The master's copies of the filter's cells draw 113 uA before its comparator, over the 110 uA
       budget; at ss_hot, locked near s = 1.58, filter and master together draw 682 uA before the
       comparator, and 758 uA at s = 1.75.
     - medium
     - The master is budgeted 150 uA at the reset code, and the tuned-current row is the average of
       filter and master over a 2 ms tracking interval, with the peak during acquisition printed.
       The master runs at 141.3 to 149.7 uA at code 17, within its 150 uA budget (CI-final, extracted nrl_int); the 150.5 uA at ff_cold of CI-now was a mean of points (R27).
     - bench master at every corner (row master_supply); the tuned-current row comes with bench tune.
   * - R24
     - A linear DAC with s(32) = 1 and s(63) = 1.75 steps the cutoff by 1.9% near the ff_cold lock
       code and 6.3% at code 0, and the two bias copies add 2.5% (3 sigma) between master and
       filter; the accuracy budget, summed properly, comes to 6.1%.
     - medium
     - tune_dac: s(c) = (83 + 2 c) / 117 = 0.709 + 0.01709 c, reset code 17; the largest cutoff
       step 1.407 to 1.412% (row dac_fc_step, at most 1.45%, CI-final), monotonic at every corner. The reference
       diodes and the vbp sinks of both trees, the devices that set every integrator's current, at
       four times the first area in one common-centroid array; the trees' other sinks keep their
       first size, since their gates slow the reference node (doc/failures.md). The DAC's two
       outputs interleaved; each master node carries two incoming unit pairs' current. P fc stays
       within 0.43 to 1.90% of its tt value over codes 0, 17 and 63 at every corner (row master_product,
       at most 2%, CI-final).
     - bench dac and bench master at every corner; ``make tune-spread`` over 40 samples comes with
       the controller.
   * - R25
     - A latch-type level shifter has no defined output while VDDD is absent or before RST_N, so the
       code can sit at 0 (275 kHz at tt) or 63 (1.16 MHz at ff_cold) and TEN can start the master;
       HOLD during the search would hold a trial code up to 16% off for a whole packet.
     - medium
     - The shifters reset to a default while vddd_det flags VDDD absent: code 17, TEN low and PD low
       (rows off_vddd_absent, off_shifter_follow, off_shifter_delay: every default held and every
       bit followed at every corner, slowest shifter 14.0 ns (ss_hot); CI-final). HOLD or EN low before lock
       returning the code to 17 belongs to the controller, not built yet.
     - bench off with VDDD absent; bench logic with HOLD, EN and RST_N in every order comes with the
       controller.
   * - R26
     - A 16 MHz analog clock puts four breakpoints in every cycle, about 100,000 time points over
       250 us for some 480 devices, close to 12 minutes a corner at the step bench's cost a point.
     - medium
     - The controller's clock is a digital source inside XSPICE; the span is about 150 us (5 us of
       reset, acquisition, one update at a 10 us bench interval), timed on a 20 us slice at ss_cold
       before it is fixed; the loop's mismatch samples run outside CI. The top with the DAC, the
       master and the shifters has about twice the devices of the filter alone (four extracted
       nrl_int of 124 devices each), and CI took 106.6 minutes on 8 cores (CI-now) and 42.0 minutes (CI-final), over the 30 minutes asked (signoff/pending, ci_time; R31).
     - the CI time of the first passing run with bench tune.
   * - R27
     - The posts of the master, dac and off benches averaged each window as the plain mean of its
       transient points. ngspice crowds points at the master's flips (at ff_cold, code 17, 10.6% of
       the points cover 0.33% of the time), so IREFM read up to 1.6% under IREFT, s(63) 1.7360
       against the dac bench's 1.7851, and the master's current 150.53 uA, over its budget.
     - high
     - One time-weighted window mean (benches/window.py: the trapezoid, the waveform interpolated at
       the window's ends), imported by every post that averages, with tests on a square wave sampled
       densely on one half and sparsely on the other, in both orders, and on empty and reversed
       windows. IREFM against IREFT now reads within 0.0032% at every corner and the master's current
       141.3 to 149.7 uA at code 17 (CI-final), under its 150 uA budget; the "cause not found" of the IREFM gap in doc/tuning.md was this.
     - bench master and bench off at every corner (rows master_supply, off_current); tests/test_window.py.
   * - R28
     - The master's periods settle 9.7 to 12.5 us after TEN and 6.0 to 15.4 us after a code change,
       so a controller that drops one period after a start or a code change decides its last bits on
       counts up to 3.7% long; with waits long enough to settle, acquisition at ss_hot passes 150 us.
     - high
     - Not fixed here: the master's repair (IREFM kept flowing into the master's reference diode while
       TEN is low, a faster reference line, start and settling rows). The master bench waits 16.5, 11
       and 6 us before it measures. Listed in signoff/pending (master_start).
     - bench master with start and settle rows, with the master's repair.
   * - R29
     - Row dac_fc_step turns the largest current step into a cutoff step with an assumed exponent of
       0.6; the master bench's own cutoffs at codes 0 and 17 give 0.618 to 0.662, which puts the
       cutoff step at 1.46 to 1.55%, over the 1.45% limit.
     - medium
     - Not fixed here: the step from cutoffs measured at codes 0 and 1 (and 62 and 63), and more units
       if it is over. The master bench's AC deck of the run of 057f9e4, rerun outside CI at those
       codes, gives 1.54 (tt), 1.24 (ss_hot), 1.52 (ff_cold) and 1.69% (ff_hot) from 0 to 1, and
       at ss_hot a cutoff that no longer rises from 62 to 63 (0.007%). Listed in signoff/pending
       (dac_cutoff_step).
     - bench master at every corner, with the master's repair.
   * - R30
     - P fc spreads from -1.66 to +1.89% of its tt value over codes and corners; with the loop's
       target at the tt value the fixed part of the tuned error nears 2.9%, and the random part was
       never measured.
     - medium
     - Not fixed here: the controller's target at the centre of the spread, and the master against the
       filter on one chip over mismatch samples before the target and band are fixed. Listed in
       signoff/pending (loop_target).
     - master-spread at tt, with the master's repair and the controller.
   * - R31
     - .ci/run took 106.6 minutes on 8 cores (860627e), over the 30 asked and near the 120-minute
       ceiling, before the loop's benches; ac and step, 45 runs each, took most of it.
     - high
     - The AC sweep to 6.3 MHz at 20 points a decade with the cutoff from a cubic in f^2; one transient
       operating point a range kept by keepopinfo; the ac bench's power-up check moved to the op bench
       at the corners (row op_transient); step on a 90 us timeline and as two one-filter decks; thd and
       dr shortened; KLU in the dac bench. .ci/run took 42.0 minutes on 8 cores (CI-final; 38.8 at 648f9e3),
       over the 25 asked; the runs by bench are in the README. Listed in signoff/pending (ci_time),
       with the attempts and where the time goes.
     - the clean-clone CI time (README, "CI time").
   * - R32
     - The master stops on a too small timestep unless its steps are short (2 ns then, 1 ns since the
       start-up devices, at ff_cold), and no bench runs it inside the whole filter; with 2 ns steps the
       whole top took 7.6 CPU-minutes for 45 us.
     - high
     - Not fixed here: the flips made followable in the circuit, and the master inside the filter at
       20 ns steps with its period and its disturbance at the output as rows. Listed in
       signoff/pending (master_in_filter).
     - bench spur at every corner, with the master's repair.
   * - R33
     - The top with the tuning blocks converged only through a power-up transient: a plain op failed
       in gmin stepping, source stepping and ngspice's own transient fallback, and a late VDDD stopped
       transients at 1 pS shunts. A receiving team's first .op or .ac fails.
     - medium
     - A DC path for every node in every supply state (bias_tree XMLA, XMOP and XCF, tune_dac XPMG,
       the master's TEN holds, vc_gen XMFK); the off bench at 1 pS with VDDD arriving 25 us late
       (rows met at every corner); bench op, whose plain op now converges in both ranges at tt,
       ss_cold and ff_hot and falls back at ff_cold (low range) and ss_hot (row op_plain, listed in
       signoff/pending with three recorded attempts; op_agree with it). The ac bench's transient
       operating point agrees with the settled state within 0.162 mV on the filter's nodes at every
       corner (row op_transient, CI-final). The datasheet gives the simulator settings.
     - bench op at every corner (rows op_plain, op_agree, op_transient); bench off.
   * - R34
     - At the crossing tt_3v6 the off bench's largest gate-source voltage was 3.319 V, over the kit's
       3.3 V, on int1's range switch and vc_gen's XMW1 as the reference returns; at ss_cold_3v6 it
       stopped on a too small timestep. The off bench runs only at the locked corners.
     - medium
     - Not fixed here: the range switches and vc_gen's stack held within the rating with margin at
       every crossing, and the off and master benches in make crossings. At the locked corners the
       largest is 3.281 V gate-source and 3.285 V gate-drain, at ff_cold (CI-final), within the rating but over the 3.2 V that the fix asks. Listed in signoff/pending (off_crossings).
     - off at tt_3v6, ss_cold_3v6 and ff_hot_wcs, with the master's repair.
   * - R35
     - Over 16 mismatch samples at tt (master and filter on one chip each) the master's half-periods
       came out unequal and P fc ran -1.9 to +18.0% off nominal: an offset current on the master's
       nodes against its 1 uA ramp lengthens the period as its square. The sum of the half-periods'
       frequencies cancels a constant offset, leaving 4.4% at three sigma.
     - high
     - In part: the master bench prints both half-periods and P_hl fc = 4 fc / (1 / H + 1 / L), and
       row master_product judges P_hl fc; the controller is to count the halves apart. ``make
       master-spread`` over 20 samples at tt (doc/master_spread.md, at 2244910): P fc from the whole
       period -0.84 to +48.4%, P_hl fc -3.19 to +2.61% (standard deviation 1.31%, 3.9% at three),
       one sample failed with no whole period at code 0. Not fixed: the master's devices sized for
       2.5% at three sigma against the filter. Listed in signoff/pending (master_mismatch).
     - ``make master-spread`` (doc/master_spread.md); bench master at every corner (row master_product).
   * - R36
     - PD raised, or lowered after milliseconds, in the low range takes a gate over 3.3 V at ff_hot;
       so does a 1 us supply ramp at ff_cold.
     - low
     - Documents narrowed to the high range; circuit unchanged.
     - not run (doc/off_state.md).

Findings recorded without a row
-------------------------------

- Output stage gain. The first output stage's x2 mirror read about 2% low; that was the output
  cascodes shorted by a node name (doc/failures.md). Now the output stage's transconductance is
  1.002 times twice the unit pair's at typical (model bench, k_out 69.07 uS against g 34.47 uS,
  both per volt of the differential node voltage, so g is half the unit device's gm of about
  70 uS; extracted, at tt in ``make test`` of 733192c), and the 1 uA step gives 1.860 uA against
  the 1.867 uA of 2 x 2g/(2g + g_m) with g the unit device's gm (step at tt, same run).
- Impact ionisation. The kit's PSP models carry the cascodes' drain-to-body current (about 23 nA
  at 2.7 to 3.0 V of VDS at typical); every figure in this table is simulated with it, so the
  gains and cutoffs include its effect on the output resistance.
- Supply without IREF. With the reference absent the filter draws 5.8 uA at typical and 9.8 uA at
  ff_cold (iref_off, crossings, extracted): the NRL cross loads conduct from VDD to the collapsed
  nodes.
- VDD - VC above the first plan's 0.2 to 0.5 V. The plan now budgets 0.6 to 0.95 V (R13); the
  filter spans 0.68 (ss_cold) to 0.93 V (ff_hot) (ac, extracted) and 0.68 to 0.93 V over the
  crossings (nrl, crossings, schematic). Design rows vc_delta_lo and vc_delta_hi judge it (R20).
- NRL load current. The loads draw up to 4.7% of the node's current at 3.6 V (ff_cold; 3.3 to
  3.5% at the other 3.6 V corners and crossings; nrl, crossings, schematic), against the plan's 3%.
  The share follows the cross devices' overdrive, 1.9 to 2.2 V at 3.6 V; a weaker load with a larger
  VDD - VC would keep the cancellation but needs about 1.05 V at ff_cold, past the 0.95 V budget.
  Three attempts with weaker loads are in doc/failures.md. Listed in signoff/pending
  (nrl_load_current) with its figure.
- Crossings. At the crossings of doc/crossings.md every row that ac, intgain and step judge holds
  (extracted). At ff_cold_wcs the operating-point transients of ac and nrl first stopped on a too
  small timestep; with shorter steps they pass, and thd and dr take the same steps after thd failed
  the same way at ss_cold and ff_cold (doc/failures.md).
