from sizing.common import fixed


def rows(tables):
    return [
        fixed("xr_*", "res_high_po", w=2.0, l=29.57,
              reason="5 kOhm unit of R1 and R2, 2 um wide so that R2 matches R1 within 0.3%"),
        fixed("xs_*", "nfet_01v8", w=4.5, l=0.15,
              reason="tap switch in series with fb, about 250 Ohm on at ss_cold, picoamperes off at ff_hot"),
    ]
