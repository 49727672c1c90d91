# Design failures

Each entry is a failure met while the circuit and its benches were built, with its cause and the fix
now in the project.

## Cascoded cross device left a residual conductance of 1 uS

The first nrl_int had the cross-coupled NMOS output cascoded, as the plan drew it. The integrator's DC
gain came out at 34 dB with the NRL off, not the expected 49 dB. The cross device then sat at
VDS = 0.41 V while the diode sat at VDS = VGS = 0.85 V, so channel-length modulation gave the cross
device 1.4% less current and gm than the diode. That gm difference (0.97 uS) acts as a conductance on
the node, four times the diode's gds. The cross device now has its drain on the node, at the diode's
VDS, so the two gm match and the residual is the two devices' gds (0.47 uS). The plain gain is 43 dB
at typical.

## Off twins loaded the node more than on ones

In low range the twins' drains fall to 0 V, so the twins sit in triode with more gate capacitance than
in saturation. Each integrator node carried 68 fF more in low range, which raised the cutoff ratio by
0.4%. A MOS capacitor on each node (nrl_int) and on each gate of the output stage, its source and drain
on RNGB, now inverts only in high range and matches the two ranges within 1 fF.

## The RANGE keeper made the operating point hard to find

bias_tree first restored the RANGE level with a PMOS keeper around the first inverter. With the
filter in high range, Newton iteration, gmin stepping and source stepping all failed, and a deck with
two filters also stopped with 'timestep too small' during the supply ramp. The first stage is now an
NMOS against a weak, long PMOS pull-up, with no loop; it draws under 1 uA only while RANGE is high.

## A failed operating point came back as an unsettled state

Even without the keeper, ngspice's Newton, gmin and source stepping do not always converge on the
whole filter. Its last fallback, a 10 us transient, then returned a state with every integrator node
near 9 mV, and the AC analysis ran on it without an error. Every bench that needs an operating point
now takes it from a transient from rest at full supply (`optran 0 0 0 0.2u 60u 0`, 40 us in
intgain), and the ac bench checks that point against the state its own supply-ramp power-up reaches
(within 2 mV; 0.1 uV at typical).

## Mismatch offset read as a latch

The step bench first called a filter latched when its idle output exceeded 1 uA. Mismatch sample 25
at typical has an idle output offset of 1.13 uA with every integrator within 9 mV of balance, which
is a healthy filter: over 40 samples the offset has a standard deviation of 0.37 uA. A latched
integrator drives its nodes hundreds of millivolts apart and saturates the 20 uA output, so the
criterion is now 50 mV on any integrator's state or 5 uA on the output, and the largest idle offset
is printed as idle_out_ua.

## The integrator gain bench sat off the filter's bias

The first intgain bench fed the integrator from unit pairs gated by plain diodes at 10 uA. Its node
then sat 6 mV above the filter's, because in the filter the incoming pairs' gates are integrator nodes
that also carry the NRL loads' current. The driving pairs are now gated by a driver integrator
terminated by its own two output pairs, whose nodes are loaded exactly as a filter node is. The bench
prints the integrator's offset from the driver's node and fails beyond 5 mV. With the whole filter in
the same deck, the driver's node and the filter's int2 node agreed within 25 uV at ss_cold; the
filter was then taken out of the bench, which it slowed from 26 s to 60 s.

## Slow matrix factoring at the cold corner

At ss_cold the power-up transients of ac and step took 89 s and 118 s, against 20 s and 34 s at
typical, with the same number of time points: SPARSE spent ten times longer factoring the matrix.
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
from 670.7 to 666.0 kHz and the cutoff ratio from 2.019 to 2.029 on the schematic.

## Layout wiring taken before the rows had their heights

The first draw of nrl_int took device terminals before the rows had their final heights, so every
wire stub started from row height zero and metal1 stubs of different rows overlapped: over a hundred
DRC errors and shorts in LVS. tools/layout.py now works out the track spans first and takes the
terminals again from the placed rows.

## PMOS islands too far from a well tie

With an n-well tie after every fourth source island, the middle islands of the PMOS array were more
than 20 um from a tie (latch-up rule LU.a). The array now has a tie after every second island,
placed symmetrically about the array's axis.
