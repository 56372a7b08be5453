"""Free runs of the whole deck with the buffer's AC-coupled inputs started at their running bias."""

import sys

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


def shunted_run(corner, name, code, levels, stop, settle, nodeset=None, keep_op=False, duty=0):
    """A free run from the start levels of ring phase 1, with the buffer's duty trim at duty:
    from the given operating point first, then without it, then with a 100 MOhm rshunt. With
    keep_op the run's operating point is kept as a .nodeset file, whose path is returned.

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
    """
    attempts = ([("1e9", nodeset)] if nodeset else []) + [("1e9", None), ("1e8", None)]
    raw = f"{name}_op.raw"
    failures = []
    for rshunt, start_point in attempts:
        try:
            free_run(corner, name, deck.Controls(code=code, preset=1, duty=duty), stop=stop,
                     start=ring_start(levels), saves=BUFFER_SAVES, settle=settle, rshunt=rshunt,
                     control=[NO_TRANSIENT_OP], nodeset=start_point,
                     after=deck.write_operating_point(raw) if keep_op else ())
        except deck.BenchError as error:
            failures.append(f"rshunt {rshunt}{' from the nodeset' if start_point else ''}: {error}")
            continue
        if failures:
            print(f"{name}: ran with rshunt = {rshunt}{' from the nodeset' if start_point else ''}"
                  " after: " + "; ".join(failures), file=sys.stderr)
            if rshunt != "1e9":
                SHUNTED.append(name)
        if keep_op:
            return deck.nodeset_from_raw(corner.directory / raw,
                                         corner.directory / f"{name}_nodeset.spice")
        return None
    raise deck.BenchError(f"{name}: no operating point: " + "; ".join(failures))


def bias_error(corner, name, code, levels, keep_op=False):
    """Mean of (stage output - gate) of the buffer's two input stages over whole ring cycles of a
    short run from the given start levels of ring phase 1, and the run's operating point as a
    nodeset file when keep_op."""
    nodeset = shunted_run(corner, name, code, levels, PRESET_STOP, PRESET_SETTLE, keep_op=keep_op)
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
