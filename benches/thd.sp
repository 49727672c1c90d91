* rebrin thd: 1 uA-peak norton input at 200 kHz, low range, steady state
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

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
xdut VDD 0 iref RANGE INP INN OUTP OUTN vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut rebrin
xlg_dut vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut logic_ties

.save i(vop) i(von)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ff_cold
* once the tuning DAC, the master and the shifters were in the top
option method=gear reltol=1e-4 trtol=1 klu
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps, as in ac and the gain benches:
* with 0.2 us thd stopped on a too small timestep at ss_cold and ff_cold on the extracted cells
optran 0 0 0 0.05u 20u 0
* three periods to settle, two to analyse: from 10 us on, every two periods give the same harmonics
* to 0.001 dB (tt). Steps of at most 10 ns: 20 ns read thd 0.02 dB and hd3 0.02 dB above 5 ns
tran 10n 25u 15u 10n
linearize
let out = i(vop) - i(von)
wrdata thd_tran.txt out
.endc
.end
