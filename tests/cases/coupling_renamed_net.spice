* coupling case: the preamp outputs under other names
.subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN
X0 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X1 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X2 preamp_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
X3 preamp_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3
Cw0 INN preamp_p 3.074e-16
Cw1 INP preamp_n 3.0737e-16
.ends comparator
