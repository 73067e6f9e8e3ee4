timing generator through d_cosim into kit buffers

vdd vdd 0 {vdd}
vddd vddd 0 {vdd}

* reset held low through the operating point, released at t = 0
vrst rst_n 0 pwl(0 0 2n {vdd})
rrst rst_n rst_pin 1k
crst rst_pin 0 10f

arst [rst_pin] [rst_d] reset_bridge
.model reset_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* gain code 3 (gain 100) on the pins
vgain2 gain_pin2 0 0
vgain1 gain_pin1 0 {vdd}
vgain0 gain_pin0 0 {vdd}
again [gain_pin2 gain_pin1 gain_pin0] [d_gain2 d_gain1 d_gain0] reset_bridge

* ivlng maps the first node of a vector to its most significant bit, so tap[6]
* (g1000) comes first and ph[0] (a_in) last. zr, nl and g100 leave the wrapper
* inverted and are inverted back here, so the operating point sees the reset
* state. Run from benches/blocks after compiling build/cosim/timing_cosim.vvp.
acosim [d_gain2 d_gain1 d_gain0 rst_d] [d_g1000 d_g500 d_g200 ~d_g100 d_g50 d_g20 d_g10
+ ~d_b_nl d_b_on d_b_op d_b_dm d_b_ci ~d_b_zr d_b_in
+ ~d_a_nl d_a_on d_a_op d_a_dm d_a_ci ~d_a_zr d_a_in] tgen
.model tgen d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"]

aphase [d_a_in d_a_zr d_a_ci d_a_dm d_a_op d_a_on d_a_nl
+ d_b_in d_b_zr d_b_ci d_b_dm d_b_op d_b_on d_b_nl]
+ [in_a_in in_a_zr in_a_ci in_a_dm in_a_op in_a_on in_a_nl
+ in_b_in in_b_zr in_b_ci in_b_dm in_b_op in_b_on in_b_nl] phase_bridge
.model phase_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* phase line buffers
xbuf_a_in in_a_in 0 0 vddd vddd a_in sky130_fd_sc_hd__buf_2
xbuf_a_zr in_a_zr 0 0 vddd vddd a_zr sky130_fd_sc_hd__buf_2
xbuf_a_ci in_a_ci 0 0 vddd vddd a_ci sky130_fd_sc_hd__buf_2
xbuf_a_dm in_a_dm 0 0 vddd vddd a_dm sky130_fd_sc_hd__buf_2
xbuf_a_op in_a_op 0 0 vddd vddd a_op sky130_fd_sc_hd__buf_2
xbuf_a_on in_a_on 0 0 vddd vddd a_on sky130_fd_sc_hd__buf_2
xbuf_a_nl in_a_nl 0 0 vddd vddd a_nl sky130_fd_sc_hd__buf_2
xbuf_b_in in_b_in 0 0 vddd vddd b_in sky130_fd_sc_hd__buf_2
xbuf_b_zr in_b_zr 0 0 vddd vddd b_zr sky130_fd_sc_hd__buf_2
xbuf_b_ci in_b_ci 0 0 vddd vddd b_ci sky130_fd_sc_hd__buf_2
xbuf_b_dm in_b_dm 0 0 vddd vddd b_dm sky130_fd_sc_hd__buf_2
xbuf_b_op in_b_op 0 0 vddd vddd b_op sky130_fd_sc_hd__buf_2
xbuf_b_on in_b_on 0 0 vddd vddd b_on sky130_fd_sc_hd__buf_2
xbuf_b_nl in_b_nl 0 0 vddd vddd b_nl sky130_fd_sc_hd__buf_2

* switch gates and routing of one stage, stand-in load
cl_a_in a_in 0 50f
cl_a_zr a_zr 0 50f
cl_a_ci a_ci 0 50f
cl_a_dm a_dm 0 50f
cl_a_op a_op 0 50f
cl_a_on a_on 0 50f
cl_a_nl a_nl 0 50f
cl_b_in b_in 0 50f
cl_b_zr b_zr 0 50f
cl_b_ci b_ci 0 50f
cl_b_dm b_dm 0 50f
cl_b_op b_op 0 50f
cl_b_on b_on 0 50f
cl_b_nl b_nl 0 50f

.control
save a_op b_op a_dm
tran 1n 50u 0 500n
meas tran a_op_width trig v(a_op) val=0.9 rise=1 targ v(a_op) val=0.9 fall=1
meas tran b_op_width trig v(b_op) val=0.9 rise=1 targ v(b_op) val=0.9 fall=1
meas tran a_op_dm_gap trig v(a_op) val=0.9 fall=1 targ v(a_dm) val=0.9 rise=2
let a_op_width_ns = a_op_width * 1e9
let b_op_width_ns = b_op_width * 1e9
let a_op_dm_gap_ns = a_op_dm_gap * 1e9
print a_op_width_ns b_op_width_ns a_op_dm_gap_ns
rusage time
.endc

.end
