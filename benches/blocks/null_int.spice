null_int block testbench
.include ../../ip/null_int.spice

vdd vdd 0 {vdd}
vss vss 0 0
vbias vbias 0 {vdd}
iibn vbias ibn 5u
iibp ibp vss 5u
vvcmi vcmi 0 0.5
vvg vg 0 0.4

* stage stand-in: differential current, 50 MOhm and 0.3 pF a side
vdrive drive 0 dc 0 ac 1
gdrive_p vss inp drive 0 1u
gdrive_n inn vss drive 0 1u
rstage_p inp vg 50meg
rstage_n inn vg 50meg
cstage_p inp 0 0.3p
cstage_n inn 0 0.3p

* g_AZ gates
cgaz_p outp 0 0.1p
cgaz_n outn 0 0.1p

* cm current for the cmfb loop, off until used
icm_p vss outp dc 0 ac 0
icm_n vss outn dc 0 ac 0

xdut vdd vss inp inn outp outn ibn ibp vcmi null_int

* ac short on the cmfb control node, 1 aF until the open-loop run
ccmfb_open xdut.cmc 0 1e-18

.control
let c_az = 15.30e-12

op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"

tran 20n 10u
meas tran idd avg i(vdd) from=2u to=10u
let supply = -idd * 1e6
echo "supply_ua = $&supply"

* integration gain, and the gbw with C_AZ as the load, from the gain at 10 kHz
ac dec 40 100 100meg
let zdiff = (v(outp) - v(outn)) / 1u
let zmag = mag(zdiff)
meas ac zmag_1k find zmag at=1e3
meas ac zphase_1k find vp(zdiff) at=1e3
let int_c_pf = 2 / (2 * pi * 1e3 * zmag_1k) * 1e12
let int_error = (int_c_pf / (c_az * 1e12) - 1) * 100
let int_phase_deg = zphase_1k * 180 / pi
echo "int_c_pf = $&int_c_pf"
echo "int_gain_error_pct = $&int_error"
echo "int_phase_deg = $&int_phase_deg"
meas ac zphase_9k find vp(zdiff) at=9e3
let int_phase_9k_deg = zphase_9k * 180 / pi
echo "int_phase_9k_deg = $&int_phase_9k_deg"
let adiff = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac adiff_10k find adiff at=1e4
let gbw_khz = adiff_10k * 10
echo "gbw_khz = $&gbw_khz"

* cmfb loop by Blackman: T = Z_open / Z_closed - 1 at the output cm
alter vdrive acmag = 0
alter icm_p acmag = 1
alter icm_n acmag = 1
ac dec 40 1e3 1e9
let zcl = (v(outp) + v(outn)) / 2
alter ccmfb_open c = 1
ac dec 40 1e3 1e9
let zol = (v(outp) + v(outn)) / 2
let tcm = ac3.zol / ac2.zcl - 1
let tcm_mag = mag(tcm)
meas ac cm_ugf when tcm_mag=1 fall=1
meas ac cm_ph find vp(tcm) at=cm_ugf
meas ac cm_dc find tcm_mag at=1e3
let cm_ugf_mhz = cm_ugf / 1e6
let cm_pm = 180 + cm_ph * 180 / pi - 360 * floor((180 + cm_ph * 180 / pi) / 360)
echo "cm_loop_gain_1khz = $&cm_dc"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "cm_pm_deg = $&cm_pm"
alter ccmfb_open c = 1e-18
alter icm_p acmag = 0
alter icm_n acmag = 0
alter vdrive acmag = 1

* output swing at 1.62 V, differential gain at least 40 dB
alter vdd dc = 1.62
alter vbias dc = 1.62
dc vdrive -2e-4 2e-4 2e-7
let vod = v(outp) - v(outn)
let vid = v(inp) - v(inn)
let gain = abs(deriv(vod) / deriv(vid))
meas dc swing_hi_v find v(outp) when gain=100 cross=1
meas dc swing_lo_v find v(outp) when gain=100 cross=last
echo "swing_lo_v = $&swing_lo_v"
echo "swing_hi_v = $&swing_hi_v"
.endc
.end
