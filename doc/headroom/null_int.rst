null_int headroom
=================

Every transistor of the nulling integrator is listed with its drain-source voltage and its margin beyond the saturation voltage (V_DS - V_DSsat, magnitudes), from the operating point of ``benches/blocks/null_int.spice`` at 1.62 V with the inputs at 0.4 V and both outputs at their common mode. The ss_cold column uses the ss models at -40 C and the ff_hot column the ff models at 85 C.

============  =====  ======  ============  ==============  ===========  =============
Device        Drain  Source  ss_cold V_DS  ss_cold margin  ff_hot V_DS  ff_hot margin
============  =====  ======  ============  ==============  ===========  =============
xbias_p       ibp    vdd     1.262         +1.146          1.059        +0.911       
xtail         tail   vdd     0.532         +0.415          0.935        +0.786       
xtop_p        outp   vdd     1.129         +1.002          1.131        +0.972       
xtop_n        outn   vdd     1.129         +1.002          1.131        +0.972       
xin_p         foldp  tail    0.902         +0.843          0.456        +0.363       
xin_n         foldn  tail    0.902         +0.843          0.456        +0.363       
xbias_n       ibn    vss     0.710         +0.611          0.620        +0.473       
xfold_p       foldp  vss     0.185         +0.092          0.229        +0.086       
xfold_n       foldn  vss     0.185         +0.092          0.229        +0.086       
xsteer_p      foldp  vss     0.185         +0.067          0.229        +0.062       
xsteer_n      foldn  vss     0.185         +0.067          0.229        +0.062       
xcasc_p       outp   foldp   0.305         +0.258          0.260        +0.190       
xcasc_n       outn   foldn   0.305         +0.258          0.260        +0.190       
xvcas_feed    vcas   vdd     0.756         +0.619          0.825        +0.654       
xvcas_diode   vcas   vss     0.864         +0.653          0.794        +0.508       
xcm_tail_a    cmsa   vdd     0.317         +0.180          0.670        +0.499       
xcm_tail_b    cmsb   vdd     0.317         +0.180          0.670        +0.499       
xcm_sense_op  cmx    cmsa    0.551         +0.399          0.291        +0.066       
xcm_sense_ra  cmc    cmsa    0.558         +0.413          0.299        +0.081       
xcm_sense_on  cmx    cmsb    0.551         +0.399          0.291        +0.066       
xcm_sense_rb  cmc    cmsb    0.558         +0.413          0.299        +0.081       
xcm_load_c    cmc    vss     0.744         +0.628          0.651        +0.486       
xcm_load_x    cmx    vss     0.752         +0.630          0.658        +0.487       
============  =====  ======  ============  ==============  ===========  =============

The tightest devices are the fold sinks (``xfold_*``, ``xsteer_*``), whose drains sit at the fold nodes near 0.2 V, and at ff_hot the cmfb sense pairs, whose sources follow the 0.5 V reference down as the lvt threshold falls.

Output window
-------------

The usable output range is taken where the differential gain from the inputs to the outputs stays at 40 dB or more, at 1.62 V.

======== ========= =========
Corner   Low (V)   High (V)
======== ========= =========
ss_cold  0.115     1.359
tt       0.128     1.332
ff_hot   0.275      0.664
======== ========= =========

The range required for the g_AZ gates is 0.3 to 0.72 V at ss_cold. At ff_hot the window narrows because the fold cascodes approach the edge of saturation with the output low, and the cmfb sense pairs lose gain with the output high.

Common-mode loop
----------------

The cmfb loop is compensated by the output load. With nl closed the stage holds the input common mode, so each output sees C_AZ. With nl open the inputs float, and the load comes from the tail capacitor ``xcap_tail``, which the input pair reflects to the outputs. The figures are the return ratio at ``cmc`` from ``benches/blocks/null_int_hold.spice``, run for ss_cold and ff_hot with the ss and ff model sections at 1.62 V and 1.98 V. The hold ripple is the peak-to-peak output common mode with nl open.

========  ===============  ==============  ==============  =============  ===========
Corner    nl closed UGF    nl closed PM    nl open UGF     nl open PM     Hold ripple
========  ===============  ==============  ==============  =============  ===========
ss_cold   0.165 MHz        106.6 deg       3.12 MHz        95.7 deg       < 1 uV
tt        0.126 MHz        102.9 deg       2.41 MHz        96.2 deg       < 1 uV
ff_hot    0.097 MHz        100.1 deg       1.92 MHz        95.6 deg       < 1 uV
========  ===============  ==============  ==============  =============  ===========

At ff_hot and 1.62 V the open-state margin is the same (95.6 deg at 1.91 MHz). Without ``xcap_tail`` the open-state margin is -25, -23 and -15 deg at ss_cold, tt and ff_hot.
