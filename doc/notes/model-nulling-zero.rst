Nulling loop of the model too slow
==================================

The model first treated null_int as an ideal integrator, and its nulling loop left 24.2% of the
offset a zeroing phase against the transistors' 21%. C_AZ feeds the integrator's input forward
to its output and puts a right-half-plane zero in its transimpedance, which shortens the closed
loop's time constant by c_az times the real part of the transimpedance (0.52 us at tt). The
block run already held that part. ``model/params.py`` now writes it as ``tau_int``, and the
model takes c_az/gm_az - tau_int as the time constant while nl is closed, which leaves 21.2% a
phase.
