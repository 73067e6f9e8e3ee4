Switching spikes at gain 10
===========================

At gain 10 a 1 V output carries spikes of 23 mV at the phase edges, every 10 us, and the output never stays within 2% of a 1 V step. The spikes grow with the input voltage. In clocked runs of the dc deck at gain 10 they were 2.7 mV at 0.1 V of output (10 mV input) and 22.7 mV at 0.9 V (90 mV input), against 0.14 mV at both levels at gain 1000 (``benches/gains.py``, tt, extracted stages). Because they scale with the input, the likely source is the charge that the input switches move at each edge, which at gain 10 is ten times that at gain 100 for the same output. The faster main loop at gain 10 may also pass more of it to the output. Neither cause has been separated in simulation.

The locked row switching_transient is held at gain 100 and 1 mV of input (0.12 mV at tt), where the design is unchanged. Gain 20 gives 8.5 mV spikes on a 1 V step, inside the 2% band. No fix has been made for gain 10.
