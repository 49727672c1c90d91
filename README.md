# Rebrin

Rebrin is the channel-select filter of a low-power 2.4 GHz zero-IF receiver on IHP SG13G2. It is a
fully differential, third-order Butterworth current-mode low-pass that takes the passive mixer's
baseband current at its input pins and sinks the filtered current from the ADC's input. The cutoff is
700 kHz (RANGE = 0, 1 Mb/s) or 1.4 MHz (RANGE = 1, 2 Mb/s), from one 3.0 to 3.6 V supply over -20 to
85 C, at about 1 mW in the low range. There is no trim.

The datasheet, with every row of the specification over the corners, is [doc/datasheet.md](doc/datasheet.md).

The filter is a leapfrog of the doubly terminated ladder built from three negative-resistance-load
(NRL) current integrators, after Hyun and Yoon, "A 3V-50MHz Analog CMOS Continuous time Current-Mode
Filter with a Negative Resistance Load" (sections II to IV). Each integrator is a mirror integrator
whose nodes carry an NMOS diode and the other half's cross device at the same VDS, so that only their
gds is left on the node. A weak cross-coupled PMOS pair from VDD and its diode-connected twin from V_C
cancel 53.5 to 70.1% of that gds over the corners and both ranges (intgain, extracted, Results
below). V_C comes from three diode-connected replica stacks of the load with a follower, so that
VDD - V_C is an overdrive difference (0.68 to 0.93 V, ac, extracted) that follows process, supply
and temperature. RANGE = 1 turns on a twin of every device at the same overdrive, which doubles gm
against the fixed cap_cmim ladder capacitors.

```
 IREF ──► bias_tree ── VBP VBPC VBNC IVC RNG RNGB ───────────┬──────────┐
 RANGE ─┘                                                    │          ▼
 INP ──►┌────────┐ +v1 ┌────────┐ +v2 ┌────────┐             │       vc_gen ──► VC (every nrl_int)
 INN ──►│ int1   │────►│ int2   │────►│ int3   │── gates ──► out_stage ──► OUTP, OUTN ──► ADC
        │ C1     │◄────│ C2     │◄────│ C3     │             (x2 mirror)
        └────────┘ -v2 └────────┘ -v3 └────────┘
```

| block | file | what it is |
|---|---|---|
| bias_tree | cells/bias_tree.spice | 1 uA IREF to 10 uA units, cascode gates, the reduced logic rail and the RANGE buffers |
| nrl_int | cells/nrl_int.spice | the NRL integrator with two output pairs and the range twins, used three times; drawn |
| int2 | cells/int2.spice | the second integrator: one nrl_int and C2 as four cap_cmim units in a 2x2 common centroid; drawn |
| vc_gen | cells/vc_gen.spice | V_C from three diode-connected load replica stacks and a PMOS follower |
| out_stage | cells/out_stage.spice | cascoded x2 mirror of the last integrator into the ADC loads |
| rebrin | cells/rebrin.spice | the top: the blocks, the leapfrog wiring, C1 and C3 (C1..C3 sized by tools/ladder.py) |

## Pins

`.subckt rebrin VDD VSS IREF RANGE INP INN OUTP OUTN`

| pin | level | function |
|---|---|---|
| VDD, VSS | 3.0 to 3.6 V | supply |
| IREF | about 0.8 V | 1 uA reference current into the pin |
| RANGE | VDD-domain CMOS, static | 0: 700 kHz, 1: 1.4 MHz |
| INP, INN | about 0.85 V, no DC current | mixer current in; they are int1's integrating nodes |
| OUTP, OUTN | within 0.45 V of VDD | 20 uA per side (40 uA high range) sunk from the ADC's 10 kohm loads, plus the signal |

The input current is the mixer's Norton source current across INP and INN: a source of 1 uA puts
+1 uA into INP and -1 uA out of INN. The passband gain from that source current to I(OUTP) - I(OUTN)
is 2 x 2g/(2g + g_m), where g is the unit transconductance (70 uS at typical) and g_m = 2/200 kohm is
the mixer's conductance, so a 1 uA step gives about 1.87 uA; the step bench reads 1.860 uA at
typical (step_out_ua, tt, `make test` of 733192c, extracted).

## Results

Two runs of the same cells give the figures. *Extracted* is `make test` in .ci/run on a clean clone
of commit 733192c; its tables are left in build/signoff/rebrin/spec/ and build/signoff/int2/spec/.
*Schematic* is `make schematic` with the cells and benches of the same commit, every block as its
schematic, no mismatch. Where a row has several corners the range over the five locked corners
(tt 3.3 V 27 C; ss 3.0 V -20/85 C; ff 3.6 V -20/85 C) is given, with the corner of each end; mismatch
rows are over 40 fixed-seed samples at typical, extracted only. doc/datasheet.md holds every row
with minimum, typical and maximum, and doc/crossings.md the runs beyond the locked corners.

Only nrl_int and int2 are drawn, so "extracted" means a filter whose three integrators (int1 and
int3 as nrl_int, int2 with C2) are their C-only extracted netlists, while bias_tree, vc_gen and
out_stage and the top's C1, C3 and wire loads stay schematic. signoff's own summary,
build/signoff/rebrin/spec/table.md, calls such a row "met on the schematic", because some blocks of
the run are schematics. The same run names them in a note of its spec check (in
build/signoff/rebrin/report.json: "bias_tree, vc_gen, out_stage: simulated from the SPICE netlist,
with no layout extracted"), and `signoff sim` ends with "Schematic of bias_tree, vc_gen, out_stage".
The netlists of a run are in build/signoff/rebrin/netlists/: nrl_int.spice and int2.spice begin
"extracted by Magic", and bias_tree.schematic.spice, vc_gen.schematic.spice and
out_stage.schematic.spice are the cells as written. Each bench's run folder
(build/signoff/rebrin/spec/BENCH/CORNER/) holds cells.spice, the same netlists as the deck included
them, and its run.sp. The rows of signoff/int2.toml run int2 alone, extracted
(build/signoff/int2/netlists/).

| row | limit | schematic | extracted | bench |
|---|---|---|---|---|
| low-range cutoff, typical | 490 to 910 kHz | 675.4 kHz | 670.0 kHz | ac |
| low-range cutoff, every corner | 490 to 910 kHz | 536.8 (ss_hot) to 837.3 kHz (ff_cold) | 532.9 (ss_hot) to 829.8 kHz (ff_cold) | ac |
| high-range cutoff | (printed) | 1088.3 (ss_hot) to 1697.8 kHz (ff_cold) | 1076.7 (ss_hot) to 1676.2 kHz (ff_cold) | ac |
| cutoff ratio, every corner | 1.90 to 2.10 | 2.025 (ss_cold) to 2.029 (ff_hot) | 2.019 (ss_cold) to 2.021 (ff_hot) | ac |
| cutoff ratio, 40 samples | 1.90 to 2.10 | not run (mismatch runs extracted only) | 1.991 to 2.046, 40 samples, two filters a sample (see below) | ac |
| attenuation at 3 fc, low range | >= 24 dB | 28.40 (ss_hot) to 28.82 dB (ff_cold) | 28.40 (ss_hot) to 28.83 dB (ff_cold) | ac |
| attenuation at 3 fc, high range | >= 24 dB | 29.00 (ss_hot) to 29.34 dB (ff_cold) | 29.04 (ss_hot) to 29.39 dB (ff_cold) | ac |
| integrator DC gain, low range, without mismatch | >= 40 dB | 49.16 (ff_hot) to 54.07 dB (ss_cold) | 49.15 (ff_hot) to 53.99 dB (ss_cold) | intgain |
| integrator DC gain, high range, without mismatch | >= 40 dB | 49.17 (ff_hot) to 54.13 dB (ss_cold) | 49.17 (ff_hot) to 54.12 dB (ss_cold) | intgain |
| lone integrator, 40 mismatch samples at typical, low range | (no limit) | not run | 21 unbalanced, 3 tipped, the other 16 from 37.7 to 54.0 dB | intgain-spread (c4168c9) |
| lone integrator, 40 mismatch samples at typical, high range | (no limit) | not run | 21 unbalanced, 1 tipped, the other 18 from 43.6 to 58.7 dB | intgain-spread (c4168c9) |
| integrator gain with the NRL off, low range | (printed) | 42.17 (ff_hot) to 43.62 dB (ss_cold) | 42.17 (ff_hot) to 43.62 dB (ss_cold) | intgain |
| residual cancelled by the NRL, low range | 50 to 75% (design row) | 53.6 (ff_cold) to 70.0% (ss_cold) | 53.6 (ff_cold) to 69.7% (ss_cold) | intgain |
| residual cancelled by the NRL, high range | 50 to 75% (design row) | 53.5 (ff_cold) to 70.2% (ss_cold) | 53.5 (ff_cold) to 70.1% (ss_cold) | intgain |
| int2 alone, DC gain, low range, without mismatch | >= 40 dB | 49.15 (ff_hot) to 53.99 dB (ss_cold) | 49.15 (ff_hot) to 53.98 dB (ss_cold) | int2gain |
| VDD - V_C, both ranges | 0.6 to 0.95 V (design row) | 0.682 (ss_cold) to 0.926 V (ff_hot) | 0.682 (ss_cold) to 0.927 V (ff_hot) | ac |
| 1% settling of a 1 uA step | <= 5 us | 1.84 (ff_cold) to 2.79 us (ss_hot) | 1.84 (ff_cold) to 2.79 us (ss_hot) | step |
| 1% settling, 40 samples | <= 5 us | not run (mismatch runs extracted only) | 2.25 to 2.31 us, 40 samples | step |
| latch at power-up or after the step | 0 | 0 at every corner | 0 at every corner | step |
| latch, 40 samples | 0 | not run (mismatch runs extracted only) | 0 to 0, 40 samples | step |
| THD, 1 uA peak at 200 kHz | <= -40 dB | -76.5 (ff_cold) to -73.5 dB (ss_hot) | -76.4 (ff_cold) to -73.5 dB (ss_hot) | thd |
| supply current, 3.3 V, 27 C, low range | <= 700 uA | 317.0 uA | 317.0 uA | step |
| supply current, high range | (printed) | 602.7 (ss_hot) to 618.9 uA (ff_cold) | 602.7 (ss_hot) to 618.9 uA (ff_cold) | ac |
| dynamic range, typical (stretch) | >= 50 dB | 63.0 dB | 63.0 dB | dr |
| output noise to fc, typical | (printed) | 6.55 nA rms | 6.55 nA rms | dr |
| model cutoff against the transistors | <= 5% | 0.59 (ss_hot) to 0.85% (ff_cold) | 0.68 (ss_hot) to 0.95% (ff_cold) | model |
| largest gate-source voltage, both ranges | 3.3 V (kit; design row) | 2.66 (ss_hot) to 2.83 V (ss_cold) | 2.66 (ss_hot) to 2.83 V (ss_cold) | ac |
| largest gate-drain voltage, both ranges | 3.3 V (held as gate-source; design row) | 2.66 (ss_hot) to 2.84 V (ff_cold) | 2.66 (ss_hot) to 2.84 V (ff_cold) | ac |

Both configurations of the extracted run end SIGNOFF PASS, and the whole of .ci/run took
26.7 minutes on 8 cores. .ci/run on a clean clone of commit fd8dec8 (the model bench's decks share
one control preamble; no cell changed) ended SIGNOFF PASS on both configurations in 24.6 minutes,
and the figures of this table read from its values.csv (the low-range cutoffs, supply current,
dynamic range and model_cutoff at every corner) came out the same. signoff/pending lists the two
design findings that stay unmet, with their figures, and the tuning loop's rows and parts not built
yet. Design failures met so far are in doc/failures.md and the review findings in
doc/design_review.rst.

The integrator gain rows are figures without mismatch, as the specification gives them. A lone
integrator on a chip has its DC gain set by mismatch, not by the NRL: the gm mismatch of its diode
and cross devices is several times the conductance that the NRL leaves on the node. Over 40
mismatch samples at typical (`make intgain-spread` at commit c4168c9, extracted nrl_int, recorded in
doc/crossings.md) 21 lone integrators hold no balanced state at all and a few more tip. In the
filter int1 and int3 are held by their terminations and int2 by the ladder, and every sample settles
and none latches (rows settle_mc and no_latch_mc above).

Rows marked "design row" are the design's own limits, in signoff/rebrin.toml beside the
specification's; they were added after the run above (which printed their figures) and are judged
from the next run on.

The extracted run above took the ac bench with two filters, one in each range, so its 40-sample
ratio divides the cutoffs of two different chips. The ac bench now runs one filter in both ranges:
power-up in the low range, its operating point and AC, then RANGE raised through its 1 kohm with a
10 ns edge, the high range's operating point checked against the state that edge settles to, and
the second AC. At commit 0ad2f27 (`signoff sim signoff/rebrin.toml ac --corner tt,ss_cold,ff_cold
--samples 0 -j 2`, extracted) it reads 670.03, 646.40 and 829.86 kHz and ratios 2.0194, 2.0186
and 2.0199 at tt, ss_cold and ff_cold, within 0.002% of the two-filter bench run the same way on
the same cells, and 532.86 and 677.37 kHz with ratios 2.0205 and 2.0212 at ss_hot and ff_hot
(`--corner ss_hot,ff_hot`), as before. Over 40 mismatch samples at tt (`signoff sim
signoff/rebrin.toml ac --corner tt --samples 40 -j 2` at 0ad2f27, extracted) the ratio of one chip's
two cutoffs spans 2.0111 to 2.0305 (sigma 0.0044), where two filters a sample gave 1.9915 to 2.0465
(sigma 0.0138, `make signoff` of d6fddb5, extracted). The three corners took 183 s of CPU against
217 s for the two-filter bench, run one after the other on the same machine; a mismatch sample
takes about 65 s of CPU. The ac bench's design rows (vc_delta_lo, vc_delta_hi, gate_source and
gate_drain) held at all five corners in these runs; the intgain bench's (nrl_cancel_lo and
nrl_cancel_hi) hold in the table above.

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
| `make datasheet` | doc/datasheet.md and its plots from the runs above |

The project needs `signoff`, the installed sign-off command (`signoff help`), as well as ngspice 45,
Icarus Verilog, ImageMagick (for the datasheet's plots), KLayout's Python module (in $PYTHON_EXE, default python3), Magic, netgen and the IHP SG13G2 kit under
$PDK_ROOT. signoff judges what the project builds; only its last line SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the pending list.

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
1 kohm, the mixer as a Norton source with 200 kohm across the pins and 1 pF to VSS on each, and rppd
10 kohm loads from OUTP and OUTN to VDD.

| bench | what it does |
|---|---|
| ac | one filter in both ranges: power-up in the low range, the operating point by a transient from rest checked against the power-up state, AC; then RANGE high through its 1 kohm with a 10 ns edge, the high range's operating point checked against the state after the edge, AC; prints each range's supply current, VDD - V_C and the largest gate-source and gate-drain voltages |
| intgain | one nrl_int with its bias in benches/gainrig.spice: fed by two unit pairs a node from real nrl_int drivers at the filter's node level, loaded by a real next stage; its offset current nulled first; the gain counts only if steps up and down return to idle and agree with AC at 1 Hz; NRL on and off, both ranges, and the share of the residual that the NRL cancels |
| int2gain | the drawn int2 alone in the same rig, low range, levels of 1 ms (signoff/int2.toml) |
| step | two filters, IREF present at once and 20 us after the supply is up; idle current, a 1 uA Norton step with 10 ns edges and its return |
| thd | 1 uA peak at 200 kHz, ten periods to settle, five analysed |
| dr | .noise of I(OUTP) - I(OUTN) from 1 kHz to fc; THD at 3, 6 and 9 uA peak |
| model | benches/model.py, a command bench: block runs for the model's parameters, the model in Icarus, and the transistor filter's low-range AC at the same corner |

Outside CI, crossings/rebrin.toml adds the nrl bench (the NRL loads' overdrive and current share,
schematic) and iref_off (the filter powered without its reference).
