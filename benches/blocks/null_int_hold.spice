null_int hold testbench: nl switches, floating inputs, common-mode loop in both states
.include ../../ip/null_int.spice
.csparam supply={vdd}

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
iibn vbias ibn 5u
iibp ibp vss 5u
vvcmi vcmi 0 0.5
vvg vg 0 0.4

* stage stand-in: differential current, 50 MOhm and 0.3 pF a side
idrive_p vss sp dc 2n
idrive_n sn vss dc 2n
rstage_p sp vg 50meg
rstage_n sn vg 50meg
cstage_p sp 0 0.3p
cstage_n sn 0 0.3p

* ideal stand-in for the stage cmfb, holds the summing-node common mode at 0.4 V
ecm_sense scm 0 vol='(v(sp) + v(sn)) / 2'
gcm_p sp vg scm vg 50u
gcm_n sn vg scm vg 50u

* g_AZ stand-in closes the nulling loop, 2 uS differential
gaz_p vss sp outp outn 1u
gaz_n sn vss outp outn 1u

* g_AZ gate and wire
cgaz_p outp 0 5f
cgaz_n outn 0 5f

* nl switches, high for 10 us, open for 10 us
vnl nl 0 pulse({vdd} 0 10u 1n 1n 10u 20u)
xsw_p sp nl inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsw_n sn nl inn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dc path for the floating inputs in the ac runs, far below any hold leakage of interest
rfloat_p inp vg 1t
rfloat_n inn vg 1t

* cm current for the cmfb loop
icm_p vss outp dc 0 ac 0
icm_n vss outn dc 0 ac 0

xdut vdd vss inp inn outp outn ibn ibp vcmi null_int

* ac short on the cmfb control node, 1 aF until the open-loop run
ccmfb_open xdut.cmc 0 1e-18

.control
save v(outp) v(outn) v(inp) v(inn) v(xdut.tail)

* two cycles at the whole-circuit step limit, the second hold window is measured
tran 20n 40u
let out_cm = (v(outp) + v(outn)) / 2
let in_cm = (v(inp) + v(inn)) / 2
let out_diff = v(outp) - v(outn)
meas tran out_max max out_cm from=31u to=39.9u
meas tran out_min min out_cm from=31u to=39.9u
meas tran in_max max in_cm from=31u to=39.9u
meas tran in_min min in_cm from=31u to=39.9u
meas tran tail_max max v(xdut.tail) from=31u to=39.9u
meas tran tail_min min v(xdut.tail) from=31u to=39.9u
meas tran diff_start find out_diff at=30.5u
meas tran diff_end find out_diff at=39.9u
let hold_out_cm_ripple_mv = (out_max - out_min) * 1e3
let hold_in_cm_ripple_mv = (in_max - in_min) * 1e3
let hold_tail_ripple_mv = (tail_max - tail_min) * 1e3
let hold_drift_uv = (diff_end - diff_start) * 1e6
let points_per_us = length(time) / 40
echo "hold_out_cm_ripple_mv = $&hold_out_cm_ripple_mv"
echo "hold_in_cm_ripple_mv = $&hold_in_cm_ripple_mv"
echo "hold_tail_ripple_mv = $&hold_tail_ripple_mv"
echo "hold_drift_uv = $&hold_drift_uv"
echo "points_per_us = $&points_per_us"

* cmfb loop by Blackman, T = Z_open / Z_closed - 1, with nl closed and open
alter icm_p acmag = 1
alter icm_n acmag = 1
foreach level $&supply 0
  set state = connected
  if $level < 1
    set state = floating
  end
  alter @vnl[pulse] = [ $level $level 0 1n 1n 10u 20u ]
  alter ccmfb_open c = 1e-18
  ac dec 40 1e3 1e9
  let z_closed = (v(outp) + v(outn)) / 2
  set closed_plot = $curplot
  alter ccmfb_open c = 1
  ac dec 40 1e3 1e9
  let z_open = (v(outp) + v(outn)) / 2
  let loop = z_open / {$closed_plot}.z_closed - 1
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)
  meas ac ugf when loop_mag=1 fall=1
  meas ac phase_ugf find loop_phase at=ugf
  meas ac gain_1k find loop_mag at=1e3
  let ugf_mhz = ugf / 1e6
  let pm_deg = 180 + phase_ugf * 180 / pi
  echo "cm_loop_gain_1khz_$state = $&gain_1k"
  echo "cm_ugf_mhz_$state = $&ugf_mhz"
  echo "cm_pm_deg_$state = $&pm_deg"
end
.endc
.end
