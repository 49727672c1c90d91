# Design failures

Each entry is a failure met while the circuit and its benches were built, with its cause and the fix
now in the project. Its figures are from the runs of the work recorded with the commit that the entry
names, on the cells of that time: schematic until nrl_int and int2 were drawn (7fb53da), and with
the drawn cells extracted from then on unless the entry says schematic. Figures before c4168c9
precede the re-centred ladder.

## Cascoded cross device left a residual conductance of 1 uS

The first nrl_int had the cross-coupled NMOS output cascoded, as the plan drew it. The integrator's DC
gain came out at 34 dB with the NRL off, not the expected 49 dB. The cross device then sat at
VDS = 0.41 V while the diode sat at VDS = VGS = 0.85 V, so channel-length modulation gave the cross
device 1.4% less current and gm than the diode. That gm difference (0.97 uS) acts as a conductance on
the node, four times the diode's gds. The cross device now has its drain on the node, at the diode's
VDS, so the two gm match and the residual is the two devices' gds (0.47 uS). The plain gain is 43 dB
at typical (schematic, 9c41705).

## Off twins loaded the node more than on ones

In low range the twins' drains fall to 0 V, so the twins sit in triode with more gate capacitance than
in saturation. Each integrator node carried 68 fF more in low range, which raised the cutoff ratio by
0.4% (at typical, schematic, 9c41705). A MOS capacitor on each node (nrl_int) and on each gate of the
output stage, its source and drain on RNGB, now inverts only in high range and matches the two ranges
within 1 fF.

## The RANGE keeper made the operating point hard to find

bias_tree first restored the RANGE level with a PMOS keeper around the first inverter. With the
filter in high range, Newton iteration, gmin stepping and source stepping all failed, and a deck with
two filters also stopped with 'timestep too small' during the supply ramp. The first stage is now an
NMOS against a weak, long PMOS pull-up, with no loop; it draws under 1 uA only while RANGE is high.

## A failed operating point came back as an unsettled state

Even without the keeper, ngspice's Newton, gmin and source stepping do not always converge on the
whole filter. Its last fallback, a 10 us transient, then returned a state with every integrator node
near 9 mV, and the AC analysis ran on it without an error (schematic, 9c41705). Every bench
that needs an operating point now takes it from a transient from rest at full supply (then
`optran 0 0 0 0.2u 60u 0`, 40 us in intgain; 50 ns steps over 20 us since the entries below), and
the ac bench checks that point against the state its own supply-ramp power-up reaches (within 2 mV;
0.1 uV at typical then).

## Mismatch offset read as a latch

The step bench first called a filter latched when its idle output exceeded 1 uA. Mismatch sample 25
at typical has an idle output offset of 1.13 uA with every integrator within 9 mV of balance, which
is a healthy filter: over 40 samples the offset has a standard deviation of 0.37 uA (step, 40
samples at tt, schematic, 9c41705). A latched integrator drives its nodes hundreds of millivolts
apart and saturates the 20 uA output, so the criterion is now 50 mV on any integrator's state or
5 uA on the output, and the largest idle offset is printed as idle_out_ua.

## The integrator gain bench sat off the filter's bias

The first intgain bench fed the integrator from unit pairs gated by plain diodes at 10 uA. Its node
then sat 6 mV above the filter's, because in the filter the incoming pairs' gates are integrator nodes
that also carry the NRL loads' current. The driving pairs are now gated by a driver integrator
terminated by its own two output pairs, whose nodes are loaded exactly as a filter node is. The bench
prints the integrator's offset from the driver's node and fails beyond 5 mV. With the whole filter in
the same deck, the driver's node and the filter's int2 node agreed within 25 uV at ss_cold; the
filter was then taken out of the bench, which it slowed from 26 s to 60 s (intgain, schematic,
a652ec7).

## Slow matrix factoring at the cold corner

At ss_cold the power-up transients of ac and step took 89 s and 118 s, against 20 s and 34 s at
typical, with the same number of time points: SPARSE spent ten times longer factoring the matrix
(ac and step at ss_cold and tt, schematic, a652ec7).
While the supply is low, and at -20 C with almost no leakage, the inner nodes of switched-off twins
and of unbiased blocks have no conductance to anything. A 1 pS shunt from every node to ground
(`option rshunt=1e12`, 3 ppm of an integrator node's conductance) brings both under 35 s with the
same figures. It is set for the whole step bench and only for the power-up transient of ac: with it,
the operating-point transient of ac stopped with 'timestep too small' at ss_cold, and with KLU in
place of SPARSE the step bench did too.

## Output cascodes shorted by a node name in the other case

The nrl_half subcircuit named the source node of each main output cascode `o1` and `o2`, beside its
ports `O1` and `O2`. SPICE node names are not case sensitive, so each cascode had its drain and
source on the same net and the main output pairs drove the next integrator's node uncascoded, while
the twins were cascoded. Every figure until then, and both design reviews, ran on that circuit. LVS
of the first drawn nrl_int, which draws the cascode, reported the port O1P two source/drain
terminals short of the schematic. The inner nodes are now `c1` and `c2`. At typical the cutoff moved
from 670.7 to 666.0 kHz and the cutoff ratio from 2.019 to 2.029 (ac at tt, schematic, 7fb53da,
before the ladder was re-centred).

## Layout wiring taken before the rows had their heights

The first draw of nrl_int took device terminals before the rows had their final heights, so every
wire stub started from row height zero and metal1 stubs of different rows overlapped: over a hundred
DRC errors and shorts in LVS (`signoff run signoff/int2.toml --only drawn`, 7fb53da). tools/layout.py now works out the track spans first and takes the
terminals again from the placed rows.

## PMOS islands too far from a well tie

With an n-well tie after every fourth source island, the middle islands of the PMOS array were more
than 20 um from a tie (latch-up rule LU.a). The array now has a tie after every second island,
placed symmetrically about the array's axis.

## The NRL cancelled 35 to 42% of the residual

With five diode-connected load replicas in vc_gen, VDD - V_C was 0.45 (ss_cold) to 0.66 V (ff_hot)
and the NRL lifted the integrator's DC gain from 42.3 to 46.1 dB at ff_hot: 35% of the residual
conductance cancelled at the weakest corner, 42% at the strongest (ac and intgain at the five
corners, `signoff run` of 2af6ffa, schematic). Every row passed, so no row
flagged it. Stronger loads would have overrun the load-current budget and starved vc_gen's follower;
the knob is VDD - V_C, which weakens the V_C-fed twin and adds no load current. Three attempts in
vc_gen, read at tt: two stacks gave VDD - V_C = 1.04 V, three stacks 0.79 V, four stacks 0.64 V
(ac at tt, schematic, 7fb53da). Three stacks give 0.68 (ss_cold) to 0.93 V (ff_hot) and cancel
53.5 to 70.1% of the residual over the five corners and both ranges (ac and intgain, `make test`
of 733192c, extracted; 53.5 to 70.2% in `make schematic` of the same commit); two stacks would
exceed the 75% ceiling at ss_cold, four leave ff_hot under 50%. Design rows nrl_cancel_lo,
nrl_cancel_hi, vc_delta_lo and vc_delta_hi now judge both at every corner.

## The gain bench read 0.3 dB low through its own V_C generator

The rebuilt intgain first gave the integrator under test a vc_gen of its own, while in the filter one
vc_gen feeds three integrators. With a lighter load the follower sat at another point and V_C moved,
enough to read the integrator 0.3 dB low (intgain, c4168c9). The drivers D and E now share the first bias with the
integrator under test (benches/gainrig.spice), so its vc_gen feeds three integrators as in the filter.

## Too many integrators on one bias would not find an operating point

A gain rig that hung every integrator of a rig, drivers, next stage and common-mode return, on one
bias tree and one vc_gen stopped in the operating-point transient with 'timestep too small'. The
NRL-on rigs now take two biases (drivers and the integrator under test on the first, next stage and
return on the second); the NRL-off rigs, with V_C at VDD, keep one.

## The operating-point transient stopped on a too small timestep

With 0.1 to 0.5 us steps, the operating-point transient of the gain benches stopped with 'timestep
too small' at some corners. intgain and int2gain take `optran` with 50 ns steps (20 us).

## The extracted integrator started off balance

At the first extracted run the operating-point transient ended with the integrator's nodes off
balance by up to a full step's worth: the extracted parasitics are not exactly symmetric and the
integrator had not settled when the transient ended. The idle level before the first step is now as
long as a level (5 tau of the strongest corner), and the bench still checks the node offset (5 mV).

## Power-up inside the gain transient failed

Ramping the supply inside the gain bench's transient, to take the operating point as the ac bench
does, failed on the gain rigs. The gain benches take the operating point from `optran` at full
supply and start the transient from it; power-up with and without IREF stays with the step bench,
which runs the whole filter.

## Every mismatch sample of the lone integrator saturated

The first `make intgain-spread` ran intgain over 40 mismatch samples, and all 40 failed: the
integrator under test sat 99 to 187 mV off the filter's node level with its output pair switched
fully to one side. Alone, an integrator with 51 dB of gain turns the tens of nA of mismatch current
on its nodes into more than its whole swing; in the filter the terminations and the ladder hold it.
intgain now nulls that current: a first operating point with a 1 kohm strap across the integrator's
nodes measures it, a constant current source then carries it and the strap is lifted (1 fS), so the
gain is measured about the balanced state. At the nominal corners the figures did not move (tt
51.395 dB before and after, intgain at tt, extracted, c4168c9).

## The ac bench's operating point failed at fast transistors with slow passives

At the crossing ff_cold_wcs (ff, 3.6 V, -20 C, wcs passives) the ac bench's operating-point
transient, `optran` with 0.2 us steps over 60 us, stopped with 'timestep too small', and the nrl
bench's supply ramp with 0.5 us steps did too. 0.1 us or 0.05 us steps pass there, 0.2 us over
120 us does not (`make crossings` of 209745f). ac now takes 50 ns steps over 20 us, as the gain
benches do, and nrl 0.2 us steps; at the five locked corners the figures are the same as before
(tt 659.52 kHz either way, ac, extracted, c4168c9 before the ladder was re-centred). After the
ladder was re-centred, the thd bench's operating-point transient, still at 0.2 us steps, stopped the
same way at ss_cold and ff_cold in `make test`; thd and dr now take the same 50 ns steps over 20 us,
and thd reads -73.5 to -76.4 dB at the five corners (`make test` of 733192c, extracted).

## The extracted cutoff sat 1.6% under its target

After nrl_int and int2 were drawn, the low-range cutoff at typical on the extracted cells was
659.5 kHz, 1.6% under the 670 kHz that tools/ladder.py had set on the schematic, and the response at
2 fc was 0.55 dB off the Butterworth shape (ac at tt, extracted, 7fb53da): the drawn nodes carry
more capacitance than the estimated wire loads. `make ladder-extracted` first failed because tools/ladder.py handed ngspice a
relative path from its temporary folder; with that fixed it moved C1 from 52.30 to 53.36 um, C2
from 49.35 to 48.99 um and C3 from 49.10 to 46.58 um, for 670.0 kHz at typical (ac at tt,
extracted, c4168c9).

## The step bench's late reference stopped the schematic run

`make schematic` of 95d7a5a stopped the step bench at tt and ff_cold with 'timestep too small'
about 2 us after filter b's reference came on, while the extracted cells ran through. The reference rose from
0 to 1 uA in 0.1 us at 30 us. A 1 us edge mended tt but not ff_cold; a 5 us edge, 20 ns in place
of 50 ns as the largest time step, or a 10 pS in place of a 1 pS shunt each mend ff_cold. The bench
keeps its 50 ns, which the 40 mismatch samples pay for, and takes the 5 us edge, which is still a
reference that arrives 20 us after the supply (step at tt with the 5 us edge, 733192c: settle
2.27 us and 317.0 uA, schematic and extracted alike).

## The NRL loads draw more than 3% of the node's current at 3.6 V

The cross loads and their diode twins draw 4.71% of the node's 40 uA at ff_cold (nrl, schematic,
`make crossings` of c4168c9), against the plan's 3% at 3.6 V. Cause: the cross load's gate sits on the node at about 0.85 V and
its source on VDD, so at 3.6 V it runs 2.09 V over threshold, and a strong-inversion device gives
only gm/I = 2/V_ov. The net negative conductance is about beta x (VDD - V_C), the current about
beta/2 x (V_ov^2 + (V_ov - (VDD - V_C))^2), so at equal cancellation a weaker load needs a larger
VDD - V_C: 3% at ff_cold needs about 1.05 V there. Three attempts, each a copy of the cells with a
third 0.3/10 um device in series in every load stack, twin stack and vc_gen replica stack (beta
2/3), run by `signoff sim crossings/rebrin.toml nrl` and `intgain` with `--schematic`:

| replica stacks | VDD - V_C (V) | load share at ff_cold | cancelled (low range) | verdict |
|---|---|---|---|---|
| 2 | 1.22 (ff_cold) to 1.55 (ff_hot); ss_cold not measured | 2.63% | 64.1% ff_cold, 67.4% ff_hot, 78.0% tt; ss_cold high range 90.2%, low range not counted (no return to idle) | over 75%, V_C over budget; nrl's power-up stopped on a too small timestep at ss_cold |
| 3 | 0.92 (ss_cold) to 1.18 (ff_hot) | 2.93% | 46.3% ff_cold, 49.1% ff_hot, 56.4% tt, 65.6% ss_cold | under 50% at both fast corners, V_C over budget |
| 4 | 0.74 (ss_cold) to 0.97 (ff_hot) | 3.13% | 37.0% ff_cold, 51.3% ss_cold | under 50%, share over 3% |

No stack count meets the cancellation window, the 3% and the 0.6 to 0.95 V budget together, because
the replica's VDD - V_C spreads 1.3 to 1.4x over the corners while the load share needs the most at
ff_cold. The cells keep two devices a stack and three replica stacks (53.5 to 70.1% cancelled,
`make test` of 733192c, extracted; 4.71% at ff_cold); the share stays listed in signoff/pending
(nrl_load_current).

## The high range's operating point was taken in the low range

The first one-filter ac bench, before c3399a3, kept the supply level as a vector of the power-up
transient's plot and used it to raise RANGE after the low-range AC. By then another plot was
current, so ngspice reported '&supply: no such variable', left RANGE low and went on: the second
operating point and AC were the low range's again (ac at tt, extracted). signoff voided the run on
that error. The level is now kept in a control variable, and post.py checks RANGE against VDD at the
end of each range's transient and in each operating point, so that such a run fails even without
an error message (tests/test_post.py, Ac.test_range_not_switched_fails).

## One filter's power-up stopped on a too small timestep

With one filter in place of two, the ac bench's power-up transient, still at 0.5 us steps, stopped
with 'timestep too small' at node vdd 6.9 us into the supply ramp (VDD near 2.3 V) in 13 of 40
mismatch samples at typical (`signoff sim signoff/rebrin.toml ac --corner tt --samples 40` at
c3399a3, extracted); the two-filter bench had passed all 40 with the same steps. The transients
alone, rerun with 0.2 us steps, passed in all 40 samples and at tt, ss_cold and ff_cold, as did
0.1 us steps, the shunts off, or a tighter charge tolerance in the failing sample. The power-up now
takes 0.2 us steps; the three corners ran in 154 s of CPU in place of 257 s with 0.5 us steps.

## The first logic rail and power-down logic would not simulate

The first always-on rail for the VDD-domain logic (VL) was a weak-inversion beta multiplier of
80 nA with a start-up circuit, and the first power-down logic held its enable in a latch with 70 nA
keepers and drove the header's gate from a second latch on VDD. Every bench of the whole filter
then needed chgtol = 1e-16 to pass its transients; the operating-point transient of ac took three
times as long as before, intgain's did not finish in 14 minutes, and the off bench still stopped on
a too small timestep at PD's edges at some corners. VL could source only its 160 nA, so each edge
of a level shifter pulled it down by 0.15 V and more. VL is now one nmos diode under VDD (vl_gen),
which sources whatever an edge asks; the enable is a reference unit against a weak pull-up from
VDD, with no latch; the header's gate is pulled down by two reference units through a clamp diode
and up by a weak pmos gated at VL, so a lost reference and PD turn the tree off by the same path.
No bench needs chgtol now (off bench, ac, step and intgain at tt; off at the five corners).

## The first shifter reset and detector loaded the logic rail

The first lvl_up reset its latch to the default through a stack that conducts while VDDD is absent
(a gate at VL over a diode to VDDD). It conducts whenever VL exceeds VDDD by two thresholds, which
VL's spread over the corners reaches, and the first detector built on the same device loaded VL by
about 0.3 uA while PD was high (off bench, tt). ABS now comes from vddd_det, where VDDD itself pulls
a node down against a single long pmos from VL (50 to 150 nA) and two inverters buffer it.

## A series pair of long pmos let its middle node float

vddd_det's first pull-up was two 0.3/80 pmos in series with their gates at VSS. While VL was still
under a threshold at power-up both were off, and the node between them reached -5.2 V in the off
bench at tt, which the gate-stress figure read as 5.17 V. One 0.3/100 device now stands for the pair.

## Long latch pmos dragged the shifter's node under VSS

lvl_up's latch first had 0.3/20 pmos. When the latch turned, the gate charge of the long device that
turned on pulled the node it drives 0.3 V under VSS, and the off bench stopped on a too small
timestep 0.1 us after PD fell (ss_cold and ff corners). The latch pmos are now 0.3/2, which the
1.08 V inputs still beat by four times; the shifter's delay fell from 60 to 180 ns to 6 to 14 ns.

## The parked VBNC fed the collapsed supply backwards

Off, VBNC was first held at VL. The vbnc source XMV0 and its cascode XMV1 then conducted backwards
from VBNC into the collapsed VDDI, and the filter drew 1.4 to 5.5 uA with PD high (off bench, five
corners). VBNC is now parked by an nmos from VL gated by OFF, a threshold under VL, where XMV0 and
XMV1, whose well is at VDD, stay off; the off current is 0.37 to 1.08 uA.

## Sinks switched at their gates toggled the bias tree

The first power-down disconnected the mirror sinks by switching their common gate between IREF and
VSS. Reconnecting about 8 pF of gates to the IREF pin pulled the pin down until the 1 uA refilled
them, the enable read the dip as a lost reference, and the tree turned off and on again for 30 us
after PD fell (off bench, tt). The gates now stay on IREF and each sink is cut from its line by a
pmos switch at its drain.

## VH overshot when the filter came back on

VH's feed was gated by VBP, which sits near VSS while the tree is off. When PD fell, VDDI rose ahead
of the bias lines, the feed ran fully on, and VH with RNG reached 3.37 V at ff_hot, over the rating
(off bench). The feed is now a long device gated from the header-gate clamp, whose current is
bounded whatever VBP does.

## A VL glitch moved both DAC outputs by 6%

The first tune_dac had a dummy switch gated by VL in its reference diode and a VL-gated pass switch
between the reference and the array's gate line. Every edge of the master's output drew charge from
VL, and the gate capacitance of those switches coupled the glitch into the 6 pF gate line, where a
2 mV step is 5% of a unit's current in weak inversion: IREFT and IREFM moved together by up to 6%
at each edge (master_osc, tt). No switch or logic line touches the gate line now: power-down opens
the array under its cascode (XSWP, 2u/0.45u, so that little of VL reaches the cascode's source) and the
dummy switches are gone, their drop being microvolts. The outputs' ripple fell to 0.2%, and the
master's VL latch was made to draw no static current (next note).

## The master's output latch loaded VL with a crowbar current

The OSC latch first had 0.3u/10u pull-ups, so its falling node crossed the output inverter's
threshold slowly and the inverter drew about 30 uA for 50 ns at each edge; with the interim VL's
1 Mohm source VL sagged by 150 mV each time. Pull-ups of 0.5u/1u against 2u/0.5u pull-downs make the
edges fast. VL is now one nmos diode under VDD with 2.4 pF (vl_gen), which sources such edges.

## The DAC's cascode gate left the PMOS mirror in triode

The output mirror's cascode gate came first from two diodes fed a fixed 0.2 uA. The mirror's
overdrive grows 1.6 times from code 0 to code 63 and with slow process, so at ss and code 63 the
diode XPD had less drain voltage than overdrive, and one of the two diode stacks, whose well sat at
VDD, pulled the gate so low that the cascodes left saturation. The gate now comes from a diode at four
times XPD's density fed a quarter of the DAC's own sum (XPBM), so it follows the code and the
corner: XPD keeps about its overdrive of drain voltage everywhere.

## The bench's IREF source lost 1.3% into its own resistance

The master bench read s(17) = 0.987 against 1.0007 in a bench with no shunt. The DAC's input sits at
1.3 V (its reference is a cascoded diode), and the bench's 100 Mohm source resistance takes 13 nA of
the 1 uA. The DAC was right; the benches now divide the outputs by the current that enters the IREF
pin (sense source vin), and s(17) reads 0.9997 to 1.0005 over the corners (dac).

## The master stopped on a too small timestep at its flips

The master's transient stopped with 'timestep too small' at comparator flips, at random points that
moved with every change of step size, output step or option, and blamed a high-impedance node (the
reference node, or VDD through its 1 ohm). Gear of either order, trap, KLU, relaxed tolerances and
larger shunts did not cure it; the cells' devices have no voltage limiting in their compiled model,
and a large step into a fast regenerative edge did not converge. Three changes in the circuit cured it
at the five corners, each found by removing parts of the cell: 10 fF on the output latch's nodes
(with 3 fF the latch's own flip failed), 10 fF on R, RB and the steering sources, and bleeds in
stages 2 and 3, whose cross-coupled loads otherwise let a node float to VDD (ff_cold). The bench
also limits the step to 2 ns; with 3 ns ff_cold still failed. The master bench therefore takes about
3 minutes a corner.

## The master's ramp and threshold first came from NMOS sinks

The first master sank I_R and M I_R through NMOS units of 320 um2 each, for M's matching. Their
gate line carried 4.5 pF and was charged by 1 uA, so after TEN the master needed 8 us before its
second period was right. PMOS units from the bias tree's own VBP and VBPC, steered by PMOS pairs
whose sources sit near 1 V, need no line of their own and match better for their area (the kit's
PMOS mismatch coefficient is 4.5 against 7 mV um); the master now oscillates 2 us after TEN
(the bias tree's start) and its second period is settled.

## The comparator first spent 40 ns in its last stage

With a cross-coupled latch on R and RB, large steering devices and 1 uA into 40 fF, R and RB took
30 ns to cross after the chain had decided (t_d 43 ns, 4 t_d / P about 5%). A diode-loaded fold with
small steering devices, stage-2 and stage-3 loads with a 0.5 cross ratio and the common-gate input
that keeps the o1 pins' 35 fF off the gain nodes bring t_d to 5.6 to 6.5 ns (0.59 to 0.83% of P).
A latch at R and RB is not needed for the thresholds' accuracy: against the latch version the period
changed by 0.08% more than four times the change of delay.

## P fc moved 1.6% with the corner

With a threshold of 2 uA (v swinging +-28 mV) P fc was 1.65% low at ss_hot and 1.56% high at ff_cold
against tt, code 17, and with the codes' own spread (the mixer's fixed conductance against a scaled
g, -0.3 to +0.5% at tt) ss_hot at code 0 reached -2.07%, past the 2% budget. Three attempts:

| attempt | change | ss_hot, code 0 | ff_cold, code 63 |
|---|---|---|---|
| 1 | the master's VC loaded like the filter's (four dummy nrl twin stacks), VC then 36 mV lower, as the filter's | no change in P (0.02%) | not run |
| 2 | threshold and ramp halved (+-14 mV) | -3.0% | not run |
| 3 | threshold and ramp 1.5 and then 2 times (+-42, +-56 mV) | -1.71%, -1.74% | +1.73% |

The filter's g falls a little faster than the master's with slow process and heat (the model bench's
block runs on the filter before the tuning blocks give -13.2% at ss_hot against tt, the master
bench -12.5%, both extracted); the master's output pair compresses
more at a larger swing, and more so when hot, which lengthens its period where the filter is slow.
Attempt 1 was taken out again. The master keeps the 4 uA threshold (+-56 mV): 1.74% at ss_hot and
1.73% at ff_cold are the worst over the three codes (master, every corner, extracted).

## A 1 ohm series resistor on VDDD stalled the solver

The benches first fed VDDD from its source through 1 ohm, as VDD. The logic supply carries almost
no static current, and the solver's current tolerance (1 pA) on the source's branch then asks for
picovolts across that ohm: the dac bench stopped on a too small timestep on VDDD at 7.9 us, at
every setting of the time step tried (dac, tt). VDDD is now the source itself in every bench
(benches/logic_ties.spice, dac, master); the off bench, which ramps VDDD away and back, keeps its
resistor and passed.

## The dac bench stopped at the shifters' edges

With the codes driven through the real shifters from VL, the dac bench stopped on a too small
timestep at VL at the first code edge (6.0 us, tt), with gear or trapezoidal integration, 10 ns
steps, 1 pF more on VL or a 1 pS shunt. trtol = 1, as in the off bench, keeps the steps across the
edges small enough (dac, tt, 12,935 points).

## The first codes read the reference's start-up

Code 0 began 2 us after the supply; s(0) read 0.24% high and s(2) 0.5% low, a step of 2.70% (1.61%
of cutoff, over the 1.45% limit), because the reference and the bias trees that load the DAC were
still settling. Code 0 now begins at 14 us: the largest step is 2.35% (1.41% of cutoff) and the DNL
0.05 LSB (`signoff sim signoff/rebrin.toml dac --corner tt --samples 0`, the DAC and the trees
as schematics).

## Four times the reference area slowed the master's start and the trees' settling

With every lower device on IREF at four times its first area (about 4,000 um2 of gate on a node fed
by about 1 uA), the bias tree's reference node settled with a time constant of 1.9 us after a
step of its current (tree alone, tt, 1 to 0.71 uA), the master oscillated only 8 us after TEN rose,
and its period was still 3% short 11 us later. The master bench's windows, 11.5 us long after a
1.5 to 4 us wait, then read the product P fc 10.8% off its tt value and t_d as 387 ns. Now only the
reference diode and the vbp sinks, which set every integrator's current, keep four times the area;
the sinks for vbpc, vc_gen, the enable and the header gate went back to their first size (same
W/L), and the time constant is 1.3 us. The master bench waits 16.5, 11 and 6 us after TEN and each
code change before it measures. The controller must drop the periods of that wait too, not one
period only.

## An ac command for each frequency took an operating point each

tools/ladder.py read the response at four frequencies with four ac commands, each of which found
its own operating point by a 60 us transient; with the tuning blocks in the top one run took over
10 minutes on a loaded machine, past the tool's time-out. One sweep by octaves from fc / 1024 to
2 fc now takes one operating point. That operating point's transient, 60 us in steps of 0.2 us,
then still ran for minutes without finishing; 40 us in steps of 0.05 us, as in the ac bench, takes
about a minute. KLU in the ladder's deck stopped on a singular matrix in the master's bias tree
during that transient; the ladder keeps the default solver.

## The power-up ramp stopped near its end

ac's first transient, the power-up in the low range, stopped on a too small timestep at 9.2 us with
the tuning DAC and the master in the top (tt), where its steps were free to grow to 2.4 us. Steps of
at most 0.5 us pass.

## VH starved at ss_hot: the high range lost its cutoff ratio

The off state's bias tree fed the range rail VH from VDDI through a 0.3/20 um pmos gated at na1, so
that VH could not overshoot as the tree came on. At ss_hot (3.0 V) that feed ran in triode at
0.45 uA, the three diodes under VH sat at 0.655 V each, and VH at 1.97 V against 2.52 V before the
off state (ac, ss_hot, extracted). The twins' switches then had 1.1 V of gate drive instead of
1.66 V: the high-range cutoff read 986.5 kHz (1076.7 before), the cutoff ratio 1.856 against the
specification's 1.90, and intgain's high-range gain 30.6 dB (`signoff sim signoff/rebrin.toml ac
intgain --corner ss_hot --samples 0`). With the feed at 0.3/4 um the ratio reads 2.0197 and the
high-range gain 52.9 dB at ss_hot, and the largest gate voltage in the off bench is 3.225 V at
ff_cold and 3.247 V at ff_hot (3.232 and 3.255 V with the long feed; `signoff sim
signoff/rebrin.toml ac intgain off` at those corners, no mismatch, extracted nrl_int).

## The stronger VH feed put the master 0.5 uA over its budget

The VH feed of 0.3/4 um (the note above) draws its current in every bias tree, the master's too,
whose range rail is only there to hold its twins off. In `make test` of 860627e the master read
150.53 uA at ff_cold, against 147.13 uA with the 0.3/20 feed (`signoff sim signoff/rebrin.toml
master --corner ff_cold --samples 0`, the same cells otherwise) and the 150 uA budget. Both figures
were means of points (the next note). Averaged over time the master draws 149.73 uA at ff_cold and
141.3 to 148.6 uA at the other corners (`signoff sim signoff/rebrin.toml master off dac --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at 9f4f8f8, the cells of 860627e): the row holds,
with 0.27 uA to spare.

## Window means of points misread the master's currents

The posts of dac, master, off, step, intgain and int2gain averaged each window as the plain mean of
its transient points. ngspice crowds its points at every edge, and at the master's flips its steps
fall under 0.2 ns: in the code-17 window at ff_cold, 10.6% of the 5194 points cover 0.33% of the
time, and the flips' current transients counted about 30 times over. The master bench printed IREFM
up to 1.61% under IREFT (ff_cold), s(63) 1.7360 against the dac bench's 1.7851, and the master's
current 150.53 uA, over its row. Fix: one window mean over time (benches/window.py: the trapezoid,
the waveform interpolated at the window's ends), which every post imports. The same run then reads
IREFM against IREFT within 0.006%, s(63) 1.7855 and 149.73 uA at ff_cold (run in the note above);
periods, cutoffs and delays come from crossings and did not move. Elsewhere the dac bench's current
with PD high moved most (0.203 to 0.137 uA at ss_hot), its cutoff step by under 0.01 points;
intgain's gains by under 0.001 dB, and step's figures only in the sixth digit of its idle output
offset of about 1 fA (post.py re-run on the run folders of a `signoff sim` of every bench at the
five corners at 852fab8).

## The corners' transients stopped with the tuning blocks in the top

With the DAC, the master and the shifters in the top, the power-up ramp of ac and step stopped on a
too small timestep at ff_cold (4.4 us, VDD about 1.6 V), and so did the transient from rest that
finds the operating point in ac, thd, dr and model (`signoff sim signoff/rebrin.toml ... --corner
ff_cold --samples 0`, extracted nrl_int); intgain's did the same at ss_cold with the off state's
bias tree, and ran 30 minutes without finishing in another try. Shorter maximum steps (0.1 us) did
not help, nor did KLU's absence. trtol = 1, as the off bench already had, carries every one of them
at every corner and in 80 mismatch samples (`make test` of 860627e).

## The top's plain operating point needed ngspice's transient fallback

A plain `op` of one filter (the ac bench's interfaces, code 17, TEN and PD low, 1 pS shunts) failed
in gmin and source stepping and fell back on the transient op (design review R33). Block decks with
a sweep of the shunt conductance from 1 mS down (a dc sweep of B-source shunts on every node) found
four second states on the way. In the bias tree, nfb is pulled up from VH, whose feed is a few uA:
with nfb halfway, the range drivers' through current held VH at 1.4 V, which held nfb down (fold near
0.1 uS at tt). XMLA now lifts nfb from VDDI as soon as VH sags (at most 0.4 uA, RANGE high, ff_hot).
The master, off while TEN is low, had three: its integrator, with no bias, held two leakage states
through its cross devices (XP, XN now held at VSS by TENB); its VL latch had both pull-downs off (la
now reset by TENB, OSC idles low); IREFM's only path was the master's diode at no current (now held at
VSS by TENB in tune_dac). ON now also falls with PD directly rather than only through REFN's weak
pull-up. The bias tree alone (with vl_gen and vc_gen) then converges plainly at the five corners, in
both ranges and at shunts of 10 nS to 1 pS (50 of 50 cases); the DAC, master and shifters alone, with
VDDD present, in 9 of 10 (1 pS and 0.1 nS; ff_cold at 1 pS fell back).

The whole top still does not, and which corners converge changes with any small change. ngspice's
gmin stepping adds its conductance to every internal node of the kit's PSP devices too, gates
included: at 0.1 uS the 1 uA references, the weak pull-ups (XMEU, XMAU, XMJI, vddd_det's XMU) and VL
carry the gates of their loads, so the path passes through states in which the trees, the master and
the shifters' defaults turn on and off. With the cells above, `signoff sim signoff/rebrin.toml op`
(no mismatch) converged plainly at ss_cold, ff_cold and ff_hot in both ranges and at tt and ss_hot in
the low range only; 1 of 10 mismatch samples at tt converged in both ranges, and in one the transient
fallback stopped on a too small timestep. Replacing VL by an ideal source proportional to VDD made the
three failing scratch decks converge; a 5 uA extra sink on VL, or an ideal VL behind 10 kohm, did
not, and 100 kohm did, so the rail is part of it but not alone.

Attempts that did not hold, each on the scratch decks of the top at the five corners:
- a strong nfb pull-up (1/1 um from VH): the bias tree converged, but in the high range its current
  starved VH to 1.4 V;
- nfb's pull-ups gated by nf: the fold moved, it did not go;
- a floor for VH (an nmos from VDDI gated at VL): the low state stayed, at VL less a threshold;
- XMAU gated from an inverter on OFF with a diode floor, to hold the header off firmly in power-down:
  the filter's own tree then failed at 21 of 30 shunt and corner cases, against 2 without it;
- VBP and VBPC tied to VDDI by nmos gated at GA: the master's block runs failed at 6 of 10;
- the header held off by a pmos whose gate a PD-gated chain pulls to a diode level (XMAU's weak
  pull-up on that gate, 20 to 100 nA): the master stayed off along the whole path, but the filter's
  header then came on only near 10 nS and the step folded; with a 0.1 to 0.7 uA pull-up the power-down
  current grows by up to 0.7 uA a tree; with the pull-up gated at GA every case failed;
- lvl_up's inb held at VSS by ABS while VDDD is absent: while VDDD is present the homotopy's spurious
  ABS fought the input inverter and fewer cases converged; left out.
- Newton from the settled state: every node of the top given a `.nodeset` at the value that the
  power-up transient settles to (tt, high range, 1 pS shunts), and gmin and source stepping turned
  off. The first iteration already put nan on the supply node ("node vdd is nan"), and KLU reported
  the matrix singular at the rppd loads' internal node (the kit's rppd model carries a thermal node of
  its own). With the two rppd loads replaced by ideal resistors the singular warning went,
  the nan did not. A state that a transient reaches and holds is not a point that ngspice's DC
  Newton can start from in this top; the cause was not found. The runs were scratch decks outside the
  project, not kept.
The late-VDDD transient at ss_cold and ss_hot with 1 pS shunts was not rerun with these cells; the
off bench now runs its late VDDD at 1 pS at every corner (doc/off_state.md).

## RNG rose with VH in every low-range start

With RANGE low, RNG followed VH up to 1.19 (ff_hot) to 1.57 V (ss_cold) for about 0.3 us at each
start (step bench, both filters, at 9.3 to 9.65 us in filter a at tt) before it fell back: the
range input's node nfb rises only through the two 0.3/10 pmos from VH, under 1 uA, and lagged VH by
up to a volt, so the driver's pmos passed VH to RNG. The twins of every integrator, of vc_gen and of
the output stage turned half on and off again, and the transient spent about 100 time points a
start on their nodes. Fix: 0.1 pF from VH to nfb (XCF), which lifts nfb with VH; RNG now peaks at
0.28 to 0.41 V, under the twins' thresholds. vc_gen's twin follower drain, left floating in low
range between the follower and its open switch, jumped by 0.9 V at each start; a small pmos gated
by RNG now holds it at VC (XMFK). The step bench's time points fell 5 to 7% and its CPU time 5 to
17% over the five corners (`signoff sim signoff/rebrin.toml step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0`, the runs' decks rerun with rusage), settle_us, idd_ua and step_out_ua the same to four
digits.

## The dac and master benches stopped at ff_cold after the start-up devices

In .ci/run on a clean clone of efcf7be, the first run with the bias tree's XMLA and XCF, vc_gen's
XMFK and the master's TEN holds together, two ff_cold runs stopped on a too small timestep: the dac
bench at VL at 36.01 us, on a shifter's edge, and the master bench's oscillator deck at 59.19 us, on
a flip in the code-63 window ("trouble with node vdd"); every other corner of both ran through, and
the same decks had run at ff_cold on the cells before these devices. The dac deck now carries 1 pS
from every node to ground, as the off and step benches do: it then runs through at ff_cold, and
so does the same deck with 50 ns steps and no shunts, with s(63) 1.7851 against 1.7850 and the
cutoff step 1.4100 against 1.4103% (the CI run's deck rerun both ways). The master's deck now
takes steps of at most 1 ns: at 2 ns it stops at that flip, at 1 ns it runs through (381 s of
analysis against about 300 s), with 149.75 uA at code 17, under the 150 uA budget. Both are
settings of the benches; the flips that need such short steps are the design review's R32, for the
master's repair.

## Figures that moved with the faster benches of 057f9e4

The step bench now runs its two filters in two decks, one filter each, and the ac bench takes its
operating points without its own power-up transient (the op bench's row op_transient checks them at
the corners). Against the two-filter step deck on the same cells (`signoff sim signoff/rebrin.toml
step --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` at bf4cd4b) the settling time moved by
at most 0.0001 us and the output step not at all at the five corners (.ci/run of 057f9e4); the idle
supply current read 0.16 uA (0.05%) higher at ff_hot and 0.01 uA at ff_cold, and the same to
0.001 uA elsewhere. Each filter has its own supply source in both decks, so the move comes from
the time grid, which the other filter no longer shares; it was not traced further. The ac bench's cutoffs, attenuations, voltages and
currents read the same to the sixth digit at tt with and without the power-up transient, and its
operating points within 0.5 nV (the CI run's deck of efcf7be rerun without the transient).
