from sizing.common import fixed


def rows(tables):
    return [
        fixed("xr_*", "res_high_po", w=2.0, l=29.57,
              reason="5 kOhm unit of R1 and R2, 2 um wide so that R2 matches R1 within 0.3%"),
    ]
