Model noise at 1 Hz taken as flat
=================================

The first noise mode of ``model/run.py`` took the chopped stages' part of the output as flat
below the chop frequency and used its mean over 20 Hz to 1 kHz at 1 Hz as well, so
``noise_1hz_ratio`` read 1.00 whatever the chopping did. The stages' part at 1 Hz is now its mean
density over 4 to 10 Hz in 0.5 s segments of the record, and ``tests/test_model.py`` checks that
flicker left in the stages raises the figure. The 1.5 s record gives only 12 periodogram values
there, so the figure scatters by about 15% from seed to seed (``doc/model.rst``).
