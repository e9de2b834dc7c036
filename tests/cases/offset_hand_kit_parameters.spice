.param sw_vth0_test_nfet = {0.0+corner_factor*-0.015}
.param sw_mm_vth0_test_nfet = 4.000e-03 ;  nmos threshold
.param sw_mm_vth0_test_pfet = 8.000e-03 ;  pmos threshold
.param sw_mm_test_res = 5.000e-02 ;  resistor body
.param sw_mm_test_res_head = 6.000e-02 ;  resistor head
.param sw_test_res_rs = {1000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)
