.subckt out_stage VDD VSS GP GN VBNC RNG RNGB OUTP OUTN
* positive mirror, always on
* unit devices copy the integrator's 12u/4u diode, cascodes 12u/1u leave them 0.4 V
XM1 AP1 GP VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM2 AP2 GP VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM3 OUTP VBNC AP1 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM4 OUTP VBNC AP2 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* positive twins
* switched under their cascodes, whose gates stay at vbnc: an off cascode gated at vss
* would see the whole output level across its gate and drain
XM5 TP1 GP VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM6 TP2 GP VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM21 SP1 RNG TP1 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ 1 mV at 10 uA
XM22 SP2 RNG TP2 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM7 OUTP VBNC SP1 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM8 OUTP VBNC SP2 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* negative mirror, always on
XM9 AN1 GN VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM10 AN2 GN VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM11 OUTN VBNC AN1 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM12 OUTN VBNC AN2 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* negative twins
XM13 TN1 GN VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM14 TN2 GN VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM23 SN1 RNG TN1 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM24 SN2 RNG TN2 VSS sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM15 OUTN VBNC SN1 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
XM16 OUTN VBNC SN2 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* gate load trim
* an off twin sits in triode and loads its gate about 43 fF more than in saturation.
* these channels invert from RNGB only in the high range, so GP and GN see one load in both ranges
* w = 7.4u keeps the high-low difference within 3 fF at every corner
XM19 RNGB GP RNGB VSS sg13_hv_nmos w=7.4u l=4u ng=1 as=2.516p ad=2.516p ps=15.48u pd=15.48u
XM20 RNGB GN RNGB VSS sg13_hv_nmos w=7.4u l=4u ng=1 as=2.516p ad=2.516p ps=15.48u pd=15.48u

* wire loads
XC1 GP VSS cparasitic c=20f
XC2 GN VSS cparasitic c=20f
XC4 OUTP VSS cparasitic c=20f
XC5 OUTN VSS cparasitic c=20f
.ends out_stage
