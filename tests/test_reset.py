"""The reset bench's log reader, on hand-written logs with known answers."""

import pytest

from benches.reset import ResetBenchError, parse

CLEAN = "reset_tb done div16_mode 2 port_mode 5 samples 2040 unknowns 0\n"

PLANTED = """\
unknown boost[0] div16_mode 1 port_mode 3 during cycle 0
unknown rdata[8] div16_mode 1 port_mode 3 after cycle 4
unknown boost[0] div16_mode 1 port_mode 3 during cycle 1
unknown t[30] div16_mode 1 port_mode 3 after cycle 7
reset_tb done div16_mode 1 port_mode 3 samples 2040 unknowns 4
"""


def test_clean_log_has_no_unknown_bits():
    bits, samples = parse(CLEAN, 2, 5)
    assert bits == set()
    assert samples == 2040


def test_each_unknown_bit_counts_once():
    bits, samples = parse(PLANTED, 1, 3)
    assert bits == {"boost[0]", "rdata[8]", "t[30]"}
    assert samples == 2040


def test_log_without_end_line_fails():
    with pytest.raises(ResetBenchError):
        parse(PLANTED.rsplit("reset_tb", 1)[0], 1, 3)


def test_empty_log_fails():
    with pytest.raises(ResetBenchError):
        parse("", 0, 0)


def test_end_line_disagreeing_with_listed_unknowns_fails():
    with pytest.raises(ResetBenchError):
        parse(PLANTED.replace("unknowns 4", "unknowns 3"), 1, 3)


def test_log_of_another_scenario_fails():
    with pytest.raises(ResetBenchError):
        parse(PLANTED, 3, 1)


def test_log_without_samples_fails():
    with pytest.raises(ResetBenchError):
        parse(CLEAN.replace("samples 2040", "samples 0"), 2, 5)


def test_garbled_end_line_fails():
    with pytest.raises(ResetBenchError):
        parse(CLEAN.replace("unknowns 0", "unknowns zero"), 2, 5)
