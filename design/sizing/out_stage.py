from sizing.common import mos, fixed


def rows(tables):
    return [
        mos("xbias_p", "pfet_01v8", l=2, gm_id=12, i_d=5e-6, tables=tables, reason="ibp diode, terminates the bias line"),
        mos("xbias_n", "nfet_01v8", l=1, gm_id=10, i_d=5e-6, tables=tables, reason="ibn diode, replica of the nMOS output device at 1/20"),
        mos("xout_n", "nfet_01v8", l=1, gm_id=10, i_d=100e-6, tables=tables, reason="nMOS output device, 100 uA quiescent"),
        mos("xtail", "nfet_01v8", l=1, gm_id=10, i_d=10e-6, tables=tables, reason="steering pair tail, 10 uA"),
        mos("xsteer_*", "nfet_01v8_lvt", l=1, gm_id=18, i_d=5e-6, tables=tables, reason="steering pair, lvt to leave its tail 0.25 V"),
        mos("xgate_p", "pfet_01v8_lvt", l=0.5, gm_id=10, i_d=5e-6, tables=tables, reason="pMOS output gate diode, 1/20 of the output device"),
        mos("xout_p", "pfet_01v8_lvt", l=0.5, gm_id=10, i_d=100e-6, tables=tables, reason="pMOS output device, lvt for 0.37 V at 1.25 V out and 1.62 V"),
        fixed("xcm1_*", "cap_mim_m3_1", w=22.4, l=22.4, reason="C_M1 unit, two for 2 pF"),
        fixed("xrz_*", "res_high_po", w=2.0, l=29.57, reason="zero resistor of C_M1, two 5 kOhm units"),
    ]
