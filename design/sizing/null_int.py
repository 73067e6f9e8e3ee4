from sizing.common import mos, fixed


def rows(tables):
    return [
        mos("xbias_p", "pfet_01v8", l=2, gm_id=12, i_d=5e-6, tables=tables, reason="ibp diode, master of the top mirrors"),
        mos("xtail", "pfet_01v8", l=2, gm_id=12, i_d=4e-6, tables=tables, reason="input pair tail, 4 uA"),
        mos("xtop_*", "pfet_01v8", l=2, gm_id=12, i_d=1.5e-6, tables=tables, reason="output branch sources, 1.5 uA"),
        mos("xcm_tail_*", "pfet_01v8", l=2, gm_id=12, i_d=1e-6, tables=tables, reason="cmfb pair tails, 1 uA"),
        mos("xvcas_feed", "pfet_01v8", l=2, gm_id=12, i_d=1e-6, tables=tables, reason="cascode bias branch, 1 uA"),
        mos("xin_*", "pfet_01v8_lvt", l=2, gm_id=16, i_d=2e-6, tables=tables, reason="g_int pair, lvt for headroom at 0.4 V"),
        mos("xcm_sense_*", "pfet_01v8_lvt", l=2, gm_id=10, i_d=0.5e-6, tables=tables, reason="cmfb pairs, low gm/ID for a wide linear range"),
        mos("xbias_n", "nfet_01v8", l=4, gm_id=14, i_d=5e-6, tables=tables, reason="ibn diode, master of the fold sinks"),
        mos("xfold_*", "nfet_01v8", l=4, gm_id=14, i_d=1.3e-6, tables=tables, reason="fixed fold sinks, 1.3 uA, trimmed for an output common mode at vcmi"),
        mos("xsteer_*", "nfet_01v8", l=4, gm_id=14, i_d=2e-6, tables=tables, reason="cmfb-steered fold sinks, 2 uA, twice the cmfb diode for loop gain"),
        mos("xcm_load_*", "nfet_01v8", l=4, gm_id=14, i_d=1e-6, tables=tables, reason="cmfb diodes, 1 uA"),
        mos("xcasc_*", "nfet_01v8", l=1, gm_id=22, i_d=1.5e-6, tables=tables, reason="fold cascodes, weak inversion for a low saturation voltage"),
        fixed("xvcas_diode", "nfet_01v8", w=1.2, l=8, reason="cascode gate diode, set in simulation for fold nodes near 0.15 V, narrow-width threshold shift is outside the tables"),
        fixed("xcaz_*", "cap_mim_m3_1", w=29, l=29, reason="C_AZ unit, 28 a side for 48 pF, at least half of an error left per zeroing phase"),
        fixed("xcap_tail", "cap_mim_m3_1", w=29, l=29,
              reason="tail cap, one C_AZ unit, output common-mode load while the inputs float"),
    ]
