"""Where a bench run keeps its report and work files."""

import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_folders(kind: str, stem: str, report: Path | None = None) -> tuple[Path, Path]:
    """Report file and work folder of one run of a bench.

    signoff runs a bench at every corner and sample at once, so under signoff
    both go into the run's own $SIGNOFF_DIR.
    """
    run = os.environ.get("SIGNOFF_DIR")
    if run:
        return report or Path(run) / f"{stem}_{kind}.txt", Path(run) / kind
    report = report or ROOT / "build" / kind / f"{stem}.txt"
    return report, report.with_suffix("")
