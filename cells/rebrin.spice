.subckt rebrin VDD VSS IREF RANGE INP INN OUTP OUTN VDDD PD TEN TOSC T5 T4 T3 T2 T1 T0
* interim top: no level shifters yet, so PD, TEN and T5..T0 arrive on the 0..VL swing, TOSC
* is OSC itself and VDDD is unused
xvl VDD VSS VL vl_gen
xdac VDD VSS VL IREF PD TEN T5 T4 T3 T2 T1 T0 IREFT IREFM tune_dac
xosc VDD VSS VL IREFM TEN TOSC tune_osc

* bias and vc
xbias VDD VSS VL IREFT RANGE PD VDDI VBP VBPC VBNC IVC RNG RNGB VH bias_tree
xvc VDDI VSS IVC RNG RNGB VC vc_gen

* leapfrog of the ladder
* straight pairs (p onto p) subtract, crossed pairs add
xi1 VDDI VSS INP INN INP INN X2N X2P VC VBP VBPC VBNC RNG RNGB VH nrl_int
xi2 VDDI VSS X2P X2N INP INN X3N X3P VC VBP VBPC VBNC RNG RNGB VH int2
xi3 VDDI VSS X3P X3N X2P X2N X3P X3N VC VBP VBPC VBNC RNG RNGB VH nrl_int
xout VDD VSS X3P X3N VBNC RNG RNGB OUTP OUTN out_stage

* ladder capacitors, floating, units alternated so each node gets one plate of each kind
* sides set by tools/ladder.py at tt for a Butterworth response with 670 kHz cutoff
xc1a INP INN cap_cmim w=53.36u l=53.36u
xc1b INN INP cap_cmim w=53.36u l=53.36u
xc3a X3P X3N cap_cmim w=46.58u l=46.58u
xc3b X3N X3P cap_cmim w=46.58u l=46.58u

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
xwirt IREFT VSS cparasitic c=50f
xwirm IREFM VSS cparasitic c=50f
xwvl VL VSS cparasitic c=100f
.ends rebrin
