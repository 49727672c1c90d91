.subckt vl_gen VDD VSS VL

* core, beta multiplier in weak inversion: I = n kT/q ln(8) / R, about 80 nA at tt
XMP1 ng pg VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2 pg pg VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 ng ng VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 pg ng nr VSS sg13_hv_nmos w=2u l=4u ng=1 m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight units of XMN1
XR nr VSS VSS rppd w=0.5u l=50u b=35 $ 940 kohm

* start-up
* the supply ramp lifts st through XCS and XMS pulls pg down; once the core runs, XMT holds st low.
* the diode string keeps st defined on a slow ramp and draws only what XMT sinks
XCS VDD st cap_cmim w=5u l=5u $ 37 fF against about 10 fF on st
XMSA VDD sa sa VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSB sa sb sb VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMSC sb st st VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMS pg st VSS VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT st ng VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail: two core units into three diodes, about three thresholds. A load takes at most these
* 160 nA from VL: the diodes give up their share, and beyond it VL falls
XMP3 VL pg VDD VDD sg13_hv_pmos w=2u l=10u ng=1 m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD3 VL VL d2 VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD2 d2 d2 d1 VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD1 d1 d1 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds VL within three pmos thresholds of VDD while the core starts
XMC1 VDD c1 c1 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC2 c1 c2 c2 VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMC3 c2 VL VL VDD sg13_hv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* the decoupling is split so that VL follows a fast supply ramp at about 0.6 VDD before the core runs
XCU VDD VL cap_cmim w=28u l=28u $ 1.2 pF
XCL VL VSS cap_cmim w=22u l=22u $ 0.8 pF

* wire loads
XC0 pg VSS cparasitic c=10f
XC1 ng VSS cparasitic c=10f
XC2 st VSS cparasitic c=5f
XC3 VL VSS cparasitic c=50f
.ends vl_gen
