import json

import pytest

from mystic_tick import flow_reports

CORNERS = ("slow", "fast")


def corner_report(slow=(-12.5, 31.0), fast=(850.25, 4.75)):
    text = ""
    for name, (setup, hold) in (("slow", slow), ("fast", fast)):
        for delay, slack in (("max", setup), ("min", hold)):
            text += (f"corner {name} {delay}\nGroup                                  Slack\n"
                     f"--------------------------------------------\n"
                     f"asynchronous                         2781.27\n"
                     f"ref                                  {slack}\n\n")
    return text


CLOCKS = "registers 1717\nunclocked_registers 0\n"


# CORNER SLACK
def test_each_corner_keeps_its_own_setup_and_hold():
    slacks = flow_reports.corner_slacks(corner_report(), CORNERS)
    assert slacks == {"slow": (-12.5, 31.0), "fast": (850.25, 4.75)}


@pytest.mark.parametrize("slow, fast", [((-30.0, 9.0), (12.0, 2.0)), ((12.0, 2.0), (-30.0, 9.0))])
def test_the_worst_is_taken_whichever_corner_holds_it(slow, fast):
    slacks = flow_reports.corner_slacks(corner_report(slow, fast), CORNERS)
    assert min(s for s, _ in slacks.values()) == -30.0
    assert min(h for _, h in slacks.values()) == 2.0


def test_a_group_worse_than_the_clock_sets_the_corner():
    text = corner_report().replace("2781.27", "-40.5", 1)
    assert flow_reports.corner_slacks(text, CORNERS)["slow"] == (-40.5, 31.0)


@pytest.mark.parametrize("text", [
    "",
    corner_report().split("corner fast")[0],
    corner_report().replace("ref    ", "core_clock    "),
    corner_report().replace("ref                                  -12.5", "ref  INF"),
    corner_report().replace("corner fast max", "corner slow max"),
    corner_report() + "corner slow min\nref 1.0\n",
])
def test_a_garbled_or_short_corner_report_fails(text):
    with pytest.raises(flow_reports.ReportError):
        flow_reports.corner_slacks(text, CORNERS)


def test_register_counts():
    assert flow_reports.read_registers(CLOCKS.replace("d_registers 0", "d_registers 3")) == (1717, 3)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_registers("registers 1727\n")


# CLOCK AND ROUTING
def test_period_of_the_ref_clock():
    sdc = "create_clock -name ref -period 4000.0000 [get_ports {clk_i}]\n"
    assert flow_reports.read_period(sdc) == 4000.0
    for wrong in ("", sdc.replace("ref", "core_clock"), sdc + sdc):
        with pytest.raises(flow_reports.ReportError):
            flow_reports.read_period(wrong)


DRC = """  violation type: Short
    srcs: net1 net2
  violation type: Metal Spacing
    srcs: net3
"""


def test_violations_need_the_metric_and_the_report_to_agree():
    assert flow_reports.route_violations({"detailedroute__route__drc_errors": 2}, DRC) == 2
    assert flow_reports.route_violations({"detailedroute__route__drc_errors": 0}, "") == 0
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations({"detailedroute__route__drc_errors": 0}, DRC)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.route_violations({}, "")


def test_metrics_files(tmp_path):
    path = tmp_path / "6_report.json"
    path.write_text(json.dumps({"finish__design__instance__count__stdcell": 41234}))
    assert flow_reports.number(flow_reports.read_metrics(path),
                               "finish__design__instance__count__stdcell") == 41234
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_metrics(tmp_path / "missing.json")
    path.write_text("{ not json")
    with pytest.raises(flow_reports.ReportError):
        flow_reports.read_metrics(path)
    with pytest.raises(flow_reports.ReportError):
        flow_reports.number({"finish__timing__setup__ws": "N/A"}, "finish__timing__setup__ws")
