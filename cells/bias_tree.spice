.subckt bias_tree VDD VSS VL IREF RANGE PD VDDI VBP VBPC VBNC IVC RNG RNGB VH
* interim: no power-down yet, so PD and VL are unused and VDDI is VDD itself
vddi VDD VDDI 0

* reference, self-cascoded
XMR0 nr0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 um2 for matching
XMR1 IREF IREF nr0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ wide, holds XMR0 near saturation

* 10 uA sink for vbp
XMS0 ns0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=10 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 reference units
XMS1 VBP IREF ns0 VSS sg13_hv_nmos w=20u l=2u ng=2 m=10 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* 5 uA sink for vbpc
XMT0 nt0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT1 VBPC IREF nt0 VSS sg13_hv_nmos w=20u l=2u ng=2 m=5 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* 1 uA sink for vc_gen
XMU0 nu0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU1 IVC IREF nu0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ works down to 0.3 V

* vbp, one integrator source
XMP0 np0 VBP VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the unit source itself
XMP1 VBP VBPC np0 VDD sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the unit cascode itself

* vbpc
XRP VDD nq0 VSS rppd w=0.5u l=27.7u b=9 $ 144 kohm, 0.72 V of unit source vsd at 5 uA
XMQ0 VBPC VBPC nq0 VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half cascode at half current

* vbnc
XMV0 nv0 VBP VDD VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half unit source, 5 uA
XMV1 VBNC VBPC nv0 VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMV2 VBNC VBNC nv2 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half nmos cascode at half current
XRN nv2 VSS VSS rppd w=0.5u l=27.5u b=5 $ 85 kohm, 0.43 V of unit nmos vds at 5 uA

* logic rail
* fed from vbp so that it collapses without IREF, three diodes keep it under 3 V
XMH0 VH VBP VDD VDD sg13_hv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2 uA
XMH1 nh1 nh1 VH VH sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMH2 nh2 nh2 nh1 nh1 sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMH3 VSS VSS nh2 nh2 sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* range input
* RANGE reaches a gate only through the pass device, whose gate sits at VH
XML0 RANGE VH nf VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nf rises only to VH less a threshold, so the first stage is an nmos against a weak pull-up
* rather than an inverter; no keeper, whose loop made the operating point hard to find
XML2 nfb nf VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1 nl VSS VH VH sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ under 1 uA, only while RANGE = 1
XML3 nfb VSS nl VH sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* range drivers
XML4 RNG nfb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 2 pF a line
XML5 RNG nfb VH VH sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML6 RNGB RNG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML7 RNGB RNG VH VH sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XC0 IREF VSS cparasitic c=50f
XC1 np0 VSS cparasitic c=10f
XC2 nq0 VSS cparasitic c=20f
XC3 nv2 VSS cparasitic c=20f
XC4 VH VSS cparasitic c=30f
XC5 nf VSS cparasitic c=10f
XC7 nl VSS cparasitic c=5f
XC6 nfb VSS cparasitic c=20f
.ends
