Settled start of the whole-circuit benches
==========================================

The first plan for the settled start kept the timing generator's wrapper as it was and held
stage a's integrator with ``.ic``. ivlng gives the operating point no value, so every d_cosim
output reads 0 there, and the wrapper inverted the lines that are high in reset. The operating
point would have been the reset state, with stage a zeroing, its integrator fixed by ``.ic`` and
the main loop at a rail, and ``timing_gen`` can reach a running count only through reset.

Fix
---

``benches/cosim/timing_cosim.sv`` built with ``SETTLED_START`` inverts the lines of count 8
(a_in, a_op, b_zr, b_nl), ties its reset high and loads the counter, the synchroniser and the
line registers of count 8 at time zero. ``benches/cosim/settled.spice`` inverts the same nodes in
the deck, so the operating point sees stage a amplifying straight and stage b nulling. The
measurement fails any step, offset or dc run whose a_op is not high and a_on not low at
t = 0. The default build still starts from reset, which the power-up run and the reset test use.
