Parameter values rounded to six digits
======================================

``benches/variants.py`` wrote each ``.param`` of a deck with Python's ``g`` format, which keeps
six significant digits. The block runs of the model hold the feedback tap and the virtual ground
on sources at their closed-loop values, and six digits were too coarse for those values. The
parameters are now written with twelve digits. The offset and dc decks get exactly the strings
they got before.
