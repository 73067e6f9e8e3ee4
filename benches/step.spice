yarrow-sense step response, 10 mV at 0 V common mode

.param vcm=0
* the offset bench's tolerance and integration
.options reltol=1e-3 chgtol=1e-13 method=gear
.include $ROOT/benches/harness.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge; with the largest time step shorter than
* that, d_cosim never cuts back a step that Icarus has already simulated past
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=120n

* step placed between phase edges
vhalf_p src_p cm pwl(0 0 85.08u 0 85.13u 5m)
vhalf_n cm src_n pwl(0 0 85.08u 0 85.13u 5m)

.control
save v(out) v(ref) v(src_p) v(src_n)
tran 100n 160u 0 100n
let source = v(src_p) - v(src_n)
wrdata step.txt v(out) v(ref) source
rusage time
.endc
.end
