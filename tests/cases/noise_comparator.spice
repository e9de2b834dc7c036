* comparator, extracted by Magic
.subckt comparator VDD VSS CLK INP INN IBIAS OUTP OUTN
X0 VDD x OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.1386 ps=1.17 w=0.84 l=0.15
X1 ltail pre_n q VSS sky130_fd_pr__nfet_01v8 ad=0.465 pd=3.62 as=0.2475 ps=1.83 w=1.5 l=0.15
X2 VDD CLK y VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 w=0.84 l=0.15
X3 VSS pre_p VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=8.2448 ps=62.16 w=0.42 l=1
X4 OUTP x VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 w=0.84 l=0.15
X5 VDD CLK q VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 w=0.84 l=0.15
X6 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X7 VSS x OUTP VSS sky130_fd_pr__nfet_01v8 ad=0.2604 pd=2.3 as=0.1386 ps=1.17 w=0.84 l=0.15
X8 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X9 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X10 x y VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.3255 ps=2.72 w=1.05 l=0.35
X11 VSS CLK ltail VSS sky130_fd_pr__nfet_01v8 ad=0.3906 pd=3.14 as=0.2079 ps=1.59 w=1.26 l=0.15
X12 q pre_n ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X13 ltail CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.3906 ps=3.14 w=1.26 l=0.15
X14 q pre_n ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.465 ps=3.62 w=1.5 l=0.15
X15 ltail pre_n q VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X16 ltail pre_n q VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X17 q pre_n ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X18 tail INP pre_n VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X19 VDD pre_n VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X20 y x q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.3906 ps=3.14 w=1.26 l=0.15
X21 q x y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X22 y x q VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X23 q x y VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3906 pd=3.14 as=0.2079 ps=1.59 w=1.26 l=0.15
X24 ltail CLK VSS VSS sky130_fd_pr__nfet_01v8 ad=0.2079 pd=1.59 as=0.3906 ps=3.14 w=1.26 l=0.15
X25 x y p VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X26 p y x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.3906 pd=3.14 as=0.2079 ps=1.59 w=1.26 l=0.15
X27 VSS CLK ltail VSS sky130_fd_pr__nfet_01v8 ad=0.3906 pd=3.14 as=0.2079 ps=1.59 w=1.26 l=0.15
X28 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.17325 ps=1.38 w=1.05 l=0.35
X29 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.3
X30 VSS IBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X31 p CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 w=0.84 l=0.15
X32 pre_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X33 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X34 OUTN y VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 w=0.84 l=0.15
X35 p pre_p ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X36 x y p VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.3906 ps=3.14 w=1.26 l=0.15
X37 ltail pre_p p VSS sky130_fd_pr__nfet_01v8 ad=0.465 pd=3.62 as=0.2475 ps=1.83 w=1.5 l=0.15
X38 p y x VSS sky130_fd_pr__nfet_01v8_lvt ad=0.2079 pd=1.59 as=0.2079 ps=1.59 w=1.26 l=0.15
X39 x CLK VDD VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.2604 ps=2.3 w=0.84 l=0.15
X40 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=1.24 ps=8.62 w=4 l=0.3
X41 VDD y OUTN VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X42 tail INN pre_p VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.3
X43 VSS y OUTN VSS sky130_fd_pr__nfet_01v8 ad=0.2604 pd=2.3 as=0.1386 ps=1.17 w=0.84 l=0.15
X44 VSS IBIAS tail VSS sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X45 pre_p INN tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.3
X46 OUTN y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 w=0.84 l=0.15
X47 VDD pre_p VSS sky130_fd_pr__res_xhigh_po_1p41 l=10
X48 y x VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.3255 ps=2.72 w=1.05 l=0.35
X49 VDD x y VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3255 pd=2.72 as=0.17325 ps=1.38 w=1.05 l=0.35
X50 tail INP pre_n VSS sky130_fd_pr__nfet_01v8_lvt ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.3
X51 tail IBIAS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.24 pd=8.62 as=0.66 ps=4.33 w=4 l=0.3
X52 VDD x OUTP VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.1386 ps=1.17 w=0.84 l=0.15
X53 VDD x y VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.17325 ps=1.38 w=1.05 l=0.35
X54 VDD y x VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.17325 ps=1.38 w=1.05 l=0.35
X55 VDD y x VDD sky130_fd_pr__pfet_01v8_lvt ad=0.3255 pd=2.72 as=0.17325 ps=1.38 w=1.05 l=0.35
X56 p pre_p ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.465 ps=3.62 w=1.5 l=0.15
X57 ltail pre_p p VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X58 ltail pre_p p VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X59 VSS pre_n VSS VSS sky130_fd_pr__nfet_01v8 ad=0.1302 pd=1.46 as=0 ps=0 w=0.42 l=1
X60 p pre_p ltail VSS sky130_fd_pr__nfet_01v8 ad=0.2475 pd=1.83 as=0.2475 ps=1.83 w=1.5 l=0.15
X61 x y VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=0.17325 pd=1.38 as=0.17325 ps=1.38 w=1.05 l=0.35
X62 tail INN pre_p VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.3
X63 OUTP x VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1386 pd=1.17 as=0.2604 ps=2.3 w=0.84 l=0.15
X64 VDD y OUTN VDD sky130_fd_pr__pfet_01v8 ad=0.2604 pd=2.3 as=0.1386 ps=1.17 w=0.84 l=0.15
X65 pre_n INP tail VSS sky130_fd_pr__nfet_01v8_lvt ad=0.66 pd=4.33 as=1.24 ps=8.62 w=4 l=0.3
Cw0 CLK IBIAS 1.116e-17
Cw1 CLK INN 8.95e-18
Cw2 CLK INP 8.95e-18
Cw3 CLK OUTN 2.58547e-15
Cw4 CLK OUTP 2.58547e-15
Cw5 CLK VDD 7.3496e-16
Cw6 CLK VSS 3.13968e-15
Cw7 CLK ltail 1.63356e-15
Cw8 CLK p 7.3849e-16
Cw9 CLK pre_n 9.547e-17
Cw10 CLK pre_p 9.546e-17
Cw11 CLK q 7.3838e-16
Cw12 CLK tail 4.55593e-15
Cw13 CLK x 8.159e-16
Cw14 CLK y 8.1716e-16
Cw15 IBIAS INN 8.0981e-16
Cw16 IBIAS OUTP 3.3075e-16
Cw17 IBIAS VSS 2.41998e-15
Cw18 IBIAS pre_p 4.954e-17
Cw19 IBIAS tail 9.7419e-16
Cw20 INN OUTP 2.3788e-16
Cw21 INN VSS 1.1207e-15
Cw22 INN ltail 2.073e-17
Cw23 INN p 2.49e-18
Cw24 INN pre_p 1.43358e-15
Cw25 INN tail 5.8667e-16
Cw26 INP OUTN 3.8965e-16
Cw27 INP VSS 1.29373e-15
Cw28 INP ltail 2.073e-17
Cw29 INP pre_n 1.43397e-15
Cw30 INP q 2.49e-18
Cw31 INP tail 5.4686e-16
Cw32 OUTN VDD 4.8847e-16
Cw33 OUTN VSS 8.9893e-16
Cw34 OUTN ltail 3.0571e-16
Cw35 OUTN pre_n 1.29654e-15
Cw36 OUTN q 3.8955e-16
Cw37 OUTN tail 9.007e-17
Cw38 OUTN y 1.09876e-15
Cw39 OUTP VDD 4.8847e-16
Cw40 OUTP VSS 8.8395e-16
Cw41 OUTP ltail 3.0571e-16
Cw42 OUTP p 3.8955e-16
Cw43 OUTP pre_p 1.29654e-15
Cw44 OUTP tail 1.3728e-16
Cw45 OUTP x 1.09886e-15
Cw46 VDD VSS 1.23065e-14
Cw47 VDD ltail 1.185e-17
Cw48 VDD p 2.7115e-16
Cw49 VDD pre_n 4.84e-18
Cw50 VDD pre_p 4.84e-18
Cw51 VDD q 2.7112e-16
Cw52 VDD tail 1.4e-18
Cw53 VDD x 1.9878e-15
Cw54 VDD y 1.98832e-15
Cw55 VSS ltail 5.10637e-15
Cw56 VSS p 1.14608e-15
Cw57 VSS pre_n 2.99397e-15
Cw58 VSS pre_p 2.82098e-15
Cw59 VSS q 1.14616e-15
Cw60 VSS tail 4.95902e-15
Cw61 VSS x 4.56745e-15
Cw62 VSS y 4.56745e-15
Cw63 ltail p 1.55985e-15
Cw64 ltail pre_n 7.6496e-16
Cw65 ltail pre_p 7.6496e-16
Cw66 ltail q 1.55985e-15
Cw67 ltail tail 2.78273e-15
Cw68 ltail x 1.4898e-16
Cw69 ltail y 1.4787e-16
Cw70 p pre_p 8.4688e-16
Cw71 p q 8.257e-17
Cw72 p tail 3.151e-17
Cw73 p x 1.58901e-15
Cw74 p y 6.0673e-16
Cw75 pre_n q 8.4689e-16
Cw76 pre_n tail 1.60858e-15
Cw77 pre_n x 2.56e-18
Cw78 pre_n y 1.204e-17
Cw79 pre_p tail 1.7243e-15
Cw80 pre_p x 1.216e-17
Cw81 pre_p y 2.56e-18
Cw82 q tail 3.151e-17
Cw83 q x 6.0673e-16
Cw84 q y 1.589e-15
Cw85 tail x 1.2929e-16
Cw86 tail y 1.2929e-16
Cw87 x y 2.16752e-15
.ends comparator
