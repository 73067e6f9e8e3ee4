One-point AC sweep
==================

An ``ac lin 2`` sweep in the model's block runs gave a single point in ngspice, so a measurement
that read two frequencies failed. ``model/blocks/integrator.spice`` uses ``ac lin 3`` (1 uHz, 1 kHz
and 2 kHz).
