One-point AC sweep
==================

``ac lin 2 f f`` with equal start and stop frequencies gave a single point in ngspice, so a
measurement that read two points failed. The block decks of the model use ``ac lin 3``.
