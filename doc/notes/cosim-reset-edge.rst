Asynchronous reset missed at time zero
======================================

An input that is low from time zero never makes a negative edge, so the asynchronously reset
flip-flops stayed unknown until the first clock and then carried x onward. The testbench
drives rst_n from x to 0 at time zero, and the cosimulation wrapper ANDs rst_n with a 1 ns
power-on pulse, which gives the reset its edge.
