# Rebrin

Rebrin is the channel-select filter of a low-power 2.4 GHz zero-IF receiver on IHP SG13G2. It is a
fully differential, third-order Butterworth current-mode low-pass that takes the passive mixer's
baseband current at its input pins and sinks the filtered current from the ADC's input. The cutoff is
700 kHz (RANGE = 0, 1 Mb/s) or 1.4 MHz (RANGE = 1, 2 Mb/s), from one 3.0 to 3.6 V supply over -20 to
85 C, at about 1 mW in the low range. A 6-bit code scales the filter's reference current, and with
it the cutoff, from 0.81 to 1.42 times its untrimmed value, and a master relaxation oscillator whose
period tracks the cutoff gives the measure against the crystal clock; the controller that closes
this loop is not built yet, so the filter runs untrimmed at the reset code 17. With PD high it
draws at most 2 uA and holds every gate within the kit's 3.3 V when PD is entered and left in the
high range; in the low range a gate exceeds 3.3 V at ff_hot.

The datasheet, with every row of the specification over the corners, is [doc/datasheet.md](doc/datasheet.md).

The filter is a leapfrog of the doubly terminated ladder built from three negative-resistance-load
(NRL) current integrators, after Hyun and Yoon, "A 3V-50MHz Analog CMOS Continuous time Current-Mode
Filter with a Negative Resistance Load" (sections II to IV). Each integrator is a mirror integrator
whose nodes carry an NMOS diode and the other half's cross device at the same VDS, so that only their
gds is left on the node. A weak cross-coupled PMOS pair from VDD and its diode-connected twin from V_C
cancel 52.7 to 68.5% of that gds over the corners and both ranges (intgain, extracted, Results
below). V_C comes from three diode-connected replica stacks of the load with a follower, so that
VDD - V_C is an overdrive difference (0.67 to 0.92 V, ac, extracted) that follows process, supply
and temperature. RANGE = 1 turns on a twin of every device at the same overdrive, which doubles gm
against the fixed cap_cmim ladder capacitors.

```
 T5..T0, TEN, PD ──► lvl_up (x8) ──► tune_dac ◄── IREF
                                       │  └── IREFM (TEN high) ──► tune_osc (master) ──► lvl_dn ──► TOSC
                                       ▼
 IREFT ─► bias_tree ── VBP VBPC VBNC IVC RNG RNGB ───────────┬──────────┐
 RANGE ─┘   (PD)                                             │          ▼
 INP ──►┌────────┐ +v1 ┌────────┐ +v2 ┌────────┐             │       vc_gen ──► VC (every nrl_int)
 INN ──►│ int1   │────►│ int2   │────►│ int3   │── gates ──► out_stage ──► OUTP, OUTN ──► ADC
        │ C1     │◄────│ C2     │◄────│ C3     │             (x2 mirror)
        └────────┘ -v2 └────────┘ -v3 └────────┘
```

| block | file | what it is |
|---|---|---|
| bias_tree | cells/bias_tree.spice | 1 uA reference to 10 uA units, cascode gates, the switched supply VDDI, the range logic rail and the RANGE buffers; PD parks every line |
| nrl_int | cells/nrl_int.spice | the NRL integrator with two output pairs and the range twins, used three times; drawn |
| int2 | cells/int2.spice | the second integrator: one nrl_int and C2 as four cap_cmim units in a 2x2 common centroid; drawn |
| vc_gen | cells/vc_gen.spice | V_C from three diode-connected load replica stacks and a PMOS follower |
| out_stage | cells/out_stage.spice | cascoded x2 mirror of the last integrator into the ADC loads |
| tune_dac | cells/tune_dac.spice | linear current DAC, s(c) IREF to the filter's tree (IREFT) and, with TEN high, the master's (IREFM) |
| tune_osc | cells/tune_osc.spice | the master: relaxation oscillator around one nrl_int and C_m (C3's units), its own bias_tree and vc_gen |
| vl_gen, vddd_det | cells/vl_gen.spice, cells/vddd_det.spice | the always-on rail VL (VDD less an nmos diode) and the VDDD-absent flag |
| lvl_up, lvl_dn | cells/lvl_up.spice, cells/lvl_dn.spice | 1.2 V logic to VL (x8, with a default while VDDD is absent) and OSC to 1.2 V |
| rebrin | cells/rebrin.spice | the top: the blocks, the leapfrog wiring, C1 and C3 (C1..C3 sized by tools/ladder.py) |

## Pins

`.subckt rebrin VDD VSS IREF RANGE INP INN OUTP OUTN VDDD PD TEN TOSC T5 T4 T3 T2 T1 T0`

| pin | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| IREF | about 1.3 V (tune_dac's input, schematic; read off a dac run, not printed by a bench) | 1 uA reference current into the pin; tune_dac scales it by s(c) for the filter and the master |
| RANGE | VDD-domain CMOS, static | 0: 700 kHz, 1: 1.4 MHz |
| INP, INN | about 0.85 V, no DC current | mixer current in; they are int1's integrating nodes |
| OUTP, OUTN | about 0.2 V (0.4 V high range) under VDD at the reset code, up to about 0.75 V at code 63 in the high range | 20 uA per side (40 uA high range) times s(c) sunk from the ADC's 10 kohm loads, plus the signal |
| VDDD | 1.08 to 1.32 V, ground VSS | logic supply of the 1.2 V pins; may be absent |
| PD | 1.2 V CMOS | 1: power-down, at most 2 uA from VDD and VDDD, every gate within 3.3 V when PD is entered and left in the high range; in the low range a gate exceeds 3.3 V at ff_hot |
| TEN | 1.2 V CMOS | 1: the master oscillator runs (the tuning loop's measurement) |
| T5..T0 | 1.2 V CMOS | the tuning code c, s(c) = (83 + 2 c) / 117: 0.709 at 0, 1 at the reset code 17 (010001), 1.786 at 63 |
| TOSC | 1.2 V CMOS out | the master's square wave, period P = 4 M C_m / g + 4 t_d, for the controller's count |

While VDDD is absent the shifters hold code 17, TEN low and PD low: the filter runs untrimmed. The
untrimmed rows of the specification are judged at code 17 with TEN and PD low, each pin through
1 kohm from {vddd} (benches/logic_ties.spice). The controller that closes the loop is not built yet
(signoff/pending); doc/tuning.md gives the DAC and the master, doc/off_state.md the power-down and
the shifters.

The input current is the mixer's Norton source current across INP and INN: a source of 1 uA puts
+1 uA into INP and -1 uA out of INN. The passband gain from that source current to I(OUTP) - I(OUTN)
is 2 x 2g/(2g + g_m), where g is the unit transconductance (70 uS at typical) and g_m = 2/200 kohm is
the mixer's conductance, so a 1 uA step gives about 1.87 uA; the step bench reads 1.860 uA at
typical (step_out_ua, tt, `make test` of 733192c, extracted).

## Results

Two runs give the figures, both with the extracted integrators. *Before* is `make test` in .ci/run
on a clean clone of commit 733192c: the filter before the tuning DAC, the master, the level shifters
and the off state, whose top had eight pins. *Now* is `make test` in .ci/run on a clean clone of
commit 057f9e4 (2026-12-25), with every block of the present top at the reset code 17, TEN and PD
low; its tables are left in build/signoff/rebrin/spec/ and build/signoff/int2/spec/ of that clone.
Where a row has several corners the range over the five locked corners (tt 3.3 V 27 C; ss 3.0 V
-20/85 C; ff 3.6 V -20/85 C) is given, with the corner of each end; mismatch rows are over 40
fixed-seed samples at typical. doc/datasheet.md holds every row with minimum, typical and maximum,
and doc/crossings.md the runs beyond the locked corners (of the earlier cells). `make schematic`,
the schematic column of the earlier table, has not been run on the present cells.

Only nrl_int and int2 are drawn, so "extracted" means a filter whose four integrators (int1 and int3
as nrl_int, int2 with C2, and the master's nrl_int) are their C-only extracted netlists, while
bias_tree, vc_gen, out_stage, tune_dac, tune_osc's own devices, vl_gen, vddd_det, lvl_up, lvl_dn and
the top's C1, C3, C_m and wire loads stay schematic. signoff's own summary,
build/signoff/rebrin/spec/table.md, calls such a row "met on the schematic", because some blocks of
the run are schematics. The same run names them in a note of its spec check (in
build/signoff/rebrin/report.json) and `signoff sim` ends with "Schematic of bias_tree, vc_gen, ...".
The netlists of a run are in build/signoff/rebrin/netlists/: nrl_int.spice and int2.spice begin
"extracted by Magic", and BLOCK.schematic.spice are the other library cells as written; tune_osc,
which is not a library cell, comes from cells/tune_osc.spice, which the decks include. Each bench's
run folder (build/signoff/rebrin/spec/BENCH/CORNER/) holds cells.spice, the same netlists as the
deck included them, and its run.sp or, for a command bench, its own decks. The rows of
signoff/int2.toml run int2 alone, extracted (build/signoff/int2/netlists/).

| row | limit | before (733192c, extracted) | now (057f9e4, extracted) | bench |
|---|---|---|---|---|
| low-range cutoff, typical | 490 to 910 kHz | 670.0 kHz | 669.9 kHz | ac |
| low-range cutoff, every corner | 490 to 910 kHz | 532.9 (ss_hot) to 829.8 kHz (ff_cold) | 532.7 (ss_hot) to 829.9 kHz (ff_cold) | ac |
| high-range cutoff | (printed) | 1076.7 (ss_hot) to 1676.2 kHz (ff_cold) | 1075.9 (ss_hot) to 1675.5 kHz (ff_cold) | ac |
| cutoff ratio, every corner | 1.90 to 2.10 | 2.019 (ss_cold) to 2.021 (ff_hot) | 2.018 (ss_cold) to 2.020 (ff_hot) | ac |
| cutoff ratio, 40 samples | 1.90 to 2.10 | 1.991 to 2.046, two filters a sample | 2.0118 to 2.0289, 40 samples, one filter in both ranges | ac |
| attenuation at 3 fc, low range | >= 24 dB | 28.40 (ss_hot) to 28.83 dB (ff_cold) | 28.40 (ss_hot) to 28.83 dB (ff_cold) | ac |
| attenuation at 3 fc, high range | >= 24 dB | 29.04 (ss_hot) to 29.39 dB (ff_cold) | 29.04 (ss_hot) to 29.39 dB (ff_cold) | ac |
| integrator DC gain, low range, without mismatch | >= 40 dB | 49.15 (ff_hot) to 53.99 dB (ss_cold) | 48.96 (ff_hot) to 53.52 dB (ss_cold) | intgain |
| integrator DC gain, high range, without mismatch | >= 40 dB | 49.17 (ff_hot) to 54.12 dB (ss_cold) | 48.94 (ff_hot) to 53.62 dB (ss_cold) | intgain |
| lone integrator, 40 mismatch samples at typical | (no limit) | low range: 21 unbalanced, 3 tipped, the other 16 from 37.7 to 54.0 dB; high range: 21 unbalanced, 1 tipped, the other 18 from 43.6 to 58.7 dB (`make intgain-spread` at c4168c9) | not run on the present cells | intgain-spread |
| integrator gain with the NRL off, low range | (printed) | 42.17 (ff_hot) to 43.62 dB (ss_cold) | 42.16 (ff_hot) to 43.59 dB (ss_cold) | intgain |
| residual cancelled by the NRL, low range | 50 to 75% (design row) | 53.6 (ff_cold) to 69.7% (ss_cold) | 52.8 (ff_cold) to 68.1% (ss_cold) | intgain |
| residual cancelled by the NRL, high range | 50 to 75% (design row) | 53.5 (ff_cold) to 70.1% (ss_cold) | 52.7 (ff_cold) to 68.5% (ss_cold) | intgain |
| int2 alone, DC gain, low range, without mismatch | >= 40 dB | 49.15 (ff_hot) to 53.98 dB (ss_cold) | 48.96 (ff_hot) to 53.49 dB (ss_cold) | int2gain |
| VDD - V_C, low range | 0.6 to 0.95 V (design row) | 0.682 (ss_cold) to 0.927 V (ff_hot), both ranges | 0.672 (ss_cold) to 0.915 V (ff_hot) | ac |
| VDD - V_C, high range | 0.6 to 0.95 V (design row) | | 0.678 (ss_cold) to 0.919 V (ff_hot) | ac |
| 1% settling of a 1 uA step | <= 5 us | 1.84 (ff_cold) to 2.79 us (ss_hot) | 1.87 (ff_cold) to 2.83 us (ss_hot) | step |
| 1% settling, 40 samples | <= 5 us | 2.25 to 2.31 us | 2.25 to 2.31 us, 40 samples | step |
| latch at power-up or after the step | 0 | 0 at every corner | 0 at every corner | step |
| latch, 40 samples | 0 | 0 | 0 in every one of 40 samples | step |
| THD, 1 uA peak at 200 kHz | <= -40 dB | -76.4 (ff_cold) to -73.5 dB (ss_hot) | -76.4 (ff_cold) to -73.4 dB (ss_hot) | thd |
| supply current, 3.3 V, 27 C, low range | <= 700 uA | 317.0 uA | 319.7 uA | step |
| supply current, high range | (printed) | 602.7 (ss_hot) to 618.9 uA (ff_cold) | 600.9 (ss_cold) to 622.8 uA (ff_cold) | ac |
| dynamic range, typical (stretch) | >= 50 dB | 63.0 dB | 62.9 dB | dr |
| output noise to fc, typical | (printed) | 6.55 nA rms | 6.54 nA rms | dr |
| model cutoff against the transistors | <= 5% | 0.68 (ss_hot) to 0.95% (ff_cold) | 0.27 (ss_cold) to 0.67% (ff_hot) | model |
| largest gate-source voltage in operation, both ranges | 3.3 V (design row) | 2.66 (ss_hot) to 2.83 V (ss_cold) | 2.57 (ss_hot) to 3.04 V (ff_hot) | ac |
| largest gate-drain voltage in operation, both ranges | 3.3 V (design row) | 2.66 (ss_hot) to 2.84 V (ff_cold) | 2.57 (ss_hot) to 3.04 V (ff_hot) | ac |
| largest gate-source voltage, PD, VDDD absent and late, IREF absent, power-up; PD entered and left in the high range, supply ramped in 10 us | 3.3 V (design row) | 3.43 V at ff_cold with IREF absent (iref_off, crossings, c4168c9) | 2.921 (ss_hot) to 3.281 V (ff_cold) | off |
| largest gate-drain voltage, the same; PD entered and left in the high range, supply ramped in 10 us | 3.3 V (design row) | 3.45 V at ff_hot with IREF absent (same run) | 2.920 (ss_hot) to 3.285 V (ff_cold) | off |
| supply current, PD high | <= 2 uA (design row) | no power-down | 0.30 (ss_hot) to 0.92 uA (ff_cold) | off |
| supply current, IREF absent | (printed) | 5.8 uA (tt) to 9.8 uA (ff_cold) (iref_off, c4168c9) | 0.31 (ss_hot) to 0.94 uA (ff_cold) | off |
| latch after PD falls or IREF returns | 0 (design row) | | 0 at every corner | off |
| shifters: code 17 to 46 followed; slowest delay | 0; <= 200 ns (design rows) | | 0 at every corner; 5.9 (ff_cold) to 14.0 ns (ss_hot) | off |
| shifters with VDDD absent: code 17, TEN and PD low | 0 errors (design row) | | 0 at every corner | off |
| DAC monotonic; largest cutoff step (current step as s^0.6) | 1; <= 1.45% (design rows) | | 1 at every corner; 1.407 (ff_hot) to 1.412% (ss_hot) | dac |
| DAC at the reset code against s = 1 | <= 0.3% (design row) | | 0.013 (ff_hot) to 0.093% (ss_hot) | dac |
| P fc over codes 0, 17, 63 against its tt value | <= 2% (design row) | | 0.43 (tt) to 1.90% (ss_hot), whole period as that run judged it; the row now judges P_hl fc from the half-periods (doc/tuning.md) | master |
| 4 t_d / P at code 17; its move from tt | <= 1%; <= 0.5% (design rows) | | 0.630 (ss_hot) to 0.892% (ff_cold); 0.000 (tt) to 0.179% (ff_cold) | master |
| master current at code 17; off | <= 150 uA; <= 1 uA (design rows) | | 141.3 (ss_cold) to 149.7 uA (ff_cold); 0.016 (ss_hot) to 0.035 uA (ff_cold) | master |
| plain op found without the transient fallback, both ranges | 1 (design row) | | 1 at tt, ss_cold and ff_hot; 0 at ff_cold (low range) and ss_hot (both ranges); listed | op |
| plain op against the settled state | <= 2 mV (design row) | | 0.06 (tt) to 1.59 mV (ff_hot) where plain; 3.61 (ff_cold) and 5.44 mV (ss_hot) where it fell back; listed | op |
| the ac bench's transient op against the settled state, filter's nodes | <= 2 mV (design row) | | 0.043 (ss_cold) to 0.162 mV (ff_cold); 2.28 mV at most over every saved node (VL, ff_cold, high range) | op |

In .ci/run on the clean clone of 057f9e4 (2026-12-25), signoff/int2.toml ended SIGNOFF PASS and
signoff/rebrin.toml SIGNOFF OPEN: every row in the table above was met except op_plain and op_agree,
which are on the pending list with three recorded attempts (doc/failures.md), and the loop's rows,
which are not built yet. Both faults were caught (out_stage_on_int2 by model_cutoff, 18.4 to 18.8%;
int3_termination_crossed by no_latch at every corner). The whole of .ci/run took 42.0 minutes on 8
cores, over the 25 minutes asked, and later runs of the same benches 33.7 to 39.3 minutes (648f9e3,
41ec72b, b46c87a; below, "CI time"; signoff/pending, ci_time). The run before it,
of efcf7be, failed: the dac and master benches stopped at ff_cold (doc/failures.md), and the two
benches now run at 1 pS and at 1 ns steps. doc/datasheet.md is generated from the run of 057f9e4,
without the schematic column (`make schematic` was not run on the present cells).

The integrator gain rows are figures without mismatch, as the specification gives them. A lone
integrator on a chip has its DC gain set by mismatch, not by the NRL: the gm mismatch of its diode
and cross devices is several times the conductance that the NRL leaves on the node. Over 40
mismatch samples at typical (`make intgain-spread` at commit c4168c9, extracted nrl_int, on the
bias tree before the off state; recorded in doc/crossings.md and not run on the present cells) 21
lone integrators hold no balanced state at all and a few more tip. In the filter int1 and int3 are
held by their terminations and int2 by the ladder, and every sample settles and none latches (rows
settle_mc and no_latch_mc above).

The ac bench runs one filter in both ranges at full supply: each range's operating point by a
transient from rest, which must leave every integrator balanced, and each range's AC. So the
40-sample ratio divides the two cutoffs of one chip, where the before column's bench took them from
two filters. That this operating point is the state the filter reaches by itself, at power-up and
after the RANGE edge, is the op bench's row op_transient at the five corners; before 057f9e4 the ac
bench checked it at every sample with a power-up transient of its own, 37% of a run at tt.
Rows marked "design row" are the design's own limits in signoff/rebrin.toml beside the
specification's.

## CI time

.ci/run on a clean clone of b46c87a (with ../shared beside it, as CI has it) took 2019 s, 33.7
minutes, on 8 cores: the unit tests 40 s, signoff/rebrin.toml's spec check 1620 s and its two
faults 286 s, then signoff/int2.toml (its spec check 69 s). The same benches took 42.0 minutes at
057f9e4 (spec check 2050 s, 261 run-minutes), 38.8 at 648f9e3 (1834 s, 232 run-minutes) and 39.3
at 41ec72b (1839 s, 230 run-minutes): the run-minutes vary by up to about 25% from one run to the
next on this machine (the master's median run 365 s here, 497 s at 41ec72b). signoff runs every run
of a configuration through one pool of 8 workers, so the spec check costs about the sum of its
run-minutes over the cores. The runs of b46c87a, read from the run folders of that clone (each
folder's first file to its last), each on one thread:

| bench | runs | median | run-minutes |
|---|---|---|---|
| step | 45 | 74 s | 56 |
| ac | 45 | 61 s | 46 |
| master | 5 | 365 s | 30 |
| intgain | 5 | 343 s | 28 |
| model | 5 | 163 s | 14 |
| op | 5 | 120 s | 11 |
| off | 5 | 116 s | 10 |
| dac | 5 | 72 s | 6 |
| thd | 5 | 47 s | 4 |
| dr | 1 | 192 s | 3 |
| all | 126 | | 208 |

The faults run step and model again at the five corners (10 runs: out_stage_on_int2's model 13
run-minutes, int3_termination_crossed's step 9), and int2gain runs 5 times. The specification asks
for 25 minutes on 8 cores, about 200 core-minutes; the spec check alone holds 208 to 261, so the
target is missed, and a 2-core machine would need about 115 to 150 minutes (the run-minutes of the
spec check and the faults over two cores; estimated, not run on 2 cores), at or past the
120-minute ceiling. The runs of CI so far: 106.6 minutes at 860627e and 73.9 at 852fab8, before
the benches were cut; 45.2 at efcf7be (2714 s; that run failed at ff_cold, above), after the AC to 6.3 MHz at 20
points a decade with one transient operating point a range, the step bench on a 90 us timeline, thd
and dr shortened to three periods and KLU in the dac bench, on the cells with the start-up and
plain-op devices; and 42.0 at 057f9e4, 38.8 at 648f9e3, 39.3 at 41ec72b and 33.7 at b46c87a,
after step in two one-filter decks (its run-minutes 105 to 71 at 057f9e4) and the ac bench without its own power-up transient (67 to 52), with the master's steps halved to
1 ns (26 to 42) and the op bench's two transient operating points (9 to 15) added. The transient
operating point, 20 us from rest at 50 ns steps, is most of what is left: about 26 s of each of the
ac bench's two ranges at tt, where the AC sweep itself takes under a second, and about 135 s of each
of intgain's three analyses, where its transient takes about 18 s (runs of the decks alone at tt). A
plain op in its place does not converge at every corner (row op_plain). Where the rest goes: the 45
runs of step and ac hold 48% of the run-minutes, a start-up transient or two transient operating
points at every mismatch sample; the master's 1 ns steps over 60 us hold 16%, which its repair
(design review R32) is to lift; intgain holds 13% (shares of 648f9e3's run-minutes; at b46c87a
49%, 15% and 14%). signoff/pending keeps ci_time with these figures.

## Model

model/rebrin.sv is a timed real-number SystemVerilog model of the whole filter, written as the
leapfrog's three state equations: the integrators' node capacitances C1..C3, the unit
transconductance g, each integrator's DC gain A_k (so g/A_k is what is left of a node's
conductance), the mixer's 200 kohm at the input, the output stage's transconductance, and RANGE
doubling every transconductance and conductance. It advances by a fixed 5 ns Runge-Kutta step in
Icarus (`iverilog -g2012 -Wall`, warnings fail). model/tb_rebrin.sv sweeps it or steps it.

The command bench benches/model.py measures the parameters at each corner by block runs on the
drawn cells (each node rebuilt around its own integrator in the gain rig, with its ladder capacitor,
wire loads, the mixer's capacitance on node 1 and the output stage on node 3), runs the model with
them, and compares its low-range cutoff with the transistor filter's at the same corner (row
model_cutoff, at most 5%). `make model-records` sweeps the model over both ranges at every corner
with the parameters of the last `make test` and writes doc/model_records.md (cutoffs, passband,
group delay). The datasheet, doc/datasheet.md, is generated by tools/datasheet.py (`make datasheet`)
from the runs of `make test`, `make schematic`, `make model-records` and `make intgain-spread`.

## Use

Two commands do all the set-up and work on a fresh machine from a clone:

    make          # the whole filter at the typical corner, extracted integrators, no mismatch
    make test     # the unit tests of the measurements, then signoff run on every configuration

`make test` is what `.ci/run` calls; it runs `signoff run` on signoff/rebrin.toml (the filter, every
row of the specification) and signoff/int2.toml (the drawn int2 alone: DRC, LVS, extraction and row
int2_gain_lo). Other targets:

| target | what it does |
|---|---|
| `make layout` | draws nrl_int and int2 from the kit's PCells (tools/layout.py) into build/gds |
| `make layout-png` | renders the int2 layout into doc/int2_layout.png |
| `make ladder` | resizes C1..C3 at typical on the schematic (tools/ladder.py) |
| `make ladder-extracted` | the same on the extracted nrl_int and int2; run `make layout` again afterwards |
| `make schematic` | every bench on the schematic at the five locked corners, for the schematic column |
| `make crossings` | the shortest benches at the crossings of crossings/rebrin.toml (doc/crossings.md) |
| `make intgain-spread` | one integrator alone over 40 mismatch samples (doc/crossings.md, and the datasheet's line under each integrator gain row) |
| `make model-records` | the model over dense grids in both ranges at every corner (doc/model_records.md) |
| `make master-spread` | the master bench at tt over 20 mismatch samples: the product from the whole period and from the half-periods (doc/master_spread.md) |
| `make datasheet` | doc/datasheet.md and its plots from the runs above |

The project needs `signoff`, the installed sign-off command (`signoff help`), as well as ngspice 45,
Icarus Verilog, ImageMagick (for the datasheet's plots), KLayout's Python module (in $PYTHON_EXE, default python3), Magic, netgen and the IHP SG13G2 kit under
$PDK_ROOT. signoff judges what the project builds; only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.
The settings that a receiving team's own ngspice decks of the filter need (gear, reltol 1e-4,
trtol 1, KLU, 1 pS shunts in power-up transients, the transient operating point where a plain op
falls back, 1 ns steps while the master runs) are in the datasheet, section "Simulating the IP".

## Layout

![int2 layout](doc/int2_layout.png)

tools/layout.py places the kit's PCells and wires them; it has no router. nrl_int (184.8 x 51.6 um)
is its own cell, placed in int2 (184.8 x 163.2 um, 30,156 um2) above C2's four MIM units in a 2x2 common centroid, so
that int1 and int3 use the same extracted nrl_int. The diode, cross and output devices and their
twins are unit fingers, the two halves interdigitated about the cell's axis with dummies at the ends;
the NRL cross pair sits in the VDD n-well and its diode twins in a separate n-well at V_C; the
cascoded PMOS sources form one common-centroid array (ABCD DCBA) with dummies, and the twins' NMOS
switches sit beside it. Every port is labelled on
metal in the top cell. DRC (the kit's deck), netgen LVS and C-only extraction run through signoff;
GDS and extracted netlists stay in build/.

## Benches

Each bench is a plain ngspice deck in benches/, whose waveforms and tables benches/post.py turns into
figures (tests in tests/test_post.py). Signals enter only through the bench interfaces: the supply
through 1 ohm with a 10 us ramp, an ideal 1 uA IREF with 100 Mohm and 0.2 pF to VSS, RANGE through
1 kohm, the mixer as a Norton source with 200 kohm across the pins and 1 pF to VSS on each, rppd
10 kohm loads from OUTP and OUTN to VDD, VDDD straight from its source, and the 1.2 V pins at code 17
with TEN and PD low, each through 1 kohm (benches/logic_ties.spice), TOSC into 10 fF.

| bench | what it does |
|---|---|
| ac | one filter in both ranges at full supply: each range's operating point by a transient from rest (20 us at 50 ns steps, kept from the AC analysis that solves it), failed if an integrator sits off balance; AC from 10 kHz to 6.3 MHz at 20 points a decade, the cutoff and the loss at 3 fc from a cubic in f^2 through the four nearest points; prints each range's supply current, VDD - V_C and the largest gate-source and gate-drain voltages. benches/ac_plain_op.sp takes both operating points by a plain op instead (for cells whose plain op converges at every corner; not in CI) |
| op | one filter, 1 pS on every node: a 120 us power-up in the low range, a plain op, RANGE raised through its 1 kohm and settled, a plain op in the high range, then the ac bench's transient operating point in both ranges; prints the largest node difference of each op from the settled state (rows op_agree, op_transient) and whether each op was plain (op_plain) |
| intgain | one nrl_int with its bias in benches/gainrig.spice: fed by two unit pairs a node from real nrl_int drivers at the filter's node level, loaded by a real next stage; its offset current nulled first; the gain counts only if steps up and down return to idle and agree with AC at 1 Hz; NRL on and off, both ranges, and the share of the residual that the NRL cancels |
| int2gain | the drawn int2 alone in the same rig, low range, levels of 1 ms (signoff/int2.toml) |
| step | benches/step.py, a command bench: two decks run in turn, one filter each, IREF present at once (step_a.sp) and 20 us after the supply is up (step_b.sp); idle current from 50 us, a 1 uA Norton step with 10 ns edges at 60 us and its return at 75 us, to 90 us, steps of at most 50 ns; settling interpolated at the 1% band's last crossing |
| thd | 1 uA peak at 200 kHz, three periods to settle, two analysed |
| dr | .noise of I(OUTP) - I(OUTN) from 1 kHz to fc; THD at 3, 6 and 9 uA peak, three periods to settle, two analysed |
| model | benches/model.py, a command bench: block runs for the model's parameters, the model in Icarus, and the transistor filter's low-range AC at the same corner |
| off | benches/off.py, a command bench: one filter through PD high, a code change, VDDD absent and IREF absent; the largest gate-source and gate-drain voltage of every MOS over the whole transient, the off current, the latch flag after PD falls and IREF returns, the shifters' defaults and delay (doc/off_state.md) |
| dac | tune_dac with the level shifters, loaded by two bias trees: the 64 codes in turn, TEN low, PD high; s(c), the largest step, DNL, IREFM against IREFT (doc/tuning.md) |
| master | benches/master.py, a command bench: the master with its DAC at codes 17, 0 and 63, then the filter's low-range AC at the same codes; P, the half-periods H and L, fc, P_hl fc = 4 fc / (1 / H + 1 / L) against its tt value (P fc printed beside it), the comparator's delay share, the master's current running and off (doc/tuning.md) |

Outside CI, crossings/rebrin.toml adds the nrl bench (the NRL loads' overdrive and current share,
schematic) and iref_off (the filter powered without its reference).
