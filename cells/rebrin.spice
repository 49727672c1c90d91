.subckt rebrin VDD VSS IREF RANGE INP INN OUTP OUTN VDDD PD TEN TOSC T5 T4 T3 T2 T1 T0
* always-on logic rail and the 1.2 V interface
* lvl_up DEF at VL makes an output high while VDDD is absent: T4 and T0, for the reset code 17
xvl VDD VSS VL vl_gen
xdet VDDD VSS VL ABS vddd_det
xupd VDDD VSS VL ABS VSS PD PDL lvl_up
xuten VDDD VSS VL ABS VSS TEN TENL lvl_up
xut5 VDDD VSS VL ABS VSS T5 T5L lvl_up
xut4 VDDD VSS VL ABS VL T4 T4L lvl_up
xut3 VDDD VSS VL ABS VSS T3 T3L lvl_up
xut2 VDDD VSS VL ABS VSS T2 T2L lvl_up
xut1 VDDD VSS VL ABS VSS T1 T1L lvl_up
xut0 VDDD VSS VL ABS VL T0 T0L lvl_up
xdosc VDDD VSS OSC TOSC lvl_dn

* reference dac: the filter's reference always, the master's with TEN high
xdac VDD VSS VL IREF PDL TENL T5L T4L T3L T2L T1L T0L IREFT IREFM tune_dac

* master oscillator, in power-down while TEN is low
xosc VDD VSS VL IREFM TENL OSC tune_osc

* bias and vc; the integrators and vc_gen run from the bias tree's switched supply VDDI
xbias VDD VSS VL IREFT RANGE PDL VDDI VBP VBPC VBNC IVC RNG RNGB VH bias_tree
xvc VDDI VSS IVC RNG RNGB VC vc_gen

* leapfrog of the ladder
* straight pairs (p onto p) subtract, crossed pairs add
xi1 VDDI VSS INP INN INP INN X2N X2P VC VBP VBPC VBNC RNG RNGB VH nrl_int
xi2 VDDI VSS X2P X2N INP INN X3N X3P VC VBP VBPC VBNC RNG RNGB VH int2
xi3 VDDI VSS X3P X3N X2P X2N X3P X3N VC VBP VBPC VBNC RNG RNGB VH nrl_int
xout VDD VSS X3P X3N VBNC RNG RNGB OUTP OUTN out_stage

* ladder capacitors, floating, units alternated so each node gets one plate of each kind
* sides set by tools/ladder.py at tt for a Butterworth response with 670 kHz cutoff
xc1a INP INN cap_cmim w=53.23u l=53.23u
xc1b INN INP cap_cmim w=53.23u l=53.23u
xc3a X3P X3N cap_cmim w=46.54u l=46.54u
xc3b X3N X3P cap_cmim w=46.54u l=46.54u

* wiring between blocks
xwi1p INP VSS cparasitic c=60f
xwi1n INN VSS cparasitic c=60f
xwi2p X2P VSS cparasitic c=60f
xwi2n X2N VSS cparasitic c=60f
xwi3p X3P VSS cparasitic c=60f
xwi3n X3N VSS cparasitic c=60f
xwbp VBP VSS cparasitic c=100f
xwbpc VBPC VSS cparasitic c=100f
xwbnc VBNC VSS cparasitic c=100f
xwvc VC VSS cparasitic c=100f
xwvh VH VSS cparasitic c=100f
xwvddi VDDI VSS cparasitic c=200f
xwvl VL VSS cparasitic c=200f
xwabs ABS VSS cparasitic c=100f
xwpd PDL VSS cparasitic c=50f
xwten TENL VSS cparasitic c=50f
xwt5 T5L VSS cparasitic c=50f
xwt4 T4L VSS cparasitic c=50f
xwt3 T3L VSS cparasitic c=50f
xwt2 T2L VSS cparasitic c=50f
xwt1 T1L VSS cparasitic c=50f
xwt0 T0L VSS cparasitic c=50f
xwireft IREFT VSS cparasitic c=50f
xwirefm IREFM VSS cparasitic c=50f
xwosc OSC VSS cparasitic c=20f
.ends rebrin
