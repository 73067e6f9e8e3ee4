Even part of g_fb behind the chopper
====================================

The first model with pair curvature let the input chopper cancel the even (quadratic) part of
g_fb, whose gain rises with its common mode, which follows fb. That moved the model's gain by
14 ppm. A transistor run of the loop in its crossed chop state bowed exactly as the straight one,
so the even part is not removed by chopping. The model applies it to the feedback before the
chopper.
