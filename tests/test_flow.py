"""Report reading of the timing generator's flow."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow_run)


def path_block(slack):
    state = "MET" if slack >= 0 else "VIOLATED"
    return f"""Startpoint: sync[0] (rising edge-triggered flip-flop clocked by clk)
Endpoint: sync[1] (rising edge-triggered flip-flop clocked by clk)
Path Group: clk
Path Type: min
Corner: fast

                                  0.24   data required time
                                 -0.40   data arrival time
-----------------------------------------------------------------------------
{slack:>39.2f}   slack ({state})

"""


def finish_report(setup, hold):
    rule = "=" * 74
    dash = "-" * 74
    text = f"\n{rule}\nfinish report_worst_slack\n{dash}\nworst slack max {min(setup):.2f}\n"
    text += f"\n{rule}\nfinish report_checks -path_delay min\n{dash}\n"
    text += "".join(path_block(value) for value in hold)
    text += f"\n{rule}\nfinish report_checks -path_delay max\n{dash}\n"
    text += "".join(path_block(value) for value in setup)
    text += f"\n{rule}\nfinish report_checks -unconstrained\n{dash}\n{path_block(-5.0)}"
    return text


def lyrdb(count):
    items = "".join(f"<item><category>'m1.2'</category><value>edge: ({index},0;1,1)</value></item>"
                    for index in range(count))
    return (f"<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database><categories/><cells/>"
            f"<items>{items}</items></report-database>\n")


def route_report(count):
    return "".join(f"violation type: Short\n\tsrcs: net{index} net{index + 1}\n"
                   f"\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n" for index in range(count))


def route_log(drc, antenna):
    return (f"[INFO DRT-0199]   Number of violations = 7.\n"
            f"[INFO DRT-0199]   Number of violations = {drc}.\n"
            f"[INFO ANT-0002] Found 3 net violations.\n"
            f"[INFO ANT-0002] Found {antenna} net violations.\n"
            f"[INFO ANT-0001] Found 0 pin violations.\n")


def write_run(work, setup=(153.18, 154.81), hold=(0.11, 0.16), route=0, drc=0, antenna=0):
    reports = work / "reports" / flow_run.STAGE_PATH
    logs = work / "logs" / flow_run.STAGE_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_finish.rpt").write_text(finish_report(setup, hold))
    (reports / "5_route_drc.rpt").write_text(route_report(route))
    (reports / "6_drc.lyrdb").write_text(lyrdb(drc))
    (logs / "5_2_route.log").write_text(route_log(route, antenna))
    return reports, logs


def test_worst_slack_takes_the_least_of_each_section():
    setup, hold = flow_run.worst_slack(finish_report([154.81, 153.18], [0.16, 0.11, 0.3]))
    assert setup == pytest.approx(153.18)
    assert hold == pytest.approx(0.11)


def test_a_violated_slack_stays_negative():
    setup, hold = flow_run.worst_slack(finish_report([2.5], [-0.07, 0.2]))
    assert hold == pytest.approx(-0.07)


def test_unconstrained_paths_are_not_read():
    setup, hold = flow_run.worst_slack(finish_report([10.0], [1.0]))
    assert min(setup, hold) == pytest.approx(1.0)


def test_a_missing_section_fails():
    text = finish_report([10.0], [1.0]).replace("report_checks -path_delay min", "report_checks")
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(text)


def test_a_section_without_slack_fails():
    rule = "=" * 74
    dash = "-" * 74
    text = (f"{rule}\nfinish report_checks -path_delay min\n{dash}\nNo paths found.\n"
            f"{rule}\nfinish report_checks -path_delay max\n{dash}\n{path_block(3.0)}")
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(text)


def test_a_garbled_slack_line_fails():
    text = finish_report([10.0], [1.0]).replace("1.00   slack (MET)", "1.0O   slack (MET)")
    with pytest.raises(flow_run.ReportError):
        flow_run.worst_slack(text)


def test_route_violations_count_the_report_entries():
    assert flow_run.route_violations(route_report(2), route_log(2, 0)) == 2
    assert flow_run.route_violations("", route_log(0, 0)) == 0


def test_route_report_and_log_must_agree():
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations(route_report(1), route_log(3, 0))
    with pytest.raises(flow_run.ReportError):
        flow_run.route_violations("", "")


def test_drc_items_are_counted(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(lyrdb(3))
    assert flow_run.drc_violations(path) == 3


def test_a_garbled_or_missing_drc_database_fails(tmp_path):
    path = tmp_path / "6_drc.lyrdb"
    path.write_text(lyrdb(3)[:-40])
    with pytest.raises(flow_run.ReportError):
        flow_run.drc_violations(path)
    path.write_text("<report-database><categories/></report-database>")
    with pytest.raises(flow_run.ReportError):
        flow_run.drc_violations(path)
    with pytest.raises(flow_run.ReportError):
        flow_run.drc_violations(tmp_path / "absent.lyrdb")


def test_antenna_reads_the_last_check():
    assert flow_run.antenna_violations(route_log(0, 2)) == 2
    with pytest.raises(flow_run.ReportError):
        flow_run.antenna_violations("[INFO ANT-0001] Found 0 pin violations.\n")


def test_figures_of_a_run(tmp_path):
    write_run(tmp_path, setup=(150.0, 151.0), hold=(0.4, 0.25), route=1, drc=2, antenna=4)
    slack, violations = flow_run.figures(tmp_path)
    assert slack == pytest.approx(0.25)
    assert violations == 7


def test_figures_fail_without_a_report(tmp_path):
    reports, _ = write_run(tmp_path)
    (reports / "6_drc.lyrdb").unlink()
    with pytest.raises(flow_run.ReportError):
        flow_run.figures(tmp_path)
