"""Tests of the hand-deck runner's log check on logs with known outcomes."""

from pathlib import Path

import pytest

from benches.blocks import run

CASES = Path(__file__).parent / "cases"
DECK = CASES / "blocks_deck_may_fail.sp"


def check(case, returncode=0):
    log = (CASES / case).read_text()
    run.check_log(DECK, returncode, log, log)


def test_declared_measure_failures_pass():
    assert run.allowed_failures(DECK) == {"tr", "tf", "tn"}
    check("blocks_log_may_fail.txt")


def test_undeclared_measure_failure_fails():
    with pytest.raises(run.RunError, match="vh"):
        check("blocks_log_other_measure.txt")


def test_log_without_its_end_fails():
    with pytest.raises(run.RunError, match="end marker"):
        check("blocks_log_no_end.txt")


def test_aborted_run_fails_despite_its_end_marker():
    with pytest.raises(run.RunError, match="Timestep too small"):
        check("blocks_log_aborted.txt")


def test_control_error_fails():
    with pytest.raises(run.RunError, match="no such variable"):
        check("blocks_log_alter_error.txt")


def test_non_zero_exit_fails():
    with pytest.raises(run.RunError, match="exited 1"):
        check("blocks_log_may_fail.txt", returncode=1)


def test_results_drop_the_initial_solution_table():
    stdout = ("Circuit: x\n\nInitial Transient Solution\n--------------------------\n\n"
              "Node    Voltage\n----    -------\nvdd    0.7\n\n\nidd = -5.8e-06\n"
              "VIOCLK_RUN_COMPLETE\n")
    assert run.results(stdout) == ["idd = -5.8e-06"]


def test_unknown_corner_stops_before_any_run(capsys):
    assert run.main(["run.py", "nokit", "sspd_cin"]) == 1
    assert "unknown corner 'nokit'" in capsys.readouterr().err


def test_unknown_deck_fails(capsys):
    assert run.main(["run.py", "tt", "nodeck"]) == 1
    assert "no hand deck nodeck.sp" in capsys.readouterr().err


def test_deck_copy_takes_params_last_and_finds_its_includes(tmp_path):
    decks = tmp_path / "benches" / "blocks"
    decks.mkdir(parents=True)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "div16.sp").write_text("* block\n")
    deck = decks / "div16_tran.sp"
    deck.write_text("title\n.include corner.sp\n.param fck=6.25g vring=0.5\n"
                    ".include ../../blocks/div16.sp\n.control\n.endc\n.end\n")
    folder = tmp_path / "build" / "crossings" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "corner.sp").write_text("* corner\n")

    copy = run.deck_with_params(deck, folder, {"fck": 7.5e9}, "div16_tran_high")
    lines = copy.read_text().splitlines()
    assert copy == folder / "div16_tran_high.sp"
    assert ".include corner.sp" in lines
    assert f".include {(tmp_path / 'blocks' / 'div16.sp').resolve()}" in lines
    assert lines[-2:] == [".param fck=7.5e+09", ".end"]


def test_deck_copy_refuses_a_param_the_deck_lacks(tmp_path):
    with pytest.raises(run.RunError, match="no .param fck"):
        run.deck_with_params(DECK, tmp_path, {"fck": 1e9}, "copy")
