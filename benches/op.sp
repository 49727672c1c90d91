* rebrin op: plain operating points of one filter in both ranges against the states that it reaches
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* the ac bench's interfaces: supply ramp, reference, RANGE through 1 kohm, mixer, ADC loads
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup VDD 1
vsen VDD vdd_f 0
iref vdd_f iref 1u
riref iref 0 100meg
ciref iref 0 0.2p
vrng rng 0 dc 0 pwl(0 0 1 0)
rrng rng range 1k
iin inn inp dc 0
rmix inp inn 200k
cmixp inp 0 1p
cmixn inn 0 1p
xrp vdd_f op 0 rppd w=1u l=38.65u
xrn vdd_f on 0 rppd w=1u l=38.65u
vop op outp 0
von on outn 0
xf vdd_f 0 iref range inp inn outp outn vddd pd ten tosc t5 t4 t3 t2 t1 t0 rebrin
xlg vddd pd ten tosc t5 t4 t3 t2 t1 t0 logic_ties

* the nodes compared: integrators, output, bias lines, rails, the enable, the reference path, the
* interface, the dac and the master held off
.save v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn)
.save v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl)
.save v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd)
.save v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc)
.save v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l)
.save v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)
.save i(vsen)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the ac bench's transient settings; the 1 pS shunts stay on for every analysis here
option method=gear reltol=1e-4 trtol=1 klu
option rshunt=1e12

* low range: power-up, as long as the filter needs to settle (op_measure.py reads the last 10 us)
echo "op_bench: power-up"
tran 0.2u 120u 0 0.5u
wrdata op_tran_lo.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)

* the plain operating point at full supply
let supply = @vsup[dc]
set vdd_level = $&supply
alter @vsup[pwl] = [ 0 $vdd_level 1 $vdd_level ]
echo "op_bench: op low range"
op
echo "op_bench: op low range done"
let idd_lo = i(vsen)
wrdata op_op_lo.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)

* high range: RANGE rises through its 1 kohm with a 10 ns edge 1 us into a transient from the
* low-range state, as in the ac bench; the state it settles to is the check of the next op
alter @vrng[pwl] = [ 0 0 1u 0 1.01u $vdd_level ]
echo "op_bench: range edge"
tran 0.2u 41u
wrdata op_tran_hi.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)

alter @vrng[dc] = $vdd_level
alter @vrng[pwl] = [ 0 $vdd_level 1 $vdd_level ]
echo "op_bench: op high range"
op
echo "op_bench: op high range done"
let idd_hi = i(vsen)
wrdata op_op_hi.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)

* the ac bench's operating points (benches/ac.sp): a transient from rest at full supply over 20 us
* at 50 ns, without the shunts, in the high range and then in the low, against the same states
option rshunt=1e30
optran 0 0 0 0.05u 20u 0
echo "op_bench: transient op high range"
op
wrdata op_optran_hi.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)
alter @vrng[dc] = 0
alter @vrng[pwl] = [ 0 0 1 0 ]
echo "op_bench: transient op low range"
op
wrdata op_optran_lo.txt v(range) v(vdd) v(inp) v(inn) v(xf.x2p) v(xf.x2n) v(xf.x3p) v(xf.x3n) v(outp) v(outn) v(xf.vc) v(xf.vbp) v(xf.vbpc) v(xf.vbnc) v(xf.ivc) v(xf.rng) v(xf.rngb) v(xf.vh) v(xf.vddi) v(xf.vl) v(xf.xbias.on) v(xf.xbias.off) v(xf.xbias.refn) v(xf.xbias.ga) v(xf.xbias.nfb) v(xf.xvc.na) v(xf.xvc.nd) v(iref) v(xf.ireft) v(xf.irefm) v(xf.xdac.ng) v(xf.xdac.gp) v(xf.xdac.vpc) v(xf.abs) v(xf.pdl) v(xf.tenl) v(xf.t5l) v(xf.t4l) v(xf.t3l) v(xf.t2l) v(xf.t1l) v(xf.t0l) v(xf.osc) v(tosc) v(xf.xosc.xp) v(xf.xosc.xn) v(xf.xosc.la) v(xf.xosc.lb) v(xf.xosc.xbias.ga)
echo "op_bench: end"
.endc
.end
