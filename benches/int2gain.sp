* rebrin int2gain: dc current gain of int2, nrl_int with c2, alone with its bias, low range

* step timing, shared with post.py (INT2GAIN_IDLE, INT2GAIN_LEVEL)
* c2 makes tau about 0.48 us x the gain: each level lasts 3 tau at the strongest corner, and so
* does idle, where the imbalance that the extracted parasitics leave at the operating point settles
.param idle=1m level=1m edge=0.1u
.csparam stop={idle+4*level}
* signoff/int2.toml holds int2 and nrl_int only: the bias blocks come as schematics from here
.include cells/bias_tree.spice
.include cells/vl_gen.spice
.include cells/vc_gen.spice
.include benches/gainrig.spice

vsup sup 0 {vdd}
rsup sup VDD 1
vrange src 0 0
rrange src range 1k

xb1 VDD range vbp1 vbpc1 vbnc1 rng1 rngb1 vh1 vc1 vddi1 bias
xb2 VDD range vbp2 vbpc2 vbnc2 rng2 rngb2 vh2 vc2 vddi2 bias
xdut vddi1 0 xp xn o1p o1n rx rx vc1 vbp1 vbpc1 vbnc1 rng1 rngb1 vh1 int2
xrig vddi1 vc1 vbp1 vbpc1 vbnc1 rng1 rngb1 vh1 vc2 vbp2 vbpc2 vbnc2 rng2 rngb2 vh2 xp xn o1p o1n rx vddi2 gainrig

.save i(v.xrig.vinp) i(v.xrig.vinn) i(v.xrig.vo1p) i(v.xrig.vo1n)
.save v(xp) v(xn) v(xrig.dp) v(xrig.dn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ss_cold
* with the bias tree of the off state
option method=gear reltol=1e-4 trtol=1
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps: with 0.1 to 0.5 us
* the transient operating point stops on a too small timestep at some corners
optran 0 0 0 0.05u 20u 0

ac lin 1 1 1
let ac_lo = (i(v.xrig.vo1p) - i(v.xrig.vo1n)) / (i(v.xrig.vinp) - i(v.xrig.vinn))
let re_lo = real(ac_lo)
let im_lo = imag(ac_lo)
wrdata int2gain_ac.txt re_lo im_lo

* idle, up, back to zero, down, back to zero
tran 2u $&stop 0 2u
let in_lo = i(v.xrig.vinp) - i(v.xrig.vinn)
let out_lo = i(v.xrig.vo1p) - i(v.xrig.vo1n)
let offset_lo = (v(xp) + v(xn) - v(xrig.dp) - v(xrig.dn)) / 2
wrdata int2gain_tran.txt offset_lo in_lo out_lo
.endc
.end
