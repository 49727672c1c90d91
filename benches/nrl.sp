* rebrin nrl: operating point of the negative-resistance loads and of vc_gen, both ranges
.include cells/tune_osc.spice
.include cells/rebrin.spice
.include benches/logic_ties.spice

* supply ramps up, then holds; both filters share it
vsup sup 0 dc {vdd} pwl(0 0 10u {vdd})
rsup sup VDD 1

* low range
iref_lo VDD iref_lo 1u
riref_lo iref_lo 0 100meg
ciref_lo iref_lo 0 0.2p
vrng_lo rng_lo 0 0
rrng_lo rng_lo range_lo 1k
rmix_lo inp_lo inn_lo 200k
cmixp_lo inp_lo 0 1p
cmixn_lo inn_lo 0 1p
xrp_lo VDD outp_lo 0 rppd w=1u l=38.65u
xrn_lo VDD outn_lo 0 rppd w=1u l=38.65u
xlo VDD 0 iref_lo range_lo inp_lo inn_lo outp_lo outn_lo vddd_lo pd_lo ten_lo tosc_lo t5_lo t4_lo t3_lo t2_lo t1_lo t0_lo rebrin
xlg_lo vddd_lo pd_lo ten_lo tosc_lo t5_lo t4_lo t3_lo t2_lo t1_lo t0_lo logic_ties

* high range
iref_hi VDD iref_hi 1u
riref_hi iref_hi 0 100meg
ciref_hi iref_hi 0 0.2p
vrng_hi rng_hi 0 dc {vdd} pwl(0 0 10u {vdd})
rrng_hi rng_hi range_hi 1k
rmix_hi inp_hi inn_hi 200k
cmixp_hi inp_hi 0 1p
cmixn_hi inn_hi 0 1p
xrp_hi VDD outp_hi 0 rppd w=1u l=38.65u
xrn_hi VDD outn_hi 0 rppd w=1u l=38.65u
xhi VDD 0 iref_hi range_hi inp_hi inn_hi outp_hi outn_hi vddd_hi pd_hi ten_hi tosc_hi t5_hi t4_hi t3_hi t2_hi t1_hi t0_hi rebrin
xlg_hi vddd_hi pd_hi ten_hi tosc_hi t5_hi t4_hi t3_hi t2_hi t1_hi t0_hi logic_ties

.save v(VDD) v(xlo.vc) v(xhi.vc) v(inp_lo) v(inn_lo) v(xlo.x2p) v(xlo.x2n) v(xlo.x3p) v(xlo.x3n)
.save v(inp_hi) v(inn_hi) v(xhi.x2p) v(xhi.x2n) v(xhi.x3p) v(xhi.x3n)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
* the state that power-up reaches, as in ac; device figures are those of the last time point.
* an operating point by optran from rest failed at some corners with 'timestep too small'
* 0.2 us steps: with 0.5 us the ramp stopped on a too small timestep at ff with slow passives
option rshunt=1e12
tran 0.2u 120u
let last = length(time) - 1

* device names are the schematic's: run with --schematic
* int2's p node stands for every node; stack overdrive is the source device's vgs - vth
let cross_ov_lo = @n.xlo.xi2.xint.xp.xml1a.nsg13_hv_pmos[vgt]
let diode_ov_lo = @n.xlo.xi2.xint.xp.xml2a.nsg13_hv_pmos[vgt]
let cross_sat_lo = @n.xlo.xi2.xint.xp.xml1b.nsg13_hv_pmos[vds] - @n.xlo.xi2.xint.xp.xml1b.nsg13_hv_pmos[vdss]
let diode_sat_lo = @n.xlo.xi2.xint.xp.xml2b.nsg13_hv_pmos[vds] - @n.xlo.xi2.xint.xp.xml2b.nsg13_hv_pmos[vdss]
let load_lo = @n.xlo.xi2.xint.xp.xml1a.nsg13_hv_pmos[ids] + @n.xlo.xi2.xint.xp.xml2a.nsg13_hv_pmos[ids]
let node_lo = @n.xlo.xi2.xint.xp.xmsc.nsg13_hv_pmos[ids]
let follower_lo = @n.xlo.xvc.xmf.nsg13_hv_pmos[ids]
let pullup_lo = @n.xlo.xvc.xmu.nsg13_hv_pmos[ids]
let delta_lo = v(VDD)[last] - v(xlo.vc)[last]
let v1_lo = v(inp_lo)[last] - v(inn_lo)[last]
let v2_lo = v(xlo.x2p)[last] - v(xlo.x2n)[last]
let v3_lo = v(xlo.x3p)[last] - v(xlo.x3n)[last]

* high range: the twins are on, with the same overdrive
let cross_ov_hi = @n.xhi.xi2.xint.xp.xml1ta.nsg13_hv_pmos[vgt]
let diode_ov_hi = @n.xhi.xi2.xint.xp.xml2ta.nsg13_hv_pmos[vgt]
let cross_sat_hi = @n.xhi.xi2.xint.xp.xml1tb.nsg13_hv_pmos[vds] - @n.xhi.xi2.xint.xp.xml1tb.nsg13_hv_pmos[vdss]
let diode_sat_hi = @n.xhi.xi2.xint.xp.xml2tb.nsg13_hv_pmos[vds] - @n.xhi.xi2.xint.xp.xml2tb.nsg13_hv_pmos[vdss]
let load_hi = @n.xhi.xi2.xint.xp.xml1a.nsg13_hv_pmos[ids] + @n.xhi.xi2.xint.xp.xml2a.nsg13_hv_pmos[ids]
let load_hi = load_hi + @n.xhi.xi2.xint.xp.xml1ta.nsg13_hv_pmos[ids] + @n.xhi.xi2.xint.xp.xml2ta.nsg13_hv_pmos[ids]
let node_hi = @n.xhi.xi2.xint.xp.xmsc.nsg13_hv_pmos[ids] + @n.xhi.xi2.xint.xp.xmstc.nsg13_hv_pmos[ids]
let follower_hi = @n.xhi.xvc.xmf.nsg13_hv_pmos[ids] + @n.xhi.xvc.xmft.nsg13_hv_pmos[ids]
let pullup_hi = @n.xhi.xvc.xmu.nsg13_hv_pmos[ids] + @n.xhi.xvc.xmut.nsg13_hv_pmos[ids]
let delta_hi = v(VDD)[last] - v(xhi.vc)[last]
let v1_hi = v(inp_hi)[last] - v(inn_hi)[last]
let v2_hi = v(xhi.x2p)[last] - v(xhi.x2n)[last]
let v3_hi = v(xhi.x3p)[last] - v(xhi.x3n)[last]

wrdata nrl_lo.txt cross_ov_lo diode_ov_lo cross_sat_lo diode_sat_lo load_lo node_lo follower_lo pullup_lo delta_lo v1_lo v2_lo v3_lo
wrdata nrl_hi.txt cross_ov_hi diode_ov_hi cross_sat_hi diode_sat_hi load_hi node_hi follower_hi pullup_hi delta_hi v1_hi v2_hi v3_hi
.endc
.end
