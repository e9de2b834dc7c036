* two nets and the ground, extracted by hand
.subckt pair a b VSS
X0 a b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 a b 1.5e-15
Cw1 a VSS 0.25f
Cw2 b VSS 2.5e-16
.ends
