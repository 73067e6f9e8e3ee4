yarrow-sense gain, switching transient and supply current at one DC input

* The trapezoidal rule rings from point to point on ref after each switch kick and shows
* microamperes of ref current that are not there, so this deck integrates with gear, at the
* offset bench's tolerance.
.options reltol=1e-3 chgtol=1e-13 method=gear klu
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/settled.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge; with the largest time step shorter than
* that, d_cosim never cuts back a step that Icarus has already simulated past
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_settled.vvp"] delay=120n

vhalf_p src_p cm {vdiff/2}
vhalf_n cm src_n {vdiff/2}

* variants.py holds stage a's integrator at its nulled level with .ic for the operating point
.control
save v(out) v(ref) v(a_op) v(a_on) v(b_op) v(b_on) i(vsup) i(vreference) v(a_in) v(a_zr) v(b_in) v(b_zr)
tran 100n 85u 0 100n
wrdata wave.txt v(out) v(ref) v(a_op) v(a_on) v(b_op) v(b_on) i(vsup) i(vreference) v(a_in) v(a_zr) v(b_in) v(b_zr)
rusage time
.endc
.end
