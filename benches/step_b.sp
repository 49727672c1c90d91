* rebrin step, filter b: power-up with the reference arriving 20 us after the supply, a 1 uA step
* and its settling; benches/step.py runs it beside step_a.sp
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* filter b: iref 20 us after the supply is up, rising over 5 us: with a 0.1 us edge the schematic's
* start-up stopped on a too small timestep at tt and ff_cold, with 1 us at ff_cold
vsup_b sup_b 0 dc {vdd} pwl(0 0 10u {vdd})
rsup_b sup_b vdd_b 1
iref_b vdd_b iref_b pwl(0 0 30u 0 35u 1u)
riref_b iref_b 0 100meg
ciref_b iref_b 0 0.2p
vrng_b rng_b 0 0
rrng_b rng_b range_b 1k
iin_b inn_b sin_b pwl(0 0 60u 0 60.01u 1u 75u 1u 75.01u 0)
vin_b sin_b inp_b 0
rmix_b inp_b inn_b 200k
cmixp_b inp_b 0 1p
cmixn_b inn_b 0 1p
xrp_b vdd_b op_b 0 rppd w=1u l=38.65u
xrn_b vdd_b on_b 0 rppd w=1u l=38.65u
vop_b op_b outp_b 0
von_b on_b outn_b 0
xb vdd_b 0 iref_b range_b inp_b inn_b outp_b outn_b vddd_b pd_b ten_b tosc_b t5_b t4_b t3_b t2_b t1_b t0_b rebrin
xlg_b vddd_b pd_b ten_b tosc_b t5_b t4_b t3_b t2_b t1_b t0_b logic_ties

.save i(vin_b) i(vop_b) i(von_b)
.save v(inp_b) v(inn_b) v(xb.x2p) v(xb.x2n) v(xb.x3p) v(xb.x3n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1, as in the off and dac benches: with the default 7 the power-up ramp stopped on a
* too small timestep at ff_cold (4.4 us, VDD about 1.6 V), and so did a transient from rest
option method=gear reltol=1e-4 trtol=1 klu
* 1 pS from every node to ground: while the supply is low, nodes with no current path
* make the matrix nearly singular and its factoring ten times slower
option rshunt=1e12
* filter b settles within 10 us of its reference (45 us) and a step to 0.01% within 5.3 us
* (ss_hot): idle from 50 us, the step at 60 us, back at 75 us. settle_us follows the largest
* internal step: 2.336, 2.284, 2.255 and 2.250 us with 0.1, 0.05, 0.02 and 0.01 us at tt
tran 20n 90u 0 0.05u
let in_b = i(vin_b)
let out_b = i(vop_b) - i(von_b)
let v1_b = v(inp_b) - v(inn_b)
let v2_b = v(xb.x2p) - v(xb.x2n)
let v3_b = v(xb.x3p) - v(xb.x3n)
wrdata step_b.txt in_b out_b v1_b v2_b v3_b
.endc
.end
