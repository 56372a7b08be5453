"""The datasheet's plots drawn from committed tables."""

from pathlib import Path

import pytest

pytest.importorskip("matplotlib")

from sim import plots  # noqa: E402

CASES = Path(__file__).parent / "cases"


def title_box(png_run, tmp_path, monkeypatch):
    """The phase noise plot's title extent and the figure's, in pixels, for a run name."""
    found = {}
    savefig = plots.plt.Figure.savefig

    def keep(figure, *args, **kwargs):
        savefig(figure, *args, **kwargs)
        renderer = figure.canvas.get_renderer()
        found["title"] = figure.axes[0].title.get_window_extent(renderer)
        found["figure"] = figure.bbox

    monkeypatch.setattr(plots.plt.Figure, "savefig", keep)
    png = tmp_path / "phase_noise.png"
    plots.phase_noise_plot(CASES / "phase_noise_good.csv", png, png_run)
    assert 0 < png.stat().st_size < 100_000
    return found["title"], found["figure"]


@pytest.mark.parametrize("run", ["test case", "model bench at tt (make main, signoff sim "
                                 "signoff/vioclk.toml model_figures --corner tt)"])
def test_phase_noise_title_fits_its_figure(run, tmp_path, monkeypatch):
    title, figure = title_box(run, tmp_path, monkeypatch)
    assert figure.x0 <= title.x0 and title.x1 <= figure.x1
    assert title.y1 <= figure.y1
