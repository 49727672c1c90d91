* rebrin ac, plain operating points: low- and high-range response of one filter
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* the supply and RANGE at their dc levels: no transient here
vsup sup 0 dc {vdd}
rsup sup VDD 1

* the filter's supply, its reference and its output loads through a sense source
vsen VDD vdd_f 0
iref vdd_f iref 1u
riref iref 0 100meg
ciref iref 0 0.2p

* range low, then high for the second operating point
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
option method=gear reltol=1e-4 klu
* each operating point by plain newton iteration with 1 pS from every node to ground; the op bench
* checks it against the power-up transient in both ranges at every corner, and post.py fails the run
* if ngspice fell back on its transient op. keepopinfo keeps the point that each ac analysis solves
option rshunt=1e12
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

let supply = @vsup[dc]
set vdd_level = $&supply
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
