.subckt vl_gen VDD VSS VL
* interim: two diode-connected pmos under a resistor, about 2.2 V
XRV VDD VL VSS rppd w=0.5u l=200u b=19 $ about 1 Mohm
XPV1 VSS VSS nv nv sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPV2 nv nv VL VL sg13_hv_pmos w=1u l=10u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCV VL VSS cap_cmim w=36u l=36u $ 2 pF: OSC and the logic draw their edges from here
XC0 VL VSS cparasitic c=100f
.ends vl_gen
