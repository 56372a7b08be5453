"""The logic's trim law against the pump's two-segment scale, over every gain count."""

import pytest

from sim import trim_law

BASE_STEP = 1.2 / 7


def scale(trim):
    return (2.5 if trim >= 8 else 1.0) * (1 + (trim % 8) * BASE_STEP)


@pytest.mark.parametrize("entry", [40, 56, 110, 200])
def test_trim_is_the_nearest_scale_to_entry_over_count(entry):
    for counts, trim in trim_law.sweep(entry):
        target = entry / counts
        best = min(range(16), key=lambda t: abs(scale(t) - target) / target)
        # within one code of the nearest, and inside the range within half the largest step
        assert abs(trim - best) <= 1, (entry, counts, trim, best)
        if 1.0 <= target <= 5.5:
            assert abs(scale(trim) - target) / target <= 0.09, (entry, counts, trim)


def test_codes_rise_with_the_wanted_scale():
    rows = trim_law.sweep(110)
    trims = [trim for _, trim in rows]
    assert trims == sorted(trims, reverse=True)
    assert trims[0] == 15 and trims[-1] == 0


def test_known_points():
    rows = dict(trim_law.sweep(110))
    assert rows[110] == 0          # scale 1.0
    assert rows[50] == 7           # 2.2
    assert rows[44] == 8           # 2.5
    assert rows[20] == 15          # 5.5
    assert rows[55] == 6           # 2.0: (2.0 - 1) * 35 / 6 = 5.83


def test_invalid_gain_is_untrimmed_middle():
    assert trim_law.trim_at(400, 0) == 7
