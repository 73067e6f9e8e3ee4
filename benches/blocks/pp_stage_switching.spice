pp_stage with its cmfb: one zeroing cycle and both chop states with 1 ns phase edges
.include ../../ip/pp_stage.spice
.include ../../ip/cmfb.spice
.param cm=0 ra=1k rtap=5k cmid=3p cnull=15p rfb=100meg gain=5e5

* supplies, one per cell for the supply figures
vdds vdds 0 {vdd}
vddc vddc 0 {vdd}

* ideal 5 uA bias lines
iibn vdds ibn 5u
iibp ibp 0 5u
iibpc ibpc 0 5u
vvg vvg 0 0.4
vazp azp 0 0.5
vazn azn 0 0.5

* inputs through 1 kOhm, feedback tap through the divider impedance
vcm cm 0 {cm}
vinp sp cm pwl(0 0 1u 0 1.001u 0.5m)
vinn sn cm pwl(0 0 1u 0 1.001u -0.5m)
rinp sp inp {ra} noisy=0
rinn sn inn {ra} noisy=0
vref ref 0 0.2
vfb sf ref dc 0 ac 0
rfb sf fb {rtap} noisy=0

* phase lines: amplification, straight, output to the mid stand-in
vin in 0 pwl(0n {vdd} 10000.0n {vdd} 10001.0n 0 19531.25n 0 19532.25n {vdd})
vzr zr 0 pwl(0n 0 10156.25n 0 10157.25n {vdd} 19375.0n {vdd} 19376.0n 0)
vci ci 0 pwl(0n 0 15000.0n 0 15001.0n {vdd})
vdm dm 0 pwl(0n 0 10156.25n 0 10157.25n {vdd} 10625.0n {vdd} 10626.0n 0 19218.75n 0 19219.75n {vdd} 20000.0n {vdd} 20001.0n 0)
vop op 0 pwl(0n {vdd} 10000.0n {vdd} 10001.0n 0)
von on 0 pwl(0n 0 20156.25n 0 20157.25n {vdd} 30000.0n {vdd} 30001.0n 0)
vnl nl 0 pwl(0n 0 10781.25n 0 10782.25n {vdd} 19062.5n {vdd} 19063.5n 0)

xs vdds 0 inp inn fb ref azp azn sop son cmcs intp intn midp midn in zr ci dm op on nl ibn ibp pp_stage
xc vddc 0 sop son cmcc ibpc vvg cmfb

* differential test current for the output resistance
itest son sop dc 0 ac 0

* cmfb loop break, closed unless the loop gain is measured
vbrk cmcs cmcc dc 0 ac 0
ibrk 0 cmcs dc 0 ac 0

* mid_stage stand-in: fully differential integrator, C_M2 to outputs held at 0.4 V common mode
vsmp midp mp 0
vsmn midn mn 0
vmo mo 0 0.4
emp mop mo mn mp {gain}
emn mon mo mp mn {gain}
cmp mp mop {cmid}
cmn mn mon {cmid}
rmp mp mop {rfb} noisy=0
rmn mn mon {rfb} noisy=0

* null_int stand-in: the same with C_AZ
vsip intp ip 0
vsin intn in_ 0
eip iop mo in_ ip {gain}
ein ion mo ip in_ {gain}
cip ip iop {cnull}
cin in_ ion {cnull}
rip ip iop {rfb} noisy=0
rin in_ ion {rfb} noisy=0

.control
set noaskquit
save v(sop) v(son) v(mop) v(mon) v(iop) v(ion) v(xs.gpi) v(xs.gni) v(xs.gpf) v(xs.gnf)
tran 5n 30u 0 10n
let out_cm = (v(sop)+v(son))/2
let mid = v(mop)-v(mon)
let null = v(iop)-v(ion)
meas tran mid_a find mid at=4u
meas tran mid_b find mid at=9.5u
meas tran mid_c find mid at=24u
meas tran mid_d find mid at=29.5u
meas tran null_a find null at=12u
meas tran null_b find null at=18.5u
meas tran cm_max max out_cm from=1u to=30u
meas tran cm_min min out_cm from=1u to=30u
let slope_straight = (mid_b - mid_a)/5.5
let slope_crossed = (mid_d - mid_c)/5.5
let slope_null = (null_b - null_a)/6.5
print slope_straight slope_crossed slope_null
let cm_dev_mv = max(abs(cm_max-0.4), abs(cm_min-0.4))*1e3
print cm_dev_mv
.endc
.end
