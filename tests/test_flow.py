# Flow report tests

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))

import implement  # noqa: E402


def section(check, corner, groups):
    lines = [f"==== {check} {corner}", "Group                                  Slack",
             "--------------------------------------------"]
    lines += [f"{name:<38} {value:6.2f}" for name, value in groups.items()]
    return "\n".join(lines) + "\n\n"


def slack_report(setup_slow, setup_fast, hold_slow, hold_fast):
    return (section("setup", "slow", setup_slow) + section("hold", "slow", hold_slow)
            + section("setup", "fast", setup_fast) + section("hold", "fast", hold_fast))


GROUPS = {"asynchronous": 11.63, "clk_reg": 8.74, "cnt_clk": 10.86}

ROUTE_LOG = """[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 12 violations.
[INFO DRT-0199]   Number of violations = 12.
[INFO DRT-0195] Start 2nd optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

DRC_EMPTY = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <description>DRC</description>
 <categories>
  <category><name>M2.b</name><description>Min. Metal2 space or notch = 0.21</description></category>
  <category><name>M2.j/k</name><description>Global Metal2 density [%] = 35.00 .. 60.00</description></category>
 </categories>
 <cells/>
 <items/>
</report-database>
"""


def drc_with(spacing, density):
    def item(rule):
        return (f"<item><category>'{rule}'</category><cell>sequencer</cell>"
                "<values><value>box: (0,0;1,1)</value></values></item>")
    return DRC_EMPTY.replace("<items/>", "<items>" + item("M2.b") * spacing + item("M2.j/k") * density
                             + "</items>")


def test_known_slack():
    text = slack_report(GROUPS, {"clk_reg": 12.5}, {"clk_reg": 0.31, "cnt_clk": 0.44},
                        {"asynchronous": 0.52, "clk_reg": 0.12})
    worst = implement.corner_slack(text)
    assert worst["setup"] == pytest.approx(8.74)
    assert worst["hold"] == pytest.approx(0.12)


@pytest.mark.parametrize("slow, fast", [(-0.25, 0.40), (0.40, -0.25)])
def test_worst_of_corners(slow, fast):
    text = slack_report({"clk_reg": slow}, {"clk_reg": fast}, {"clk_reg": fast}, {"clk_reg": slow})
    worst = implement.corner_slack(text)
    assert worst["setup"] == pytest.approx(-0.25)
    assert worst["hold"] == pytest.approx(-0.25)


@pytest.mark.parametrize("first, second", [(0.9, 0.3), (0.3, 0.9)])
def test_worst_of_groups(first, second):
    groups = {"clk_reg": first, "cnt_clk": second}
    worst = implement.corner_slack(slack_report(groups, groups, groups, groups))
    assert worst["setup"] == pytest.approx(0.3)


def test_missing_corner_fails():
    text = section("setup", "slow", GROUPS) + section("hold", "slow", GROUPS)
    with pytest.raises(implement.ReportError, match="fast"):
        implement.corner_slack(text)


def test_empty_section_fails():
    with pytest.raises(implement.ReportError, match="no path group"):
        implement.corner_slack(slack_report(GROUPS, GROUPS, {}, GROUPS))


def test_garbled_slack_fails():
    text = slack_report(GROUPS, GROUPS, GROUPS, GROUPS).replace("8.74", "INF")
    with pytest.raises(implement.ReportError, match="unread"):
        implement.corner_slack(text)


def test_route_violations_last_iteration():
    assert implement.route_violations(ROUTE_LOG) == 0
    assert implement.route_violations(ROUTE_LOG.replace("= 0.", "= 3.")) == 3


def test_unfinished_route_fails():
    with pytest.raises(implement.ReportError, match="did not finish"):
        implement.route_violations(ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""))
    with pytest.raises(implement.ReportError, match="no violation count"):
        implement.route_violations("[INFO DRT-0198] Complete detail routing.\n")


def test_drc_markers():
    assert implement.drc_markers(DRC_EMPTY) == (0, 0)
    assert implement.drc_markers(drc_with(3, 1)) == (3, 1)
    assert implement.drc_markers(drc_with(1, 3)) == (1, 3)


def test_garbled_drc_fails():
    with pytest.raises(implement.ReportError):
        implement.drc_markers(DRC_EMPTY[: len(DRC_EMPTY) // 2])
    with pytest.raises(implement.ReportError, match="item or category"):
        implement.drc_markers(DRC_EMPTY.replace(" <items/>\n", ""))
    with pytest.raises(implement.ReportError, match="unknown rule"):
        implement.drc_markers(drc_with(1, 0).replace("'M2.b'", "'V9.x'"))


def test_missing_report_prints_no_figure(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(implement, "WORK", tmp_path)
    monkeypatch.setattr(sys, "argv", ["implement.py", "--reports-only"])
    assert implement.main() == 1
    output = capsys.readouterr()
    assert "=" not in output.out
    assert "6_corner_slack.rpt is missing" in output.err


def test_stopped_flow_prints_no_figure(monkeypatch, capsys):
    def stop():
        raise implement.ReportError("step route stopped with exit code 2")

    monkeypatch.setattr(implement, "run_flow", stop)
    monkeypatch.setattr(sys, "argv", ["implement.py"])
    assert implement.main() == 1
    assert "=" not in capsys.readouterr().out


def test_known_figures(monkeypatch, tmp_path, capsys):
    reports = tmp_path / "reports" / implement.PLATFORM / implement.DESIGN / "base"
    logs = tmp_path / "logs" / implement.PLATFORM / implement.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corner_slack.rpt").write_text(slack_report(GROUPS, GROUPS, GROUPS, {"clk_reg": -0.05}))
    (reports / "6_drc.lyrdb").write_text(drc_with(2, 5))
    (logs / "5_2_route.log").write_text(ROUTE_LOG.replace("= 0.", "= 1."))
    monkeypatch.setattr(implement, "WORK", tmp_path)
    monkeypatch.setattr(sys, "argv", ["implement.py", "--reports-only"])
    assert implement.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["setup_slack_ns = 8.740", "hold_slack_ns = -0.050", "violations = 3"]
