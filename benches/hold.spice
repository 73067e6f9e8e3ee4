yarrow-sense reset operating point of the nulling loops

* variants.py adds the offset bench's .options line, so every run keeps its tolerance
.include $ROOT/benches/harness.spice
.include $ROOT/benches/cosim/reset.spice
.include $ROOT/ip/yarrow_cfia.spice
.model timing d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/timing_cosim.vvp"] delay=120n

vhalf_p src_p cm {vdiff/2}
vhalf_n cm src_n {vdiff/2}

* one short step: the first point is the reset operating point
.control
save v(xdut.azpa) v(xdut.azna) v(xdut.intpa) v(xdut.intna) v(xdut.azpb) v(xdut.aznb) v(xdut.intpb) v(xdut.intnb)
tran 1n 10n 0 1n
wrdata wave.txt v(xdut.azpa) v(xdut.azna) v(xdut.intpa) v(xdut.intna) v(xdut.azpb) v(xdut.aznb) v(xdut.intpb) v(xdut.intnb)
.endc
.end
