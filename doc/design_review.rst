Design review
=============

The plan was reviewed before design against the specification and its locked rows, by hand
calculation and without simulation (findings R1 to R10). A second reading of the plan and the
specification added the cases S1 to S4. The table gives each failing case, its severity, the fix now
in the design or the reason for none, and the bench, row or run that covers it. Figures are from
``signoff run signoff/rebrin.toml`` on the schematic; runs not yet made are marked as such.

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
       incoming pairs are cascoded, L = 4 um. NRL off 42.3 (ff_hot) to 43.7 dB (ss_cold), NRL on
       46.1 to 48.6 dB over the corners.
     - intgain at every corner (rows int_gain_lo, int_gain_hi); NRL off printed as gain_off_lo_db,
       gain_off_hi_db.
   * - R2
     - With VDD - VC one diode drop, the VC-fed load is off at ss_cold, 3.0 V and the pair
       over-cancels and latches.
     - high
     - VDD - VC is an overdrive difference from five diode-connected load replicas and a follower:
       0.45 V at ss_cold to 0.66 V at ff_hot in the filter. The VC-fed load sits in its own n-well; in
       vc_gen's design runs it kept at least 0.6 V of overdrive at ss_cold, 3.0 V.
     - step and intgain at ss_cold (rows no_latch, int_gain_lo, int_gain_hi); ac prints delta_lo_v
       and delta_hi_v. Load overdrives at the crossings: not run yet (pending, crossings).
   * - R3
     - The typical cutoff window that centres the corners is narrow; a 10 Mohm IREF shunt from VDD
       moved the cutoff with supply.
     - high
     - In an ngspice operating point of the unit device (12/4 um at 10 uA) gm is 0.875 (ss_hot) to
       1.11 (ff_cold) of typical; with MIM +-10% that leaves 616 to 737 kHz at typical. Target
       670 kHz, sized by tools/ladder.py with all parasitics and the mixer. The IREF bench shunt is
       100 Mohm to VSS.
     - ac at every corner (rows function_typ, cutoff_lo): 531 kHz at ss_hot to 832 kHz at ff_cold.
   * - R4
     - Range twins switched onto the nodes add 2.6 to 3.8% of capacitance in high range and move the
       cutoff ratio to 1.96.
     - medium
     - Twins keep their gates on the nodes and are switched at their drains or cascodes; a MOS
       capacitor on RNGB matches the off twins' triode capacitance, equal within 1 fF.
     - ac at every corner (row cutoff_ratio, 2.018 to 2.022) and 40 samples (row cutoff_ratio_mc).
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
     - Loads are two 0.3/10 um devices in series. In vc_gen's design runs they still drew 1.1 uA a
       node at typical and 2.1 uA (5% of the node current) at ff_cold, above the plan's 3%; no project
       bench prints it yet. The cutoff window absorbs it (832 kHz at ff_cold against 910).
     - ac at the fast and slow corners (row cutoff_lo). fc at 3.0 and 3.6 V at the crossings: not
       run yet (pending, crossings).
   * - R7
     - A lone integrator's mismatch conductance (sigma about 0.4% of gm) is as large as its residual.
     - medium
     - No resizing: in the filter int1 and int3 are held by their terminations and int2 by the
       ladder.
     - rows settle_mc and no_latch_mc over 40 samples. The lone integrator's spread over 40 samples
       is not run (pending, intgain_spread).
   * - R8
     - Rail-to-rail RANGE logic and switch gates see 3.6 V gate-source at the fast corners.
     - low
     - RANGE reaches only a pass device whose gate is the reduced rail VH (three PMOS diodes, 2.4 to
       2.9 V); every switch gate swings 0 to VH.
     - ac prints vgs_max_v, the largest gate-source magnitude of every device in both ranges, at
       every corner.
   * - R9
     - Four unit devices and the 40 uA source give more output noise than the 2.5 nA budget.
     - low
     - Budget taken as a figure, not a limit; the stretch row rests on the largest input.
     - dr (stretch row dynamic_range): 6.4 nA rms to the cutoff, largest input 7.2 uA peak,
       63.1 dB at typical.
   * - R10
     - One output pin's HD2 is about -44 dB at 1 uA.
     - low
     - THD is taken on I(OUTP) - I(OUTN), where HD2 cancels.
     - thd at every corner (row thd): -76.8 to -73.9 dB.
   * - S1
     - The gain bench fed each node from one incoming pair, so the diode and cross device ran at
       1.5 times their filter current and the bench hid an over-cancelling NRL.
     - high
     - Each node of the integrator under test gets two unit pairs gated by a driver integrator
       terminated by its own two pairs, whose nodes carry a filter node's load; the bench prints the
       integrator's offset from the driver's node and fails beyond 5 mV (2.0 mV low range, 1.0 mV
       high range at typical).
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
       is 2 uA and I(OUTP) - I(OUTN) is 2 x 2g/(2g + g_m), about 1.87 uA; 1.81 uA at typical with the
       output stage's 2% mirror error. step and thd fail outside 1.6 to 2.1 uA.
     - step (step_out_ua), thd (out_peak_ua).
   * - S4
     - Drawing nrl_int alone leaves C2 (most of int2's area), its plate parasitics and wiring out of
       DRC, LVS and extraction.
     - medium
     - Not built yet: the drawn cell is to be int2, nrl_int with C2 in cap_cmim, checked and
       extracted as one cell.
     - pending, layout_int2.
