import json

import pytest

from abecol import flow
from abecol.hostlog import MeasureError


def stages(tmp_path, setup=0.25, hold=0.031, drc=3, antenna=2):
    folder = tmp_path / flow.STAGES
    folder.mkdir(parents=True)
    report = {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold,
              "finish__timing__setup__tns": -7.5}
    route = {"detailedroute__route__drc_errors": drc, "detailedroute__antenna__violating__nets": antenna,
             "detailedroute__antenna__violating__pins": 11}
    (folder / "6_report.json").write_text(json.dumps(report))
    (folder / "5_2_route.json").write_text(json.dumps(route))
    return tmp_path


def test_figures_of_known_metrics(tmp_path):
    # setup and hold differ, so a swap shows; the total negative slack is not a worst slack
    result = dict(flow.figures(stages(tmp_path)))
    assert result == {"setup_slack_ns": 0.25, "hold_slack_ns": 0.031, "violations": 5}


def test_negative_slack_is_kept(tmp_path):
    result = dict(flow.figures(stages(tmp_path, setup=-0.4, hold=-0.02)))
    assert result["setup_slack_ns"] == -0.4 and result["hold_slack_ns"] == -0.02


def test_clean_route_counts_zero(tmp_path):
    assert dict(flow.figures(stages(tmp_path, drc=0, antenna=0)))["violations"] == 0


def test_missing_stage_fails(tmp_path):
    (stages(tmp_path) / flow.STAGES / "5_2_route.json").unlink()
    with pytest.raises(MeasureError, match="missing"):
        dict(flow.figures(tmp_path))


def test_missing_key_fails(tmp_path):
    path = stages(tmp_path) / flow.STAGES / "6_report.json"
    path.write_text(json.dumps({"finish__timing__setup__ws": 0.2}))
    with pytest.raises(MeasureError, match="hold__ws"):
        dict(flow.figures(tmp_path))


def test_garbled_metrics_fail(tmp_path):
    (stages(tmp_path) / flow.STAGES / "6_report.json").write_text('{"finish__timing__setup__ws": 0.2,')
    with pytest.raises(MeasureError, match="not JSON"):
        dict(flow.figures(tmp_path))


def test_slack_that_is_not_a_number_fails(tmp_path):
    with pytest.raises(MeasureError, match="not a number"):
        dict(flow.figures(stages(tmp_path, setup="N/A")))


def test_count_that_is_not_a_count_fails(tmp_path):
    with pytest.raises(MeasureError, match="not counts"):
        dict(flow.figures(stages(tmp_path, drc=1.5)))


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasureError, match="FLOW_HOME"):
        flow.run_flow(str(tmp_path / "orfs"))
