* rebrin ac: low- and high-range response of one filter
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* the supply at its level: each operating point is a transient from rest at full supply
vsup sup 0 dc {vdd}
rsup sup VDD 1

* the filter's supply, its reference and its output loads through a sense source
vsen VDD vdd_f 0
iref vdd_f iref 1u
riref iref 0 100meg
ciref iref 0 0.2p

* range low for the first operating point, then high through its 1 kohm
vrng rng 0 dc 0
rrng rng range 1k

iin inn inp dc 0 ac 1
rmix inp inn 200k
cmixp inp 0 1p
cmixn inn 0 1p
xrp vdd_f op 0 rppd w=1u l=38.65u
xrn vdd_f on 0 rppd w=1u l=38.65u
vop op outp 0
von on outn 0
xf vdd_f 0 iref range inp inn outp outn vddd pd ten tosc t5 t4 t3 t2 t1 t0 rebrin
xlg vddd pd ten tosc t5 t4 t3 t2 t1 t0 logic_ties

.save v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(xf.vc) v(range) v(vdd)
.save i(vop) i(von) i(vsen)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU: the same figures as the default solver at tt (fc_lo to 1 ppm), 15% faster on this top
* trtol=1, as in the off and dac benches: with the default 7 the power-up ramp stopped on a
* too small timestep at ff_cold (4.4 us, VDD about 1.6 V), and so did a transient from rest
option method=gear reltol=1e-4 trtol=1 klu

* each operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps, as in the gain benches:
* with 0.2 us it stopped on a too small timestep at ff with slow passives (make crossings).
* keepopinfo keeps the point that the ac analysis solves, so each range costs one such transient.
* post.py fails a run whose integrators are off balance at either point; the op bench compares the
* same transient operating point with the state of a power-up and of a RANGE edge at the corners
* (row op_transient). A 55 us power-up here repeated that check at every sample, 37% of a run at tt
let supply = @vsup[dc]
set vdd_level = $&supply
optran 0 0 0 0.05u 20u 0
option keepopinfo

* the mixer's norton source is 1 a across the pins; 3 fc is 5.03 MHz at most (ff_cold, high range)
ac dec 20 10k 6.4meg
set ac_lo = $curplot
let lo_db = db(i(vop) - i(von))
let lo_deg = 180 / pi * cph(i(vop) - i(von))
show all : vgs vds > ac_vgs_lo.txt
setplot previous
set op_lo = $curplot
let delta_lo = v(VDD) - v(xf.vc)
* supply current with the reference and the 2 x 20 uA output bias
let idd_lo = i(vsen)
wrdata ac_op_lo.txt v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(xf.vc) v(range) v(vdd)

alter @vrng[dc] = $vdd_level
ac dec 20 10k 6.4meg
set ac_hi = $curplot
let hi_db = db(i(vop) - i(von))
show all : vgs vds > ac_vgs_hi.txt
setplot previous
let delta_hi = v(VDD) - v(xf.vc)
let idd_hi = i(vsen)
let delta_lo = {$op_lo}.delta_lo
let idd_lo = {$op_lo}.idd_lo
wrdata ac_bias.txt delta_lo delta_hi idd_lo idd_hi
wrdata ac_op_hi.txt v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(xf.vc) v(range) v(vdd)
setplot $ac_hi
let lo_db = {$ac_lo}.lo_db
let lo_deg = {$ac_lo}.lo_deg
wrdata ac_mag.txt lo_db hi_db lo_deg
.endc
.end
