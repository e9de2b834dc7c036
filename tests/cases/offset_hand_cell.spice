.subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN
XM1 pre_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=0.66 pd=4.33 as=0.95 ps=6.475 mult=4 m=4
XM2 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.3 ad=0.66 pd=4.33 as=0.95 ps=6.475 mult=4 m=4
XM3 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=0.776 pd=5.188 as=0.776 ps=5.188 mult=5 m=5
XM4 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.24 pd=8.62 as=1.24 ps=8.62 mult=1 m=1
XM5 p pre_p ltail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2475 pd=1.83 as=0.32 ps=2.4267 mult=6 m=6
XM6 q pre_n ltail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2475 pd=1.83 as=0.32 ps=2.4267 mult=6 m=6
XM7 ltail CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.2079 pd=1.59 as=0.2993 ps=2.365 mult=4 m=4
XM8 x y p VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.2079 pd=1.59 as=0.2993 ps=2.365 mult=4 m=4
XM9 y x q VSS sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.2079 pd=1.59 as=0.2993 ps=2.365 mult=4 m=4
XM10 x y VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.1733 pd=1.38 as=0.2494 ps=2.05 mult=4 m=4
XM11 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.05 l=0.35 ad=0.1733 pd=1.38 as=0.2494 ps=2.05 mult=4 m=4
XM12 x CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 mult=1 m=1
XM13 y CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 mult=1 m=1
XM14 p CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 mult=1 m=1
XM15 q CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 mult=1 m=1
XM16 OUTP x VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 mult=2 m=2
XM17 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1386 pd=1.17 as=0.1995 ps=1.735 mult=4 m=4
XM18 OUTN y VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 mult=2 m=2
XM19 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1386 pd=1.17 as=0.1995 ps=1.735 mult=4 m=4
XR1 VDD pre_n VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XR2 VDD pre_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
XC1 VSS pre_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 mult=1 m=1
XC2 VSS pre_p VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1302 pd=1.46 as=0.1302 ps=1.46 mult=1 m=1
.ends comparator
