"""The offset_die bench's die: its pump drawn as the pump's offset deck draws the seed."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from benches import offset_die  # noqa: E402
from sim import deck  # noqa: E402
from sim.mismatch import seed_netlist  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent


def offsets_of(text, cell):
    body = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S).group(0)
    return [float(value) for value in re.findall(r"delvtrand=(\S+)", body)]


def test_the_die_carries_the_drawn_pump_and_its_own_bias(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((ROOT / "blocks" / f"{cell}.sp").read_text()
                               for cell in ("bias", "sscp", "ring")))
    corner = deck.Corner(name="tt", vdd=0.7, temp=25.0, directory=tmp_path / "run",
                         header=tmp_path / "corner.sp", netlist=netlist)
    die = offset_die.die_corner(corner, 7, 0.01)
    text = die.netlist.read_text()
    drawn, _ = seed_netlist(netlist.read_text(), 7, 0.01, cells=("sscp",))
    assert offsets_of(text, "sscp") == offsets_of(drawn, "sscp")
    bias = offsets_of(text, "bias")
    assert bias and bias[:5] != offsets_of(drawn, "sscp")[:5]
    assert not offsets_of(text, "ring")
    assert die.directory == corner.directory and die.name == "tt"


def test_the_largest_offset_picks_the_seed(monkeypatch, tmp_path):
    drawn = np.zeros(len(offset_die.SEEDS))
    drawn[4], drawn[9] = 0.2, -0.31
    monkeypatch.setattr(offset_die.pump_offset, "measure",
                        lambda *args, **kwargs: {(offset_die.DRAW_TRIM, 1): list(drawn)})
    corner = deck.Corner(name="tt", vdd=0.7, temp=25.0, directory=tmp_path, header=tmp_path,
                         netlist=tmp_path / "cells.spice")
    (tmp_path / "cells.spice").write_text("")
    seed, offsets = offset_die.draw(corner, 0.01)
    assert seed == 10 and offsets[seed - 1] == -0.31
