.subckt int2 VDD VSS XP XN O1P O1N O2P O2N VC VBP VBPC VBNC RNG RNGB VH
xint VDD VSS XP XN O1P O1N O2P O2N VC VBP VBPC VBNC RNG RNGB VH nrl_int

* c2, four units in a 2x2 common-centroid group
* top plates alternate, so each node carries two top and two bottom plates
* sides set by tools/ladder.py
xc2a XP XN cap_cmim w=48.92u l=48.92u
xc2b XN XP cap_cmim w=48.92u l=48.92u
xc2c XN XP cap_cmim w=48.92u l=48.92u
xc2d XP XN cap_cmim w=48.92u l=48.92u
.ends int2
