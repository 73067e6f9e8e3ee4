* whole-circuit harness: supplies, timing generator, phase and tap buffers, sources and load
* the including deck defines vcm and gain_code and includes the timing generator from benches/cosim/

* supplies, the IP's own measured through vsup
vsup vdd 0 {vdd}
vdig vddd 0 {vdd}

* reset held through the operating point, released at t = 0
vrst rst_n 0 pwl(0 0 2n {vdd})
rrst rst_n rst_pin 1k
crst rst_pin 0 10f
arst [rst_pin] [rst_d] reset_bridge
.model reset_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd}

* gain code pins, static
vgain2 gain_pin2 0 {vdd * floor(gain_code / 4)}
vgain1 gain_pin1 0 {vdd * (floor(gain_code / 2) - 2 * floor(gain_code / 4))}
vgain0 gain_pin0 0 {vdd * (gain_code - 2 * floor(gain_code / 2))}
again [gain_pin2 gain_pin1 gain_pin0] [d_gain2 d_gain1 d_gain0] reset_bridge

aphase [d_a_in d_a_zr d_a_ci d_a_dm d_a_op d_a_on d_a_nl
+ d_b_in d_b_zr d_b_ci d_b_dm d_b_op d_b_on d_b_nl]
+ [in_a_in in_a_zr in_a_ci in_a_dm in_a_op in_a_on in_a_nl
+ in_b_in in_b_zr in_b_ci in_b_dm in_b_op in_b_on in_b_nl] phase_bridge
atap [d_g10 d_g20 d_g50 d_g100 d_g200 d_g500 d_g1000]
+ [in_g10 in_g20 in_g50 in_g100 in_g200 in_g500 in_g1000] phase_bridge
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

* tap line buffers
xbuf_g10 in_g10 0 0 vddd vddd g10 sky130_fd_sc_hd__buf_2
xbuf_g20 in_g20 0 0 vddd vddd g20 sky130_fd_sc_hd__buf_2
xbuf_g50 in_g50 0 0 vddd vddd g50 sky130_fd_sc_hd__buf_2
xbuf_g100 in_g100 0 0 vddd vddd g100 sky130_fd_sc_hd__buf_2
xbuf_g200 in_g200 0 0 vddd vddd g200 sky130_fd_sc_hd__buf_2
xbuf_g500 in_g500 0 0 vddd vddd g500 sky130_fd_sc_hd__buf_2
xbuf_g1000 in_g1000 0 0 vddd vddd g1000 sky130_fd_sc_hd__buf_2

* amplifier
xdut vdd 0 inp inn ref out a_in a_zr a_ci a_dm a_op a_on a_nl b_in b_zr b_ci b_dm b_op b_on b_nl
+ g10 g20 g50 g100 g200 g500 g1000 yarrow_cfia

* sense inputs through 1 kOhm around the common mode; the deck drives src_p and src_n from cm
vcommon cm 0 {vcm}
rsrc_p src_p inp 1k
rsrc_n src_n inn 1k

* bench reference and load
vreference ref_source 0 0.2
rreference ref_source ref 100
cload out 0 20p
