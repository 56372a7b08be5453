import pytest

from sim import results
from sim.wire2 import Wire2Error

CONFIG = {"corner": [{"name": "tt"}, {"name": "ss"}, {"name": "ff"}],
          "bench": [{"name": "dco"}, {"name": "relock"}],
          "spec": [{"name": "range_high", "figure": "dco.f", "min": 6.25, "unit": "GHz"},
                   {"name": "bw", "figure": "model.bw", "min": 3, "max": 6, "unit": "MHz"},
                   {"name": "relock", "figure": "relock.t", "max": 2, "corners": ["ff"]}]}


def test_rows_give_every_corner_and_the_least_margin():
    values = {("range_high", "tt"): 9.0, ("range_high", "ss"): 7.0, ("range_high", "ff"): 10.0,
              ("bw", "tt"): 4.0, ("bw", "ss"): 3.4, ("bw", "ff"): 5.9, ("relock", "ff"): 0.5}
    corners, lines = results.row_lines(CONFIG, values)
    assert corners == ["tt", "ss", "ff"]
    table = {line[0]: line for line in lines}
    assert table["range_high"][-1] == "0.75"
    # the nearer bound decides, whichever corner holds it
    assert float(table["bw"][-1]) == pytest.approx(0.1)
    assert table["bw"][3] == "3 to 6"
    assert table["relock"][4:7] == ["", "", "0.5"]


def test_a_missing_figure_fails():
    with pytest.raises(Wire2Error, match="range_high at ss"):
        results.row_lines(CONFIG, {("range_high", "tt"): 9.0})


def test_a_pending_row_without_figures_is_shown_as_pending():
    values = {("range_high", "tt"): 9.0, ("range_high", "ss"): 7.0, ("range_high", "ff"): 10.0}
    corners, lines = results.row_lines(CONFIG, values, pending={"bw", "relock"})
    table = {line[0]: line for line in lines}
    assert table["bw"][4:] == ["", "", "", "no figure (pending)"]
    assert table["relock"][-1] == "no figure (pending)"
    # a pending row with some figures still needs all of them
    with pytest.raises(Wire2Error, match="range_high at ss"):
        results.row_lines(CONFIG, {("range_high", "tt"): 9.0}, pending={"range_high"})


def test_pending_rows_are_read_from_spec_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("vioclk:spec:hop          not built\nci-wall-time   too long for now\n")
    assert results.pending_rows(path) == {"hop"}
    path.write_text("vioclk:spec:hop\n")
    with pytest.raises(Wire2Error, match="key and a reason"):
        results.pending_rows(path)


def test_cpu_minutes_read_from_each_log(tmp_path):
    for bench, corner, text in [("dco", "tt", "cpu_minutes = 29.3\n"), ("dco", "ff", "x\ncpu_minutes = 31.8\n"),
                                ("relock", "ff", "cpu_minutes = 7.9\n")]:
        folder = tmp_path / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    corners, lines, absent = results.cpu_lines(CONFIG, tmp_path)
    assert lines == [["dco", "29.3", "", "31.8"], ["relock", "", "", "7.9"]]
    assert absent == []
    (tmp_path / "spec" / "dco" / "tt" / "command.log").write_text("cpu_minutes = 1\ncpu_minutes = 2\n")
    with pytest.raises(Wire2Error, match="more than one cpu_minutes"):
        results.cpu_lines(CONFIG, tmp_path)
    assert results.cpu_lines(CONFIG, tmp_path / "elsewhere")[2] == ["dco", "relock"]
    (tmp_path / "spec" / "dco" / "tt" / "command.log").write_text("nothing\n")
    assert results.cpu_lines(CONFIG, tmp_path)[1][0] == ["dco", "not printed", "", "31.8"]


def test_markdown_table_has_a_rule_under_its_header():
    text = results.markdown_table(["Row", "tt"], [["range_high", "9"]])
    assert text.splitlines() == ["| Row | tt |", "| --- | --- |", "| range_high | 9 |"]
