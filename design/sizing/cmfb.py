import dataclasses

from sizing.common import mos, scaled

UNIT_CURRENT = 0.625e-6


def rows(tables):
    unit = mos("xtail_*", "pfet_01v8", l=4.0, gm_id=13, i_d=UNIT_CURRENT, tables=tables,
               reason="sense tail, the pMOS source unit of the stage")
    sense = mos("xsen_*", "pfet_01v8_lvt", l=4.0, gm_id=10, i_d=UNIT_CURRENT / 2, tables=tables,
                reason="sense pairs, lvt to fit a 0.4 V gate at ss_cold")
    sum_diode = mos("xnd", "nfet_01v8_lvt", l=4.0, gm_id=15, i_d=UNIT_CURRENT, tables=tables,
                    reason="summing diode, lvt so the sense pairs keep their drain room at ff_hot")
    return [
        unit,
        dataclasses.replace(scaled("xdp", unit, 8, "ibp diode, eight unit fingers"), nf=8),
        scaled("xpd", unit, 1, "cmc diode, the stage cmc parts are two units"),
        sense,
        scaled("xref_*", sense, 1, "reference half, equal to the sense half"),
        sum_diode,
        scaled("xnm", sum_diode, 1, "summing mirror"),
    ]
