.subckt lvl_dn VDDD VSS IN OUT

* an input at VL holds the pmos off from above its source, so a plain inverter on VDDD serves
XM0 ob IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1 ob IN VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* output, 10 fF standard-cell input
XM2 OUT ob VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM3 OUT ob VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* wire loads
XC0 ob VSS cparasitic c=2f
XC1 OUT VSS cparasitic c=5f
.ends lvl_dn
