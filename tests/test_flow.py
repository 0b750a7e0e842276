import pytest

from flow import run
from flow.run import FlowError

LYRDB = """<?xml version="1.0" encoding="utf-8"?>
<report-database>
 <categories>
  <category><name>m1.1</name></category>
  <category><name>m1.2</name></category>
 </categories>
 <items>{items}</items>
</report-database>
"""
ITEM = "<item><category>'m1.2'</category><values><value>edge-pair: (0,0;1,0)/(0,1;1,1)</value></values></item>"


def printed(**overrides):
    values = {name: 0 for name in run.PARTS}
    values.update({name: 5.0 for name in run.SLACKS})
    values.update(overrides)
    return "".join(f"{name} = {value}\n" for name, value in values.items())


def test_figures_of_a_clean_report():
    values = run.figures("[INFO] start\n" + printed(final_drc=2, hold_slack_fast_ns=0.25), run.PARTS + run.SLACKS)
    assert values["final_drc"] == 2
    assert values["hold_slack_fast_ns"] == pytest.approx(0.25)


def test_missing_repeated_and_garbled_figures_fail():
    names = run.PARTS + run.SLACKS
    with pytest.raises(FlowError, match="antenna_nets.*0 times"):
        run.figures(printed().replace("antenna_nets = 0\n", ""), names)
    with pytest.raises(FlowError, match="2 times"):
        run.figures(printed() + "final_drc = 0\n", names)
    with pytest.raises(FlowError, match="not a number"):
        run.figures(printed(setup_slack_slow_ns="INF?"), names)


def test_worst_slack_and_total_in_either_order():
    base = {name: 0 for name in run.PARTS} | {"route_drc": 3, "klayout_drc": 1, "antenna_nets": 2}
    first = base | {"setup_slack_slow_ns": 1.5, "setup_slack_fast_ns": 9.0,
                    "hold_slack_slow_ns": 0.4, "hold_slack_fast_ns": -0.1}
    second = base | {"setup_slack_slow_ns": 9.0, "setup_slack_fast_ns": 1.5,
                     "hold_slack_slow_ns": -0.1, "hold_slack_fast_ns": 0.4}
    for values in (first, second):
        assert run.worst(values) == {"violations": 6, "setup_slack_ns": 1.5, "hold_slack_ns": -0.1}


def test_route_drc_count(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("violation type: Short\n\tsrcs: net:a net:b\nviolation type: Metal Spacing\n\tsrcs: net:c\n")
    assert run.route_drc_count(report) == 2
    report.write_text("")
    assert run.route_drc_count(report) == 0
    with pytest.raises(FlowError, match="no detailed routing report"):
        run.route_drc_count(tmp_path / "absent.rpt")


def test_klayout_drc_count(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text(LYRDB.format(items=ITEM * 3))
    assert run.klayout_drc_count(database) == 3
    database.write_text(LYRDB.format(items=""))
    assert run.klayout_drc_count(database) == 0


def test_missing_and_garbled_klayout_reports_fail(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    with pytest.raises(FlowError, match="no KLayout DRC report"):
        run.klayout_drc_count(database)
    database.write_text(LYRDB.format(items=ITEM)[:200])
    with pytest.raises(FlowError):
        run.klayout_drc_count(database)
    database.write_text("<report-database><items/></report-database>")
    with pytest.raises(FlowError, match="no DRC rules"):
        run.klayout_drc_count(database)


def test_flow_without_its_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert run.main(["--work", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err
