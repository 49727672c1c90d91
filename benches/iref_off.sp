* rebrin iref_off: the filter powered with its reference absent, low range
.include cells/tune_osc.spice
.include cells/rebrin.spice

vsup sup 0 {vdd}
rsup sup VDD 1
riref iref 0 100meg
ciref iref 0 0.2p
vrng rng 0 0
rrng rng RANGE 1k
rmix INP INN 200k
cmixp INP 0 1p
cmixn INN 0 1p
xrp VDD OUTP 0 rppd w=1u l=38.65u
xrn VDD OUTN 0 rppd w=1u l=38.65u
* tuning interface of the interim top (no level shifters yet, so the pins take the 0..VL
* swing): code 17, TEN and PD low, each through 1 kohm
vlog vlog 0 2.2
rt5 t5 0 1k
rt4 vlog t4 1k
rt3 t3 0 1k
rt2 t2 0 1k
rt1 t1 0 1k
rt0 vlog t0 1k
rten ten 0 1k
rpd pd 0 1k
ctosc tosc 0 10f
vddd vddd 0 {vddd}
xdut VDD 0 iref RANGE INP INN OUTP OUTN vddd pd ten tosc t5 t4 t3 t2 t1 t0 rebrin

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* operating point by a transient from rest at full supply, as in ac
optran 0 0 0 0.2u 60u 0
op
show all : vgs vds > iref_off_vgs.txt
let idd = -i(vsup)
wrdata iref_off_op.txt idd
.endc
.end
