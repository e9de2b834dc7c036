* coupling case: inputs in both node orders, summed elements, suffixes and mixed case
.subckt other INP pre_p
Cw0 INP pre_p 9p
.ends other
.subckt comparator VDD VSS CLK INP INN IBIAS
+ OUTP OUTN
X0 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X3 pre_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Cw0 INN pre_p 3.0e-16
Cw1 pre_p INN 0.1f
Cw2 INP pre_p 4E-17
Cw3 pre_n INP 250a
Cw4 inp PRE_N 20e-18
Cw5 pre_n INN 15A
Cw6 OUTP INN 7e-18
Cw7 INP OUTN 0.0025p
Cw8 x INN 1.5e-6n
Cw9 INP x 2e-9u
Cw10 y INP 3e-12m
Cw11 INN y
+ 4.5e-18
Cw12 INP INN 1e-15
Cw13 pre_p VSS 5f
Cw14 OUTP x 8f
.ends comparator
