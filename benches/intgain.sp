* rebrin intgain: dc current gain of one nrl integrator with its bias, nrl on and off, both ranges
.include cells/rebrin.spice

* unit output pair as the integrators have it: unit device, cascode, twin switched at its cascode
.subckt upair g d VBNC NT
xu a g 0 0 sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xuc d VBNC a 0 sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xt b g 0 0 sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xtc d NT b 0 sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
.ends upair

* next-stage replica: an integrator node as an output pair sees it, 20 uA in, diode takes the rest
.subckt nextnode n VDD VBP VBPC RNG
xs s VBP VDD VDD sg13_hv_pmos w=10u l=4u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsc n VBPC s VDD sg13_hv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xst st VBP VDD VDD sg13_hv_pmos w=10u l=4u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xstc sw VBPC st VDD sg13_hv_pmos w=10u l=1u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xsts sw RNG n 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xd n n 0 0 sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xdt dt n 0 0 sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xdts n RNG dt 0 sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
.ends nextnode

* one integrator under test with its own bias tree, vc generator, driver and loads.
* each node gets two incoming unit pairs as in the filter, gated by a driver integrator that sits at
* the filter's node level: its own two output pairs terminate it, so its nodes carry filter currents.
.subckt rig VDD VC VBP VBPC VBNC RNG RNGB VH
xntp NT RNG VBNC 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xntn NT RNGB 0 0 sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver: norton current into the terminated driver integrator, +-1 nA on each node
xdrv VDD 0 DP DN DP DN DP DN VC VBP VBPC VBNC RNG RNGB VH nrl_int
iin DN DP dc 0 pwl(0 0 10u 0 10.1u 1n 40u 1n 40.1u 0 70u 0 70.1u -1n 100u -1n 100.1u 0) ac 1
xap DP ip VBNC NT upair
xan DN in VBNC NT upair
xbp DP ip VBNC NT upair
xbn DN in VBNC NT upair
vinp XP ip 0
vinn XN in 0

xdut VDD 0 XP XN O1P O1N VDD VDD VC VBP VBPC VBNC RNG RNGB VH nrl_int

* loads: the measured pair into next-stage replicas, the other pair straight to vdd
xl1p r1p VDD VBP VBPC RNG nextnode
xl1n r1n VDD VBP VBPC RNG nextnode
vo1p r1p O1P 0
vo1n r1n O1N 0
.ends rig

vsup sup 0 {vdd}
rsup sup VDD 1
vrange_hi src_hi 0 {vdd}
rrange_hi src_hi range_hi 1k
vrange_lo src_lo 0 0
rrange_lo src_lo range_lo 1k

* one bias tree and vc generator for each range
iref_lo VDD iref_lo 1u
riref_lo iref_lo 0 100meg
ciref_lo iref_lo 0 0.2p
xbias_lo VDD 0 iref_lo range_lo vbp_lo vbpc_lo vbnc_lo ivc_lo rng_lo rngb_lo vh_lo bias_tree
xvc_lo VDD 0 ivc_lo rng_lo rngb_lo vc_lo vc_gen
iref_hi VDD iref_hi 1u
riref_hi iref_hi 0 100meg
ciref_hi iref_hi 0 0.2p
xbias_hi VDD 0 iref_hi range_hi vbp_hi vbpc_hi vbnc_hi ivc_hi rng_hi rngb_hi vh_hi bias_tree
xvc_hi VDD 0 ivc_hi rng_hi rngb_hi vc_hi vc_gen

* nrl on: the integrator's vc from vc_gen; nrl off: vc at vdd
xon_lo VDD vc_lo vbp_lo vbpc_lo vbnc_lo rng_lo rngb_lo vh_lo rig
xon_hi VDD vc_hi vbp_hi vbpc_hi vbnc_hi rng_hi rngb_hi vh_hi rig
xoff_lo VDD VDD vbp_lo vbpc_lo vbnc_lo rng_lo rngb_lo vh_lo rig
xoff_hi VDD VDD vbp_hi vbpc_hi vbnc_hi rng_hi rngb_hi vh_hi rig

.save i(v.xon_lo.vinp) i(v.xon_lo.vinn) i(v.xon_lo.vo1p) i(v.xon_lo.vo1n) v(xon_lo.xp) v(xon_lo.dp)
.save i(v.xon_hi.vinp) i(v.xon_hi.vinn) i(v.xon_hi.vo1p) i(v.xon_hi.vo1n) v(xon_hi.xp) v(xon_hi.dp)
.save i(v.xoff_lo.vinp) i(v.xoff_lo.vinn) i(v.xoff_lo.vo1p) i(v.xoff_lo.vo1n)
.save i(v.xoff_hi.vinp) i(v.xoff_hi.vinn) i(v.xoff_hi.vo1p) i(v.xoff_hi.vo1n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero
optran 0 0 0 0.5u 40u 0

* the gain is the ratio of the output pair's differential current to the input pair's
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

* up, back to zero, down, back to zero
tran 0.1u 130u 0 0.2u
let in_on_lo = i(v.xon_lo.vinp) - i(v.xon_lo.vinn)
let out_on_lo = i(v.xon_lo.vo1p) - i(v.xon_lo.vo1n)
let in_on_hi = i(v.xon_hi.vinp) - i(v.xon_hi.vinn)
let out_on_hi = i(v.xon_hi.vo1p) - i(v.xon_hi.vo1n)
let in_off_lo = i(v.xoff_lo.vinp) - i(v.xoff_lo.vinn)
let out_off_lo = i(v.xoff_lo.vo1p) - i(v.xoff_lo.vo1n)
let in_off_hi = i(v.xoff_hi.vinp) - i(v.xoff_hi.vinn)
let out_off_hi = i(v.xoff_hi.vo1p) - i(v.xoff_hi.vo1n)
* the integrator under test must sit at the filter's node level, so that its diode carries the filter's
* current; the driver's nodes are loaded as a filter node is (they agreed with the whole filter's int2
* within 25 uV at ss_cold when both were in one deck)
let offset_lo = v(xon_lo.xp) - v(xon_lo.dp)
let offset_hi = v(xon_hi.xp) - v(xon_hi.dp)
wrdata intgain_tran.txt offset_lo offset_hi in_on_lo out_on_lo in_on_hi out_on_hi in_off_lo out_off_lo in_off_hi out_off_hi
.endc
.end
