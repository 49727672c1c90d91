.subckt nrl_int VDD VSS XP XN O1P O1N O2P O2N VC VBP VBPC VBNC RNG RNGB VH
xp VDD VSS XP XN O1P O2P VC VBP VBPC VBNC RNG RNGB VH NT nrl_half
xn VDD VSS XN XP O1N O2N VC VBP VBPC VBNC RNG RNGB VH NT nrl_half

* twin cascode gate: vbnc in high range, vss in low
xmtp NT RNG VBNC VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtn NT RNGB VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends nrl_int

.subckt nrl_half VDD VSS X Y O1 O2 VC VBP VBPC VBNC RNG RNGB VH NT
* pmos source, 40 uA into the node
xms s1 VBP VDD VDD sg13_hv_pmos w=10u l=4u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* cascode keeps the node free of the source's gds
xmsc X VBPC s1 VDD sg13_hv_pmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmst s2 VBP VDD VDD sg13_hv_pmos w=10u l=4u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmstc t2 VBPC s2 VDD sg13_hv_pmos w=10u l=1u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* series switch, 26 mV at 40 uA, under a guard on the logic rail
* an off twin's cascode drain rises to vdd: the guard holds the switch's drain near vh
xmstg t2 VH t3 VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmsts t3 RNG X VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* diode and cross device at the same vds, so their gm match
* W L = 48 um2 for matching, gm/ID about 7 at 10 uA
xmd X X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmx X Y VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* twins: gates stay on the nodes, drains switched
xmdt dt X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmxt xt Y VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
* switch drop about 3 mV, small against the diode's vds
xmdts X RNG dt VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xmxts X RNG xt VSS sg13_hv_nmos w=10u l=0.45u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* output pairs, cascoded
xmo1 c1 X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo1c O1 VBNC c1 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo2 c2 X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo2c O2 VBNC c2 VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo1t o1t X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo1tc O1 NT o1t VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo2t o2t X VSS VSS sg13_hv_nmos w=12u l=4u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xmo2tc O2 NT o2t VSS sg13_hv_nmos w=12u l=1u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* negative-resistance load
* two 0.3/10 in series: weak and long, load current a few percent of the node's
xml1a l1 Y VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml1b X Y l1 VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* diode-connected twin of the cross load, own n-well at vc
xml2a l2 X VC VC sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml2b X X l2 VC sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml1ta l1t Y VDD VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml1tb l1u Y l1t VDD sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml2ta l2t X VC VC sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml2tb l2u X l2t VC sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xml1tg l1u VH l1v VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ guard, as for the source twin
xml1ts l1v RNG X VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2ts l2u RNG X VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* gate load trim
* off twins sit in triode and load the node more than on ones; this channel
* inverts from rngb in high range only, so the node sees one load in both ranges
xmtrim RNGB X RNGB VSS sg13_hv_nmos w=5.8u l=4u as=1.972p ad=1.972p ps=12.28u pd=12.28u
.ends nrl_half
