import json

import pytest

import flow_report


def write_run(folder, route=None, report=None):
    route = {"detailedroute__route__drc_errors__iter:0": 7, "detailedroute__route__drc_errors": 2,
             "detailedroute__antenna__violating__nets": 1} if route is None else route
    report = {"finish__timing__setup__ws": 0.338626, "finish__timing__hold__ws": -0.0125,
              "finish__timing__setup__tns": 0} if report is None else report
    (folder / "5_2_route.json").write_text(json.dumps(route))
    (folder / "6_report.json").write_text(json.dumps(report))


def test_known_run(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_report.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "antenna_nets = 1", "setup_slack_ns = 0.338626", "hold_slack_ns = -0.0125"]


def test_setup_and_hold_keep_their_own_signs(tmp_path):
    write_run(tmp_path, report={"finish__timing__setup__ws": -0.2, "finish__timing__hold__ws": 0.1})
    found = flow_report.figures(tmp_path)
    assert found["setup_slack_ns"] == -0.2
    assert found["hold_slack_ns"] == 0.1


@pytest.mark.parametrize("missing", ["5_2_route.json", "6_report.json"])
def test_missing_file_fails(tmp_path, capsys, missing):
    write_run(tmp_path)
    (tmp_path / missing).unlink()
    assert flow_report.main([str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().out


def test_missing_key_fails(tmp_path):
    write_run(tmp_path, report={"finish__timing__setup__ws": 0.3})
    with pytest.raises(flow_report.ReportError, match="hold__ws"):
        flow_report.figures(tmp_path)


@pytest.mark.parametrize("value", ["N/A", None, float("nan"), True])
def test_value_that_is_no_number_fails(tmp_path, value):
    write_run(tmp_path, report={"finish__timing__setup__ws": value, "finish__timing__hold__ws": 0.1})
    with pytest.raises(flow_report.ReportError, match="not a number"):
        flow_report.figures(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "6_report.json").write_text('{"finish__timing__setup__ws": 0.3,')
    with pytest.raises(flow_report.ReportError, match="cannot be read"):
        flow_report.figures(tmp_path)
