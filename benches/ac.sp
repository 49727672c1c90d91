* rebrin ac: low- and high-range response of the whole filter
.include cells/tune_osc.spice
.include cells/rebrin.spice

* supply ramps up, then holds; both filters share it
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup VDD 1

* each filter's supply, its reference and its output loads through a sense source
vsl VDD vdd_lo 0
vsh VDD vdd_hi 0

* low range
iref_lo vdd_lo iref_lo 1u
riref_lo iref_lo 0 100meg
ciref_lo iref_lo 0 0.2p
vrng_lo rng_lo 0 0
rrng_lo rng_lo range_lo 1k
iin_lo inn_lo inp_lo dc 0 ac 1
rmix_lo inp_lo inn_lo 200k
cmixp_lo inp_lo 0 1p
cmixn_lo inn_lo 0 1p
xrp_lo vdd_lo op_lo 0 rppd w=1u l=38.65u
xrn_lo vdd_lo on_lo 0 rppd w=1u l=38.65u
vop_lo op_lo outp_lo 0
von_lo on_lo outn_lo 0
* tuning interface of the interim top (no level shifters yet, so the pins take the 0..VL
* swing): code 17, TEN and PD low, each through 1 kohm
vlog_lo vlog_lo 0 2.2
rt5_lo t5_lo 0 1k
rt4_lo vlog_lo t4_lo 1k
rt3_lo t3_lo 0 1k
rt2_lo t2_lo 0 1k
rt1_lo t1_lo 0 1k
rt0_lo vlog_lo t0_lo 1k
rten_lo ten_lo 0 1k
rpd_lo pd_lo 0 1k
ctosc_lo tosc_lo 0 10f
vddd_lo vddd_lo 0 {vddd}
xlo vdd_lo 0 iref_lo range_lo inp_lo inn_lo outp_lo outn_lo vddd_lo pd_lo ten_lo tosc_lo t5_lo t4_lo t3_lo t2_lo t1_lo t0_lo rebrin

* high range
iref_hi vdd_hi iref_hi 1u
riref_hi iref_hi 0 100meg
ciref_hi iref_hi 0 0.2p
vrng_hi rng_hi 0 dc {vdd} pwl(0 0 10u {vdd})
rrng_hi rng_hi range_hi 1k
iin_hi inn_hi inp_hi dc 0 ac 1
rmix_hi inp_hi inn_hi 200k
cmixp_hi inp_hi 0 1p
cmixn_hi inn_hi 0 1p
xrp_hi vdd_hi op_hi 0 rppd w=1u l=38.65u
xrn_hi vdd_hi on_hi 0 rppd w=1u l=38.65u
vop_hi op_hi outp_hi 0
von_hi on_hi outn_hi 0
* tuning interface of the interim top (no level shifters yet, so the pins take the 0..VL
* swing): code 17, TEN and PD low, each through 1 kohm
vlog_hi vlog_hi 0 2.2
rt5_hi t5_hi 0 1k
rt4_hi vlog_hi t4_hi 1k
rt3_hi t3_hi 0 1k
rt2_hi t2_hi 0 1k
rt1_hi t1_hi 0 1k
rt0_hi vlog_hi t0_hi 1k
rten_hi ten_hi 0 1k
rpd_hi pd_hi 0 1k
ctosc_hi tosc_hi 0 10f
vddd_hi vddd_hi 0 {vddd}
xhi vdd_hi 0 iref_hi range_hi inp_hi inn_hi outp_hi outn_hi vddd_hi pd_hi ten_hi tosc_hi t5_hi t4_hi t3_hi t2_hi t1_hi t0_hi rebrin

.save v(inp_lo) v(inn_lo) v(xlo.x2p) v(xlo.x2n) v(xlo.x3p) v(xlo.x3n)
.save v(inp_hi) v(inn_hi) v(xhi.x2p) v(xhi.x2n) v(xhi.x3p) v(xhi.x3n)
.save i(vop_lo) i(von_lo) i(vop_hi) i(von_hi) i(vsl) i(vsh) v(VDD) v(xlo.vc) v(xhi.vc)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4

* power-up state, for the operating point check; the 1 pS shunts only speed up the matrix
* while the supply is low, and are taken off again before the operating point
option rshunt=1e12
tran 0.5u 120u
option rshunt=1e30
wrdata ac_tran.txt v(inp_lo) v(inn_lo) v(xlo.x2p) v(xlo.x2n) v(xlo.x3p) v(xlo.x3n) v(inp_hi) v(inn_hi) v(xhi.x2p) v(xhi.x2n) v(xhi.x3p) v(xhi.x3n)

* the operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps, as in the gain benches:
* with 0.2 us it stopped on a too small timestep at ff with slow passives (make crossings)
let supply = @vsup[dc]
alter @vsup[pwl] = [ 0 $&supply 1 $&supply ]
alter @vrng_hi[pwl] = [ 0 $&supply 1 $&supply ]
optran 0 0 0 0.05u 20u 0
op
show all : vgs vds > ac_vgs.txt
let delta_lo = v(VDD) - v(xlo.vc)
let delta_hi = v(VDD) - v(xhi.vc)
* supply current of each filter with its reference and the 2 x 20 uA (40 uA high range) output bias
let idd_lo = i(vsl)
let idd_hi = i(vsh)
wrdata ac_bias.txt delta_lo delta_hi idd_lo idd_hi
wrdata ac_op.txt v(inp_lo) v(inn_lo) v(xlo.x2p) v(xlo.x2n) v(xlo.x3p) v(xlo.x3n) v(inp_hi) v(inn_hi) v(xhi.x2p) v(xhi.x2n) v(xhi.x3p) v(xhi.x3n)

* the mixer's norton source is 1 a across the pins
ac dec 100 10k 30meg
let lo_db = db(i(vop_lo) - i(von_lo))
let hi_db = db(i(vop_hi) - i(von_hi))
let lo_deg = 180 / pi * cph(i(vop_lo) - i(von_lo))
wrdata ac_mag.txt lo_db hi_db lo_deg
.endc
.end
