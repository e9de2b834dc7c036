.subckt  test_nfet  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_test_nfet+sw_mm_vth0_test_nfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}

Mtest  d g s b test_model l = {l} w = {w} nf = {nf}
* + deltox = sw_mm_tox*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {swx_vth*(0.01*8/l+0.99)}
.model test_model.1 nmos
+ level = 54 version = 4.5
.ends test_nfet

.subckt  test_pfet  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtest  d g s b test_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_pfet*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,2.0,2)/sqrt(l*w*mult)}
.ends test_pfet

.subckt  test_nfet_mobility  d g s b  mult=1
.param  l = 1 w = 1
Mtest  d g s b test_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_nfet*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ mulu0 = {1+0.01*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends test_nfet_mobility

.subckt  test_nfet_spare  d g s b  mult=1
.param  l = 1 w = 1
+ spare = {AGAUSS(0,1.0,1)}
Mtest  d g s b test_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_nfet*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends test_nfet_spare

.subckt  test_nfet_unknown  d g s b  mult=1
.param  l = 1 w = 1
Mtest  d g s b test_model l = {l} w = {w}
+ delvto = {sw_mm_vth0_test_nfet*MC_MM_SWITCH*AGAUSS(0,1.0,1)/cbrt(l*w*mult)}
.ends test_nfet_unknown

.subckt  test_res_body r0 r1 sub mult=1
+ w=1 l=1
.param  rhead = {50/w*(1+sw_mm_test_res_head*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*mult))}
+ rbody = {sw_test_res_rs*l/w*(1+sw_mm_test_res*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rend1 r0 t1 head r = {rhead}
rend2 t2 r1 head r = {rhead}
xc0 r0 sub test_cap w = {w} l = {l}
rbody t1 t2 body r = {rbody*(1+0.2*abs(v(t1,t2)))}
.ends test_res_body

.subckt test_res r0 r1 sub mult=1 l=1
x0 r0 r1 sub test_res_body l=l w=2 mult=mult
.ends test_res

.subckt test_res_parallel r0 r1 sub mult=1 l=1
x0 r0 r1 sub test_res_split l=l mult=mult
.ends test_res_parallel

.subckt  test_res_split r0 r1 sub mult=1 l=1
ra r0 r1 r = {100*l}
rb r0 r1 r = {100*l*(1+0.05*MC_MM_SWITCH*AGAUSS(0,1.0,1))}
.ends test_res_split
