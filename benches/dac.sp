* rebrin dac: the 64 codes in turn, then tuning off, then power-down, the dac alone
* the loads are two bias trees' reference diodes, as the filter and the master present them

vsup VDD 0 pwl(0 0 2u {vdd})
* no series resistor on VDDD: its branch carries almost no current, and across 1 ohm the solver's
* current tolerance asked for picovolts (a too small timestep on VDDD at 7.9 us)
vddd VDDD 0 pwl(0 0 2u {vddd})

* the logic path of the top: the rail, the supply detector and one shifter a line
xvl VDD 0 VL vl_gen
xdet VDDD 0 VL ABS vddd_det
xuten VDDD 0 VL ABS 0 TEN TENL lvl_up
xupd VDDD 0 VL ABS 0 PD PDL lvl_up
xut5 VDDD 0 VL ABS 0 T5 T5L lvl_up
xut4 VDDD 0 VL ABS VL T4 T4L lvl_up
xut3 VDDD 0 VL ABS 0 T3 T3L lvl_up
xut2 VDDD 0 VL ABS 0 T2 T2L lvl_up
xut1 VDDD 0 VL ABS 0 T1 T1L lvl_up
xut0 VDDD 0 VL ABS VL T0 T0L lvl_up
iref VDD irs 1u
riref irs 0 100meg
ciref irs 0 0.2p
vin irs IREF 0
vsd VDD vdd_d 0
xdac vdd_d 0 VL IREF PDL TENL T5L T4L T3L T2L T1L T0L ireft irefm tune_dac
vst ireft ireft_l 0
vsm irefm irefm_l 0
xtt VDD 0 VL ireft_l 0 0 vddi_t vbp_t vbpc_t vbnc_t ivc_t rng_t rngb_t vh_t bias_tree
xtm VDD 0 VL irefm_l 0 0 vddi_m vbp_m vbpc_m vbnc_m ivc_m rng_m rngb_m vh_m bias_tree

* code c from 14 + 2 c to 14 + 2 (c + 1) us, then 63 with TEN low from 144 us and
* PD high from 150 us. Code 0 waits 12 us after the supply: the reference's start-up still moved
* the first codes by 0.5% when they began at 4 us
vten ten_s 0 pwl(0 0 2u {vddd} 144u {vddd} 144.05u 0)
rten ten_s TEN 1k
vpd pd_s 0 pwl(0 0 150u 0 150.05u {vddd})
rpd pd_s PD 1k
vt5 t5_s 0 pwl(0u 0 78u 0 78.05u {vddd} 142u {vddd})
rt5 t5_s T5 1k
vt4 t4_s 0 pwl(0u 0 46u 0 46.05u {vddd} 78u {vddd} 78.05u 0 110u 0 110.05u {vddd} 142u {vddd})
rt4 t4_s T4 1k
vt3 t3_s 0 pwl(0u 0 30u 0 30.05u {vddd} 46u {vddd} 46.05u 0 62u 0 62.05u {vddd} 78u {vddd} 78.05u 0 94u 0 94.05u {vddd} 110u {vddd} 110.05u 0 126u 0 126.05u {vddd} 142u {vddd})
rt3 t3_s T3 1k
vt2 t2_s 0 pwl(0u 0 22u 0 22.05u {vddd} 30u {vddd} 30.05u 0 38u 0 38.05u {vddd} 46u {vddd} 46.05u 0 54u 0 54.05u {vddd} 62u {vddd} 62.05u 0 70u 0 70.05u {vddd} 78u {vddd} 78.05u 0 86u 0 86.05u {vddd} 94u {vddd} 94.05u 0 102u 0 102.05u {vddd} 110u {vddd} 110.05u 0 118u 0 118.05u {vddd} 126u {vddd} 126.05u 0 134u 0 134.05u {vddd} 142u {vddd})
rt2 t2_s T2 1k
vt1 t1_s 0 pwl(0u 0 18u 0 18.05u {vddd} 22u {vddd} 22.05u 0 26u 0 26.05u {vddd} 30u {vddd} 30.05u 0 34u 0 34.05u {vddd} 38u {vddd} 38.05u 0 42u 0 42.05u {vddd} 46u {vddd} 46.05u 0 50u 0 50.05u {vddd} 54u {vddd} 54.05u 0 58u 0 58.05u {vddd} 62u {vddd} 62.05u 0 66u 0 66.05u {vddd} 70u {vddd} 70.05u 0 74u 0 74.05u {vddd} 78u {vddd} 78.05u 0 82u 0 82.05u {vddd} 86u {vddd} 86.05u 0 90u 0 90.05u {vddd} 94u {vddd} 94.05u 0 98u 0 98.05u {vddd} 102u {vddd} 102.05u 0 106u 0 106.05u {vddd} 110u {vddd} 110.05u 0 114u 0 114.05u {vddd} 118u {vddd} 118.05u 0 122u 0 122.05u {vddd} 126u {vddd} 126.05u 0 130u 0 130.05u {vddd} 134u {vddd} 134.05u 0 138u 0 138.05u {vddd} 142u {vddd})
rt1 t1_s T1 1k
vt0 t0_s 0 pwl(0u 0 16u 0 16.05u {vddd} 18u {vddd} 18.05u 0 20u 0 20.05u {vddd} 22u {vddd} 22.05u 0 24u 0 24.05u {vddd} 26u {vddd} 26.05u 0 28u 0 28.05u {vddd} 30u {vddd} 30.05u 0 32u 0 32.05u {vddd} 34u {vddd} 34.05u 0 36u 0 36.05u {vddd} 38u {vddd} 38.05u 0 40u 0 40.05u {vddd} 42u {vddd} 42.05u 0 44u 0 44.05u {vddd} 46u {vddd} 46.05u 0 48u 0 48.05u {vddd} 50u {vddd} 50.05u 0 52u 0 52.05u {vddd} 54u {vddd} 54.05u 0 56u 0 56.05u {vddd} 58u {vddd} 58.05u 0 60u 0 60.05u {vddd} 62u {vddd} 62.05u 0 64u 0 64.05u {vddd} 66u {vddd} 66.05u 0 68u 0 68.05u {vddd} 70u {vddd} 70.05u 0 72u 0 72.05u {vddd} 74u {vddd} 74.05u 0 76u 0 76.05u {vddd} 78u {vddd} 78.05u 0 80u 0 80.05u {vddd} 82u {vddd} 82.05u 0 84u 0 84.05u {vddd} 86u {vddd} 86.05u 0 88u 0 88.05u {vddd} 90u {vddd} 90.05u 0 92u 0 92.05u {vddd} 94u {vddd} 94.05u 0 96u 0 96.05u {vddd} 98u {vddd} 98.05u 0 100u 0 100.05u {vddd} 102u {vddd} 102.05u 0 104u 0 104.05u {vddd} 106u {vddd} 106.05u 0 108u 0 108.05u {vddd} 110u {vddd} 110.05u 0 112u 0 112.05u {vddd} 114u {vddd} 114.05u 0 116u 0 116.05u {vddd} 118u {vddd} 118.05u 0 120u 0 120.05u {vddd} 122u {vddd} 122.05u 0 124u 0 124.05u {vddd} 126u {vddd} 126.05u 0 128u 0 128.05u {vddd} 130u {vddd} 130.05u 0 132u 0 132.05u {vddd} 134u {vddd} 134.05u 0 136u 0 136.05u {vddd} 138u {vddd} 138.05u 0 140u 0 140.05u {vddd} 142u {vddd})
rt0 t0_s T0 1k

.save i(vin) i(vst) i(vsm) i(vsd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1, as in the off bench: with the default 7 the steps across the shifters' edges grew too
* large and the transient stopped on a too small timestep at VL just after an edge. KLU: every
* figure the same to six digits at ss_cold, in 84 s of analysis against 379 s. 1 pS from every node
* to ground, as in the off and step benches: without it the run stopped on a too small timestep at
* VL at ff_cold (36.01 us, a shifter's edge) once the bias tree gained its start-up devices; with it,
* or with 50 ns steps, it ran through with s(63) and fc_step_pct the same to four digits
option method=gear reltol=1e-4 trtol=1 klu rshunt=1e12
tran 20n 156u 0 0.1u
let iin = i(vin)
let ireft = i(vst)
let irefm = i(vsm)
let idd = i(vsd)
wrdata dac_tran.txt iin ireft irefm idd
* gate voltages at the last point: power-down, code 63
show all : vgs vds > dac_vgs.txt
.endc
.end
