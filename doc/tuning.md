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

| figure (dac, schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| s(0) | 0.7106 | 0.7106 | 0.7119 | 0.7102 | 0.7117 |
| s(17) | 0.9997 | 0.9998 | 0.9995 | 1.0000 | 1.0005 |
| s(63) | 1.7852 | 1.7850 | 1.7852 | 1.7853 | 1.7854 |
| largest step, current | 2.369% | 2.369% | 2.380% | 2.362% | 2.349% |
| largest step, cutoff (as s^0.6) | 1.415% | 1.415% | 1.421% | 1.411% | 1.403% |
| worst DNL | 0.09 LSB | 0.08 LSB | 0.19 LSB | 0.05 LSB | 0.10 LSB |
| IREFM against IREFT | 0.013% | 0.021% | 0.023% | 0.007% | 0.009% |
| own supply current, largest | 2.67 uA | 2.67 uA | 2.66 uA | 2.68 uA | 2.67 uA |
| supply current, PD high | 0.11 uA | 0.10 uA | 0.14 uA | 0.10 uA | 0.14 uA |

The codes run with VL at 1.7 V and the off states with 3.0 V; every gate stays within 3.0 V
(`signoff sim signoff/rebrin.toml dac`, five corners, no mismatch). The two outputs' devices are
interleaved about the reference diode; their 1-sigma mismatch is about 0.3% (200 um2 each).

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

Figures of `signoff sim signoff/rebrin.toml master --samples 0`, extracted nrl_int and int2, the
master with its DAC after TEN rises and the filter's low-range AC at the same codes with TEN low:

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| P, code 17 (us) | 3.5026 | 3.6268 | 4.3408 | 2.8647 | 3.4633 |
| P, code 0 (us) | 4.3284 | 4.4779 | 5.3731 | 3.5246 | 4.3287 |
| P, code 63 (us) | 2.4799 | 2.5557 | 3.0849 | 2.0289 | 2.4577 |
| fc, code 17 (kHz) | 667.53 | 643.63 | 531.05 | 827.08 | 676.21 |
| fc, code 0 (kHz) | 538.92 | 519.57 | 427.57 | 669.28 | 540.06 |
| fc, code 63 (kHz) | 947.37 | 917.41 | 751.88 | 1172.4 | 956.95 |
| P fc, code 17 | 2.3381 | 2.3343 | 2.3052 | 2.3694 | 2.3419 |
| P fc, code 0 | 2.3327 | 2.3266 | 2.2974 | 2.3590 | 2.3378 |
| P fc, code 63 | 2.3493 | 2.3446 | 2.3195 | 2.3786 | 2.3519 |
| largest deviation from 2.3381 (limit 2%) | 0.54% | 0.49% | 1.74% | 1.73% | 0.59% |
| t_d, code 17 (ns) | 5.89 | 5.57 | 6.44 | 5.98 | 6.48 |
| 4 t_d / P, code 17 (limit 1%) | 0.672% | 0.614% | 0.594% | 0.835% | 0.749% |
| its departure from tt (limit 0.5%) | 0 | 0.058% | 0.078% | 0.162% | 0.077% |
| master supply current, code 17 (limit 150 uA) | 145.4 uA | 143.8 uA | 144.1 uA | 147.5 uA | 146.8 uA |

The reference value 2.3381 is the tt run's own P fc at code 17 (benches/master.py, PRODUCT_TT).
The master oscillates 2 us after TEN rises. The first whole period after a start or a code change
is off by 4 to 11% (tt: 3.102 against 3.503 us after TEN, 2.763 against 2.479 us after the change
to code 63), the second is within 0.02% of the ones that follow; the controller drops the first. The bench takes about 3 minutes a corner, since its transient
must keep 2 ns steps (doc/failures.md).

## Interim parts

Until the off state lands, the top in cells/rebrin.spice holds an interim bias_tree with the new
pin list (PD and VL unused, VDDI joined to VDD) and an interim vl_gen (two PMOS diodes under
1 Mohm, about 2.4 V, with 2 pF), and has no level shifters: PD, TEN and T5..T0 take the 0..VL swing
and TOSC is OSC itself. With TEN low the interim tree cannot park the master, whose bias then
collapses as it would with IREF absent.
