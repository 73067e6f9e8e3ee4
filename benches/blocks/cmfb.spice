cmfb: common-mode sensing with sop and son forced, the stage top sources as its load
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice

* supplies, one per cell
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}

* ideal 5 uA bias lines and references
iibn vdds ibn 5u
iibp ibp 0 5u
iibpc ibpc 0 5u
vvg vvg 0 0.4
vazp azp 0 0.5
vazn azn 0 0.5
vin0 in0 0 0.2

* outputs forced at a common mode and a differential, every steering switch open
vocm ocm 0 dc 0.4 ac 0
vdif dif 0 dc 0 ac 0
esp sop ocm dif 0 0.5
esn son ocm dif 0 -0.5

* stage as the load on cmc, phase lines idle
xs vdds 0 in0 in0 in0 in0 azp azn sop son cmc intp intn midp midn vdds 0 0 0 0 0 0 ibn ibp pp_stage
xc vddc 0 sop son cmc ibpc vvg cmfb
rip intp 0 1g
rin intn 0 1g
rmp midp 0 1g
rmn midn 0 1g

.control
set noaskquit
op
let cmfb_supply_ua = -i(vddc)*1e6
let cmc_v = v(cmc)
print cmfb_supply_ua cmc_v

* common-mode and differential gain to cmc at 1 kHz
alter @vocm[acmag] = 1
ac lin 1 1k 1k
let gain = mag(v(cmc))
set cm_gain = "$&gain"
alter @vocm[acmag] = 0
alter @vdif[acmag] = 1
ac lin 1 1k 1k
let gain = mag(v(cmc))
let cmfb_cm_gain = $cm_gain
let cmfb_dm_gain = gain
print cmfb_cm_gain cmfb_dm_gain

* range: cmc over an output common mode from 0.3 to 0.5 V
dc vocm 0.3 0.5 0.05
print v(cmc)
.endc
.end
