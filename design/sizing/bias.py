from sizing.common import fixed, mos, scaled

CURRENT = 5e-6
OUTPUTS_N = ["sa", "sb", "ia", "ib", "m", "o"]
OUTPUTS_P = ["sa", "sb", "ia", "ib", "ca", "cb", "m", "o"]


def rows(tables):
    mirror_p = mos("xp1", "pfet_01v8_lvt", l=4.0, gm_id=10, i_d=CURRENT, tables=tables,
                   reason="core mirror, lvt for 1.62 V, vdsat 0.16 V inside the 0.3 V cascode shift")
    mirror_n = mos("xnr", "nfet_01v8", l=4.0, gm_id=12, i_d=CURRENT, tables=tables,
                   reason="sink mirror, vdsat 0.15 V inside the 0.35 V cascode shift")
    cascode_p = mos("xprc", "pfet_01v8_lvt", l=1.0, gm_id=12, i_d=CURRENT, tables=tables,
                    reason="source cascode, short, output up to 1.0 V at 1.62 V")
    cascode_n = mos("xnrc", "nfet_01v8", l=1.0, gm_id=12, i_d=CURRENT, tables=tables,
                    reason="sink cascode, short, output down to 0.7 V")
    core_n = mos("xn1", "nfet_01v8", l=4.0, gm_id=15, i_d=CURRENT, tables=tables,
                 reason="beta multiplier diode, moderate inversion")
    return [
        # beta multiplier
        mirror_p,
        scaled("xp2", mirror_p, 1, "core mirror diode"),
        core_n,
        scaled("xn2_*", core_n, 1, "four copies of xn1 set the density ratio"),
        fixed("xr_core_*", "res_high_po", w=1.0, l=18.2, reason="core resistor in two units, 5 uA outputs at tt"),

        # start-up
        fixed("xsu_pull", "pfet_01v8", w=0.42, l=20.0, reason="weak pull-up, well under the sense sink"),
        fixed("xsu_sense", "nfet_01v8", w=2.0, l=1.0, reason="sense, sinks microamps once ng is up"),
        fixed("xsu_inject", "nfet_01v8", w=1.0, l=1.0, reason="start-up injection into the core diode"),

        # cascode gate voltages
        scaled("xpcd", mirror_p, 1, "replica of the source mirror"),
        scaled("xpcs", core_n, 1, "copy of the core diode"),
        fixed("xr_pc", "res_high_po", w=0.35, l=60.0, reason="source cascode shift, 0.3 V at 5 uA"),
        scaled("xncs", mirror_p, 1, "copy of the core mirror"),
        scaled("xncd", mirror_n, 1, "replica of the sink mirror"),
        fixed("xr_nc", "res_high_po", w=0.35, l=64.0, reason="sink cascode shift, 0.3 V at 5 uA, leaves the cascodes room at ff, 85 C and 1.62 V"),

        # sink reference
        scaled("xpr", mirror_p, 1, "copy of the core mirror"),
        scaled("xprc", cascode_p, 1, "source cascode"),
        cascode_n,
        mirror_n,

        # outputs
        scaled("xpo_*", mirror_p, 1, "source mirror, 5 uA"),
        scaled("xpoc_*", cascode_p, 1, "source cascode"),
        scaled("xno_*", mirror_n, 1, "sink mirror, 5 uA"),
        scaled("xnoc_*", cascode_n, 1, "sink cascode"),

        # references
        fixed("xr_ref_*", "res_high_po", w=0.35, l=109.0, reason="17 of the 18 units of 100 kOhm"),
        fixed("xr_half_*", "res_high_po", w=0.35, l=54.5, reason="fifth unit split in two, vvg at 4.5/18 of vdd"),
        fixed("xc_vvg_*", "cap_mim_m3_1", w=20.0, l=20.0, reason="reference decoupling"),
        fixed("xc_vcmi_*", "cap_mim_m3_1", w=20.0, l=20.0, reason="reference decoupling"),
    ]
