* caps_known.spice  Small extracted netlist of known wiring capacitance
.subckt rropamp_input VDD VSS INP INN VBP VREF VREFL VREFH PFOLD1 PFOLD2 NFOLD1 NFOLD2
X0 NFOLD2 INP ptail VDD sg13_hv_pmos w=10u l=1u
X1 NFOLD1 INN ptail VDD sg13_hv_pmos w=10u l=1u
Cw0 INP VDD 10e-15
Cw1 INP VSS 5f
Cw2 INN VDD 12e-15
Cw3 INN INP 1e-15
Cw4 PFOLD1 VSS 20e-15
Cw5 PFOLD1 ntail 10e-15
Cw6 PFOLD2 VSS 30e-15
Cw7 PFOLD2 ntail 0.02p
Cw8 NFOLD1 VDD 40e-15
Cw9 NFOLD2 VDD 3e-14
Cw10 NFOLD2
+ ptail 10e-15
Cw11 ptail VDD 99e-15
.ends rropamp_input
