Output common mode of null_int
==============================

With the fixed fold sinks at 1.5 uA the output common mode settled 26 mV below vcmi, because the sinks, the mirrors and the pair tail work at drain voltages unlike those of their diodes, and the cmfb loop gain is near 150. Doubling the steered sinks against the cmfb diode and setting the fixed sinks to 1.3 uA brings the common mode to 0.489 V at every corner, which leaves the output window centred within 11 mV.
