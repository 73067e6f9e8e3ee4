yarrow-sense input offset at one common mode

.options reltol=1e-5
.include $ROOT/benches/harness.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 60 ns after their clock edge; with the largest time step shorter than
* that, d_cosim never cuts back a step that Icarus has already simulated past
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=60n

vhalf_p src_p cm 0
vhalf_n cm src_n 0

.control
save v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb)
tran 50n 120u 0 50n
wrdata wave.txt v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb)
rusage time
.endc
.end
