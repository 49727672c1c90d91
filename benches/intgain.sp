* rebrin intgain: dc current gain of one nrl integrator with its bias, nrl on and off, both ranges

* step timing, shared with post.py (INTGAIN_IDLE, INTGAIN_LEVEL)
* each level lasts 3 tau of the strongest corner's integrator, about 23 ns x its gain. the idle
* level is as long: an extracted integrator leaves its operating point unbalanced, see below
.param idle=60u level=60u edge=0.1u
.csparam stop={idle+4*level}
.include benches/gainrig.spice

vsup sup 0 {vdd}
rsup sup VDD 1
vrange_hi src_hi 0 {vdd}
rrange_hi src_hi range_hi 1k
vrange_lo src_lo 0 0
rrange_lo src_lo range_lo 1k

* nrl on: vc from vc_gen
xb1_on_lo VDD range_lo vbp1_on_lo vbpc1_on_lo vbnc1_on_lo rng1_on_lo rngb1_on_lo vh1_on_lo vc1_on_lo vddi1_on_lo bias
xb2_on_lo VDD range_lo vbp2_on_lo vbpc2_on_lo vbnc2_on_lo rng2_on_lo rngb2_on_lo vh2_on_lo vc2_on_lo vddi2_on_lo bias
xdut_on_lo vddi1_on_lo 0 xp_on_lo xn_on_lo o1p_on_lo o1n_on_lo rx_on_lo rx_on_lo
+ vc1_on_lo vbp1_on_lo vbpc1_on_lo vbnc1_on_lo rng1_on_lo rngb1_on_lo vh1_on_lo nrl_int
xon_lo vddi1_on_lo vc1_on_lo vbp1_on_lo vbpc1_on_lo vbnc1_on_lo rng1_on_lo rngb1_on_lo vh1_on_lo
+ vc2_on_lo vbp2_on_lo vbpc2_on_lo vbnc2_on_lo rng2_on_lo rngb2_on_lo vh2_on_lo
+ xp_on_lo xn_on_lo o1p_on_lo o1n_on_lo rx_on_lo vddi2_on_lo gainrig

xb1_on_hi VDD range_hi vbp1_on_hi vbpc1_on_hi vbnc1_on_hi rng1_on_hi rngb1_on_hi vh1_on_hi vc1_on_hi vddi1_on_hi bias
xb2_on_hi VDD range_hi vbp2_on_hi vbpc2_on_hi vbnc2_on_hi rng2_on_hi rngb2_on_hi vh2_on_hi vc2_on_hi vddi2_on_hi bias
xdut_on_hi vddi1_on_hi 0 xp_on_hi xn_on_hi o1p_on_hi o1n_on_hi rx_on_hi rx_on_hi
+ vc1_on_hi vbp1_on_hi vbpc1_on_hi vbnc1_on_hi rng1_on_hi rngb1_on_hi vh1_on_hi nrl_int
xon_hi vddi1_on_hi vc1_on_hi vbp1_on_hi vbpc1_on_hi vbnc1_on_hi rng1_on_hi rngb1_on_hi vh1_on_hi
+ vc2_on_hi vbp2_on_hi vbpc2_on_hi vbnc2_on_hi rng2_on_hi rngb2_on_hi vh2_on_hi
+ xp_on_hi xn_on_hi o1p_on_hi o1n_on_hi rx_on_hi vddi2_on_hi gainrig

* nrl off: vc at the switched supply, one bias for all five integrators
xb_off_lo VDD range_lo vbp_off_lo vbpc_off_lo vbnc_off_lo rng_off_lo rngb_off_lo vh_off_lo vc_off_lo vddi_off_lo bias
xdut_off_lo vddi_off_lo 0 xp_off_lo xn_off_lo o1p_off_lo o1n_off_lo rx_off_lo rx_off_lo
+ vddi_off_lo vbp_off_lo vbpc_off_lo vbnc_off_lo rng_off_lo rngb_off_lo vh_off_lo nrl_int
xoff_lo vddi_off_lo vddi_off_lo vbp_off_lo vbpc_off_lo vbnc_off_lo rng_off_lo rngb_off_lo vh_off_lo
+ vddi_off_lo vbp_off_lo vbpc_off_lo vbnc_off_lo rng_off_lo rngb_off_lo vh_off_lo
+ xp_off_lo xn_off_lo o1p_off_lo o1n_off_lo rx_off_lo vddi_off_lo gainrig

xb_off_hi VDD range_hi vbp_off_hi vbpc_off_hi vbnc_off_hi rng_off_hi rngb_off_hi vh_off_hi vc_off_hi vddi_off_hi bias
xdut_off_hi vddi_off_hi 0 xp_off_hi xn_off_hi o1p_off_hi o1n_off_hi rx_off_hi rx_off_hi
+ vddi_off_hi vbp_off_hi vbpc_off_hi vbnc_off_hi rng_off_hi rngb_off_hi vh_off_hi nrl_int
xoff_hi vddi_off_hi vddi_off_hi vbp_off_hi vbpc_off_hi vbnc_off_hi rng_off_hi rngb_off_hi vh_off_hi
+ vddi_off_hi vbp_off_hi vbpc_off_hi vbnc_off_hi rng_off_hi rngb_off_hi vh_off_hi
+ xp_off_hi xn_off_hi o1p_off_hi o1n_off_hi rx_off_hi vddi_off_hi gainrig

* offset null. a lone integrator with 50 dB of gain turns a mismatch current of tens of nA into a
* saturated output pair. a 1 kohm strap across its nodes takes that current in a first operating
* point; a current source then carries the same current and the strap is lifted, so the gain is
* measured about the balanced state. the source is constant: no ac, and no part in the steps
rnull_on_lo xp_on_lo nnull_on_lo 1k
vnull_on_lo nnull_on_lo xn_on_lo 0
inull_on_lo xp_on_lo xn_on_lo dc 0
rnull_on_hi xp_on_hi nnull_on_hi 1k
vnull_on_hi nnull_on_hi xn_on_hi 0
inull_on_hi xp_on_hi xn_on_hi dc 0
rnull_off_lo xp_off_lo nnull_off_lo 1k
vnull_off_lo nnull_off_lo xn_off_lo 0
inull_off_lo xp_off_lo xn_off_lo dc 0
rnull_off_hi xp_off_hi nnull_off_hi 1k
vnull_off_hi nnull_off_hi xn_off_hi 0
inull_off_hi xp_off_hi xn_off_hi dc 0

.save i(v.xon_lo.vinp) i(v.xon_lo.vinn) i(v.xon_lo.vo1p) i(v.xon_lo.vo1n)
.save i(v.xon_hi.vinp) i(v.xon_hi.vinn) i(v.xon_hi.vo1p) i(v.xon_hi.vo1n)
.save i(v.xoff_lo.vinp) i(v.xoff_lo.vinn) i(v.xoff_lo.vo1p) i(v.xoff_lo.vo1n)
.save i(v.xoff_hi.vinp) i(v.xoff_hi.vinn) i(v.xoff_hi.vo1p) i(v.xoff_hi.vo1n)
.save i(vnull_on_lo) i(vnull_on_hi) i(vnull_off_lo) i(vnull_off_hi)
.save v(xp_on_lo) v(xn_on_lo) v(xon_lo.dp) v(xon_lo.dn) v(xp_on_hi) v(xn_on_hi) v(xon_hi.dp) v(xon_hi.dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ss_cold
* with the bias tree of the off state
option method=gear reltol=1e-4 trtol=1 klu
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps: with 0.1 to 0.5 us
* the transient operating point stops on a too small timestep at some corners
optran 0 0 0 0.05u 20u 0
* the transient operating point ends while an extracted integrator's parasitics, which are not
* exactly symmetric, still hold it off balance by up to a full step; it settles during idle
* first operating point with the straps across the integrators under test, for the offset null
op
let null_on_lo = i(vnull_on_lo)
let null_on_hi = i(vnull_on_hi)
let null_off_lo = i(vnull_off_lo)
let null_off_hi = i(vnull_off_hi)
alter rnull_on_lo = 1e15
alter @inull_on_lo[dc] = $&null_on_lo
alter rnull_on_hi = 1e15
alter @inull_on_hi[dc] = $&null_on_hi
alter rnull_off_lo = 1e15
alter @inull_off_lo[dc] = $&null_off_lo
alter rnull_off_hi = 1e15
alter @inull_off_hi[dc] = $&null_off_hi

* the gain is the ratio of the output pair's differential current to the input pairs'
ac lin 1 1 1
let ac_on_lo = (i(v.xon_lo.vo1p) - i(v.xon_lo.vo1n)) / (i(v.xon_lo.vinp) - i(v.xon_lo.vinn))
let ac_on_hi = (i(v.xon_hi.vo1p) - i(v.xon_hi.vo1n)) / (i(v.xon_hi.vinp) - i(v.xon_hi.vinn))
let ac_off_lo = (i(v.xoff_lo.vo1p) - i(v.xoff_lo.vo1n)) / (i(v.xoff_lo.vinp) - i(v.xoff_lo.vinn))
let ac_off_hi = (i(v.xoff_hi.vo1p) - i(v.xoff_hi.vo1n)) / (i(v.xoff_hi.vinp) - i(v.xoff_hi.vinn))
let re_on_lo = real(ac_on_lo)
let im_on_lo = imag(ac_on_lo)
let re_on_hi = real(ac_on_hi)
let im_on_hi = imag(ac_on_hi)
let re_off_lo = real(ac_off_lo)
let im_off_lo = imag(ac_off_lo)
let re_off_hi = real(ac_off_hi)
let im_off_hi = imag(ac_off_hi)
wrdata intgain_ac.txt re_on_lo im_on_lo re_on_hi im_on_hi re_off_lo im_off_lo re_off_hi im_off_hi

* idle, up, back to zero, down, back to zero
* fine steps follow each edge by themselves, so the plateaus take 2 us steps
tran 2u $&stop 0 2u
let in_on_lo = i(v.xon_lo.vinp) - i(v.xon_lo.vinn)
let out_on_lo = i(v.xon_lo.vo1p) - i(v.xon_lo.vo1n)
let in_on_hi = i(v.xon_hi.vinp) - i(v.xon_hi.vinn)
let out_on_hi = i(v.xon_hi.vo1p) - i(v.xon_hi.vo1n)
let in_off_lo = i(v.xoff_lo.vinp) - i(v.xoff_lo.vinn)
let out_off_lo = i(v.xoff_lo.vo1p) - i(v.xoff_lo.vo1n)
let in_off_hi = i(v.xoff_hi.vinp) - i(v.xoff_hi.vinn)
let out_off_hi = i(v.xoff_hi.vo1p) - i(v.xoff_hi.vo1n)
* the integrator under test must sit at the filter's node level, so that its diode carries the
* filter's current; the driver's nodes carry a filter node's currents
let offset_lo = (v(xp_on_lo) + v(xn_on_lo) - v(xon_lo.dp) - v(xon_lo.dn)) / 2
let offset_hi = (v(xp_on_hi) + v(xn_on_hi) - v(xon_hi.dp) - v(xon_hi.dn)) / 2
wrdata intgain_tran.txt offset_lo offset_hi in_on_lo out_on_lo in_on_hi out_on_hi in_off_lo out_off_lo in_off_hi out_off_hi
.endc
.end
