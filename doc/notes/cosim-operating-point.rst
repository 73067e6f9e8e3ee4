Phase lines read low at the cosimulation operating point
========================================================

ivlng delivers no Verilog value to the operating point, so every d_cosim output reads 0
there and the reset state (zr and nl high) first appears one time step later. The wrapper
``timing_cosim`` now drives a_zr, a_nl, b_zr and b_nl inverted, and the deck inverts those
four nodes back with ``~``, so the operating point is taken in the reset state.
