.subckt vddd_det VDDD VSS VL ABS

* weak latch: sd low and na high while VDDD is absent
* each pull-up is five 0.3/20 pmos in series from VL, about 70 nA, under a small switch, so that
* the two pull-downs can fight them through a slow VDDD ramp without loading VL. The long devices'
* gates sit at VSS, which keeps their inner nodes driven, and the switches take the
* cross-coupled gates, which keeps na and sd light
XMW0 u0 VSS VL VL weak_pullup
XMW1 u1 VSS VL VL weak_pullup
XMP0 sd na u0 VL sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP1 na sd u1 VL sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* set: a gate at VL over a diode to VDDD conducts only when VDDD is below about VL - 2 Vt.
* at 1.08 V it is off; at 0 V it pulls sd down
XMM sd VL sm VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMD sm sm VDDD VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* clear: VDDD itself, from about one threshold, before the shifters' inputs can act
XMV na VDDD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer
* na moves at the pull-ups' pace: the first stage is starved to tens of nA, and each stage after it
* sees a faster edge, so that no stage draws much through current from VL
XMB0 nb na nb0 VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1 nb na nb1 VL sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB8 nb0 VL VSS VSS sg13_hv_nmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB9 nb1 VSS VL VL sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2 nc nb VSS VSS sg13_hv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB3 nc nb VL VL sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB4 nd nc VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB5 nd nc VL VL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB6 ABS nd VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB7 ABS nd VL VL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XC0 sd VSS cparasitic c=5f
XC1 na VSS cparasitic c=5f
XC2 nb VSS cparasitic c=2f
XC4 nc VSS cparasitic c=2f
XC5 nd VSS cparasitic c=2f
XC3 ABS VSS cparasitic c=20f
.ends vddd_det

.subckt weak_pullup D G S B
XM0 D G n1 B sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM1 n1 G n2 B sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM2 n2 G n3 B sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM3 n3 G n4 B sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM4 n4 G S B sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends weak_pullup
