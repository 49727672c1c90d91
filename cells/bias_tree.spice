.subckt bias_tree VDD VSS VL IREF RANGE PD VDDI VBP VBPC VBNC IVC RNG RNGB VH

* reference, self-cascoded
* the reference diodes of both trees (the filter's and the master's) and their vbp sinks, the
* devices that set every integrator's current, form one common-centroid array; each lower device
* is four times the first cut's area at the same W/L. The cascode halves, and the sinks whose
* current only biases a cascode, the enable or the header, keep their first size: their gates
* load IREF, whose time constant (about 2 us at 1 uA with all of them at four times) sets how fast
* the master settles after a code change or a start
XMR0 nr0 IREF VSS VSS sg13_hv_nmos w=8u l=20u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 160 um2 for matching
XMR1 IREF IREF nr0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ wide, holds XMR0 near saturation

* sinks, each cut from its line while off by a pmos switch, whose gate OFF is at 0 while on.
* the mirror gates stay on IREF: switching them dumped their charge on the IREF pin, whose dip
* read as a lost reference and turned the tree off and on again
* 10 uA sink for vbp
XMS0 ns0 IREF VSS VSS sg13_hv_nmos w=8u l=20u ng=1 m=10 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 10 reference units
XMS1 ns1 IREF ns0 VSS sg13_hv_nmos w=20u l=2u ng=2 m=10 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMSW ns1 OFF VBP VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 5 uA sink for vbpc
XMT0 nt0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=5 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT1 nt1 IREF nt0 VSS sg13_hv_nmos w=20u l=2u ng=2 m=5 as=6.8p ad=3.8p ps=41.36u pd=20.76u
XMTW nt1 OFF VBPC VDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* 1 uA sink for vc_gen
XMU0 nu0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMU1 nu1 IREF nu0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ works down to 0.3 V
XMUW nu1 OFF IVC VDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable
* REFN is pulled down by one reference unit while PD is low and up from VDD by a weak pmos,
* gated at VL one nmos threshold under VDD, whose cascode at VL keeps REFN within the VL domain, so ON needs both PD low and IREF present.
* No latch: a lost reference or PD turns the tree off by the same path
XMI0 PDB PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI1 PDB PD VL VL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMEU ne0 VL VDD VDD sg13_hv_pmos w=0.3u l=20u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 20 to 100 nA
XMEC ne0 VL REFN VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMES REFN PDB ne1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK1 ne1 IREF nk0 VSS sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ one reference unit
XMK0 nk0 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* REFN's high level is VL less a threshold: the long pmos keeps the through current small there
XMO0 ON REFN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO1 ON REFN VL VL sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PD holds ON low itself, so the off state does not rest on REFN's weak pull-up alone
XMOP ON PD VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO2 OFF ON VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMO3 OFF ON VL VL sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* header, VDD to VDDI: 20 to 30 mV at 1 mA
XMH VDDI GA VDD VDD sg13_hv_pmos w=300u l=0.45u ng=30 as=52.8p ad=51p ps=645.2u pd=634.4u

* header gate
* on: two reference units pull GA down through a cascode at VL and a diode, which holds it a
* threshold over VSS, so the header sees at most VDD less that across gate and source. Off: a weak
* pmos gated at VL lifts GA to VDD in tens of us and then carries nothing. Two units against its
* 0.1 to 0.7 uA bring the header on about 1 us after ON; VDDI then rises within about 0.3 us,
* before the bias lines carry current, so the supply current rises without overshoot
XMAU GA VL VDD VDD sg13_hv_pmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 0.1 to 0.7 uA
XMAC GA VL na1 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAD na1 na1 na2 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMAS na2 ON na3 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMA1 na3 IREF na4 VSS sg13_hv_nmos w=20u l=2u ng=2 m=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ two reference units
XMA0 na4 IREF VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* VDDI while off: a diode holds it a threshold over VSS, so that the off header sees no more than
* 3.3 V from gate to drain. Its current comes from a weak pmos that stops once VDDI is up, and a
* cascode at VL keeps the diode within the rating while VDDI is at VDD
XMJI VDDI VL VDD VDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMJC VDDI VL nj0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMJD nj0 nj0 nj1 VSS sg13_hv_nmos w=0.5u l=10u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMJS nj1 OFF VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* vbp, one integrator source
XMP0 np0 VBP VDDI VDDI sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the unit source itself
XMP1 VBP VBPC np0 VDDI sg13_hv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ the unit cascode itself

* vbpc
XRP VDDI nq0 VSS rppd w=0.5u l=27.7u b=9 $ 144 kohm, 0.72 V of unit source vsd at 5 uA
XMQ0 VBPC VBPC nq0 VDDI sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half cascode at half current

* vbnc
* off, it is held a threshold under VL for the output stage's cascodes, whose drains stay at VDD,
* and its diode is cut from VSS. XMV0 and XMV1 sit in the VDD well: in one at VDDI, the parked VBNC
* would forward bias XMV1's drain. Parked at VL itself, VBNC turned them on backwards and fed the
* collapsed VDDI through them, microamperes at ff
XMV0 nv0 VBP VDDI VDD sg13_hv_pmos w=5u l=4u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ half unit source, 5 uA
XMV1 VBNC VBPC nv0 VDD sg13_hv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMV2 VBNC VBNC nv2 VSS sg13_hv_nmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u $ half nmos cascode at half current
XMVS nv2 ON nv3 VSS sg13_hv_nmos w=8u l=0.45u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ under 5 mV
XRN nv3 VSS VSS rppd w=0.5u l=27.5u b=5 $ 85 kohm, 0.43 V of unit nmos vds at 5 uA
XMVP VL OFF VBNC VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* logic rail for the range switches
* fed from VDDI, so that it collapses with it; a feed gated at na1 bounds its current, so VH
* cannot overshoot while VDDI comes up ahead of the bias lines. At 0.3/20 it gave 0.45 uA at
* ss_hot, VH sat at 1.97 V, the twins' switches at 1.1 V of gate drive, and the high range lost 8%
* of its cutoff and 20 dB of integrator gain
XMH0 VH na1 VDDI VDDI sg13_hv_pmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.5 uA or more: VH about 2.4 V at ss_hot
XMH1 nh1 nh1 VH VH sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMH2 nh2 nh2 nh1 nh1 sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMH3 VSS VSS nh2 nh2 sg13_hv_pmos w=10u l=4u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* range input
* RANGE reaches a gate only through the pass device, whose gate sits at VL, which stays up when
* VH collapses, so that a RANGE at VDD never sees a gate at VSS
XML0 RANGE VL nf VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* nf rises only to VL less a threshold, so the first stage is an nmos against a weak pull-up
* rather than an inverter; no keeper, whose loop made the operating point hard to find
XML2 nfb nf VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML1 nl VSS VH VH sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ under 1 uA, only while RANGE = 1
XML3 nfb VSS nl VH sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* nfb's pull-up comes from VH, whose feed is a few uA: with nfb halfway the drivers' through current
* held VH down, which held nfb down, a second state that stopped the plain operating point. This
* pmos lifts nfb from VDDI as soon as VH sags; at VH's level it carries at most 0.4 uA (ff_hot, RANGE = 1)
XMLA nfb VH VDDI VDDI sg13_hv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* the pull-up lags VH as VH rises, and RNG followed VH to 1.4 V in a low-range start, the
* twins half on: the coupling holds nfb high while the pull-up catches up
XCF VH nfb cap_cmim w=8u l=8u $ 0.1 pF, about three times nfb's own

* range drivers
XML4 RNG nfb VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 2 pF a line
XML5 RNG nfb VH VH sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XML6 RNGB RNG VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XML7 RNGB RNG VH VH sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* wire loads
XC0 IREF VSS cparasitic c=50f
XC1 np0 VSS cparasitic c=10f
XC2 nq0 VSS cparasitic c=20f
XC3 nv2 VSS cparasitic c=20f
XC4 VH VSS cparasitic c=30f
XC5 nf VSS cparasitic c=10f
XC7 nl VSS cparasitic c=5f
XC6 nfb VSS cparasitic c=20f
XC9 OFF VSS cparasitic c=10f
XC10 GA VSS cparasitic c=50f
XC12 REFN VSS cparasitic c=10f
XC11 ON VSS cparasitic c=20f
.ends bias_tree
