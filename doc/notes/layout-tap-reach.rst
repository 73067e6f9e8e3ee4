Tap reach in the drawn stage
============================

The first drawing of pp_stage tapped each finger row from one tap column at its left end. Magic's full rules then reported 302 places of LU.3 (p-diffusion more than 15 um from an n-tap) and 11 of LU.2 (n-diffusion more than 15 um from a p-tap), in the long pMOS source rows and in the nMOS sinks. Every finger row in ``layout/pp_stage.py`` now has a tap row under its diffusion, joined to the tap column, and no finger is taller than 14 um, so every point of diffusion lies within 15 um of its tap. The script refuses a row with taller fingers, and it splits g_in and g_fb into an even number of fingers that meets this height.
