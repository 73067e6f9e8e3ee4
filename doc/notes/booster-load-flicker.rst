Flicker of the cascode boosters
===============================

The first boosters had minimum-area nMOS mirror loads (0.42 um by 2 um), and their flicker noise reached the input at 30 nV/rtHz each at 10 kHz. It enters through the fold node conductance, about a tenth of g_in. The boosters now run at 1.25 uA, with a wide pair and long, strongly inverted loads (L = 8 um at gm/ID 8). Their flicker at 10 kHz is below 7 nV/rtHz per device.
