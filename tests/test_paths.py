from pathlib import Path

from obrail import paths


def test_each_signoff_run_keeps_its_own_report(monkeypatch, tmp_path):
    reports = set()
    for corner in ("tt", "ss"):
        monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / corner))
        report, work = paths.run_folders("rails", "cssal_buf_1")
        assert report.parent == work.parent == tmp_path / corner
        reports.add(report)
    assert len(reports) == 2


def test_outside_signoff_reports_go_to_build(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    report, work = paths.run_folders("symmetry", "cssal_and2_1")
    assert report == paths.ROOT / "build" / "symmetry" / "cssal_and2_1.txt"
    assert work == paths.ROOT / "build" / "symmetry" / "cssal_and2_1"


def test_a_given_report_is_kept(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    report, work = paths.run_folders("energy", "cssal_buf_1_tt", Path("elsewhere.txt"))
    assert report == Path("elsewhere.txt") and work == tmp_path / "energy"
