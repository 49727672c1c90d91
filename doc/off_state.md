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
