* rebrin dr: output noise to the cutoff from .noise, and the largest input meeting -40 dB thd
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
* norton source: ac 1 for the response and the noise gain, a sine for the sweep
iin INN INP dc 0 ac 1 sin(0 2u 200k)
rmix INP INN 200k
cmixp INP 0 1p
cmixn INN 0 1p
xrp VDD op 0 rppd w=1u l=38.65u
xrn VDD on 0 rppd w=1u l=38.65u
vop op OUTP 0
von on OUTN 0
xdut VDD 0 iref RANGE INP INN OUTP OUTN vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut rebrin
xlg_dut vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut logic_ties
* output current as a voltage, 1 V per A, for .noise
hp sense mid vop 1
hn mid 0 von -1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* trtol=1: with the default 7 the transient from rest stopped on a too small timestep at ff_cold
* once the tuning DAC, the master and the shifters were in the top
option method=gear reltol=1e-4 trtol=1
* operating point by a transient from rest at full supply: plain newton iteration
* does not find this circuit's state reliably from zero. 50 ns steps, as in ac and the gain benches:
* with 0.2 us thd stopped on a too small timestep at ss_cold and ff_cold on the extracted cells
optran 0 0 0 0.05u 20u 0

* to 2 MHz: fc is 830 kHz at most (ff_cold)
ac dec 50 1k 2meg
let mag_db = db(v(sense))
wrdata dr_ac.txt mag_db
meas ac h0 find mag_db at=1k
let rel = mag_db - h0
meas ac fc when rel=-3.0103

* output noise current from 1 kHz to the cutoff
noise v(sense) iin dec 50 1k $&fc
setplot noise2
let noise_a2 = onoise_total * onoise_total
wrdata dr_noise.txt noise_a2

* three periods to settle, two to analyse, at each norton peak current, as in thd
foreach peak 3 6 9
  alter @iin[sin] = [ 0 {$peak}u 200k ]
  tran 20n 25u 15u 20n
  linearize
  let out = v(sense)
  set record = "dr_tran_{$peak}.txt"
  wrdata $record out
end
.endc
.end
