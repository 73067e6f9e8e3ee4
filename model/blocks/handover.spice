yarrow-sense stage a handing over from dm to op and back, into held virtual grounds

.include $ROOT/model/blocks/stage_harness.spice
.options reltol=1e-5 abstol=1e-15 chgtol=1e-17

* phase lines of stage a from count 61, 312.5 ns a count, 1 ns edges: nl ends, dm, zr ends, in,
* op from count 0 to count 32, then dm again
vl_nl nl 0 pwl(0 {vdd} 1n 0)
vl_dm dm 0 pwl(0 0 156.25n 0 157.25n {vdd} 937.5n {vdd} 938.5n 0 11093.75n 0 11094.75n {vdd})
vl_zr zr 0 pwl(0 {vdd} 312.5n {vdd} 313.5n 0)
vl_in in 0 pwl(0 0 468.75n 0 469.75n {vdd} 10937.5n {vdd} 10938.5n 0)
vl_op op 0 pwl(0 0 1093.75n 0 1094.75n {vdd} 10937.5n {vdd} 10938.5n 0)
vl_ci ci 0 0
vl_on on 0 0

.control
save i(vmidp) i(vmidn) v(op)
tran 1n 11.3u 0 20n
wrdata handover.txt i(vmidp) i(vmidn) v(op)
rusage time
.endc
.end
