* a subcircuit that never ends
.subckt top VDD OUT VSS
XP OUT VDD VDD VDD sg13_hv_pmos w=2u l=1u
