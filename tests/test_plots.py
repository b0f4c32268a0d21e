from pathlib import Path

import pytest

from obrail import ngspice, plots

CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 1e-9
PNG = b"\x89PNG\r\n\x1a\n"


# Triangles of power in each 1 ns cycle of the buffer's walk 0 0 1 1 0. Cycle 0
# is the smallest in both files and must never be marked.
@pytest.mark.parametrize("case, worst, best", [
    ("plot_buf_worst_early.txt", ("0 -> 1", 2, 1.5e-15), ("1 -> 0", 4, 0.75e-15)),
    ("plot_buf_worst_late.txt", ("1 -> 0", 4, 1.5e-15), ("0 -> 1", 2, 0.75e-15)),
])
def test_plot_marks_the_worst_and_best_cycles(case, worst, best, tmp_path):
    out = tmp_path / "plots" / "cssal_buf_1_125mhz.png"
    found = plots.draw("cssal_buf_1", "125", CASES / case, out, period=PERIOD)
    assert (found.worst, found.worst_cycle) == worst[:2]
    assert (found.best, found.best_cycle) == best[:2]
    assert found.worst_energy == pytest.approx(worst[2])
    assert found.best_energy == pytest.approx(best[2])
    assert out.read_bytes()[:8] == PNG

    # the spans cover exactly those cycles, in microseconds
    waves = plots.load(CASES / case, 5 * PERIOD)
    axes = plots.figure("cssal_buf_1", "125 MHz", "tt", waves, PERIOD, found).axes[0]
    spans = {patch.get_gid(): (patch.get_x(), patch.get_x() + patch.get_width()) for patch in axes.patches}
    for kind, (_, cycle, _) in [("worst", worst), ("best", best)]:
        assert spans[kind] == pytest.approx((cycle * 1e-3, (cycle + 1) * 1e-3)), kind
    labels = [text.get_text() for text in axes.get_legend().get_texts()]
    assert labels[:2] == [f"worst: {worst[0]}, {worst[2] * 1e15:.4f} fJ", f"best: {best[0]}, {best[2] * 1e15:.4f} fJ"]


def test_missing_vector_file_fails(tmp_path, capsys):
    with pytest.raises(ngspice.SimulationError, match="no vector file"):
        plots.draw("cssal_buf_1", "125", tmp_path / "absent.txt", tmp_path / "out.png", period=PERIOD)
    assert plots.main(["cssal_buf_1", "--rate", "125", "--energy", str(tmp_path), "--out", str(tmp_path)]) == 2
    assert "no vector file" in capsys.readouterr().err
    assert not list(tmp_path.glob("*.png"))


def test_vectors_without_the_current_fail(tmp_path):
    with pytest.raises(ngspice.SimulationError, match=r"no column i\(vvpc\)"):
        plots.draw("cssal_buf_1", "125", CASES / "energy_full_vectors.txt", tmp_path / "out.png", period=PERIOD)


def test_trace_short_of_the_walk_fails(tmp_path):
    # the last cycle is missing
    with pytest.raises(ngspice.SimulationError, match="before the stop time"):
        plots.draw("cssal_buf_1", "125", CASES / "plot_buf_short.txt", tmp_path / "out.png", period=PERIOD)
