* the 1.2 V pins of one filter in an untrimmed bench: VDDD straight from the {vddd} source (a series
* resistor with almost no current through it stalls the solver on a too small timestep),
* the reset code 010001 on T5..T0 and TEN and PD low, each through 1 kohm, and TOSC into a
* standard-cell input
.subckt logic_ties VDDD PD TEN TOSC T5 T4 T3 T2 T1 T0
vddd VDDD 0 {vddd}
rpd PD 0 1k
rten TEN 0 1k
rt5 T5 0 1k
rt4 VDDD T4 1k
rt3 T3 0 1k
rt2 T2 0 1k
rt1 T1 0 1k
rt0 VDDD T0 1k
xtosc TOSC 0 cparasitic c=10f
.ends logic_ties
