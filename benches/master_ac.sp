* rebrin master_ac: the filter's low-range response at codes 17, 0 and 63, tuning off
.include cells/tune_osc.spice
.include cells/rebrin.spice

vsup sup 0 {vdd}
rsup sup VDD 1
iref VDD irs 1u
riref irs 0 100meg
ciref irs 0 0.2p
vin irs iref 0
vrng rng 0 0
rrng rng RANGE 1k
iin INN INP dc 0 ac 1
rmix INP INN 200k
cmixp INP 0 1p
cmixn INN 0 1p
xrp VDD op 0 rppd w=1u l=38.65u
xrn VDD on 0 rppd w=1u l=38.65u
vop op OUTP 0
von on OUTN 0
xtosc TOSC 0 cparasitic c=10f
xdut VDD 0 iref RANGE INP INN OUTP OUTN VDDD PD TEN TOSC T5 T4 T3 T2 T1 T0 rebrin
vddd VDDD 0 {vddd}

* logic at VDDD through 1 kohm; TEN and PD low, the code set by the control lines
vten ten_s 0 0
rten ten_s TEN 1k
vpd pd_s 0 0
rpd pd_s PD 1k
vt5 t5_s 0 0
vt4 t4_s 0 {vddd}
vt3 t3_s 0 0
vt2 t2_s 0 0
vt1 t1_s 0 0
vt0 t0_s 0 {vddd}
rt5 t5_s T5 1k
rt4 t4_s T4 1k
rt3 t3_s T3 1k
rt2 t2_s T2 1k
rt1 t1_s T1 1k
rt0 t0_s T0 1k

.save i(vop) i(von)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ff_cold
* once the tuning DAC, the master and the shifters were in the top
option method=gear reltol=1e-4 trtol=1 klu rshunt=1e12
* each code's operating point by a transient from rest at full supply, as in ac
let hi = @vddd[dc]
optran 0 0 0 0.05u 20u 0
ac dec 50 10k 5meg
let mag = db(i(vop) - i(von))
wrdata master_ac_17.txt mag
alter @vt4[dc] = 0
alter @vt0[dc] = 0
ac dec 50 10k 5meg
let mag = db(i(vop) - i(von))
wrdata master_ac_0.txt mag
alter @vt5[dc] = $&hi
alter @vt4[dc] = $&hi
alter @vt3[dc] = $&hi
alter @vt2[dc] = $&hi
alter @vt1[dc] = $&hi
alter @vt0[dc] = $&hi
* at the highest code 50 ns steps stopped on a too small timestep at ff_cold
optran 0 0 0 0.02u 20u 0
ac dec 50 10k 5meg
let mag = db(i(vop) - i(von))
wrdata master_ac_63.txt mag
.endc
.end
