Time reversal in the Icarus link
================================

The first whole-circuit step run printed 170 "time reversal ... in Icarus Shim VPI" errors and
the sign-off voided it. d_cosim advances Icarus at every accepted time step, and when an output
change lies in the past of that step by more than the model's output delay (1 ns by default) it
cuts the step back to just after the change. When the shortened step then failed to converge,
ngspice went back before a time that Icarus had already simulated, and Icarus cannot undo it.
The decks now give d_cosim an output delay of 60 ns and limit the time step to 50 ns, so the
step is never cut back and the phase lines all move 60 ns after their clock edge.
