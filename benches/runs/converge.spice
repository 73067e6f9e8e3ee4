yarrow-sense nulling loop from a displaced C_AZ

* runs.py adds the offset bench's .options line, so every run keeps its tolerance
.include $ROOT/benches/harness.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge, longer than the largest time step
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=120n

vhalf_p src_p cm 0
vhalf_n cm src_n 0

* integrator outputs of stage a displaced, its inputs held at their own operating point
.ic v(xdut.azpa)={azp} v(xdut.azna)={azn} v(xdut.intpa)={intp} v(xdut.intna)={intn}

.control
save v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) v(a_nl)
tran 100n 200u 0 100n
wrdata wave.txt v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) v(a_nl)
rusage time
.endc
.end
