yarrow-sense step response, 10 mV at 0 V common mode

* the offset bench's tolerance and integration
.options reltol=1e-3 chgtol=1e-13 method=gear klu
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/settled.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge; with the largest time step shorter than
* that, d_cosim never cuts back a step that Icarus has already simulated past
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_settled.vvp"] delay=120n

* step placed between phase edges, 10 mV in the locked bench
vhalf_p src_p cm pwl(0 0 50.08u 0 50.13u {vstep/2})
vhalf_n cm src_n pwl(0 0 50.08u 0 50.13u {vstep/2})

* variants.py holds stage a's integrator at its nulled level with .ic for the operating point
.control
save v(out) v(ref) v(src_p) v(src_n) v(a_op) v(a_on)
tran 100n 125u 0 100n
let source = v(src_p) - v(src_n)
wrdata wave.txt v(out) v(ref) source v(a_op) v(a_on)
rusage time
.endc
.end
