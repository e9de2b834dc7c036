load noise source check: 4kT/R noise currents, in the bench's own form, on resistors and their capacitors, variance against kT/C
.include noise_header.spice
.include noise_ktc.spice
.include noise_ktc_sources.spice

r1 a1 0 {resistance}
c1 a1 0 {capacitance}
r2 a2 0 {resistance}
c2 a2 0 {capacitance}
r3 a3 0 {resistance}
c3 a3 0 {capacitance}
r4 a4 0 {resistance}
c4 a4 0 {capacitance}
r5 a5 0 {resistance}
c5 a5 0 {capacitance}
r6 a6 0 {resistance}
c6 a6 0 {capacitance}
r7 a7 0 {resistance}
c7 a7 0 {capacitance}
r8 a8 0 {resistance}
c8 a8 0 {capacitance}

.control
set num_threads=1
tran $&step $&stop
write noise_ktc.raw v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(a8)
.endc

.end
