* rebrin dac: the 64 codes in turn, then tuning off, then power-down, the dac alone
* the loads are two bias trees' reference diodes, as the filter and the master present them

vsup VDD 0 pwl(0 0 2u {vdd})
vddd sddd 0 pwl(0 0 2u {vddd})
rddd sddd VDDD 1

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

* code c from 4 + 2 c to 4 + 2 (c + 1) us, then 63 with TEN low from 134 us and
* PD high from 140 us
vten ten_s 0 pwl(0 0 2u {vddd} 134u {vddd} 134.05u 0)
rten ten_s TEN 1k
vpd pd_s 0 pwl(0 0 140u 0 140.05u {vddd})
rpd pd_s PD 1k
vt5 t5_s 0 pwl(0u 0 68u 0 68.05u {vddd} 132u {vddd})
rt5 t5_s T5 1k
vt4 t4_s 0 pwl(0u 0 36u 0 36.05u {vddd} 68u {vddd} 68.05u 0 100u 0 100.05u {vddd} 132u {vddd})
rt4 t4_s T4 1k
vt3 t3_s 0 pwl(0u 0 20u 0 20.05u {vddd} 36u {vddd} 36.05u 0 52u 0 52.05u {vddd} 68u {vddd} 68.05u 0 84u 0 84.05u {vddd} 100u {vddd} 100.05u 0 116u 0 116.05u {vddd} 132u {vddd})
rt3 t3_s T3 1k
vt2 t2_s 0 pwl(0u 0 12u 0 12.05u {vddd} 20u {vddd} 20.05u 0 28u 0 28.05u {vddd} 36u {vddd} 36.05u 0 44u 0 44.05u {vddd} 52u {vddd} 52.05u 0 60u 0 60.05u {vddd} 68u {vddd} 68.05u 0 76u 0 76.05u {vddd} 84u {vddd} 84.05u 0 92u 0 92.05u {vddd} 100u {vddd} 100.05u 0 108u 0 108.05u {vddd} 116u {vddd} 116.05u 0 124u 0 124.05u {vddd} 132u {vddd})
rt2 t2_s T2 1k
vt1 t1_s 0 pwl(0u 0 8u 0 8.05u {vddd} 12u {vddd} 12.05u 0 16u 0 16.05u {vddd} 20u {vddd} 20.05u 0 24u 0 24.05u {vddd} 28u {vddd} 28.05u 0 32u 0 32.05u {vddd} 36u {vddd} 36.05u 0 40u 0 40.05u {vddd} 44u {vddd} 44.05u 0 48u 0 48.05u {vddd} 52u {vddd} 52.05u 0 56u 0 56.05u {vddd} 60u {vddd} 60.05u 0 64u 0 64.05u {vddd} 68u {vddd} 68.05u 0 72u 0 72.05u {vddd} 76u {vddd} 76.05u 0 80u 0 80.05u {vddd} 84u {vddd} 84.05u 0 88u 0 88.05u {vddd} 92u {vddd} 92.05u 0 96u 0 96.05u {vddd} 100u {vddd} 100.05u 0 104u 0 104.05u {vddd} 108u {vddd} 108.05u 0 112u 0 112.05u {vddd} 116u {vddd} 116.05u 0 120u 0 120.05u {vddd} 124u {vddd} 124.05u 0 128u 0 128.05u {vddd} 132u {vddd})
rt1 t1_s T1 1k
vt0 t0_s 0 pwl(0u 0 6u 0 6.05u {vddd} 8u {vddd} 8.05u 0 10u 0 10.05u {vddd} 12u {vddd} 12.05u 0 14u 0 14.05u {vddd} 16u {vddd} 16.05u 0 18u 0 18.05u {vddd} 20u {vddd} 20.05u 0 22u 0 22.05u {vddd} 24u {vddd} 24.05u 0 26u 0 26.05u {vddd} 28u {vddd} 28.05u 0 30u 0 30.05u {vddd} 32u {vddd} 32.05u 0 34u 0 34.05u {vddd} 36u {vddd} 36.05u 0 38u 0 38.05u {vddd} 40u {vddd} 40.05u 0 42u 0 42.05u {vddd} 44u {vddd} 44.05u 0 46u 0 46.05u {vddd} 48u {vddd} 48.05u 0 50u 0 50.05u {vddd} 52u {vddd} 52.05u 0 54u 0 54.05u {vddd} 56u {vddd} 56.05u 0 58u 0 58.05u {vddd} 60u {vddd} 60.05u 0 62u 0 62.05u {vddd} 64u {vddd} 64.05u 0 66u 0 66.05u {vddd} 68u {vddd} 68.05u 0 70u 0 70.05u {vddd} 72u {vddd} 72.05u 0 74u 0 74.05u {vddd} 76u {vddd} 76.05u 0 78u 0 78.05u {vddd} 80u {vddd} 80.05u 0 82u 0 82.05u {vddd} 84u {vddd} 84.05u 0 86u 0 86.05u {vddd} 88u {vddd} 88.05u 0 90u 0 90.05u {vddd} 92u {vddd} 92.05u 0 94u 0 94.05u {vddd} 96u {vddd} 96.05u 0 98u 0 98.05u {vddd} 100u {vddd} 100.05u 0 102u 0 102.05u {vddd} 104u {vddd} 104.05u 0 106u 0 106.05u {vddd} 108u {vddd} 108.05u 0 110u 0 110.05u {vddd} 112u {vddd} 112.05u 0 114u 0 114.05u {vddd} 116u {vddd} 116.05u 0 118u 0 118.05u {vddd} 120u {vddd} 120.05u 0 122u 0 122.05u {vddd} 124u {vddd} 124.05u 0 126u 0 126.05u {vddd} 128u {vddd} 128.05u 0 130u 0 130.05u {vddd} 132u {vddd})
rt0 t0_s T0 1k

.save i(vin) i(vst) i(vsm) i(vsd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 20n 146u 0 0.1u
let iin = i(vin)
let ireft = i(vst)
let irefm = i(vsm)
let idd = i(vsd)
wrdata dac_tran.txt iin ireft irefm idd
* gate voltages at the last point: power-down, code 63
show all : vgs vds > dac_vgs.txt
.endc
.end
