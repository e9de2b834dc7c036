load noise source check: 4kT/R noise currents on resistors and their capacitors, variance against kT/C
.include noise_header.spice
.include noise_ktc.spice

r1 a1 0 {resistance}
c1 a1 0 {capacitance}
i1 0 a1 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r2 a2 0 {resistance}
c2 a2 0 {capacitance}
i2 0 a2 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r3 a3 0 {resistance}
c3 a3 0 {capacitance}
i3 0 a3 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r4 a4 0 {resistance}
c4 a4 0 {capacitance}
i4 0 a4 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r5 a5 0 {resistance}
c5 a5 0 {capacitance}
i5 0 a5 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r6 a6 0 {resistance}
c6 a6 0 {capacitance}
i6 0 a6 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r7 a7 0 {resistance}
c7 a7 0 {capacitance}
i7 0 a7 dc 0 trrandom(2 {step} 0 {amplitude} 0)
r8 a8 0 {resistance}
c8 a8 0 {capacitance}
i8 0 a8 dc 0 trrandom(2 {step} 0 {amplitude} 0)

.control
set num_threads=1
tran $&step $&stop
write noise_ktc.raw v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8)
.endc

.end
