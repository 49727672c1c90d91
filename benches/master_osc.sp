* rebrin master_osc: the master with its dac at codes 17, 0 and 63, started by TEN
.include cells/tune_osc.spice

vsup sup 0 {vdd}
rsup sup VDD 1
iref VDD irs 1u
riref irs 0 100meg
ciref irs 0 0.2p
vin irs IREF 0

vddd VDDD 0 {vddd}

* the logic path of the top: the rail, the supply detector and one shifter a line
xvl VDD 0 VL vl_gen
xdet VDDD 0 VL ABS vddd_det
xuten VDDD 0 VL ABS 0 TEN TENL lvl_up
xut5 VDDD 0 VL ABS 0 T5 T5L lvl_up
xut4 VDDD 0 VL ABS VL T4 T4L lvl_up
xut3 VDDD 0 VL ABS 0 T3 T3L lvl_up
xut2 VDDD 0 VL ABS 0 T2 T2L lvl_up
xut1 VDDD 0 VL ABS 0 T1 T1L lvl_up
xut0 VDDD 0 VL ABS VL T0 T0L lvl_up

* the dac's two loads: the master, and the filter's bias tree; OSC into its shifter
vsm VDD vdd_m 0
vsd VDD vdd_d 0
xdac vdd_d 0 VL IREF 0 TENL T5L T4L T3L T2L T1L T0L ireft irefm tune_dac
xosc vdd_m 0 VL irefm TENL OSC tune_osc
xtt VDD 0 VL ireft 0 0 vddi_t vbp_t vbpc_t vbnc_t ivc_t rng_t rngb_t vh_t bias_tree
xdn VDDD 0 OSC TOSC lvl_dn
xwosc OSC 0 cparasitic c=20f
xtosc TOSC 0 cparasitic c=10f

* logic at VDDD through 1 kohm, 50 ns edges: TEN rises at 0.5 us; code 17 until 26 us,
* 0 until 48 us, 63 until 60 us. The master's reference node carries the gates of a reference array
* at four times the first area, fed by about 1 uA: it settles with a time constant of about 1.3 us,
* so each window waits 6 to 16.5 us before the periods it measures, and still holds at least one
* whole period at ss_hot
vten ten_s 0 pwl(0 0 0.5u 0 0.55u {vddd})
rten ten_s TEN 1k
vt5 t5_s 0 pwl(0 0 48u 0 48.05u {vddd})
vt4 t4_s 0 pwl(0 {vddd} 26u {vddd} 26.05u 0 48u 0 48.05u {vddd})
vt3 t3_s 0 pwl(0 0 48u 0 48.05u {vddd})
vt2 t2_s 0 pwl(0 0 48u 0 48.05u {vddd})
vt1 t1_s 0 pwl(0 0 48u 0 48.05u {vddd})
vt0 t0_s 0 pwl(0 {vddd} 26u {vddd} 26.05u 0 48u 0 48.05u {vddd})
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
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ff_cold
* once the tuning DAC, the master and the shifters were in the top
option method=gear reltol=1e-4 trtol=1 klu rshunt=1e12
optran 0 0 0 0.05u 20u 0
* 1 ns steps at most: with 3 to 10 ns the master stopped on a too small timestep at its flips, and
* with 2 ns at ff_cold at 59.19 us, at a flip in the code-63 window, once the bias tree gained its
* start-up devices (design review R32: the flips themselves are to be made followable)
tran 1n 60u 0 1n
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
