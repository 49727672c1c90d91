* the norton step: +-1 nA, with the mixer's impedance
* idle, level and edge come from the deck, which shares them with post.py
.subckt mixer p n
iin n p dc 0 pwl(0 0 {idle} 0 {idle+edge} 1n {idle+level} 1n {idle+level+edge} 0
+ {idle+2*level} 0 {idle+2*level+edge} -1n {idle+3*level} -1n {idle+3*level+edge} 0) ac 1
rmix p n 200k
cmixp p 0 1p
cmixn n 0 1p
.ends mixer

* a filter's bias: its own 1 uA reference, bias tree and vc generator
.subckt bias VDD RANGE VBP VBPC VBNC RNG RNGB VH VC
iref VDD iref 1u
riref iref 0 100meg
ciref iref 0 0.2p
* VL joins VH, PD is low and VDDI stays unused while bias_tree is the interim one
xtree VDD 0 VH iref RANGE 0 vddi VBP VBPC VBNC ivc RNG RNGB VH bias_tree
xvc VDD 0 ivc RNG RNGB VC vc_gen
.ends bias

* drive and load of the integrator under test (XP XN, measured pair O1P O1N, other pair RX).
* every node gets exactly two incoming unit pairs and sends two, as in the filter, so every node sits
* at the filter's level. the differential signal runs d, e -> dut -> n only; r takes the spare pairs'
* common mode back to d and e. d and e share the first bias with the integrator under test, so that
* its vc generator feeds three integrators as in the filter: vc moves with its load
.subckt gainrig VDD VC1 VBP1 VBPC1 VBNC1 RNG1 RNGB1 VH1 VC2 VBP2 VBPC2 VBNC2 RNG2 RNGB2 VH2
+ XP XN O1P O1N RX
* drivers: each terminated by its own o1 pair, each sends its o2 pair to the integrator under test
xmd DP DN mixer
xd VDD 0 DP DN DP DN ip in VC1 VBP1 VBPC1 VBNC1 RNG1 RNGB1 VH1 nrl_int
xme EP EN mixer
xe VDD 0 EP EN EP EN ip in VC1 VBP1 VBPC1 VBNC1 RNG1 RNGB1 VH1 nrl_int
vinp XP ip 0
vinn XN in 0

* next stage: terminated as int1 is, takes the measured pair
xn VDD 0 NP NN NP NN RX RX VC2 VBP2 VBPC2 VBNC2 RNG2 RNGB2 VH2 nrl_int
vo1p NP O1P 0
vo1n NN O1N 0

* common-mode return: both halves on one node, where a pair's differential current cancels
xr VDD 0 RX RX DP DN EP EN VC2 VBP2 VBPC2 VBNC2 RNG2 RNGB2 VH2 nrl_int
.ends gainrig
