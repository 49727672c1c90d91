# Power-down and the logic interface

The filter's integrators and V_C generator run from VDDI, a supply that the bias tree switches from
VDD through a 300/0.45 um pmos header. With PD high, or with no current into IREF, the bias tree
turns the header off and parks every bias line, so that the cross-coupled NRL loads, whose gates
sit on the integrator nodes, no longer conduct from their supply. The master oscillator has a bias
tree of its own, parked the same way while TEN is low. The 1.2 V pins (PD, TEN, T5..T0 in, TOSC out)
cross into the VDD domain through level shifters that run from VL, an always-on reduced rail. While
VDDD is absent the shifters give the reset code 17, TEN low and PD low, so that the filter runs
untrimmed.

## Blocks

| block | ports | what it is |
|---|---|---|
| bias_tree | VDD VSS VL IREF RANGE PD VDDI VBP VBPC VBNC IVC RNG RNGB VH | the bias tree with an enable and no latch: REFN is pulled down by one reference unit while PD is low and up by a weak pmos, so ON needs both PD low and IREF present; the header's gate pulled down by two reference units through a diode and a cascode at VL, up by a weak pmos; VDDI held a diode over VSS while off; sinks cut at their drains by pmos switches; VBNC held a threshold under VL; VH fed from VDDI through a long pmos |
| vl_gen | VDD VSS VL | one nmos diode (4/1 um) under VDD with a 0.3/100 um sink; 1.2 pF to VDD and 1.2 pF to VSS; VL is VDD less about 1.05 V |
| vddd_det | VDDD VSS VL ABS | ABS high while VDDD is absent: a 0.3/100 um pmos from VL against an nmos gated by VDDD, and two buffer stages |
| lvl_up | VDDD VSS VL ABS DEF IN OUT | 1.2 V input to 0..VL: inverter on VDDD, cross-coupled latch on VL, reset by ABS to the default that DEF picks (DEF at VL: OUT high; at VSS: OUT low), three inverters out |
| lvl_dn | VDDD VSS IN OUT | 0..VL input to 0..VDDD: two inverters on VDDD; an input at VL holds the pmos off from above its source |

The top (cells/rebrin.spice) uses one vl_gen, one vddd_det, eight lvl_up (PD, TEN, T5..T0; DEF at
VL for T4 and T0, the ones of code 17) and one lvl_dn (OSC to TOSC). Neither shifter draws static
current in either state; vddd_det's pull-up draws 50 to 150 nA from VL while VDDD is up.

## Off bench

`signoff sim signoff/rebrin.toml off --corner CORNER --samples 0` runs one filter (benches/off.py):
power-up with RANGE at VDD and VDDD arriving 25 us after VDD (the 1.2 V pins with it), PD high from
60 to 160 us, RANGE low from 240 us, the code changed from 17 to 46 at 245 us (every bit toggles),
VDDD ramped to 0 over 10 us at 260 us and back at 320 us, IREF removed at 350 us and back over 5 us
at 450 us, to 530 us, with 1 pS from every node to ground. Every MOS of the top, the master's
included, is found by flattening the netlist, and its gate-source and gate-drain voltages are read
from node voltages over the whole transient, power-up included. The rows (signoff/rebrin.toml) are
the largest of each, the current into VDD and VDDD with PD high, the latch flag after PD falls and
after IREF returns, the shifters' outputs with VDDD absent (at power-up before VDDD arrives too),
and the shifters following the code change with their slowest delay.

The bench enters and leaves PD in the high range and ramps the supply in 10 us, and its gate rows
hold for that sequence alone; no bench runs the following cases, in which a gate exceeds 3.3 V with
the filter fed and loaded as the datasheet says. At ff_hot, PD raised in the low range takes every
integrator's range switch xmtp over it gate to source, as PD cuts VBNC's only sink (bias_tree's
XMVS) while XMV0 and XMV1 still feed VBNC from VDDI, and PD lowered in the low range after a hold
of milliseconds takes vc_gen's XMW1 over it gate to drain as V_C rises on the restart; at ff_cold
a supply ramped in 1 us takes vc_gen's keeper XMFK over it during power-up.

The step bench's filter b, whose reference arrives 20 us after the supply, passes through the
IREF-absent state that the off bench holds for 100 us; its gate stress is judged by the off rows.

## Figures

Off bench in `make test` in .ci/run on a clean clone of 057f9e4, nrl_int and int2 extracted, the
other blocks as schematics; currents into the VDD and VDDD pins, the reference still flowing into
IREF while PD is high:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| largest gate-source voltage (V) | 3.137 | 2.922 | 2.921 | 3.281 | 3.262 |
| largest gate-drain voltage (V) | 3.137 | 2.922 | 2.920 | 3.285 | 3.262 |
| VDD and VDDD current, PD high (uA) | 0.527 | 0.332 | 0.298 | 0.925 | 0.846 |
| the same, IREF absent, PD low (uA) | 0.536 | 0.337 | 0.308 | 0.944 | 0.887 |
| outputs' current, PD high (uA) | 0.0003 | 0.0001 | 0.0006 | 0.0003 | 0.0035 |
| VDD current, on, high range (uA) | 528.3 | 520.3 | 520.5 | 539.0 | 535.6 |
| latch after PD falls or IREF returns | 0 | 0 | 0 | 0 | 0 |
| code with VDDD absent | 17 | 17 | 17 | 17 | 17 |
| shifter outputs off their default, VDDD absent | 0 | 0 | 0 | 0 | 0 |
| code after 17 to 46 | 46 | 46 | 46 | 46 | 46 |
| slowest shifter (ns) | 9.0 | 13.0 | 14.0 | 5.9 | 6.7 |
| VL (V) | 2.223 | 1.909 | 1.971 | 2.496 | 2.550 |
| VDDI, PD high (V) | 0.640 | 0.718 | 0.556 | 0.690 | 0.699 |
| header drop, on (mV) | 10.9 | 13.4 | 15.7 | 7.8 | 9.3 |

Where and when the largest gate voltages come, from the bench's own log in the same run: at ff_cold
the largest gate-source voltage is on the bias tree's XML4 as RANGE falls (240.2 us) and the largest
gate-drain voltage on vc_gen's follower XMF at power-up (10.2 us); at the other four corners both
come 7.4 to 8.4 us after IREF begins to return (457.4 to 458.4 us), gate-source on vc_gen's keeper
XMFK and gate-drain on its range switch XMW1. The off current was not broken down by block in this
run. The bench puts 1 pS from every node to ground; about 1,000 nodes under 1 V add at most about
1 nA to the off current, which is read as it is. The master, in power-down here (TEN low), is
counted in it. Before 6c8f8a4 the bench carried 100 pS, since with 1 pS the transient stopped on a
too small timestep as PD fell; the DC paths of the plain-op devices (doc/failures.md) let it run at
1 pS at every corner.
