* case netlist
.subckt comparator VDD VSS
.ends comparator
