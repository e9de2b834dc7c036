* net b has no capacitor
.subckt pair a b VSS
Cw0 a VSS 1.5e-15
.ends
