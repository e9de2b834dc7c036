* The cells of bench noise
* comparator, extracted by Magic
.subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN
X0 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X1 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X2 tail INP pre_n VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X3 VDD pre_n VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X4 x y VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.3255 ps=2.72 w=1.05 l=0.35
X5 VDD pre_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X6 VSS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
Cw0 pre_p VSS 2.1e-15
Cw1 pre_n VSS 2.1e-15
.ends comparator
