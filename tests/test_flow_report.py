"""logic/flow/report.py: figures of a stock-flow run from its reports and metrics.

Each case in tests/cases/flow_report/ other than `known` holds only the files that differ from
`known` (a clean run of kp_seq); a test lays it over a copy of `known`.
"""
import importlib.util
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow_report"
SCRIPT = ROOT / "logic" / "flow" / "report.py"

_spec = importlib.util.spec_from_file_location("flow_report", SCRIPT)
report = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(report)

FILES = ["5_2_route.json", "6_report.json", "6_corner_slack.rpt", "5_route_drc.rpt",
         "drt_antennas.log"]


def run_dir(tmp_path, case=None):
    """A folder holding `known` with the case's files laid over it."""
    d = tmp_path / "run"
    shutil.copytree(CASES / "known", d)
    if case:
        for f in (CASES / case).iterdir():
            shutil.copy(f, d / f.name)
    return d


def read(d):
    return report.read_run(d, d, ("slow", "fast"))


def test_known_clean_run(tmp_path):
    fig = read(run_dir(tmp_path))
    assert fig["setup_slack_ns"] == pytest.approx(35.5431, abs=1e-9)
    assert fig["hold_slack_ns"] == pytest.approx(0.2021, abs=1e-9)
    assert fig["setup_slack_slow_ns"] == pytest.approx(35.5431, abs=1e-9)
    assert fig["setup_slack_fast_ns"] == pytest.approx(38.1290, abs=1e-9)
    assert fig["hold_slack_slow_ns"] == pytest.approx(0.6834, abs=1e-9)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.2021, abs=1e-9)
    assert fig["violations"] == 0


def test_known_violations_each_part(tmp_path):
    # Parts 3, 1 (nets; the case has 2 pins), 2, 4, 5: a swapped, doubled or missing part
    # changes the sum.
    fig = read(run_dir(tmp_path, "violations"))
    assert fig["drc_violations"] == 3
    assert fig["antenna_violations"] == 1
    assert fig["max_slew_violations"] == 2
    assert fig["max_cap_violations"] == 4
    assert fig["max_fanout_violations"] == 5
    assert fig["violations"] == 15


def test_worst_setup_slow_hold_fast_slow_listed_first(tmp_path):
    fig = read(run_dir(tmp_path, "order_slow_first"))
    assert fig["setup_slack_ns"] == pytest.approx(12.5)
    assert fig["hold_slack_ns"] == pytest.approx(0.15)


def test_worst_setup_fast_hold_slow_fast_listed_first(tmp_path):
    # The hold worst is negative: picked by value, not by magnitude.
    fig = read(run_dir(tmp_path, "order_fast_first"))
    assert fig["setup_slack_ns"] == pytest.approx(11.0)
    assert fig["hold_slack_ns"] == pytest.approx(-0.05)
    assert fig["hold_slack_fast_ns"] == pytest.approx(0.95)


@pytest.mark.parametrize("case", sorted(p.name for p in CASES.iterdir()
                                        if p.name.startswith("bad_")))
def test_bad_input_fails(tmp_path, case):
    with pytest.raises(report.ReportError):
        read(run_dir(tmp_path, case))


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, name):
    d = run_dir(tmp_path)
    (d / name).unlink()
    with pytest.raises(report.ReportError):
        read(d)


def test_other_corner_names_fail(tmp_path):
    d = run_dir(tmp_path)
    with pytest.raises(report.ReportError):
        report.read_run(d, d, ("slow", "typ"))


def cli(d):
    return subprocess.run([sys.executable, str(SCRIPT), "--logs", str(d), "--reports", str(d)],
                          capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    r = cli(run_dir(tmp_path))
    assert r.returncode == 0, r.stderr
    lines = r.stdout.splitlines()
    assert "setup_slack_ns = 35.5431" in lines
    assert "hold_slack_ns = 0.2021" in lines
    assert "violations = 0" in lines
    for part in ("drc", "antenna", "max_slew", "max_cap", "max_fanout"):
        assert f"{part}_violations = 0" in lines


def test_cli_fails_with_no_figure(tmp_path):
    r = cli(run_dir(tmp_path, "bad_metric_disagrees"))
    assert r.returncode == 1
    assert r.stdout == ""
    assert "finish__timing__setup__ws" in r.stderr
