* tt, as sign-off writes it without a mismatch sample, the kit's combined folder as {kit}
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {kit}/continuous/parameters_fet_tt.spice
.include {kit}/continuous/parameters_res_nom.spice
.include {kit}/continuous/parameters_cap_nom.spice
.include {kit}/continuous/models_global.spice
.include {kit}/continuous/models_fet.spice
.include {kit}/continuous/models_bjt.spice
.include {kit}/continuous/models_diodes.spice
.include {kit}/continuous/models_resistors.spice
.include {kit}/continuous/models_capacitors.spice
.include {kit}/corners/tt.spice
.include {kit}/corners/tt/specialized_cells.spice
.include {kit}/rescap/res_typical__cap_typical.spice
.include {kit}/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27
.param vdd=1.8
