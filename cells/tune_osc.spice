.subckt tune_osc VDD VSS VL IREFM TEN OSC

* own bias, in power-down while TEN is low
XIT1 TENB TEN VL VL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIT2 TENB TEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbias VDD VSS VL IREFM VSS TENB VDDI VBP VBPC VBNC IVC RNG RNGB VH bias_tree
xvc VDDI VSS IVC RNG RNGB VC vc_gen

* replica integrator and C_m, C3's units
* its o2 pair lands straight on its own nodes
xint VDDI VSS XP XN O1P O1N XP XN VC VBP VBPC VBNC RNG RNGB VH nrl_int
xcma XP XN cap_cmim w=46.54u l=46.54u
xcmb XN XP cap_cmim w=46.54u l=46.54u
* nodes held at VSS while TEN is low: the unbiased integrator's cross devices give it two leakage states
XZP XP TENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZN XN TENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* crossed unit pairs
* with the o2 pair each node sinks two incoming pairs' current, as a filter node does, and the two
* cancel differentially
XRP1 rp XN VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRP2 XP VBNC rp VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRN1 rn XP VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XRN2 XN VBNC rn VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* ramp I_R and threshold M I_R, M = 4
* a unit is a tenth of the 10u/4u source, 1 uA at code 17; with 4 uA the swing is +-56 mV, where
* the output pair's compression offsets part of the filter's own drift with corner
* each pair's low gate conducts; own n-wells at their sources
XRU pr VBP VDDI VDDI sg13_hv_pmos w=5u l=20u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRUC sr VBPC pr VDDI sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPA XP R sr sr sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRPB XN RB sr sr sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTU pt VBP VDDI VDDI sg13_hv_pmos w=5u l=20u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XTUC st VBPC pt VDDI sg13_hv_pmos w=1u l=1u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTPA O1P R st st sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XTPB O1N RB st st sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* comparator bias: tails 2 uA, common gates two diodes up
XBT1 bt1 VBP VDDI VDDI sg13_hv_pmos w=2.5u l=10u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBT2 VT VBPC bt1 VDDI sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBT3 VT VT VSS VSS sg13_hv_nmos w=2u l=5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBC1 bc1 VBP VDDI VDDI sg13_hv_pmos w=2.5u l=10u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XBC2 VG VBPC bc1 VDDI sg13_hv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBC3 VG VG bc3 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XBC4 bc3 bc3 VSS VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input: common gates hold the o1 pins near 0.8 V and keep their 35 fF off the gain nodes
XCGA A VG O1P VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XCGB B VG O1N VSS sg13_hv_nmos w=5u l=0.45u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* stage 1: diode and 0.8 cross load, about 100 kohm, never saturated near a threshold
XL1DA A A VDDI VDDI sg13_hv_pmos w=3.6u l=0.45u ng=1 as=1.22p ad=1.22p ps=8.08u pd=8.08u
XL1XA A B VDDI VDDI sg13_hv_pmos w=2.9u l=0.45u ng=1 as=0.99p ad=0.99p ps=6.68u pd=6.68u
XL1DB B B VDDI VDDI sg13_hv_pmos w=3.6u l=0.45u ng=1 as=1.22p ad=1.22p ps=8.08u pd=8.08u
XL1XB B A VDDI VDDI sg13_hv_pmos w=2.9u l=0.45u ng=1 as=0.99p ad=0.99p ps=6.68u pd=6.68u

* stage 2: diode and 0.5 cross load
XS2A C A t2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2B D B t2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2 t2 VT VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL2DC C C VDDI VDDI sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2XC C D VDDI VDDI sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL2DD D D VDDI VDDI sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL2XD D C VDDI VDDI sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 3
XS3A E C t3 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3B F D t3 VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XT3 t3 VT VSS VSS sg13_hv_nmos w=4u l=5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XL3DE E E VDDI VDDI sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3XE E F VDDI VDDI sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL3DF F F VDDI VDDI sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3XF F E VDDI VDDI sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* bleeds, a tenth of a tail
* a load left with no current let its node float to VDD, and the solver stopped there (ff_cold)
XBLC C VT VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBLD D VT VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBLE E VT VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XBLF F VT VSS VSS sg13_hv_nmos w=0.5u l=6u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* stage 4: folded to ground, 2x, into diodes
* R and RB swing 0.4 to 1.1 V, which drives the steering pairs with their sources near 1 V
XM4R R E VDDI VDDI sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4RB RB F VDDI VDDI sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4DR R R VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN4DRB RB RB VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output on VL
* a latch with weak pull-ups, so it draws no static current from VL; its edges do not set the period
XOA la R VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOB lb RB VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XOPA la lb VL VL sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOPB lb la VL VL sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* latch reset while TEN is low, so OSC and TOSC idle low: with both pull-downs off it had no state
XOR la TENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOIP OSC lb VL VL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XOIN OSC lb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
* 10 fF on la and lb: with 3 fF the latch's flip stopped the solver on a too small timestep
XC0 XP VSS cparasitic c=60f
XC1 XN VSS cparasitic c=60f
XC2 O1P VSS cparasitic c=20f
XC3 O1N VSS cparasitic c=20f
XC4 A VSS cparasitic c=5f
XC5 B VSS cparasitic c=5f
XC6 C VSS cparasitic c=3f
XC7 D VSS cparasitic c=3f
XC8 E VSS cparasitic c=3f
XC9 F VSS cparasitic c=3f
XC10 R VSS cparasitic c=10f
XC11 RB VSS cparasitic c=10f
XC12 t2 VSS cparasitic c=2f
XC13 t3 VSS cparasitic c=2f
XC14 sr VSS cparasitic c=10f
XC15 st VSS cparasitic c=10f
XC16 pr VSS cparasitic c=2f
XC17 pt VSS cparasitic c=2f
XC18 la VSS cparasitic c=10f
XC19 lb VSS cparasitic c=10f
XC20 VT VSS cparasitic c=20f
XC21 VG VSS cparasitic c=20f
XC22 rp VSS cparasitic c=5f
XC23 rn VSS cparasitic c=5f
XC24 bt1 VSS cparasitic c=2f
XC25 bc1 VSS cparasitic c=2f
XC26 bc3 VSS cparasitic c=2f
XC27 OSC VSS cparasitic c=3f
XC28 TENB VSS cparasitic c=3f
.ends tune_osc
