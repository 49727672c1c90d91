.subckt vc_gen VDD VSS IVC RNG RNGB VC

* 1 uA units from IVC
XMR IVC IVC VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 40 um2, vdsat under 0.2 V so the pull-up stays saturated at delta
XMM nd IVC VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMN0 nd nd VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN1 na nd VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ replica current

* load replica
* three diode-connected load stacks share 1 uA
* the stack count sets delta at tt: two stacks give 1.04 V, three 0.79 V, four 0.64 V
XMA0 nr0 na VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ same stack as the loads
XMB0 na na nr0 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA1 nr1 na VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1 na na nr1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMA2 nr2 na VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2 na na nr2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* follower and pull-up
* XCA keeps na below VDD when VC jumps at power-up
XCA na VDD cap_cmim w=16u l=16u $ 0.39 pF against the follower gate-source
XMF VSS na VC VC sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 3.5 to 6.6 uA, about 0.35 V over threshold
XMU VC IVC VDD VDD sg13_hv_pmos w=10u l=4u ng=1 m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 7 uA; the six loads draw up to 3.5 uA

* twin for high range
XMN2 pbt nd nt VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMW0 nt RNG VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ below XMN2 to keep its gate-drain low when off
XMRT pbt pbt VDD VDD sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMUT VC pbt VDD VDD sg13_hv_pmos w=10u l=4u ng=1 m=7 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMFT nft na VC VC sg13_hv_pmos w=5u l=2u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMW1 nft RNG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFK nft RNG VC VC sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ holds the off twin's drain at VC, not floating

* wire loads
XC0 na VSS cparasitic c=20f
XC1 nd VSS cparasitic c=10f
XC2 pbt VSS cparasitic c=20f
XC3 nt VSS cparasitic c=10f
.ends
