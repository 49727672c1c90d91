* rebrin step, filter a: power-up with the reference present from the start, idle current, a 1 uA
* step and its settling; benches/step.py runs it beside step_b.sp, each filter in a deck of its own
* (two filters in one deck took 2.5 times as long per step as one, and 1.7 times as long as two decks)
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* filter a: iref present from the start
vsup_a sup_a 0 dc {vdd} pwl(0 0 10u {vdd})
rsup_a sup_a vdd_a 1
iref_a vdd_a iref_a 1u
riref_a iref_a 0 100meg
ciref_a iref_a 0 0.2p
vrng_a rng_a 0 0
rrng_a rng_a range_a 1k
* the 1 uA step is the norton current: +1 uA into inp, -1 uA out of inn
iin_a inn_a sin_a pwl(0 0 60u 0 60.01u 1u 75u 1u 75.01u 0)
vin_a sin_a inp_a 0
rmix_a inp_a inn_a 200k
cmixp_a inp_a 0 1p
cmixn_a inn_a 0 1p
xrp_a vdd_a op_a 0 rppd w=1u l=38.65u
xrn_a vdd_a on_a 0 rppd w=1u l=38.65u
vop_a op_a outp_a 0
von_a on_a outn_a 0
xa vdd_a 0 iref_a range_a inp_a inn_a outp_a outn_a vddd_a pd_a ten_a tosc_a t5_a t4_a t3_a t2_a t1_a t0_a rebrin
xlg_a vddd_a pd_a ten_a tosc_a t5_a t4_a t3_a t2_a t1_a t0_a logic_ties

.save i(vsup_a) i(vin_a) i(vop_a) i(von_a)
.save v(inp_a) v(inn_a) v(xa.x2p) v(xa.x2n) v(xa.x3p) v(xa.x3n)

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
let idd_a = -i(vsup_a)
let in_a = i(vin_a)
let out_a = i(vop_a) - i(von_a)
let v1_a = v(inp_a) - v(inn_a)
let v2_a = v(xa.x2p) - v(xa.x2n)
let v3_a = v(xa.x3p) - v(xa.x3n)
wrdata step_a.txt idd_a in_a out_a v1_a v2_a v3_a
.endc
.end
