"""Tests of the hand-deck runner's log check on logs with known outcomes."""

from pathlib import Path

import pytest

from sim.blocks import run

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


UNITS = 31
BITS = 5


def dac_block():
    """A DAC of 31 unary units of two devices behind a switch, and five binary devices."""
    ports = [f"T{unit}" for unit in range(UNITS)] + [f"B{bit}" for bit in range(BITS)]
    lines = [".subckt dac VDD VSS EN FAST " + " ".join(ports) + " IB_DAC IDAC"]
    for unit in range(UNITS):
        lines.append(f"Nns{unit} IDAC T{unit} U{unit} VSS nmos_lvt l=20n nfin=16")
        lines += [f"Nnu{unit}_{device} U{unit} GATE VSS VSS nmos_lvt l=600n nfin=2"
                  for device in range(2)]
        lines.append(f"Cw_U{unit} U{unit} VSS 0.15f")
    lines += [f"Nnb{bit} IDAC B{bit} GATE VSS nmos_lvt l=600n nfin={bit + 1}"
              for bit in range(BITS)]
    return "\n".join(lines + [".ends", ""])


def dac_deck(params=".param code=448", control="tran 1p 1n", unary=None):
    """A hand deck around the DAC with the hand decks' own code sources."""
    unary = unary or (lambda unit: f"{{floor(code/32) > {unit}.5 ? vdd : 0}}")
    lines = ["DAC deck", ".include corner.sp", ".include ../../blocks/bias.sp",
             ".include ../../blocks/dac.sp", params]
    lines += [f"Vt{unit} T{unit} VSS {unary(unit)}" for unit in range(UNITS)]
    lines += [f"Vb{bit} B{bit} VSS {{floor(code/{2 ** bit}) - 2*floor(code/{2 ** (bit + 1)}) > 0.5"
              " ? vdd : 0}" for bit in range(BITS)]
    lines.append("Xdac VDD VSS EN FAST " + " ".join(f"T{unit}" for unit in range(UNITS)) + " "
                 + " ".join(f"B{bit}" for bit in range(BITS)) + " IB_DAC IDAC dac")
    lines += [".control", control, "echo VIOCLK_RUN_COMPLETE", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture
def tree(tmp_path):
    """A checkout with two blocks, a deck folder and a crossing's run folder."""
    (tmp_path / "sim" / "blocks").mkdir(parents=True)
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "bias.sp").write_text(
        ".subckt bias VDD VSS\n"
        + "".join(f"Nnm_{index} A A VSS VSS nmos_lvt l=200n nfin=2\n" for index in range(3))
        + "Rb A VSS 1k\n.ends\n")
    (tmp_path / "blocks" / "dac.sp").write_text(dac_block())
    folder = tmp_path / "build" / "crossings" / "ss_cold"
    folder.mkdir(parents=True)
    (folder / "corner.sp").write_text("* corner\n")
    return tmp_path, folder


def write_deck(tree, text, name="deck.sp"):
    deck = tree[0] / "sim" / "blocks" / name
    deck.write_text(text)
    return deck


def included(copy):
    return [line.split()[1] for line in copy.read_text().splitlines()
            if line.startswith(".include")]


def device(path, name):
    """The device line of name in a merged copy."""
    return next(line for line in path.read_text().splitlines() if line.split()[0] == name)


def test_deck_copy_includes_merged_blocks_and_takes_params_last(tree):
    root, folder = tree
    (root / "sim" / "blocks" / "stimulus.sp").write_text("* stimulus\n")
    deck = write_deck(tree, "title\n.include corner.sp\n.include stimulus.sp\n"
                            ".param fck=6.25g vring=0.5\n.include ../../blocks/bias.sp\n"
                            ".control\n.endc\n.end\n", "div16_tran.sp")
    drawn = deck.read_text()

    copy = run.deck_with_params(deck, folder, {"fck": 7.5e9}, "div16_tran_high")
    lines = copy.read_text().splitlines()
    assert copy == folder / "div16_tran_high.sp"
    assert included(copy) == ["corner.sp", str((root / "sim" / "blocks" / "stimulus.sp")),
                              "merged/bias.sp"]
    assert lines[-2:] == [".param fck=7.5e+09", ".end"]
    assert device(folder / "merged" / "bias.sp", "Nnm_0").endswith(" m=3")
    assert "Nnm_1" not in (folder / "merged" / "bias.sp").read_text()

    # the deck itself still includes the drawn block, and build/blocks stays empty
    assert deck.read_text() == drawn
    assert not (root / "build" / "blocks").exists()


def test_static_code_writes_the_dac_for_the_deck_default(tree):
    _, folder = tree
    copy = run.deck_with_params(write_deck(tree, dac_deck()), folder, {}, "enable")
    assert included(copy) == ["corner.sp", "merged/bias.sp", "merged/dac_code448.sp"]
    dac = folder / "merged" / "dac_code448.sp"

    # code 448 turns 14 units on: their switches share T0 and U0, the 17 off units T14 and U14
    assert device(dac, "Nns0").split() == "Nns0 IDAC T0 U0 VSS nmos_lvt l=20n nfin=16 m=14".split()
    assert device(dac, "Nnu0_0").endswith(" m=28")
    assert device(dac, "Nns14").split()[2:4] == ["T14", "U14"]
    assert device(dac, "Nns14").endswith(" m=17")
    assert device(dac, "Nnu14_0").endswith(" m=34")
    assert "Nns1 " not in dac.read_text()
    assert " m=" not in device(dac, "Nnb4")


def test_code_param_of_the_run_comes_before_the_deck_default(tree):
    _, folder = tree
    copy = run.deck_with_params(write_deck(tree, dac_deck()), folder, {"code": 96}, "enable")
    dac = folder / "merged" / "dac_code96.sp"
    assert included(copy)[-1] == "merged/dac_code96.sp"
    assert copy.read_text().splitlines()[-2] == ".param code=96"
    assert device(dac, "Nns0").endswith(" m=3")
    assert device(dac, "Nns3").endswith(" m=28")


@pytest.mark.parametrize("control", ["alterparam code=$c", "alterparam code = 512",
                                     "alter Vt5 dc=0", "alter @vb2[dc]=0.7"])
def test_code_moved_in_the_run_merges_the_dac_without_a_code(tree, control):
    _, folder = tree
    copy = run.deck_with_params(write_deck(tree, dac_deck(".param code=0", control)), folder,
                                {}, "tuning")
    dac = folder / "merged" / "dac.sp"
    assert included(copy)[-1] == "merged/dac.sp"
    for unit in (0, 14, 30):
        assert device(dac, f"Nns{unit}").split()[2:4] == [f"T{unit}", f"U{unit}"]
        assert " m=" not in device(dac, f"Nns{unit}")
        assert device(dac, f"Nnu{unit}_0").endswith(" m=2")


def test_altering_another_source_keeps_the_code_static(tree):
    _, folder = tree
    deck = write_deck(tree, dac_deck(control="alter Vdd dc=0.6\nalterparam vctrl=0.3"))
    assert included(run.deck_with_params(deck, folder, {}, "x"))[-1] == "merged/dac_code448.sp"


@pytest.mark.parametrize("params, match", [(".param vctrl=0.3", "sets none"),
                                           (".param code={a+b}", "not a number"),
                                           (".param code=1024", "not a DAC code")])
def test_static_dac_without_a_usable_code_fails(tree, params, match):
    _, folder = tree
    with pytest.raises(run.RunError, match=match):
        run.deck_with_params(write_deck(tree, dac_deck(params)), folder, {}, "enable")


def test_unary_line_that_does_not_follow_the_code_fails(tree):
    _, folder = tree
    deck = write_deck(tree, dac_deck(unary=lambda unit: "pwl(0 0 1n {vdd})" if unit == 7
                                     else f"{{floor(code/32) > {unit}.5 ? vdd : 0}}"))
    with pytest.raises(run.RunError, match="unary line T7"):
        run.deck_with_params(deck, folder, {}, "enable")


def test_deck_without_the_dac_needs_no_code(tree):
    _, folder = tree
    deck = write_deck(tree, "title\n.include corner.sp\n.include ../../blocks/bias.sp\n.end\n")
    assert included(run.deck_with_params(deck, folder, {}, "bias")) == ["corner.sp",
                                                                         "merged/bias.sp"]


def test_missing_block_fails(tree):
    _, folder = tree
    deck = write_deck(tree, "title\n.include ../../blocks/pump.sp\n.end\n")
    with pytest.raises(run.RunError, match="pump.sp, which is missing"):
        run.deck_with_params(deck, folder, {}, "pump")


def test_deck_copy_never_overwrites_its_deck(tree):
    deck = write_deck(tree, "title\n.include ../../blocks/bias.sp\n.end\n")
    with pytest.raises(run.RunError, match="own folder"):
        run.deck_with_params(deck, deck.parent, {}, "deck")
    assert deck.read_text() == "title\n.include ../../blocks/bias.sp\n.end\n"


def test_deck_copy_refuses_a_param_the_deck_lacks(tmp_path):
    with pytest.raises(run.RunError, match="no .param fck"):
        run.deck_with_params(DECK, tmp_path, {"fck": 1e9}, "copy")
