* whole-circuit harness: supplies, timing generator, phase buffers, sources and load
* the including deck defines vcm and includes the timing generator from benches/cosim/

* supplies, the IP's own measured through vsup
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}

* reset held through the operating point, released at t = 0
vrst rst_n 0 pwl(0 0 2n {vdd})
rrst rst_n rst_pin 1k
crst rst_pin 0 10f
arst [rst_pin] [rst_d] reset_bridge
.model reset_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

aphase [d_a_in d_a_zr d_a_ci d_a_dm d_a_op d_a_on d_a_nl
+ d_b_in d_b_zr d_b_ci d_b_dm d_b_op d_b_on d_b_nl]
+ [in_a_in in_a_zr in_a_ci in_a_dm in_a_op in_a_on in_a_nl
+ in_b_in in_b_zr in_b_ci in_b_dm in_b_op in_b_on in_b_nl] phase_bridge
.model phase_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* phase line buffers on the digital supply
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

* amplifier
xdut vdd 0 inp inn ref out a_in a_zr a_ci a_dm a_op a_on a_nl b_in b_zr b_ci b_dm b_op b_on b_nl yarrow_cfia

* sense inputs through 1 kOhm around the common mode; the deck drives src_p and src_n from cm
vcommon cm 0 {vcm}
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k

* bench reference and load
vreference ref_source 0 0.2
rreference ref_source ref 100
cload out 0 20p
