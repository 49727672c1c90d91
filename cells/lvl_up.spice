.subckt lvl_up VDDD VSS VL ABS DEF IN OUT

* input inverter, 1.2 V domain
XMI0 inb IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI1 inb IN VDDD VDDD sg13_hv_pmos w=3u l=0.45u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ wide: 0.2 V of overdrive at 1.08 V, ss

* latch on VL
* narrow pmos, 4 to 16 uA, which the inputs beat at 1.08 V by four times. A long one had so much
* gate that its turn-on dragged na 0.3 V under VSS, and the transient stopped there
XMPA na nb VL VL sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMPB nb na VL VL sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMNA na IN VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB nb inb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* default while VDDD is absent (ABS from vddd_det): DEF at VL gives OUT high, at VSS OUT low
XMRA na ABS ra VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSA ra DEF VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRB nb ABS rb VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSB rb defb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMS0 defb DEF VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1 defb DEF VL VL sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output, follows IN
* na rises at the latch pmos' pace: a long first stage keeps the through current small
XMO0 o1 na VSS VSS sg13_hv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1 o1 na VL VL sg13_hv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 o2 o1 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 o2 o1 VL VL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO4 OUT o2 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMO5 OUT o2 VL VL sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
XC0 inb VSS cparasitic c=2f
XC1 na VSS cparasitic c=2f
XC2 nb VSS cparasitic c=2f
XC3 OUT VSS cparasitic c=5f
.ends lvl_up
