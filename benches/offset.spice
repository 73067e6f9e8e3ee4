yarrow-sense input offset at one common mode

* The 1 uV read-back run in doc/runs.rst shows what this tolerance resolves, and doc/cpu.rst
* compares it with tighter ones. Gear, because the trapezoidal rule rings from point to point
* on ref after each switch kick.
.options reltol=1e-3 chgtol=1e-13 method=gear
.include $ROOT/benches/harness.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge; with the largest time step shorter than
* that, d_cosim never cuts back a step that Icarus has already simulated past
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=120n

vhalf_p src_p cm {vdiff/2}
vhalf_n cm src_n {vdiff/2}

.control
save v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb)
tran 100n 120u 0 100n
wrdata wave.txt v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb)
rusage time
.endc
.end
