* two levels, a continuation, a passive, an inline comment and ground
.subckt pair A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1u l=1u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 B A inner VSS sg13_hv_nmos w=1u l=1u $ source on an inner net
XR inner VSS VSS rppd w=0.5u l=10u
.ends pair

.subckt top VDD OUT VSS
XP OUT VDD VDD VDD sg13_hv_pmos w=2u l=1u
Xa OUT mid 0 pair
Xc mid VSS cap_cmim w=5u l=5u
.ends top
