Chop line of stage b taken from the wrong bit
=============================================

The mask that lets ci bypass the half-clock delay was typed as a binary literal with its
stage b bit one place low. b_zr then rose on the rising edge, without its break-before-make
gap, and b_ci toggled half a clock late. The self-checking testbench caught both, and the
mask is now built from the line index.
