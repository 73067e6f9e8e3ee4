yarrow-sense input offset at one common mode

* The 1 uV read-back run in doc/runs.rst shows what this tolerance resolves, and doc/cpu.rst
* compares it with tighter ones. Gear, because the trapezoidal rule rings from point to point
* on ref after each switch kick. KLU takes about 40% off the run on the extracted stages and
* moves the reading by 0.001 uV.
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
save v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) v(a_op) v(a_on)
tran 100n 85u 0 100n
wrdata wave.txt v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) v(a_op) v(a_on)
rusage time
.endc
.end
