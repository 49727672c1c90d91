* rebrin master_osc: the master with its dac at codes 17, 0 and 63, started by TEN
.include cells/tune_osc.spice

.param vhi=2.2
vsup sup 0 {vdd}
rsup sup VDD 1
iref VDD irs 1u
riref irs 0 100meg
ciref irs 0 0.2p
vin irs IREF 0

* the dac's two loads: the master, and the filter's bias tree reference diode (bias_tree XMR0, XMR1)
vsm VDD vdd_m 0
vsd VDD vdd_d 0
xvl VDD 0 VL vl_gen
xdac vdd_d 0 VL IREF PD TEN T5 T4 T3 T2 T1 T0 ireft irefm tune_dac
xosc vdd_m 0 VL irefm TEN OSC tune_osc
xmr1 ireft ireft nr 0 sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
xmr0 nr ireft 0 0 sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcr ireft 0 cparasitic c=100f
cosc OSC 0 10f

* logic on the 0..VL swing through 1 kohm, 50 ns edges: TEN rises at 0.5 us; code 17 until 12 us,
* 0 until 25 us, 63 until 33 us; each window holds a whole period at ss_hot after it has settled
vten ten_s 0 pwl(0 0 0.5u 0 0.55u {vhi})
rten ten_s TEN 1k
vpd pd_s 0 0
rpd pd_s PD 1k
vt5 t5_s 0 pwl(0 0 25u 0 25.05u {vhi})
vt4 t4_s 0 pwl(0 {vhi} 12u {vhi} 12.05u 0 25u 0 25.05u {vhi})
vt3 t3_s 0 pwl(0 0 25u 0 25.05u {vhi})
vt2 t2_s 0 pwl(0 0 25u 0 25.05u {vhi})
vt1 t1_s 0 pwl(0 0 25u 0 25.05u {vhi})
vt0 t0_s 0 pwl(0 {vhi} 12u {vhi} 12.05u 0 25u 0 25.05u {vhi})
rt5 t5_s T5 1k
rt4 t4_s T4 1k
rt3 t3_s T3 1k
rt2 t2_s T2 1k
rt1 t1_s T1 1k
rt0 t0_s T0 1k

.save v(OSC) v(xosc.xp) v(xosc.xn) i(vin) i(vsm) i(vsd)
.save @n.xosc.xcga.nsg13_hv_nmos[ids] @n.xosc.xcgb.nsg13_hv_nmos[ids]
.save @n.xdac.xpts.nsg13_hv_pmos[ids] @n.xdac.xpms.nsg13_hv_pmos[ids]
.save @n.xosc.xru.nsg13_hv_pmos[ids] @n.xosc.xtu.nsg13_hv_pmos[ids]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the operating point with the master off, by a transient from rest as in the filter's benches
option method=gear reltol=1e-4 rshunt=1e12
optran 0 0 0 0.05u 20u 0
* 2 ns steps at most: with 3 to 10 ns the master stopped on a too small timestep at its flips
tran 1n 33u 0 2n
let v = v(xosc.xp) - v(xosc.xn)
let sensed = @n.xosc.xcga.nsg13_hv_nmos[ids] - @n.xosc.xcgb.nsg13_hv_nmos[ids]
let iin = i(vin)
let ireft = @n.xdac.xpts.nsg13_hv_pmos[ids]
let irefm = @n.xdac.xpms.nsg13_hv_pmos[ids]
let iramp = @n.xosc.xru.nsg13_hv_pmos[ids]
let ithr = @n.xosc.xtu.nsg13_hv_pmos[ids]
let idd_osc = i(vsm)
let idd_dac = i(vsd)
wrdata master_osc.txt v(OSC) v sensed iin ireft irefm iramp ithr idd_osc idd_dac
.endc
.end
