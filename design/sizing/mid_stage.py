from sizing.common import mos, fixed


def rows(tables):
    return [
        mos("xbias_p", "pfet_01v8", l=2, gm_id=12, i_d=5e-6, tables=tables, reason="ibp diode, master of the tail"),
        mos("xtail", "pfet_01v8", l=2, gm_id=12, i_d=10e-6, tables=tables, reason="input pair tail, 10 uA"),
        mos("xvcas_feed", "pfet_01v8", l=2, gm_id=12, i_d=1e-6, tables=tables, reason="cascode bias branch, 1 uA"),
        mos("xin_*", "pfet_01v8_lvt", l=4, gm_id=16, i_d=5e-6, tables=tables, reason="g2 pair, lvt for headroom at 0.4 V, 881 um2 for a small handover step"),
        mos("xmirror_*", "pfet_01v8", l=4, gm_id=11, i_d=2.5e-6, tables=tables, reason="output mirror, its diode above the cascode, stronger inversion for its offset share"),
        mos("xbias_n", "nfet_01v8", l=8, gm_id=14, i_d=5e-6, tables=tables, reason="ibn diode, master of the fold sinks"),
        mos("xfold_*", "nfet_01v8", l=8, gm_id=14, i_d=7.5e-6, tables=tables, reason="fold sinks, 7.5 uA, 8 um for their offset share"),
        mos("xcasc_*", "nfet_01v8", l=1, gm_id=22, i_d=2.5e-6, tables=tables, reason="fold cascodes, weak inversion for a low saturation voltage"),
        fixed("xvcas_diode", "nfet_01v8", w=1.2, l=8, reason="cascode gate diode, set in simulation for fold nodes near 0.2 V"),
        fixed("xcm2*", "cap_mim_m3_1", w=27.4, l=27.4, reason="C_M2 unit, two a side for 3 pF"),
    ]
