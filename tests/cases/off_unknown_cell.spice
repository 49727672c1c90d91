* an instance of a subcircuit that the netlist does not hold
.subckt top VDD OUT VSS
XP OUT VDD VDD VDD sg13_hv_pmos w=2u l=1u
Xa OUT mid 0 missing_cell
.ends top
