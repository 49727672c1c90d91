.subckt vddd_det VDDD VSS VL ABS

* VDDD itself pulls nv down from about 0.6 V; while it is absent a long pmos lifts nv to VL.
* it draws 50 to 150 nA from VL while VDDD is up, the only static current of the interface.
* one device, not a series pair: the pair's middle node floated while VL was still down
XMU nv VSS VL VL sg13_hv_pmos w=0.3u l=100u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN nv VDDD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer, two stages, so ABS is nv's level
* nv follows a slow VDDD ramp: the long first stage keeps the through current near 1 uA
XMB0 nb nv VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB1 nb nv VL VL sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMB2 ABS nb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 ABS nb VL VL sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XC0 nv VSS cparasitic c=5f
XC1 nb VSS cparasitic c=2f
XC3 ABS VSS cparasitic c=20f
.ends vddd_det
