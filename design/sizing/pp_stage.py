import dataclasses

from sizing.common import fixed, mos, scaled

PAIR_CURRENT = 5e-6
UNIT_CURRENT = 0.625e-6
TOP_CURRENT = 3.125e-6
AZ_CURRENT = UNIT_CURRENT
CMC_CURRENT = 2 * UNIT_CURRENT
# the 8 um sources fall 1.5 to 4% short of their ratio at the 0.2 to 0.3 V that they get, so the
# sinks take 2.5% less than the sources' sum, which keeps the cmc part near the middle of its range
SINK_CURRENT = 0.975 * (2 * PAIR_CURRENT + AZ_CURRENT + TOP_CURRENT)
BIAS_CURRENT = 5e-6
SHIFT_CURRENT = 1.875e-6


def units(name, unit, current, reason):
    """A pMOS source made of whole unit fingers, so narrow-width effects cancel in the ratio."""
    count = round(current / UNIT_CURRENT)
    return dataclasses.replace(scaled(name, unit, count, reason), nf=count)


def rows(tables):
    pair = mos("xgin_*", "pfet_01v8", l=0.5, gm_id=17.8, i_d=PAIR_CURRENT, tables=tables,
               reason="g_in, 151 um2, 0.5 um so gm holds within 0.3% over the V_SD that the common mode sets")
    unit = mos("unit", "pfet_01v8", l=8.0, gm_id=13, i_d=UNIT_CURRENT, tables=tables,
               reason="pMOS source unit, 8 um long for half the tail mismatch of a 4 um unit")
    # the cmc part mirrors the 4 um diode of the cmfb cell, so it keeps that length
    cmc_unit = mos("cmc unit", "pfet_01v8", l=4.0, gm_id=13, i_d=UNIT_CURRENT, tables=tables,
                   reason="pMOS source unit of the cmfb cell")
    cascode = mos("xtcas_*", "pfet_01v8", l=1.0, gm_id=15, i_d=2 * PAIR_CURRENT, tables=tables,
                  reason="tail cascode, 0.3% tail match over common mode")
    sink = mos("xsink_*", "nfet_01v8", l=8.0, gm_id=12, i_d=SINK_CURRENT, tables=tables,
               reason="fold sink, long and wide so flicker stays under the thermal floor")
    fold_cascode = mos("xncas_*", "nfet_01v8_lvt", l=2.0, gm_id=20, i_d=TOP_CURRENT, tables=tables,
                       reason="fold cascode, lvt so its gate stays under the booster pair, wide so it keeps saturation at ff, 85 C")
    booster = mos("xbin_*", "pfet_01v8", l=0.5, gm_id=17.6, i_d=UNIT_CURRENT, tables=tables,
                  reason="cascode booster pair, short pfet so its sources stay above the cascode gate")
    return [
        # transconductors
        pair,
        scaled("xgfb_*", pair, 1, "g_fb, equal to g_in"),
        mos("xaz_*", "pfet_01v8_lvt", l=1.0, gm_id=15, i_d=AZ_CURRENT, tables=tables,
            reason="g_az, lvt for gate range 0.3 to 0.72 V"),
        fixed("xr_az_*", "res_high_po", w=0.35, l=110.0,
              reason="g_az degeneration in five units, g_in/35 at tt and linear over the nulling range"),

        # pMOS sources, all from one unit
        units("xtcm_*", cmc_unit, CMC_CURRENT, "top source, part steered by cmc, twice the cmc diode"),
        units("xdp", unit, BIAS_CURRENT, "ibp diode, at the length of every source it feeds"),
        units("xtail_*", unit, 2 * PAIR_CURRENT, "pair tail, 10 uA, 1291 um2 for the g_in/g_fb match"),
        units("xtaz_*", unit, AZ_CURRENT, "g_az tail"),
        units("xtop_*", unit, TOP_CURRENT - CMC_CURRENT, "top source, fixed part"),
        units("xbcn_s", unit, SHIFT_CURRENT, "fold reference current"),

        # cascodes
        cascode,
        scaled("xpcas_*", cascode, TOP_CURRENT / (2 * PAIR_CURRENT), "top cascode, density of the tail cascode"),
        fold_cascode,

        # nMOS sinks
        sink,
        scaled("xdn", sink, BIAS_CURRENT / SINK_CURRENT, "ibn diode, density of the fold sinks"),
        scaled("xbcp_s", sink, SHIFT_CURRENT / SINK_CURRENT, "pMOS cascode gate current"),

        # cascode gate voltages
        scaled("xbcp_d", cascode, SHIFT_CURRENT / (2 * PAIR_CURRENT), "pMOS cascode gate diode"),
        fixed("xr_cp_*", "res_high_po", w=0.35, l=36.0, reason="0.25 V across the pMOS sources"),
        fixed("xr_cn_*", "res_high_po", w=0.35, l=28.0, reason="fold reference near 0.22 V, 0.27 V at ff, 85 C"),

        # cascode boosters
        units("xbt_*", unit, 2 * UNIT_CURRENT, "booster tail"),
        booster,
        scaled("xbrf_*", booster, 1, "booster reference half"),
        mos("xbl_*", "nfet_01v8", l=8.0, gm_id=8, i_d=UNIT_CURRENT, tables=tables,
            reason="booster mirror load, long and strongly inverted for low flicker"),
        fixed("xcb_*", "cap_mim_m3_1", w=16.0, l=16.0,
              reason="booster compensation, 0.5 pF for a booster crossing near 2 MHz under the fold-node pole"),

        # output common mode
        fixed("xcc_*", "cap_mim_m3_1", w=22.0, l=22.0, reason="output common-mode compensation, 1 pF"),

        # switches
        fixed("xsi_*", "nfet_01v8", w=0.42, l=0.15, reason="input switch, minimum for low charge injection"),
        fixed("xso_*", "nfet_01v8", w=2.0, l=0.15, reason="steering switch at 0.4 V"),

        # switch drivers
        fixed("xln_*b", "nfet_01v8", w=0.42, l=0.15, reason="logic"),
        fixed("xlp_*b", "pfet_01v8", w=1.0, l=0.15, reason="logic"),
        fixed("xln_s[cd]?", "nfet_01v8", w=0.42, l=0.15, reason="logic"),
        fixed("xlp_s[cd]?", "pfet_01v8", w=1.0, l=0.15, reason="logic"),
        fixed("xln_s[ab]?", "nfet_01v8", w=0.42, l=4.0, reason="input switch gate, slow edges spread the kick on the ports"),
        fixed("xlp_s[ab]?", "pfet_01v8", w=1.0, l=4.0, reason="input switch gate, slow edges spread the kick on the ports"),
        fixed("xln_s[cd]", "nfet_01v8", w=0.42, l=4.0, reason="input switch gate, slow edges spread the kick on the ports"),
        fixed("xlp_s[cd]", "pfet_01v8", w=1.0, l=4.0, reason="input switch gate, slow edges spread the kick on the ports"),
    ]
