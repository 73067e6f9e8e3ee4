* stage with its cmfb and bias, every neighbouring port on a source

vsup vdd 0 {vdd}
xbias vdd 0 ibn_s ibp_s ibn_spare ibp_spare ibn_i ibp_i ibn_ispare ibp_ispare ibp_c ibp_cspare
+ ibn_m ibp_m ibn_o ibp_o vvg vcmi bias
* unused outputs sit at the voltages of their loads
vspare_n ibn_spare 0 0.7
vspare_p ibp_spare 0 0.7
vspare_ni ibn_i 0 0.7
vspare_pi ibp_i 0 0.7
vspare_nis ibn_ispare 0 0.7
vspare_pis ibp_ispare 0 0.7
vspare_pc ibp_cspare 0 0.7
vspare_nm ibn_m 0 0.7
vspare_pm ibp_m 0 0.7
vspare_no ibn_o 0 0.7
vspare_po ibp_o 0 0.7

xstage vdd 0 inp inn fb ref azp azn sop son cmc intp intn midp midn in zr ci dm op on nl ibn_s ibp_s pp_stage
xcmfb vdd 0 sop son cmc ibp_c vvg cmfb

* sense inputs through 1 kOhm, noiseless because the source resistance is the sensor's
vhalf_p src_p 0 dc {vd/2} ac 1
vhalf_n 0 src_n {vd/2}
rsrc_p src_p inp 1k noisy=0
rsrc_n src_n inn 1k noisy=0

* ref and the feedback tap
vref ref 0 {ref_level}
vfb fb ref {feedback}

* g_AZ gates and the virtual grounds
vazp azp 0 {held_p}
vazn azn 0 {held_n}
vintp intp 0 {int_p}
vintn intn 0 {int_n}
vmidp midp 0 {mid_p}
vmidn midn 0 {mid_n}
