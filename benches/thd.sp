* rebrin thd: 1 uA-peak norton input at 200 kHz, low range, steady state
.include cells/tune_osc.spice
.include cells/rebrin.spice

vsup sup 0 {vdd}
rsup sup VDD 1
iref VDD iref 1u
riref iref 0 100meg
ciref iref 0 0.2p
vrng rng 0 0
rrng rng RANGE 1k
* 1 uA peak of norton current: +-1 uA into each pin
iin INN INP sin(0 1u 200k)
rmix INP INN 200k
cmixp INP 0 1p
cmixn INN 0 1p
xrp VDD op 0 rppd w=1u l=38.65u
xrn VDD on 0 rppd w=1u l=38.65u
vop op OUTP 0
von on OUTN 0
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

.save i(vop) i(von)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps, as in ac and the gain benches:
* with 0.2 us thd stopped on a too small timestep at ss_cold and ff_cold on the extracted cells
optran 0 0 0 0.05u 20u 0
* ten periods to settle, five to analyse
tran 5n 75u 50u 5n
linearize
let out = i(vop) - i(von)
wrdata thd_tran.txt out
.endc
.end
