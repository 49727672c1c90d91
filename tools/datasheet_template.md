# Rebrin datasheet

Rebrin is the channel-select filter of a low-power 2.4 GHz zero-IF receiver on IHP SG13G2. It is a
fully differential, third-order Butterworth low-pass that works in current mode. The passive mixer's
baseband current enters at INP and INN, and the filtered current is sunk from the ADC's input at OUTP
and OUTN. The cutoff is 700 kHz with RANGE low (1 Mb/s) and 1.4 MHz with RANGE high (2 Mb/s), from one
3.0 to 3.6 V supply over -20 to 85 C. A 6-bit code scales the filter's reference current, and with
it the cutoff, and a master relaxation oscillator whose period tracks the cutoff gives the measure
against the crystal clock. The controller that closes this loop is not built yet, so every figure
of the filter here is untrimmed, at the reset code 17 with TEN and PD low.

The filter is a leapfrog of the doubly terminated ladder, built from three negative-resistance-load
(NRL) current integrators. In each integrator a weak cross-coupled PMOS pair, set by VDD - V_C,
cancels most of the output conductance that limits a plain mirror integrator's DC gain. V_C comes from
replicas of the load, so that the cancellation follows process, supply and temperature. RANGE high
turns on a twin of every device at the same overdrive, which doubles gm against the fixed MIM ladder
capacitors, so the cutoff doubles and the response keeps its shape.

## Block diagram

{{diagram}}

| block | function |
|---|---|
| bias_tree | copies the reference into 10 uA units and cascode gates, buffers RANGE, and with PD high parks every line and switches off its supply VDDI |
| vc_gen | sets V_C from three diode-connected replica stacks of the NRL load and a PMOS follower |
| nrl_int (int1, int3) | NRL integrator with two output pairs and the range twins; drawn |
| int2 | nrl_int with C2 as four MIM units in a 2x2 common centroid; drawn |
| out_stage | cascoded x2 mirror of int3's output into the ADC loads |
| tune_dac | linear current DAC: s(c) = (83 + 2 c) / 117 times IREF into the filter's bias tree (IREFT) and, with TEN high, the master's (IREFM) |
| tune_osc | the master: a relaxation oscillator around one nrl_int and C3's capacitor units, with its own bias_tree and vc_gen; period P = 4 M C_m / g + 4 t_d |
| vl_gen, vddd_det | the always-on rail VL (VDD less an nmos diode) and the flag that VDDD is absent |
| lvl_up, lvl_dn | 1.2 V logic to VL, eight of them, holding code 17, TEN low and PD low while VDDD is absent; the master's square wave to 1.2 V at TOSC |

## Pins

{{pins}}

A Norton source current of 1 uA across the input pins puts +1 uA into INP and takes 1 uA out of INN.
The output signal is I(OUTP) - I(OUTN), on top of the bias that the output stage sinks from the ADC's
loads. The passband gain below is this difference over the Norton source current, so it includes the
share of the input current that the mixer's own 200 kohm takes.

## Operating conditions

| condition | value |
|---|---|
| supply VDD - VSS | 3.0 to 3.6 V |
| temperature | -20 to 85 C |
| reference | 1 uA into IREF, at most 20 us after VDD is up (see below) |
| RANGE | static CMOS level in the VDD domain; low for 700 kHz, high for 1.4 MHz |
| VDDD | 1.08 to 1.32 V logic supply of PD, TEN and T5..T0; may be absent |
| PD, TEN, T5..T0 | 1.2 V CMOS; PD high powers the filter down, TEN high runs the master, T5..T0 is the code c |
| source | the mixer, 200 kohm across INP and INN and 1 pF from each pin to VSS |
| load | the ADC input, 10 kohm (rppd) from each of OUTP and OUTN to VDD |
| input level | 1 uA peak for the specified THD |

The five locked corners are tt (3.3 V, 27 C), ss at 3.0 V with worst-case passives at -20 and 85 C,
and ff at 3.6 V with best-case passives at -20 and 85 C. The benches feed the filter exactly as the
table says, with the supply ramped through 1 ohm in 10 us and RANGE driven through 1 kohm.

The no_latch rows show that the filter starts without a latch when IREF comes 20 us after the
supply. The off bench takes one filter through PD high, a code change, VDDD absent and IREF absent,
and judges every MOS's gate over that whole transient against the kit's 3.3 V rating (Off state,
below).

## Runs

Each figure below names the run that made it, and the Netlist column says what was simulated. A
schematic figure comes from the hand-written cells. An extracted figure comes from the whole filter
with nrl_int and int2 extracted from their layout (C-only) and the other blocks as schematic. A
figure marked "no drawn cell" comes from a bench whose circuit holds neither (the dac bench), so it
is all schematic in either run. A model figure comes from the real-number SystemVerilog model
(model/rebrin.sv) with parameters from block runs at the same corner.

{{runs}}

## Specification

Every row of the specification is listed, with its name in signoff/rebrin.limits.toml or
signoff/int2.limits.toml. Min and Max are taken over the row's corners, with the corner in
parentheses, and Typ is the tt corner. For a mismatch row, Min and Max are taken over the fixed-seed
samples at tt, and Typ is tt without mismatch. A row that the specification gives at tt alone has no
Min or Max. "not run" means that no run of that bench exists for the column. "not measured (run
failed)" means that the simulation ran but stopped before its figures were printed. The model line
under a cutoff row is the model's own cutoff, and row model_cutoff compares it with the extracted
filter at each corner.

The integrator gain rows (int_gain_lo, int_gain_hi and int2_gain_lo) are figures without mismatch,
as the specification gives them. A lone integrator's DC gain on a real chip is set by mismatch, not
by the NRL: the gm mismatch of its diode and cross devices is several times the conductance that
the NRL leaves, so alone it may hold no balanced state at all. The line under each of these rows is
the same integrator alone over 40 fixed-seed mismatch samples at tt (run X1, doc/crossings.md). In
the filter int1 and int3 are held by their own terminations and int2 by the ladder, and rows
settle_mc and no_latch_mc show every sample working.

{{spec_table}}

## Design rows

These rows are the design's own limits, judged in the same runs beside the specification's. They
hold the NRL's cancellation and the V_C budget that sets it, and the kit's 3.3 V sg13_hv gate
rating, which the design holds for gate to drain as well.

{{design_table}}

## Off state

The off bench (benches/off.py) runs one filter at each corner: power-up with IREF, PD high from 60
to 160 us, RANGE low at 240 us, code 46 on T5..T0 at 245 us, VDDD absent from 260 to 330 us and IREF
absent from 350 to 450 us. Its gate rows are the largest gate-source and gate-drain voltage of any
MOS over the whole transient; each current is its mean over time in the last 15 to 20 us of its
state.

{{off_table}}

## Tuning DAC

The dac bench (benches/dac.sp) runs tune_dac with its eight shifters, its outputs loaded by two
bias trees, through the 64 codes in turn (2 us each, the last 0.8 us averaged over time), then TEN
low, then PD high. s(c) is IREFT over IREF; the law is s(c) = (83 + 2 c) / 117.

{{dac_table}}

## Master oscillator

The master bench (benches/master.py) runs the master with its DAC from TEN's rise at codes 17, 0
and 63, reads the settled periods of each, then the filter's low-range cutoff at the same codes
with TEN low. The loop counts clock cycles over P, so P fc must not move with code or corner; the
product row takes its reference at tt and code 17. The master's supply current is averaged over
time in the settled window of code 17, its reference from the DAC not counted.

{{master_table}}

## Further figures

These figures are printed by the same benches and runs, and are not limits. The integrator's DC
gain with the NRL is in rows int_gain_lo and int_gain_hi above, and the share of the residual that
the NRL cancels is in the design rows. Group delay comes
from the model records, the model run with the parameters of the extracted blocks at each corner.

{{figures_table}}

## Curves

{{plots}}

## Application notes

The outputs carry a bias of 20 uA per side in the low range and 40 uA in the high range, sunk from
the ADC's loads, so each output sits within 0.45 V of VDD. The ADC must accept this common mode, or
remove the bias current at its input.

INP and INN are the first integrator's own nodes at about 0.85 V. They take no DC current, and must
be driven by a current source such as the passive mixer. The ladder is sized with the mixer's
200 kohm as part of the input termination, so another source resistance changes the passband gain
and the shape of the response.

RANGE is meant to be static. The op bench raises it once, with no input signal, from the low
range's operating point through 1 kohm with a 10 ns edge, and the filter settles to the high range's
operating point (row op_transient, at the five corners). A change of RANGE while a signal passes,
or from high to low, has not been simulated.

The no_latch rows show that no integrator latches at power-up, with IREF present at once or 20 us
after the supply, nor after a 1 uA step.

## Simulating the IP

Settings for a receiving team's own ngspice 45 decks of the whole filter, with the kit's models
as the benches here load them. They are the benches' own settings, not limits of the circuit.

| setting | why |
|---|---|
| `option method=gear reltol=1e-4 trtol=1 klu` | with the default trtol = 7 the power-up ramp and the transient from rest stopped on a too small timestep at ff_cold; KLU gives the same figures, faster |
| `option rshunt=1e12` in transients from power-up | 1 pS from every node to ground: while the supply is low, nodes with no current path make the matrix nearly singular; the step, dac, off and op benches carry it |
| operating point | a plain `op` (code 17, TEN and PD low, 1 uA into IREF) converges in both ranges at tt, ss_cold and ff_hot, and falls back on ngspice's own transient op at ff_cold (low range) and ss_hot (row op_plain); that fallback stops a few mV short of the settled state (row op_agree) |
| `optran 0 0 0 0.05u 20u 0` | a transient from rest at full supply over 20 us at 50 ns, which the ac, intgain, thd, dr and model benches use for every operating point; it agrees with the settled state on the filter's nodes (row op_transient); `option keepopinfo` keeps the point that an `ac` analysis solves |
| steps of at most 1 ns while TEN is high | the master's flips stop the transient on a too small timestep with longer steps (2 ns stopped at ff_cold) |
| steps of at most 50 ns for settling | the step bench's settling figure follows the largest internal step (2.336 us at 0.1 us, 2.284 us at 0.05 us at tt) |

## Gaps

Everything that a column above lacks is listed here with the reason.

{{gaps}}
