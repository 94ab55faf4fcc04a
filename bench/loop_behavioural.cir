* magvane closed loop on behavioural analog blocks

.param vdd=1.8
.param fcentre=800e6 fstep=95e3 fcode=1024
.param presetfine=1040 presetband=16 startphase=0.24875

* reference, 100 ps edges behind 50 ohm
vref refsource 0 pulse(0 {vdd} 5n 100p 100p 9.9n 20n)
rref refsource ref 50
cref ref 0 20f

vrst rst_n 0 pwl(0 0 30n 0 30.1n {vdd})

* preset code as constant levels
vpb4 pb4 0 {vdd*floor(presetband/16)}
vpb3 pb3 0 {vdd*(floor(presetband/8)-2*floor(presetband/16))}
vpb2 pb2 0 {vdd*(floor(presetband/4)-2*floor(presetband/8))}
vpb1 pb1 0 {vdd*(floor(presetband/2)-2*floor(presetband/4))}
vpb0 pb0 0 {vdd*(presetband-2*floor(presetband/2))}
vpf10 pf10 0 {vdd*(floor(presetfine/1024)-2*floor(presetfine/2048))}
vpf9 pf9 0 {vdd*(floor(presetfine/512)-2*floor(presetfine/1024))}
vpf8 pf8 0 {vdd*(floor(presetfine/256)-2*floor(presetfine/512))}
vpf7 pf7 0 {vdd*(floor(presetfine/128)-2*floor(presetfine/256))}
vpf6 pf6 0 {vdd*(floor(presetfine/64)-2*floor(presetfine/128))}
vpf5 pf5 0 {vdd*(floor(presetfine/32)-2*floor(presetfine/64))}
vpf4 pf4 0 {vdd*(floor(presetfine/16)-2*floor(presetfine/32))}
vpf3 pf3 0 {vdd*(floor(presetfine/8)-2*floor(presetfine/16))}
vpf2 pf2 0 {vdd*(floor(presetfine/4)-2*floor(presetfine/8))}
vpf1 pf1 0 {vdd*(floor(presetfine/2)-2*floor(presetfine/4))}
vpf0 pf0 0 {vdd*(presetfine-2*floor(presetfine/2))}

* logic
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p
.model magvane_cosim d_cosim simulation="build/cosim/loop_harness.so" delay=100p
abridge_in [ref rst_n pb4 pb3 pb2 pb1 pb0 pf10 pf9 pf8 pf7 pf6 pf5 pf4 pf3 pf2 pf1 pf0]
+ [d_ref d_rst_n d_pb4 d_pb3 d_pb2 d_pb1 d_pb0 d_pf10 d_pf9 d_pf8 d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0] logic_in
alogic [d_ref d_rst_n d_early d_div d_pb4 d_pb3 d_pb2 d_pb1 d_pb0 d_pf10 d_pf9 d_pf8 d_pf7 d_pf6 d_pf5 d_pf4 d_pf3 d_pf2 d_pf1 d_pf0]
+ [d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0
+ d_band4 d_band3 d_band2 d_band1 d_band0 d_ratio4 d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_pd d_div_rst d_lock d_lol d_cal_fail] magvane_cosim
abridge_out [d_fine10 d_fine9 d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_div_rst]
+ [fine10 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 div_rst] logic_out

* oscillator: frequency linear in the fine code, phase in cycles on cph
bcode code 0 v = (1024*v(fine10) + 512*v(fine9) + 256*v(fine8) + 128*v(fine7) + 64*v(fine6) + 32*v(fine5)
+ + 16*v(fine4) + 8*v(fine3) + 4*v(fine2) + 2*v(fine1) + v(fine0)) / {vdd}
bphase 0 cycles i = {fcentre*1e-9} + {fstep*1e-9}*(v(code) - {fcode})
cphase cycles 0 1n ic=0
bout out0 0 v = {vdd/2}*(1 + tanh(8*sin(2*pi*v(cycles))))

* divider: ratio 16, free running from a set start phase
bdiv div 0 v = {vdd/2}*(1 + tanh(8*sin(2*pi*(v(cycles)/16 - startphase))))

* detector: flip-flop on the reference edge
abridge_det [div] [d_div] logic_in
.model detector d_dff clk_delay=50p set_delay=50p reset_delay=50p ic=0 rise_delay=50p fall_delay=50p
adetector d_div d_ref NULL NULL d_early d_late detector

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 1.9u 0 5p uic
wrdata loop_behavioural.txt v(ref) v(div) v(code)
.endc
.end
