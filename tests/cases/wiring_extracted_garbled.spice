* a capacitor whose value cannot be read
.subckt pair a b VSS
Cw0 a b 1.5e-15
Cw1 a VSS 0.2x5f
.ends
