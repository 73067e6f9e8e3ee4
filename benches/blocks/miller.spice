mid_stage and out_stage block testbench
.include ../../ip/mid_stage.spice
.include ../../ip/out_stage.spice

vdd_mid vdd_mid 0 {vdd}
vdd_out vdd_out 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
iibn_mid vbias ibn_mid 5u
iibp_mid ibp_mid vss 5u
iibn_out vbias ibn_out 5u
iibp_out ibp_out vss 5u
vref ref 0 0.2
vvg vg 0 0.4

* input and feedback transconductors, 100 uS each as a pair
vin in 0 dc 5m ac 0 pwl(0 2m 10u 2m 10.01u 12m)
gin_p vss midp in 0 50u
gin_n midn vss in 0 50u
gfb_p midp vss fb ref 50u
gfb_n vss midn fb ref 50u

* stage output: 50 MOhm and 0.3 pF a side, common mode held at 0.4 V
rstage_p midp cm_drive 50meg
rstage_n midn cm_drive 50meg
cstage_p midp 0 0.3p
cstage_n midn 0 0.3p
ecmfb cm_drive vg vg cm_sense 1000
ecm_sense cm_sense 0 value={(v(midp) + v(midn)) / 2}

* loop breaks: cm2 and the divider top follow out through an injection source
vinj_miller inj_miller 0 dc 0 ac 0
ecm2 cm2 inj_miller out 0 1
vinj_main inj_main 0 dc 0 ac 0
etop top inj_main out 0 1

* divider and load, with replicas of the C_M2 and divider loads on out
rdiv_top top fb 495k
rdiv_bot fb ref 5k
rload_rep out ref 500k
cload_rep out 0 3p
cload out 0 20p

xmid vdd_mid vss midp midn out2 cm2 ibn_mid ibp_mid mid_stage
xout vdd_out vss out2 out ibn_out ibp_out out_stage

.control
op
echo "out_v = $&v(out)"
echo "out2_v = $&v(out2)"

* supply before the step, then a 1.0 V output step settling to 20 mV
tran 20n 40u
meas tran idd_mid avg i(vdd_mid) from=2u to=10u
meas tran idd_out avg i(vdd_out) from=2u to=10u
let supply_mid = -idd_mid * 1e6
let supply_out = -idd_out * 1e6
echo "supply_mid_ua = $&supply_mid"
echo "supply_out_ua = $&supply_out"
let settle_error = abs(v(out) - v(out)[length(v(out)) - 1])
meas tran settle_end when settle_error=0.02 cross=last
let settle_us = (settle_end - 10.01u) * 1e6
let step_v = v(out)[length(v(out)) - 1] - v(out)[0]
echo "step_v = $&step_v"
echo "settle_us = $&settle_us"

* main loop, broken at the divider top
alter vinj_main acmag = 1
ac dec 40 10 1g
let tmain = -v(out) / v(top)
let tmain_mag = mag(tmain)
let tmain_ph = 180 / pi * cph(tmain)
meas ac main_ugf when tmain_mag=1 fall=1
meas ac main_ph find tmain_ph at=main_ugf
let main_ugf_khz = main_ugf / 1e3
let main_pm = 180 + main_ph - 360 * floor((180 + main_ph) / 360)
echo "main_ugf_khz = $&main_ugf_khz"
echo "main_pm_deg = $&main_pm"
alter vinj_main acmag = 0

* Miller loop, broken at cm2
alter vinj_miller acmag = 1
ac dec 40 10 1g
let tmiller = -v(out) / v(cm2)
let tmiller_mag = mag(tmiller)
let tmiller_ph = 180 / pi * cph(tmiller)
meas ac miller_ugf when tmiller_mag=1 fall=1
meas ac miller_ph find tmiller_ph at=miller_ugf
let miller_ugf_mhz = miller_ugf / 1e6
let miller_pm = 180 + miller_ph - 360 * floor((180 + miller_ph) / 360)
echo "miller_ugf_mhz = $&miller_ugf_mhz"
echo "miller_pm_deg = $&miller_pm"
alter vinj_miller acmag = 0

* output swing at 1.62 V: closed-loop gain within 0.1% of 100
alter vdd_mid dc = 1.62
alter vdd_out dc = 1.62
alter vbias dc = 1.62
dc vin -2.5m 16.5m 20u
let gain = deriv(v(out))
meas dc swing_lo_v find v(out) when gain=99.9 cross=1
meas dc swing_hi_v find v(out) when gain=99.9 cross=last
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"
.endc
.end
