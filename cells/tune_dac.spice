.subckt tune_dac VDD VSS VL IREF PD TEN T5 T4 T3 T2 T1 T0 IREFT IREFM

* units of IREF / 117 (8.5 nA): 117 in the reference, 83 fixed, the bits 2 to 64
* s(c) = (83 + 2 c) / 117: s(0) = 0.709, s(17) = 1 exactly, s(63) = 1.786, at most 2.4% a step

* reference, a cascoded diode
* its cascode gate is IREF, so its units sit at vds = ng, as the array's do under XMCA
* no switch or logic line touches ng: a glitch on VL coupled into it moved both outputs 6%
XMCD IREF IREF ng VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMUD ng ng VSS VSS sg13_hv_nmos w=1u l=10u m=117 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* array: fixed part and bits under one cascode, so that every unit sees the same vds
XMUF ns ng VSS VSS sg13_hv_nmos w=1u l=10u m=83 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU0 n0 ng VSS VSS sg13_hv_nmos w=1u l=10u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW0 ns T0 n0 VSS sg13_hv_nmos w=1u l=0.45u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU1 n1 ng VSS VSS sg13_hv_nmos w=1u l=10u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW1 ns T1 n1 VSS sg13_hv_nmos w=1u l=0.45u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 n2 ng VSS VSS sg13_hv_nmos w=1u l=10u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW2 ns T2 n2 VSS sg13_hv_nmos w=1u l=0.45u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 n3 ng VSS VSS sg13_hv_nmos w=1u l=10u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW3 ns T3 n3 VSS sg13_hv_nmos w=1u l=0.45u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 n4 ng VSS VSS sg13_hv_nmos w=1u l=10u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW4 ns T4 n4 VSS sg13_hv_nmos w=1u l=0.45u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU5 n5 ng VSS VSS sg13_hv_nmos w=1u l=10u m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSW5 ns T5 n5 VSS sg13_hv_nmos w=1u l=0.45u m=64 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down opens the array under its cascode; IREF still flows in the reference
* small, so that little of VL's noise reaches ns; its 5 mV drop leaves the units saturated
XSWP nc PDB ns VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCA gp IREF nc VSS sg13_hv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ twin of XMCD

* pmos mirror, 1:1 to each output
* 10u/20u: strong inversion and 200 um2, so IREFT and IREFM match within about 0.3% (1 sigma);
* XPT and XPM are drawn as interleaved fingers about XPD, so a gradient moves both alike
XPD np gp VDD VDD sg13_hv_pmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPDC gp vpc np VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPT nt gp VDD VDD sg13_hv_pmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPTC yt vpc nt VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPM nm gp VDD VDD sg13_hv_pmos w=10u l=20u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XPMC ym vpc nm VDD sg13_hv_pmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cascode gate from a diode at four times XPD's density, fed a quarter of the sum
* so that XPD keeps about its own overdrive of vsd at every code and corner
XPBM nbm gp VDD VDD sg13_hv_pmos w=2.5u l=20u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XNBM nbm nbm VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNBS vpc nbm VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB vpc vpc VDD VDD sg13_hv_pmos w=1u l=32u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output switches
* their sources sit near 1 V, so gates on 0..VL switch them; own n-wells at the sources
* IREFM's current goes to ground while TEN is low, so the mirror never leaves saturation
XPTS IREFT VSS yt yt sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ always on, twin of XPMS
XPMS IREFM TENB ym ym sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPMD VSS TEN ym ym sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* IREFM held at VSS while TEN is low: otherwise its only path is the master's diode at no current.
* long, so that it leaks nothing into the master's reference while TEN is high
XPMG IREFM TENB VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* logic on VL
XIP1 PDB PD VL VL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN1 PDB PD VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 TENB TEN VL VL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIN2 TENB TEN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
XC0 IREF VSS cparasitic c=30f
XC1 ng VSS cparasitic c=30f
XC2 nc VSS cparasitic c=10f
XC3 ns VSS cparasitic c=30f
XC4 gp VSS cparasitic c=30f
XC5 vpc VSS cparasitic c=20f
XC6 yt VSS cparasitic c=10f
XC7 ym VSS cparasitic c=10f
XC8 nbm VSS cparasitic c=10f
.ends tune_dac
