# Crossings and the lone integrator's spread

Records of runs outside CI. Each section gives the command, the commit whose benches and cells it
ran, and whether the integrators were the extracted nrl_int and int2 or the schematic. Both records
are of the filter before the tuning DAC, the master, the level shifters and the off state; neither
`make crossings` nor `make intgain-spread` has been run on the present cells, whose bias tree and
top have changed (the off bench now covers the reference's absence at every locked corner).

## Crossings

    make crossings        # commit c4168c9, 2026-12-23

`make crossings` runs ac, intgain and step once at each crossing of crossings/rebrin.toml, with the
extracted nrl_int and int2 (bias_tree, vc_gen and out_stage are not drawn and run as schematics;
the ac bench of that commit held two filters, one in each range);
the nrl bench at the five locked corners and the crossings on the schematic (it reads devices by
their schematic names); and iref_off, the filter powered without its reference, on the extracted
cells. The crossings are the corners that the specification's ranges allow beyond the locked ones
(locked: tt 3.3 V 27 C; ss 3.0 V -20/85 C with slow passives; ff 3.6 V -20/85 C with fast
passives):

| crossing | process | VDD | temp | passives |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -20 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 85 C | bcs |
| ff_cold_wcs | ff | 3.6 V | -20 C | wcs |
| ff_hot_wcs | ff | 3.6 V | 85 C | wcs |
| ss_cold_bcs | ss | 3.0 V | -20 C | bcs |
| ss_hot_bcs | ss | 3.0 V | 85 C | bcs |
| tt_3v0 | tt | 3.0 V | 27 C | typ |
| tt_3v6 | tt | 3.6 V | 27 C | typ |

### Filter and integrator (extracted)

| crossing | fc low / high (kHz) | ratio | att. 3 fc low (dB) | int. gain low / high (dB) | NRL off (dB) | cancelled low / high (%) | settle (us) | latched | IDD (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold_3v6 | 654.6 / 1321.0 | 2.018 | 28.60 | 51.74 / 51.77 | 43.61 | 60.8 / 60.9 | 2.32 | 0 | 319.0 |
| ff_hot_3v0 | 670.4 / 1355.0 | 2.021 | 28.63 | 50.21 / 50.26 | 42.19 | 60.3 / 60.5 | 2.28 | 0 | 315.5 |
| ff_cold_wcs | 694.0 / 1400.9 | 2.019 | 28.67 | 49.55 / 49.55 | 42.87 | 53.6 / 53.6 | 2.21 | 0 | 322.1 |
| ff_hot_wcs | 568.1 / 1147.8 | 2.020 | 28.48 | 49.25 / 49.27 | 42.26 | 55.3 / 55.4 | 2.63 | 0 | 319.5 |
| ss_cold_bcs | 773.4 / 1561.7 | 2.019 | 28.75 | 53.91 / 54.04 | 43.57 | 69.6 / 70.0 | 2.00 | 0 | 313.9 |
| ss_hot_bcs | 635.4 / 1283.8 | 2.020 | 28.55 | 53.13 / 53.31 | 43.01 | 68.8 / 69.4 | 2.39 | 0 | 313.7 |
| tt_3v0 | 666.6 / 1345.9 | 2.019 | 28.63 | 52.27 / 52.34 | 43.06 | 65.4 / 65.7 | 2.29 | 0 | 315.0 |
| tt_3v6 | 674.2 / 1361.8 | 2.020 | 28.63 | 50.73 / 50.75 | 43.05 | 58.7 / 58.8 | 2.27 | 0 | 319.4 |

Every row of the specification that these benches judge holds at every crossing: the low-range
cutoff stays inside 490 to 910 kHz (568.1 to 773.4 kHz), the ratio inside 1.90 to 2.10, the
attenuation at 3 fc above 24 dB, the integrator's gain above 40 dB (49.25 dB at least), 1% settling
under 5 us, no latch, and the supply current under 700 uA (that row is specified at typical only;
the figures at the crossings are information). The NRL cancels 53.6 to 70.0% of the residual at
the crossings, inside the 50 to 75% that the design rows nrl_cancel_lo and nrl_cancel_hi ask at the
locked corners. Between 3.0 and 3.6 V
at typical the cutoff moves from 666.6 to 674.2 kHz (+1.1%), through the NRL loads' current, which
follows VDD.

### NRL loads and V_C (schematic, nrl bench)

Overdrive is the load's source device's VGS - Vth, saturation margin VDS - VDSsat of its upper
device; the share is the two loads' current against the node's source current; the follower is
vc_gen's follower current. Each figure is the worse of the two ranges.

| corner | VDD - V_C (V) | cross load overdrive (V) | diode twin overdrive (V) | saturation margin (V) | load share (%) | follower low / high (uA) |
|---|---|---|---|---|---|---|
| tt | 0.790 | 1.757 | 0.979 | 0.983 | 2.49 | 5.50 / 10.98 |
| ss_cold | 0.682 | 1.302 | 0.630 | 0.949 | 1.57 | 6.21 / 12.39 |
| ss_hot | 0.887 | 1.448 | 0.573 | 0.807 | 1.16 | 6.56 / 13.06 |
| ff_cold | 0.755 | 2.093 | 1.348 | 1.100 | 4.71 | 3.52 / 7.08 |
| ff_hot | 0.927 | 2.236 | 1.322 | 0.993 | 3.33 | 4.85 / 9.70 |
| ss_cold_3v6 | 0.744 | 1.891 | 1.158 | 1.148 | 3.50 | 4.58 / 9.17 |
| ff_hot_3v0 | 0.867 | 1.647 | 0.791 | 0.794 | 1.72 | 6.17 / 12.30 |
| ff_cold_wcs | 0.755 | 2.093 | 1.348 | 1.100 | 4.72 | 3.52 / 7.07 |
| ff_hot_wcs | 0.927 | 2.237 | 1.322 | 0.993 | 3.33 | 4.85 / 9.70 |
| ss_cold_bcs | 0.682 | 1.302 | 0.630 | 0.948 | 1.57 | 6.21 / 12.39 |
| ss_hot_bcs | 0.887 | 1.448 | 0.573 | 0.806 | 1.16 | 6.56 / 13.06 |
| tt_3v0 | 0.763 | 1.463 | 0.710 | 0.879 | 1.67 | 6.17 / 12.30 |
| tt_3v6 | 0.824 | 2.052 | 1.239 | 1.078 | 3.46 | 4.67 / 9.36 |

VDD - V_C spans 0.68 to 0.93 V, inside the 0.6 to 0.95 V budget. Both loads stay in saturation with
at least 0.57 V of overdrive and 0.79 V of margin, against the 0.2 V asked at ss_cold, 3.0 V. The
loads' current is over the plan's 3% of the node's current at 3.6 V: 4.71% at ff_cold, 3.33 to
3.50% at the other 3.6 V corners and crossings. That budget is not met; it is listed in
signoff/pending (nrl_load_current) with these figures, and doc/design_review.rst says why it stays.

### Without the reference (extracted, iref_off)

The supply at 3.6 V (3.3 V at tt) and no current into IREF:

| corner | IDD (uA) | largest gate-source (V) | largest gate-drain (V) |
|---|---|---|---|
| tt | 5.83 | 2.77 | 3.11 |
| ff_cold | 9.80 | 3.43 | 3.43 |
| ff_hot | 7.27 | 3.22 | 3.45 |
| tt_3v6 | 7.42 | 3.09 | 3.41 |

The SG13G2 Process Specification (sections 2.4 and 2.5, on the HV NMOS and HV PMOS devices) rates
sg13_hv at 3.3 V gate to source. With the reference absent at 3.6 V, gate to source reaches 3.43 V
at ff_cold and gate to drain 3.45 V at ff_hot, 0.13 and 0.15 V over that 3.3 V; in operation they
stay at 2.84 V at most (ac at ff_cold, `make test` of 733192c, extracted). Listed in
signoff/pending (gate_drain_stress). The step bench powers filter b for 20 us before its reference
arrives, which at 3.6 V is this state; the off state planned for the tuning loop (PD in bias_tree)
is to hold every gate within 3.3 V there.

### Failures at the crossings, and their fixes

The first `make crossings`, at commit 209745f, stopped at ff_cold_wcs in two benches: the ac
bench's operating-point transient (0.2 us steps over 60 us) and the nrl bench's supply ramp
(0.5 us steps) ended on 'timestep too small'. With 50 ns steps over 20 us for the first and 0.2 us
for the second both pass, and the locked corners read the same (doc/failures.md); the run above is
the one after that fix. ff_cold_wcs differs from the locked ff_cold only in its passives, which an
`at =` on a row cannot reach, so the case stays a crossing here and not a row of signoff/rebrin.toml.
The step bench of that run still gave filter b its reference with a 0.1 us edge; at tt and ff_cold
on the schematic (`make schematic` of 95d7a5a) that edge later stopped the run on 'timestep too
small'. The edge became 1 us at 95d7a5a, which still stopped ff_cold, and 5 us at 733192c
(doc/failures.md).

## The lone integrator over 40 mismatch samples

    make intgain-spread   # runs at commit c4168c9, 2026-12-23

intgain, one nrl_int alone in the gain rig with the extracted nrl_int (bias_tree and vc_gen as
schematics), over 40 fixed-seed mismatch samples at typical. The bench nulls the integrator's
offset current before it measures (benches/intgain.sp). `post.py intgain_spread` reads the 40 run
folders; the first run of the target stopped there, since post.py then had no count for samples
whose intgain post gave no figure, and the figures below are from the same folders read again by
the post.py committed with this record, which counts them (`python3 benches/post.py intgain_spread
build/intgain_spread/spec/intgain`).

| figure | low range | high range |
|---|---|---|
| samples | 40 | 40 |
| unbalanced alone (both ranges) | 21 | 21 |
| of the other 19: tipped (gain did not count) | 3 | 1 |
| gain of the counted samples: minimum | 37.66 dB | 43.60 dB |
| mean | 43.93 dB | 49.51 dB |
| sigma | 4.42 dB | 4.28 dB |
| maximum | 54.01 dB | 58.69 dB |

21 samples held no balanced state alone: after the offset null their operating-point transient
ran off, and intgain's post found the integrator 122 to 137 mV off the filter's node level (9 of
them) or its input pairs pushed off their step timing by the output's excursion (12). That is
what a negative net conductance does, and it is as the review expected: mismatch gives a lone
integrator's net conductance a sigma near 0.4% of gm, about as large as the 0.27% that the NRL
leaves (51.4 dB at typical). Of the 19 that held, 3 in the low range and 1 in the high range gave
a gain that did not count (step and ac gains more than 1 dB apart, or of other signs), and the rest
spread from 37.7 to 54.0 dB.

In the filter none of this shows: int1 and int3 are terminated by their own pairs and the ladder
holds int2, and over the same 40 seeds at typical no sample latches (row no_latch_mc, 0 in every
sample) and every sample settles within 2.25 to 2.31 us (row settle_mc), extracted, in `make test`
of 733192c.
The integrator gain rows are judged at the corners without mismatch, as the specification writes
them; the README and the datasheet say so beside the rows and give this spread with them.
