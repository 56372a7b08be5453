import numpy as np
import pytest

from model import measure
from model.measure import MeasureError


def test_supply_power_of_a_known_current():
    t = np.linspace(0, 10e-9, 1001)
    # 1 mA drawn, with a 0.5 mA ripple that averages out over whole periods
    current = -(1e-3 + 0.5e-3 * np.sin(2 * np.pi * 1e9 * t))
    assert measure.supply_power(t, current, 0.7, 1e-9, 9e-9) == pytest.approx(0.7e-3, rel=1e-3)
    # a source that takes current back counts as negative power, not as its magnitude
    assert measure.supply_power(t, -current, 0.7, 1e-9, 9e-9) == pytest.approx(-0.7e-3, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(2e-9, 1e-9), (-1e-9, 5e-9), (1e-9, 11e-9)])
def test_supply_power_window_outside_the_run(start, stop):
    t = np.linspace(0, 10e-9, 11)
    with pytest.raises(MeasureError):
        measure.supply_power(t, np.zeros_like(t), 0.7, start, stop)


def test_supply_power_garbled_current():
    t = np.linspace(0, 10e-9, 11)
    current = np.zeros_like(t)
    current[5] = np.nan
    with pytest.raises(MeasureError, match="finite"):
        measure.supply_power(t, current, 0.7, 1e-9, 9e-9)
    with pytest.raises(MeasureError, match="shape"):
        measure.supply_power(t, current[:5], 0.7, 1e-9, 9e-9)
