# Tuning DAC and master oscillator

The background loop sets the low-range cutoff against the crystal clock. A 6-bit code scales the
reference current of the filter and of a master relaxation oscillator, whose period the controller
counts in clock cycles. tune_dac makes the two scaled references; tune_osc is the master. The loop
relies on the master's period P times the filter's cutoff fc staying constant over codes and corners.

## tune_dac

`.subckt tune_dac VDD VSS VL IREF PD TEN T5 T4 T3 T2 T1 T0 IREFT IREFM`

| pin | function |
|---|---|
| IREF | 1 uA reference into the pin; the pin sits near 1.3 V |
| T5..T0 | code c, logic on 0..VL |
| TEN | IREFM on while high |
| PD | power-down while high: no output, IREF still accepted |
| IREFT, IREFM | s(c) IREF sourced into a bias tree's reference diode (0.8 to 1 V) |

The reference current enters a cascoded NMOS diode of 117 units (8.5 nA each). An array of the same
units under one cascode, 83 fixed and the bits 2 to 64, gives the sum s(c) IREF with
s(c) = (83 + 2 c) / 117: s(0) = 0.709, s(17) = 1, s(63) = 1.786. A PMOS mirror of 10u/20u devices
copies the sum 1:1 into IREFT and IREFM; its cascode gate follows the sum. IREFM is steered to
ground while TEN is low, so the mirror never leaves saturation and IREFT does not move when the
master starts or stops. The DAC draws 1.5 s(c) uA of its own (2.67 uA at code 63) and 0.1 uA in
power-down.

Figures of the dac bench (benches/dac.sp) in `make test` in .ci/run on a clean clone of 057f9e4,
every window averaged over time (benches/window.py): the DAC with the eight shifters from VDDD and
VL from vl_gen, its outputs loaded by two bias trees, the 64 codes in turn (2 us each, the mean of
the last 0.8 us), then TEN low and PD high; the DAC and the trees as schematics, 1 pS from every
node to ground.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s(0) | 0.7097 | 0.7096 | 0.7097 | 0.7099 | 0.7110 |
| s(17) | 0.9994 | 0.9996 | 0.9991 | 0.9998 | 0.9999 |
| s(63) | 1.7847 | 1.7845 | 1.7840 | 1.7851 | 1.7846 |
| largest step, current (%) | 2.362 | 2.361 | 2.365 | 2.361 | 2.356 |
| largest step, cutoff as s^0.6 (%) | 1.411 | 1.410 | 1.412 | 1.410 | 1.407 |
| worst DNL (LSB) | 0.054 | 0.052 | 0.090 | 0.047 | 0.097 |
| monotonic | 1 | 1 | 1 | 1 | 1 |
| IREFM against IREFT (%) | 0.0019 | 0.0012 | 0.0023 | 0.0021 | 0.0029 |
| own supply current, largest (uA) | 2.67 | 2.67 | 2.66 | 2.68 | 2.67 |
| supply current, PD high (uA) | 0.115 | 0.098 | 0.137 | 0.098 | 0.138 |
| largest gate-source voltage (V) | 2.78 | 2.77 | 2.57 | 2.94 | 2.96 |

Every gate of the DAC, the shifters and the two trees stays within 2.96 V (ff_hot) over the run. The two
outputs' devices are interleaved about the reference diode; their 1-sigma mismatch is about 0.3%
(200 um2 each), an estimate from the kit's mismatch coefficients, not a run.

## tune_osc

`.subckt tune_osc VDD VSS VL IREFM TEN OSC`

The master holds its own bias_tree (PD = not TEN, RANGE low), vc_gen and one drawn nrl_int with
C_m made of C3's two cap_cmim units. Its o2 pair lands straight on its own nodes and a crossed unit
pair is added on each node, so that each node sinks two incoming pairs' current, as a filter node
does, with no net differential conductance. A ramp current I_R is steered into one node or the
other, and a current comparator compares the o1 pair's current g v against M I_R (M = 4) and
reverses both the ramp and the threshold at each crossing, so

    P = 4 M C_m / g + 4 t_d

The comparator is a common-gate input on the o1 pins, three gain stages and a fold to ground that
drives the two PMOS steering pairs; its positive feedback is the threshold's own switching. OSC
comes from a latch on VL that draws no static current and whose delay does not enter the period.
I_R and M I_R are tenth and four-tenths copies of the bias tree's unit source (1 uA and 4 uA at
code 17), so v swings about +-56 mV.

The delay t_d is taken from the waveforms: the comparator's input currents balance at v = +-v_th,
the ramp's slope is fitted mid-ramp, and P0 = 4 v_th / slope is the period with no delay;
t_d = (P - P0) / 4. It holds the comparator's delay, the ramp's turn and the steering's charge.

Half-periods. An offset current I_os on the master's nodes, which carry tens of microamperes against
a ramp of 1 uA at code 17, makes the two half-periods H (OSC high) and L (OSC low) go as
1 / (I_R + I_os) and 1 / (I_R - I_os): their sum, the period, grows as the square of I_os / I_R and
never averages out. The sum of their frequencies cancels a constant offset, so the bench also
prints H, L and P_hl = 4 / (1 / H + 1 / L) at each code, and the
product row judges P_hl fc; the controller is to count H and L apart and compare N_T (H + L) with
2 H L. Without mismatch the two agree: at tt P_hl fc is 2.3437 at code 17, as P fc, with H and L
1.7530 and 1.7457 us (`signoff sim signoff/rebrin.toml master --corner tt --samples 0`, the present
cells). `make master-spread` runs the bench over 20 mismatch samples at tt (doc/master_spread.md,
generated; at 2244910). In 19 samples that ran, P fc from the whole period lies between -0.84 and
+48.4% of PRODUCT_TT over the three codes (standard deviation 9.8%), and P_hl fc between -3.19 and
+2.61% (mean -0.09%, standard deviation 1.31%, 3.9% at three standard deviations): the frequency
sum removes the offset's square, and what is left, the mismatch of the master's and the filter's
devices, is over the 2.5% at three standard deviations that the loop's budget allows
(signoff/pending, master_mismatch). Sample 18 ran so slow at code 0 that no whole period fell in its
window, and the run failed. Both decks of a sample take the same seed, but each draws in the order
of its own devices, so the master of master_osc.sp and the filter of master_ac.sp need not be the
same chip, and the spread may count their draws as independent (not checked further). Devices written with m= (the DAC's unit arrays, the master's XTU and
XTUC) take one draw for the whole instance, so such an array moves as one device; whether the kit
scales that draw with m was not checked.

Figures of the master bench (benches/master.py) in the same run of 057f9e4, nrl_int extracted,
every window averaged over time, steps of at most 1 ns: the master with its DAC after TEN rises at
0.5 us, codes 17, 0 and 63 from 0.5, 26 and 48 us, periods read after waits of 16.5, 11 and 6 us;
then the filter's low-range AC at the same codes with TEN low.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| P, code 17 (us) | 3.4987 | 3.6229 | 4.3363 | 2.8615 | 3.4592 |
| P, code 0 (us) | 4.3239 | 4.4733 | 5.3689 | 3.5259 | 4.3242 |
| P, code 63 (us) | 2.4769 | 2.5995 | 3.1604 | 2.0256 | 2.4559 |
| fc, code 17 (kHz) | 669.89 | 645.66 | 532.75 | 829.94 | 678.28 |
| fc, code 0 (kHz) | 540.32 | 520.75 | 428.24 | 671.63 | 541.22 |
| fc, code 63 (kHz) | 950.28 | 897.47 | 730.57 | 1176.47 | 960.32 |
| P fc, code 17 | 2.3437 | 2.3392 | 2.3102 | 2.3748 | 2.3463 |
| P fc, code 0 | 2.3363 | 2.3294 | 2.2992 | 2.3681 | 2.3404 |
| P fc, code 63 | 2.3538 | 2.3330 | 2.3089 | 2.3830 | 2.3584 |
| largest deviation from PRODUCT_TT (limit 2%) | 0.43 | 0.61 | 1.90 | 1.68 | 0.63 |
| t_d, code 17 (ns) | 6.23 | 5.78 | 6.83 | 6.38 | 6.94 |
| 4 t_d / P, code 17 (limit 1%) | 0.712 | 0.638 | 0.630 | 0.892 | 0.802 |
| its departure from tt (limit 0.5%) | 0.000 | 0.074 | 0.082 | 0.179 | 0.090 |
| master current, code 17 (limit 150 uA) | 145.7 | 141.3 | 142.0 | 149.7 | 148.8 |
| master current, TEN low (limit 1 uA) | 0.023 | 0.019 | 0.016 | 0.035 | 0.031 |
| s at code 63 in this bench | 1.7853 | 1.7853 | 1.7855 | 1.7853 | 1.7848 |
| IREFM against IREFT, largest (%) | 0.0012 | 0.0023 | 0.0008 | 0.0001 | 0.0032 |

PRODUCT_TT, the reference of the product row, is P_hl fc at code 17 and tt in the run that set it
(benches/master.py; 2.3437, `signoff sim signoff/rebrin.toml master --corner tt --samples 0` on the
present cells with 1 ns steps, the same to five digits as P fc); TD_SHARE_TT likewise (0.71208%).
The table above gives P fc from the whole period, as the run of 057f9e4 judged it.

`make test` of 860627e printed IREFM up to 1.61% (ff_cold) under IREFT while the master ran, s(63)
1.7360 at ff_cold against the dac bench's 1.7851, and the master's current 150.53 uA at ff_cold,
over its 150 uA row. Cause: the bench, not the circuit. Each window was averaged as the plain mean
of its transient points, and ngspice crowds its points at the master's flips, where the currents
jump: in the code-17 window at ff_cold, 10.6% of the 5194 points are steps under 0.2 ns and cover
0.33% of the time (master_osc.txt of a rerun of that bench at 9f4f8f8, the same cells). Averaged over time, that run gives IREFM
against IREFT of -0.005, 0.000 and +0.006% at codes 17, 0 and 63 (-1.59, -1.61 and -1.14% as means
of points), s(63) 1.7855 and the master's current 149.73 uA at ff_cold. The master's IREFM follows
IREFT as closely as in the dac bench.

Start and code changes. The master's bias tree starts from its off state when TEN rises, and its
reference node, which carries the gates of the reference diode and the vbp sinks at four times the
first area, settles with a time constant of about 1.3 us (doc/failures.md). In the master bench's
runs at 9f4f8f8 (the cells of 860627e, 2 ns steps; not re-read on the present cells) the first OSC edge comes 4.44 us after TEN (4.37 to 7.07 us over the corners), and the
periods settle within 0.1% of their final value 10.9 us after TEN (9.7 to 12.5 us). After the
code changes 17 to 0 and 0 to 63 the first whole period is off by -1.2% and +3.7% at tt, the second
by -0.05% and +0.2%; over the corners the periods are within 0.1% 6.0 to 15.4 us after a change,
and at ff_cold the second period after 0 to 63 is still 2.0% long. The controller must therefore
drop about 13 us of periods after a start and about 15 us (two to three periods) after a code change,
not one period; these are parameters of the controller, which comes next.
