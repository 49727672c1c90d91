.subckt vl_gen VDD VSS VL

* VL sits one nmos diode under VDD, 1.9 (ss_cold, 3.0 V) to 2.6 V (ff_hot, 3.6 V): within 3.3 V
* of VSS at 3.6 V, and a pmos gated at VL stays weakly on from VDD at every corner. The diode
* sources whatever an edge of the logic asks; the long sink is its only bias
XMD VDD VDD VL VSS sg13_hv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMS VL VL VSS VSS sg13_hv_nmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.2 to 0.7 uA

* decoupling, split so that VL follows VDD's steps and holds against the logic's edges
XCU VDD VL cap_cmim w=28u l=28u $ 1.2 pF
XCL VL VSS cap_cmim w=28u l=28u $ 1.2 pF

* wire loads
XC0 VL VSS cparasitic c=50f
.ends vl_gen
