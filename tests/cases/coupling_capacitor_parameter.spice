* coupling case: a capacitor with a multiplier, which the reader does not apply
.subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN
X0 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X3 pre_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Cw0 INN pre_p 3.074e-16 m=2
.ends comparator
