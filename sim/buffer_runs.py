"""Free runs of the whole deck with the buffer's AC-coupled inputs started at their running bias."""

import sys
from pathlib import Path

import numpy as np

from sim import deck
from sim.preset import SAVES, free_run
from model import measure

# the short runs that give the bias error of the buffer's input stages
PRESET_STOP = 1.0e-9
PRESET_SETTLE = 0.3e-9
# runs that needed the larger shunt
SHUNTED = []
# ngspice's transient operating point off: it is tried only after gmin and source stepping fail
NO_TRANSIENT_OP = "optran 1 1 1 0 0 0"
BUFFER_SAVES = SAVES + ["v(OUTP)", "v(OUTN)", "v(xpll.xbuf.xp)", "v(xpll.xbuf.p1)",
                        "v(xpll.xbuf.xn)", "v(xpll.xbuf.n1)"]


def shunted_run(corner, name, code, levels, stop, settle, nodeset=None, keep_op=False, duty=0,
                neighbours=()):
    """A free run from the start levels of ring phase 1, with the buffer's duty trim at duty:
    from the given operating point first, then without it, then from each of the neighbours'
    operating points (.nodeset files of other dies at the same corner) in turn, then with a
    100 MOhm rshunt. With keep_op the run's operating point is kept as a .nodeset file, whose
    path is returned.

    With mismatch on every device at ff the whole deck's operating point is hard to find: with
    the current path drawn as instances, seed 3's judged run at ff failed gmin and source
    stepping with 1 GOhm and with 100 MOhm (whole run of 1ae41c4), although its short run from
    start levels 12 mV away had solved by source stepping (78 s in a hand run of its deck).
    Started from that short run's operating point as a nodeset, the judged deck solved at once,
    in 2 s (hand run), while the nominal die's operating point as a nodeset did not help, so
    each judged run starts from the operating point of its own die's short run. With doubled
    wire loads at ff seed 7 failed with 1 GOhm whatever the start levels and solved with
    100 MOhm. The loop is open here and VCTRL is tied to VMID, so the extra shunt moves only the
    buffer's input bias, by about 1 % of its 1 MOhm feedback. ngspice's transient operating
    point, tried after gmin and source stepping, is left out: on the whole deck at ff it ran
    about 6.5 minutes a run and then failed.

    With the gate line's 440 pF filter and 640 uA reference, seed 3's short run at ff found no
    operating point with either shunt, by gmin or by source stepping (whole CI run of 6bcb6ee).
    Started from the operating point of seed 2's short run it solved by source stepping in 15 s,
    while the nominal die's and seed 1's did not help (hand runs of its deck), so a die's short
    run falls back on the dies solved before it, the latest first.
    """
    attempts = ([("1e9", nodeset)] if nodeset else []) + [("1e9", None)]
    attempts += [("1e9", neighbour) for neighbour in reversed(list(neighbours))] + [("1e8", None)]
    raw = f"{name}_op.raw"
    failures = []
    for rshunt, start_point in attempts:
        try:
            free_run(corner, name, deck.Controls(code=code, preset=1, duty=duty), stop=stop,
                     start=ring_start(levels), saves=BUFFER_SAVES, settle=settle, rshunt=rshunt,
                     control=[NO_TRANSIENT_OP], nodeset=start_point,
                     after=deck.write_operating_point(raw) if keep_op else ())
        except deck.BenchError as error:
            failures.append(f"rshunt {rshunt}{start_label(start_point)}: {error}")
            continue
        if failures:
            print(f"{name}: ran with rshunt = {rshunt}{start_label(start_point)}"
                  " after: " + "; ".join(failures), file=sys.stderr)
            if rshunt != "1e9":
                SHUNTED.append(name)
        if keep_op:
            return deck.nodeset_from_raw(corner.directory / raw,
                                         corner.directory / f"{name}_nodeset.spice")
        return None
    raise deck.BenchError(f"{name}: no operating point: " + "; ".join(failures))


def start_label(start_point):
    return f" from {Path(start_point).name}" if start_point else ""


def bias_error(corner, name, code, levels, keep_op=False, neighbours=()):
    """Mean of (stage output - gate) of the buffer's two input stages over whole ring cycles of a
    short run from the given start levels of ring phase 1, and the run's operating point as a
    nodeset file when keep_op; neighbours are those of shunted_run."""
    nodeset = shunted_run(corner, name, code, levels, PRESET_STOP, PRESET_SETTLE, keep_op=keep_op,
                          neighbours=neighbours)
    wave = measure.read_wrdata(corner.directory / f"{name}.txt")
    t = wave["time"]
    edges = measure.crossings(t, wave["v(xpll.p0)"] - wave["v(xpll.n0)"], 0.0, 1)
    edges = edges[edges >= PRESET_SETTLE]
    if edges.size < 3:
        raise deck.BenchError(f"{name}: {edges.size} ring cycles after {PRESET_SETTLE:g} s")
    error = np.array([measure.window_mean(t, wave[f"v(xpll.xbuf.{stage})"] - wave[f"v(xpll.xbuf.{gate})"],
                                          edges[0], edges[-1])
                      for stage, gate in (("p1", "xp"), ("n1", "xn"))])
    return error, nodeset


def ring_start(levels):
    return {"xpll.p1": float(levels[0]), "xpll.n1": float(levels[1])}
