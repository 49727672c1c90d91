# Power-down and the logic interface

The filter's integrators and V_C generator run from VDDI, a supply that the bias tree switches from
VDD through a 300/0.45 um pmos header. With PD high, or with no current into IREF, the bias tree
turns the header off and parks every bias line, so that the cross-coupled NRL loads, whose gates
sit on the integrator nodes, no longer conduct from their supply. The 1.2 V pins (PD, TEN, T5..T0
in, TOSC out) cross into the VDD domain through level shifters that run from VL, an always-on
reduced rail. While VDDD is absent the shifters give the reset code 17, TEN low and PD low, so that
the filter runs untrimmed.

## Blocks

| block | ports | what it is |
|---|---|---|
| bias_tree | VDD VSS VL IREF RANGE PD VDDI VBP VBPC VBNC IVC RNG RNGB VH | the bias tree with an enable, OFF = PD or no IREF; the header and its gate latch on VDD; VDDI held one diode over VSS while off; sinks cut at their drains, VBNC held at VL, the PMOS references on VDDI |
| vl_gen | VDD VSS VL | beta-multiplier core (rppd 940 kohm), two core units into three nmos diodes; decoupling split between VDD and VSS (1.2 and 0.8 pF) |
| vddd_det | VDDD VSS VL ABS | ABS high while VDDD is absent: a latch with 70 nA pull-ups, set by a gate at VL over a diode to VDDD, cleared by VDDD itself |
| lvl_up | VDDD VSS VL ABS DEF IN OUT | 1.2 V input to 0..VL: inverter on VDDD, latch on VL, reset by ABS to the default that DEF picks (DEF at VL: OUT high; at VSS: OUT low) |
| lvl_dn | VDDD VSS IN OUT | 0..VL input to 0..VDDD: two inverters on VDDD |

The top (cells/rebrin.spice) uses one vl_gen, one vddd_det, eight lvl_up (PD, TEN, T5..T0; DEF at
VL for T4 and T0) and one lvl_dn. In this interim top IREF feeds the bias tree directly, the shifted
TEN and code drive a 50 fF stand-in each, and lvl_dn's input is tied to VSS.

## Off bench

`signoff sim signoff/rebrin.toml off --corner CORNER --samples 0` runs one filter (benches/off.py):
power-up with RANGE at VDD, PD high from 60 to 160 us, RANGE low from 240 us, VDDD ramped to 0 over
10 us at 260 us and back at 320 us, IREF removed at 350 us and back over 5 us at 450 us. Every MOS
is found by flattening the netlist, and its gate-source and gate-drain voltages are read from node
voltages over the whole transient, power-up included.

## Figures

Off bench, `signoff sim signoff/rebrin.toml off --corner CORNER --samples 0`, nrl_int and int2
extracted, the other blocks as schematics (off_gate_* in V, currents in uA into the VDD and VDDD
pins):

| corner | vgs_max_v | vgd_max_v | idd_off_ua | idd_iref_off_ua | latched | default_code | absent_errors | vl_v | vddi_off_v | vddi_drop_mv | run time |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3.159 | 3.157 | 0.456 | 0.502 | 0 | 17 | 0 | 2.393 | 0.892 | 10.4 | 148 s |
| ff_cold | 3.135 | 3.142 | 0.665 | 0.736 | 0 | 17 | 0 | 2.329 | 0.923 | 7.6 | 140 s |
| ff_hot | 3.372 | 3.375 | 0.749 | 0.761 | 0 | 17 | 0 | 2.097 | 0.828 | 9.0 | 128 s |
| ss_hot | 2.878 | 2.692 | 0.370 | 0.531 | 0 | 17 | 0 | 2.401 | 0.861 | 14.9 | 141 s |
| ss_cold | stopped on a too small timestep at 325.9 us (VDDD ramping back) | | | | | | | | | | |

ff_hot misses the 3.3 V rating by 0.07 V: in high range RNG follows VH, and VH overshoots when PD
falls, because VBP sits near 0.2 V while off and VH's feed is fully on until the sinks pull VBP
back. Both are listed in signoff/pending.

The whole filter at typical with this bias tree, `signoff sim signoff/rebrin.toml ac --corner tt
--samples 0` (extracted integrators): fc_lo 670.15 kHz (670.02 before), fc_ratio 2.0197 (2.0195),
att3_lo 28.62 dB, att3_hi 29.21 dB, VDD - V_C 0.794 V (0.790), supply 317.5 uA low range and
609.9 uA high range (317.0 and 608.9). intgain and step were not run on it.

Scratch runs of the blocks alone (schematic, every corner at 3.0 and 3.6 V, not in the signoff
configuration): VL 2.09 (ff_hot) to 2.67 V (ss_cold) at 0.17 to 0.34 uA for vl_gen; lvl_up with a
50 fF load and 2 ns input edges through 1 kohm rises in 1.8 to 3.2 ns and falls in 75 to 121 ns,
75 ns at ss_cold and 118 ns at ss_hot with VDDD = 1.08 V and VDD = 3.6 V; lvl_dn into 10 fF takes
0.3 to 1.7 ns. VL sags to about 1.87 V while PD is high (tt), from a load on VL that was not found.
