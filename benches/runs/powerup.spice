yarrow-sense power-up from 0 V with reset held, then released

* runs.py adds the offset bench's .options line, so every run keeps its tolerance
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/reset.spice
.include $ROOT/ip/yarrow_cfia.spice
* phase lines leave 120 ns after their clock edge, longer than the largest time step
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=120n

vhalf_p src_p cm 0
vhalf_n cm src_n 0

* both supplies ramp from 0 V in 1 us, so every node and C_AZ start discharged, and
* rst_n stays low until the release time
.control
alter @vsup[pwl] = [ 0 0 1e-6 $SUPPLY ]
alter @vdig[pwl] = [ 0 0 1e-6 $SUPPLY ]
alter @vrst[pwl] = [ 0 0 $RELEASE 0 $RELEASE_END $SUPPLY ]
save v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) i(vsup)
tran 100n $STOP 0 100n
wrdata wave.txt v(out) v(ref) v(xdut.azpa) v(xdut.azna) v(xdut.azpb) v(xdut.aznb) i(vsup)
rusage time
.endc
.end
