"""Print the tables of doc/headroom/*.rst from the logs of the pp_stage_headroom and pp_stage_raw_offset runs."""
import argparse
import re
import statistics
from pathlib import Path

COLUMNS = ("ss_cold", "ff_low_supply")
NULLING_CORNERS = ("tt", "ss_cold", "ff_hot", "ff_low_supply", "ss_hot")
INSTANCES = {"xstage": "pp_stage", "xcmfb": "cmfb", "xnull": "null_int", "xmid": "mid_stage", "xout": "out_stage", "xbias": "bias"}

STAGE = "xtail_in xtcas_in xgin_p xtail_fb xtcas_fb xgfb_p xtaz_p xaz_p xsink_p xncas_p xtop_p xtcm_p xpcas_p " \
        "xbt_p xbin_p xbrf_p xbl_mp xbl_dp xbcp_s xbcp_d xbcn_s"
CMFB = "xtail_p xsen_p xref_p xnd xnm xpd"
NULL = "xbias_p xtail xtop_p xtop_n xin_p xin_n xbias_n xfold_p xfold_n xsteer_p xsteer_n xcasc_p xcasc_n " \
       "xvcas_feed xvcas_diode xcm_tail_a xcm_tail_b xcm_sense_op xcm_sense_ra xcm_sense_on xcm_sense_rb " \
       "xcm_load_c xcm_load_x"
MID = "xbias_p xtail xin_p xin_n xbias_n xfold_p xfold_n xcasc_p xcasc_n xvcas_feed xvcas_diode xmirror_d xmirror_o"
OUT = "xbias_p xbias_n xout_n xtail xsteer_in xsteer_ref xgate_p xout_p"
BIAS = "xp1 xp2 xn1 xn2_1 xpcd xpcs xncs xncd xpr xprc xnrc xnr xpo_sa xpoc_sa xno_sa xnoc_sa xnoc_ca xnoc_ia xnoc_m xnoc_o xsu_sense xsu_inject"
SWITCHES = [
    ("xsi_inp_p", "straight"), ("xsi_fb_p", "straight"), ("xsi_inn_n", "straight zeroing"),
    ("xsi_ref_n", "straight zeroing"), ("xsi_inp_n", "crossed"), ("xsi_fb_n", "crossed"),
    ("xsi_inn_p", "crossed zeroing"), ("xsi_ref_p", "crossed zeroing"), ("xso_op_p", "straight"),
    ("xso_op_n", "straight"), ("xso_on_p", "crossed"), ("xso_on_n", "crossed"), ("xso_nl_p", "zeroing"),
    ("xso_nl_n", "zeroing"), ("xso_dm", "dump"),
]


def read_run(path):
    run = {"device": {}, "switch": {}, "node": {}, "range": []}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "device" and len(words) == 12:
            phase, common, name = words[1], float(words[2]), words[3]
            vds, vdsat, overdrive, current = (float(words[k]) for k in (5, 7, 9, 11))
            key = name.rsplit(".", 1)[0]
            run["device"].setdefault(key, []).append((phase, common, abs(vds), abs(vds) - abs(vdsat), overdrive, abs(current)))
        elif words[0] == "switch" and len(words) == 6:
            run["switch"].setdefault(words[3], []).append((words[1], float(words[2]), float(words[5])))
        elif words[0] == "node" and len(words) == 5:
            run["node"][(words[1], float(words[2]), words[3])] = float(words[4])
        elif words[0] == "range" and "offset_mv" in words:
            run["range"].append((float(words[1]), float(words[4]), float(words[6]), float(words[7])))
    if not run["device"] or not run["range"]:
        raise SystemExit(f"{path}: no device or range lines, the run did not finish")
    return run


def worst(run, key, phases):
    rows = [row for row in run["device"][key] if row[0] in phases]
    if not rows:
        raise SystemExit(f"no {key} in {phases}")
    return min(rows, key=lambda row: row[3])


def terminals(cell):
    found = {}
    for line in Path(f"ip/{cell}.spice").read_text().splitlines():
        match = re.match(r"^(x\w+) (\S+) \S+ (\S+) \S+ sky130_fd_pr__\w+fet", line)
        if match:
            found[match.group(1)] = (match.group(2), match.group(3))
    return found


def simple_table(head, rows):
    width = [max(len(str(row[k])) for row in rows + [head]) for k in range(len(head))]
    rule = "  ".join("=" * w for w in width)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(head, width)).rstrip(), rule]
    lines += ["  ".join(str(x).ljust(w) for x, w in zip(row, width)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def margin_table(runs, instance, names, phases):
    nets = terminals(INSTANCES[instance])
    rows = []
    for name in names.split():
        row = [name, *nets[name]]
        for corner in COLUMNS:
            _, _, vds, margin, _, _ = worst(runs[corner], f"{instance}.{name}", phases)
            row += [f"{vds:.3f}", f"{margin:+.3f}"]
        rows.append(row)
    head = ["Device", "Drain", "Source"] + [f"{c} {q}" for c in COLUMNS for q in ("V_DS", "margin")]
    return simple_table(head, rows)


def switch_table(runs):
    rows = []
    for name, phases in SWITCHES:
        row = [name, ", ".join(phases.split())]
        for corner in COLUMNS:
            row.append(f"{min(r[2] for r in runs[corner]['switch'][name] if r[0] in phases.split()):.3f}")
        rows.append(row)
    return simple_table(["Switch", "Phase"] + [f"{c} V_GS - V_T" for c in COLUMNS], rows)


def window_table(runs):
    def node(corner, name, phase="straight", pick=min):
        return pick(v for (p, c, n), v in runs[corner]["node"].items() if p == phase and n == name)
    quantities = [
        ("output common mode (V)", lambda c: f"{node(c, 'sop', pick=max):.3f}"),
        ("fold node (V)", lambda c: f"{node(c, 'xstage.fp'):.3f}"),
        ("g_in tail node (V)", lambda c: f"{node(c, 'xstage.ti'):.3f} to {node(c, 'xstage.ti', pick=max):.3f}"),
        ("current of one input device (uA)", lambda c: f"{worst(runs[c], 'xstage.xgin_p', ('straight',))[5] * 1e6:.2f}"),
        ("output resistance, one side (MOhm)", lambda c: f"{node(c, 'output_resistance', 'open') / 1e6:.0f}"),
        ("stage supply current (uA)", lambda c: f"{node(c, 'stage_supply', pick=max) * 1e6:.1f}"),
    ]
    return simple_table(["Quantity", *COLUMNS], [[label, *(get(c) for c in COLUMNS)] for label, get in quantities])


def bias_table(runs):
    def node(corner, name):
        return min(v for (p, c, n), v in runs[corner]["node"].items() if p == "straight" and n == name)
    quantities = [
        ("output current (uA)", lambda c: f"{worst(runs[c], 'xbias.xpo_sa', ('straight',))[5] * 1e6:.2f}"),
        ("ibn_s, pp_stage (V)", lambda c: f"{node(c, 'ibn_s'):.3f}"),
        ("ibp_s, pp_stage (V)", lambda c: f"{node(c, 'ibp_s'):.3f}"),
        ("ibp_c, cmfb (V)", lambda c: f"{node(c, 'ibp_c'):.3f}"),
        ("ibp_i, ibp_m, ibp_o (V)", lambda c: f"{min(node(c, n) for n in ('ibp_i', 'ibp_m', 'ibp_o')):.3f}"),
        ("vvg (V)", lambda c: f"{node(c, 'vvg'):.3f}"),
        ("vcmi (V)", lambda c: f"{node(c, 'vcmi'):.3f}"),
    ]
    return simple_table(["Quantity", *COLUMNS], [[label, *(get(c) for c in COLUMNS)] for label, get in quantities])


def raw_sigma(folder, corner):
    values = []
    for log in sorted(Path(folder).glob(f"{corner}_sample_*/run.log")):
        match = re.search(r"^raw_offset_mv = (\S+)", log.read_text(), re.M)
        if not match:
            raise SystemExit(f"{log}: no raw_offset_mv")
        values.append(float(match.group(1)))
    if len(values) < 2:
        raise SystemExit(f"{folder}: no samples at {corner}")
    return statistics.stdev(values), len(values)


def nulling_tables(runs, raw_folder):
    rows, window = [], []
    for corner in NULLING_CORNERS:
        run = runs[corner]
        ratio = min(v for (p, c, n), v in run["node"].items() if n == "gaz_over_gin")
        sigma, count = raw_sigma(raw_folder, corner)
        reach = min(r[1] for r in run["range"])
        rows.append([corner, f"1/{1 / ratio:.1f}", f"{sigma:.3f}", f"{4.5 * sigma:.2f}", f"{reach:.2f}", f"{reach / (4.5 * sigma):.2f}x"])
        gates = [g for r in run["range"] for g in r[2:]]
        window.append([corner, f"{min(gates):.3f}", f"{max(gates):.3f}"])
    head = ["Corner", "g_AZ/g_in", "Raw offset sigma (mV)", "4.5 sigma (mV)", "Nulling range (mV)", "Margin"]
    return simple_table(head, rows), simple_table(["Corner", "Low (V)", "High (V)"], window), count


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff/blocks.sim.pp_stage_headroom/spec/pp_stage_headroom")
    parser.add_argument("--raw", default="build/signoff/blocks.sim.pp_stage_raw_offset/spec/pp_stage_raw_offset")
    args = parser.parse_args()
    corners = sorted(set(COLUMNS) | set(NULLING_CORNERS))
    runs = {corner: read_run(Path(args.runs, corner, "run.log")) for corner in corners}

    print("pp_stage, amplification\n")
    print(margin_table(runs, "xstage", STAGE, ("straight", "crossed")))
    print("\ncmfb, amplification\n")
    print(margin_table(runs, "xcmfb", CMFB, ("straight", "crossed")))
    print("\nnull_int, zeroing\n")
    print(margin_table(runs, "xnull", NULL, ("zeroing",)))
    print("\nmid_stage, amplification\n")
    print(margin_table(runs, "xmid", MID, ("straight", "crossed")))
    print("\nout_stage, amplification\n")
    print(margin_table(runs, "xout", OUT, ("straight", "crossed")))
    print("\nbias, amplification\n")
    print(margin_table(runs, "xbias", BIAS, ("straight", "crossed")))
    print("\nbias windows\n")
    print(bias_table(runs))
    print("\nswitches\n")
    print(switch_table(runs))
    print("\nwindows\n")
    print(window_table(runs))
    nulling, window, count = nulling_tables(runs, args.raw)
    print(f"\nnulling range, raw offset from {count} samples\n")
    print(nulling)
    print("\nnull_int output window\n")
    print(window)


if __name__ == "__main__":
    main()
