* rebrin dac: the 64 codes in turn, then tuning off, then power-down, the dac alone
* the loads are two bias trees' reference diodes, as the filter and the master present them

.param vl=1.7
vsup VDD 0 pwl(0 0 2u {vdd})
* 1.7 V, the lowest logic rail, for the codes; 3.0 V, the highest, for the two off states
vl VL 0 pwl(0 0 2u {vl} 132u {vl} 132.5u 3.0)
iref VDD irs 1u
riref irs 0 100meg
ciref irs 0 0.2p
vin irs IREF 0
vsd VDD vdd_d 0
xdac vdd_d 0 VL IREF PD TEN T5 T4 T3 T2 T1 T0 ireft irefm tune_dac
vst ireft ireft_l 0
vsm irefm irefm_l 0
xtt VDD 0 VL ireft_l 0 0 vddi_t vbp_t vbpc_t vbnc_t ivc_t rng_t rngb_t vh_t bias_tree
xtm VDD 0 VL irefm_l 0 0 vddi_m vbp_m vbpc_m vbnc_m ivc_m rng_m rngb_m vh_m bias_tree

* code c from 4 + 2 c to 4 + 2 (c + 1) us, then 63 with TEN low from 134 us and
* PD high from 140 us
vten ten_s 0 pwl(0 0 2u {vl} 132u {vl} 132.5u 3.0 134u 3.0 134.05u 0)
rten ten_s TEN 1k
vpd pd_s 0 pwl(0 0 140u 0 140.05u 3.0)
rpd pd_s PD 1k
vt5 t5_s 0 pwl(0u 0 68u 0 68.05u {vl} 132u {vl} 132.5u 3.0)
rt5 t5_s T5 1k
vt4 t4_s 0 pwl(0u 0 36u 0 36.05u {vl} 68u {vl} 68.05u 0 100u 0 100.05u {vl} 132u {vl} 132.5u 3.0)
rt4 t4_s T4 1k
vt3 t3_s 0 pwl(0u 0 20u 0 20.05u {vl} 36u {vl} 36.05u 0 52u 0 52.05u {vl} 68u {vl} 68.05u 0 84u 0 84.05u {vl} 100u {vl} 100.05u 0 116u 0 116.05u {vl} 132u {vl} 132.5u 3.0)
rt3 t3_s T3 1k
vt2 t2_s 0 pwl(0u 0 12u 0 12.05u {vl} 20u {vl} 20.05u 0 28u 0 28.05u {vl} 36u {vl} 36.05u 0 44u 0 44.05u {vl} 52u {vl} 52.05u 0 60u 0 60.05u {vl} 68u {vl} 68.05u 0 76u 0 76.05u {vl} 84u {vl} 84.05u 0 92u 0 92.05u {vl} 100u {vl} 100.05u 0 108u 0 108.05u {vl} 116u {vl} 116.05u 0 124u 0 124.05u {vl} 132u {vl} 132.5u 3.0)
rt2 t2_s T2 1k
vt1 t1_s 0 pwl(0u 0 8u 0 8.05u {vl} 12u {vl} 12.05u 0 16u 0 16.05u {vl} 20u {vl} 20.05u 0 24u 0 24.05u {vl} 28u {vl} 28.05u 0 32u 0 32.05u {vl} 36u {vl} 36.05u 0 40u 0 40.05u {vl} 44u {vl} 44.05u 0 48u 0 48.05u {vl} 52u {vl} 52.05u 0 56u 0 56.05u {vl} 60u {vl} 60.05u 0 64u 0 64.05u {vl} 68u {vl} 68.05u 0 72u 0 72.05u {vl} 76u {vl} 76.05u 0 80u 0 80.05u {vl} 84u {vl} 84.05u 0 88u 0 88.05u {vl} 92u {vl} 92.05u 0 96u 0 96.05u {vl} 100u {vl} 100.05u 0 104u 0 104.05u {vl} 108u {vl} 108.05u 0 112u 0 112.05u {vl} 116u {vl} 116.05u 0 120u 0 120.05u {vl} 124u {vl} 124.05u 0 128u 0 128.05u {vl} 132u {vl} 132.5u 3.0)
rt1 t1_s T1 1k
vt0 t0_s 0 pwl(0u 0 6u 0 6.05u {vl} 8u {vl} 8.05u 0 10u 0 10.05u {vl} 12u {vl} 12.05u 0 14u 0 14.05u {vl} 16u {vl} 16.05u 0 18u 0 18.05u {vl} 20u {vl} 20.05u 0 22u 0 22.05u {vl} 24u {vl} 24.05u 0 26u 0 26.05u {vl} 28u {vl} 28.05u 0 30u 0 30.05u {vl} 32u {vl} 32.05u 0 34u 0 34.05u {vl} 36u {vl} 36.05u 0 38u 0 38.05u {vl} 40u {vl} 40.05u 0 42u 0 42.05u {vl} 44u {vl} 44.05u 0 46u 0 46.05u {vl} 48u {vl} 48.05u 0 50u 0 50.05u {vl} 52u {vl} 52.05u 0 54u 0 54.05u {vl} 56u {vl} 56.05u 0 58u 0 58.05u {vl} 60u {vl} 60.05u 0 62u 0 62.05u {vl} 64u {vl} 64.05u 0 66u 0 66.05u {vl} 68u {vl} 68.05u 0 70u 0 70.05u {vl} 72u {vl} 72.05u 0 74u 0 74.05u {vl} 76u {vl} 76.05u 0 78u 0 78.05u {vl} 80u {vl} 80.05u 0 82u 0 82.05u {vl} 84u {vl} 84.05u 0 86u 0 86.05u {vl} 88u {vl} 88.05u 0 90u 0 90.05u {vl} 92u {vl} 92.05u 0 94u 0 94.05u {vl} 96u {vl} 96.05u 0 98u 0 98.05u {vl} 100u {vl} 100.05u 0 102u 0 102.05u {vl} 104u {vl} 104.05u 0 106u 0 106.05u {vl} 108u {vl} 108.05u 0 110u 0 110.05u {vl} 112u {vl} 112.05u 0 114u 0 114.05u {vl} 116u {vl} 116.05u 0 118u 0 118.05u {vl} 120u {vl} 120.05u 0 122u 0 122.05u {vl} 124u {vl} 124.05u 0 126u 0 126.05u {vl} 128u {vl} 128.05u 0 130u 0 130.05u {vl} 132u {vl} 132.5u 3.0)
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
* gate voltages at the last point: power-down on the highest logic rail, code 63
show all : vgs vds > dac_vgs.txt
.endc
.end
