# vioclk

vioclk is the sampling-clock PLL of a multi-rate receiver's data converter. It takes a 250 MHz
reference and makes 3.25 to 6.25 GHz in 250 MHz steps (N = 13 to 25) on ASAP7 low-threshold
FinFETs at 0.7 V. The loop is a sub-sampling PLL: a track-and-hold samples the ring DCO itself at
every reference edge, so there is no divider in the loop and the detector's and pump's noise
reach the output without the N² of a classic PLL. A ÷16 divider only feeds the frequency-locked
helper and the lock monitor of the logic, which are not built yet. This is a pre-layout design on
predictive models.

```
REF ──► pulser ──SMP──► sspd ──VSP,VSN──► sscp ──► lpf ──VCTRL──► gm ──┐
           └──────CPEN────────────────────┘                            │ IFINE
                                                                       ▼
        bias ──IB_DAC──► dac (31 unary + 5 binary + minimum) ──IDAC──► mirror 1:4
                          ▲ T[30:0], B[4:0]                            │ VRING
                          │                                            ▼
        logic (to come) ──┘ ◄──DIV16── div16 ◄── phase 2 ─────── ring, 3 stages
                                                 phase 0 ──► sspd
                                                 phase 1 ──► outbuf ──► converter, 100 fF a side
```

## Results

Every figure below is from the transistor schematic (no layout exists yet), simulated in
ngspice 45 by the named bench through `signoff`. Rows that are not met, or not built yet, are in
[signoff/pending](signoff/pending) with their reasons.

Each figure comes from the `signoff run` that `make test` makes, at each corner (tt 0.70 V
25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C, passives at 1.0, 1.2 and 0.8). The lock figures come
from one closed-loop run a corner. It starts 20 ps ahead of the sampling instant, which is 28 to
44 ps from where the loop settles, and runs 50 reference cycles.

| Figure | Limit | tt | ss | ff | Bench, run |
|---|---|---|---|---|---|
| f at code 0, VCTRL at VMID (GHz) | ≤ 3.25 | 2.117 | 1.844 | 2.098 | dco, schematic |
| f at code 1023, VCTRL at VMID (GHz) | ≥ 6.25 | 9.292 | 7.276 | 10.418 | dco, schematic |
| smallest fine span, VCTRL 0.2 to 0.45 V (MHz) | ≥ 150 | 311 | 159 | 444 | dco, schematic |
| DCO cycles in the last 10 reference cycles, less 250 | 0 | 0 | 0 | 0 | loop, schematic, settling run |
| phase wander over the last 10 reference cycles (ps) | ≤ 2 | 0.07 | 0.04 | 0.82 | loop, schematic, settling run |
| supply power in lock at 6.25 GHz (mW) | ≤ 20 at tt | 4.85 | 4.83 | 5.11 | loop, schematic, settling run |
| DAC code / fine gain (GHz/V) / pump trim for 6.25 GHz | | 443 / 2.23 / 5 | 696 / 0.90 / 15 | 387 / 3.20 / 2 | loop, schematic, preset search |
| CPU minutes of the loop bench | | 17.2 | 15.2 | 18.4 | loop |

The whole `make test` took 18.5 minutes on 8 cores.

Not built yet, so with no figure: the DAC steps under mismatch, the reference spur, the jitter
estimate, bandwidth and peaking, cold lock and relock (model), the model's agreement with the
transistors, and the logic. They are all in the pending list.

The plots in [doc/plots](doc/plots) are made by `make main`: the tuning curve at tt
(`tuning_tt.png`, dco bench) and the lock transient at tt (`lock_tt.png`, loop bench).

### Simulation settings

Every bench deck runs trap integration with a 3 ps maximum step (2.8 and 2.5 ps on a rerun),
rshunt = 1 GOhm, and BSIM-CMG's gate tunnelling current turned off with `altermod` (igcmod = 0
in place of the kit's 1). Without the last, ngspice's Newton iteration fails at random points of
the whole deck whatever the step, so the figures above leave out gate leakage (0.8 pA a fin at
0.7 V). That is listed as open, and the reasons are in [doc/failures.rst](doc/failures.rst).

## Running it

Two commands do all the set-up and the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, runs the loop and dco benches at tt and draws the plots |
| `make test` | installs the Python packages, runs the tests of the measurements, prints the pending list and runs `signoff run signoff/vioclk.toml` whole |

`.ci/run` calls `make test`. `make pump` prints the pump's output current against its
differential input and its linear range at tt. The hand decks of each block, used while sizing
it, run from their folder: `cd benches/blocks && ngspice -b sscp_dc_tt.sp`.

### What the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every transistor bench |
| the ASAP7 PDK under `$PDK_ROOT` | BSIM-CMG models (OSDI) and the kit's standard-cell netlists |
| Python 3 with numpy, scipy, matplotlib and pytest | bench drivers, measurements and plots (installed by `make setup`) |

## How the design is organised

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `vioclk.sp`, which joins them |
| `benches/` | the signoff benches (`dco.py`, `loop.py`), hand decks of each block under `blocks/`, and behavioural stand-ins used while closing the first loop |
| `model/` | the bench drivers and the product's measurements (zero crossings, frequency, cycle count, phase error, wander) |
| `tests/` | pytest tests of the measurements on signals with known answers, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, an equal copy of the locked limits, and the pending list |
| `doc/` | the design review table, the design failures and the plots |

The loop bench runs the whole IP as transistors. It first searches the DAC code and VCTRL that
put the free-running DCO on 6.25 GHz, with the loop held open (REF held low), then starts the
closed loop with the first reference edge 20 ps after the ring's zero crossing, and judges lock
over the last 10 reference cycles. See [doc/design_review.rst](doc/design_review.rst) and
[doc/failures.rst](doc/failures.rst).
