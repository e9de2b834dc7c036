load bench: resistance of one preamp load at the corner's temperature, for the kit's temperature formula
.param load_l=10.0 sense=1u

* the cell at rest beside them, with CLK low
vdd vdd 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9
ireference vdd ibias 10u
xdut vdd 0 0 inp inn ibias outp outn comparator

* the load and one of twice its length, for the simulator's own resistance per um
iload 0 top {sense}
xload top 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={load_l}
iload_double 0 top_double {sense}
xload_double top_double 0 0 sky130_fd_pr__res_xhigh_po_1p41 l={2 * load_l}

* corner parameters of the kit, read back as voltages
vprobe_rs probe_rs 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
vprobe_head probe_head 0 {sw_poly_head_res}
vprobe_polycd probe_polycd 0 {sw_polycd}
vprobe_length probe_length 0 {load_l}
vprobe_sense probe_sense 0 {sense}

.control
set num_threads=1
op
write load.raw v(top) v(top_double) v(probe_rs) v(probe_head) v(probe_polycd) v(probe_length) v(probe_sense)
.endc

.end
