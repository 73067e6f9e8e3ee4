Model overdriven at a change of gain
====================================

The first cut of the logic bench applied each code's input together with the code. The tap
lines follow the code three to four clocks later, so for about 1.2 us the old gain saw the new
input. From gain 100 to gain 10 that put 80 mV in at a gain of 100, and the model, which has no
output swing and extends the pairs' cubic without limit, ran its balance off to infinity and
read NaN for every later reading.

The bench now moves the input before a rise of gain and 2 us after a fall, so the output stays
inside 0 to 0.8 V throughout. A real amplifier would rail and recover in that case, which is
what the 300 us of valid time after a change of code covers.
