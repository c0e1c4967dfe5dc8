import pytest

from gelhold import plots

SFDR_LOG = "sfdr_db = 102.248\nsndr_db = 100.053\nspur_bin = 23\n"


def record_run(tmp_path, benches):
    for bench, text in benches.items():
        for corner in plots.CORNERS:
            folder = tmp_path / bench / corner
            folder.mkdir(parents=True)
            (folder / "post.log").write_text(text)
    return tmp_path


def test_transistor_point_reads_the_printed_sfdr(tmp_path):
    run = record_run(tmp_path, {"sfdr": SFDR_LOG, "sfdr_if": SFDR_LOG.replace("102.248", "66.5")})
    assert plots.transistor_sfdr(run, "sfdr", "tt") == 102.248
    assert plots.transistor_sfdr(run, "sfdr_if", "ss_cold") == 66.5


def test_missing_if_record_fails_plainly(tmp_path):
    run = record_run(tmp_path, {"sfdr": SFDR_LOG})
    with pytest.raises(FileNotFoundError, match="no sfdr_if record at tt"):
        plots.transistor_sfdr(run, "sfdr_if", "tt")


def test_garbled_figure_fails(tmp_path):
    run = record_run(tmp_path, {"sfdr": SFDR_LOG.replace("102.248", "102.2x")})
    with pytest.raises(ValueError, match="sfdr_db not printed"):
        plots.transistor_sfdr(run, "sfdr", "tt")


def test_sweep_plot_stops_before_drawing_without_the_if_bench(tmp_path):
    run = record_run(tmp_path, {"sfdr": SFDR_LOG})
    with pytest.raises(FileNotFoundError, match="sfdr_if"):
        plots.model_sweep_plot(run, tmp_path / "out")
    assert not (tmp_path / "out" / "model_sfdr.png").exists()


def test_stamp_names_every_bench(tmp_path, monkeypatch):
    texts = []
    figure, axis = plots.plt.subplots()
    axis.plot([0, 1], [0, 1], label="tt")
    monkeypatch.setattr(figure, "text", lambda *arguments, **options: texts.append(arguments[2]))
    plots.finish(figure, axis, "title", ("model", "sfdr", "sfdr_if"), tmp_path / "plot.png")
    assert texts == ["made by gelhold.plots from the model, sfdr and sfdr_if benches"]
