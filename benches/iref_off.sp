* rebrin iref_off: the filter powered with its reference absent, low range
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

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
xdut VDD 0 iref RANGE INP INN OUTP OUTN vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut rebrin
xlg_dut vddd_dut pd_dut ten_dut tosc_dut t5_dut t4_dut t3_dut t2_dut t1_dut t0_dut logic_ties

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
