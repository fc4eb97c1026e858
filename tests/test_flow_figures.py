# Flow figure tests

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def figures_module():
    spec = importlib.util.spec_from_file_location("flow_figures", ROOT / "flow/figures.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures = figures_module()


def write_reports(folder, setup=0.125, hold=-0.031, violations=3, route=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "6_report.json").write_text(json.dumps({
        "finish__timing__setup__ws": setup,
        "finish__timing__hold__ws": hold,
        "finish__design__instance__count": 41,
    }))
    (folder / "5_2_route.json").write_text(route if route is not None else
                                           json.dumps({"detailedroute__route__drc_errors": violations}))
    return folder


def test_figures_of_known_reports(tmp_path, capsys):
    folder = write_reports(tmp_path / "logs")
    assert figures.read_figures(folder) == {"setup_slack_ns": 0.125, "hold_slack_ns": -0.031, "route_violations": 3}
    assert figures.main(["figures.py", str(folder)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["setup_slack_ns = 0.125", "hold_slack_ns = -0.031", "route_violations = 3"]


def test_setup_and_hold_in_both_orders(tmp_path):
    print("flow figures: setup and hold kept apart")
    first = figures.read_figures(write_reports(tmp_path / "a", setup=-0.2, hold=0.3))
    second = figures.read_figures(write_reports(tmp_path / "b", setup=0.3, hold=-0.2))
    assert (first["setup_slack_ns"], first["hold_slack_ns"]) == (-0.2, 0.3)
    assert (second["setup_slack_ns"], second["hold_slack_ns"]) == (0.3, -0.2)


def test_missing_report_fails(tmp_path):
    print("flow figures: a missing report fails")
    folder = write_reports(tmp_path / "logs")
    (folder / "5_2_route.json").unlink()
    with pytest.raises(ValueError):
        figures.read_figures(folder)
    assert figures.main(["figures.py", str(folder)]) == 1


def test_garbled_report_fails(tmp_path):
    print("flow figures: a garbled report fails")
    folder = write_reports(tmp_path / "logs", route='{"detailedroute__route__drc_errors": 0')
    assert figures.main(["figures.py", str(folder)]) == 1


@pytest.mark.parametrize("value", [None, "0", True, [0]])
def test_metric_that_is_no_number_fails(tmp_path, value):
    print(f"flow figures: a metric of {value!r} fails")
    folder = write_reports(tmp_path / "logs", route=json.dumps({"detailedroute__route__drc_errors": value}))
    with pytest.raises(ValueError):
        figures.read_figures(folder)


def test_missing_metric_fails(tmp_path):
    print("flow figures: a report without the metric fails")
    folder = write_reports(tmp_path / "logs")
    (folder / "6_report.json").write_text(json.dumps({"finish__timing__setup__ws": 0.1}))
    with pytest.raises(ValueError):
        figures.read_figures(folder)


def test_no_folder_given_fails():
    print("flow figures: no folder given")
    assert figures.main(["figures.py"]) == 2
