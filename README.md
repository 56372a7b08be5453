# vioclk

vioclk is the sampling-clock PLL of a multi-rate receiver's data converter. It takes a 250 MHz
reference and makes 3.25 to 6.25 GHz in 250 MHz steps (N = 13 to 25) on ASAP7 low-threshold
FinFETs at 0.7 V. The loop is a sub-sampling PLL: a track-and-hold samples the ring DCO itself at
every reference edge, so there is no divider in the loop and the detector's and pump's noise
reach the output without the N² of a classic PLL. A ÷16 divider feeds only the logic: its
frequency-locked search sets the DAC code and measures the fine gain, and its lock monitor
checks the DIV16 count and pattern. This is a pre-layout design on predictive models.

```
REF ──► pulser ──SMP──► sspd ──VSP,VSN──► sscp ──► lpf ──VCTRL──► gm ──┐
           └──────CPEN────────────────────┘  ▲        ▲               │ IFINE
                                        TRIM, BOOST  HOLD, PRESET, CAL ▼
        bias ──IB_DAC──► dac (31 unary + 5 binary + minimum) ──IDAC──► mirror 1:4
                          ▲ T[30:0], B[4:0]                            │ VRING
                          │                                            ▼
 REF ──► logic (rtl/) ────┘ ◄──DIV16── div16 ◄── phase 2 ─────── ring, 3 stages
         sequencer, fll, monitor,                phase 0 ──► sspd
         trim, regs, dac_decode                  phase 1 ──► outbuf ──► converter, 100 fF a side
         EN, STBY to every block
```

The logic runs on REF. After EN it holds BIAS for 256 cycles, searches the DAC code by
successive approximation on DIV16 counts, measures the fine gain from a window at VCAL, corrects
the code once by the measured slope, checks it in a verify window and hands over to the boosted
sampling loop in ACQUIRE. The monitor confirms lock by count and by the DIV16 pattern sampled at
two instants about 65 ps apart; LOCKED drops the boost. Loss of lock, a harmonic or an ACQUIRE
that never confirms goes back to SEARCH, and the third failed attempt ends in FAIL. Standby
keeps the code, trim and C1, and wake-up goes straight to ACQUIRE unless N was written.

## Results

The transistor figures are from the schematic (no layout exists yet), simulated in ngspice 45 by
the named bench through `signoff`. The model figures are from the RTL in Icarus Verilog around
the real-number models of rnm/, whose parameters the fit measures on the transistor blocks at
the same corner. Rows that are not met, or not built yet, are in
[signoff/pending](signoff/pending) with their reasons.

Corners: tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C, passives at 1.0, 1.2 and 0.8.
The lock figures come from one closed-loop transistor run a corner. It starts 20 ps ahead of the
sampling instant, which is 28 to 44 ps from where the loop settles, and runs 50 reference cycles.
Every figure in the two tables below comes from one whole run of `.ci/run` (`make test`, and
so `signoff run signoff/vioclk.toml`) on a clean clone of commit 585e11a, which took 22 minutes
on 8 cores. Single `signoff sim` runs of each bench on the same design gave the same figures.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| f at code 0, VCTRL at VMID (GHz) | ≤ 3.25 | 2.117 | 1.844 | 2.098 | dco, schematic |
| f at code 1023, VCTRL at VMID (GHz) | ≥ 6.25 | 9.292 | 7.276 | 10.418 | dco, schematic |
| smallest fine span, VCTRL 0.2 to 0.45 V (MHz) | ≥ 150 | 311 | 159 | 444 | dco, schematic |
| largest DAC step, 8 mismatch seeds, every code, both signs (MHz) | ≤ 50 | 35.49 | 27.09 | 45.11 | dco, schematic, DC sweeps mapped through f(I) |
| the same worst step in a transient (MHz) | | 35.45 | 27.10 | 45.28 | dco, schematic |
| largest DAC step without mismatch (MHz) | | 13.76 | 11.68 | 14.66 | dco, schematic |
| DCO cycles in the last 10 reference cycles, less 250 | 0 | 0 | 0 | 0 | loop, schematic, settling run |
| phase wander over the last 10 reference cycles (ps) | ≤ 2 | 0.07 | 0.04 | 0.82 | loop, schematic, settling run |
| supply power in lock at 6.25 GHz (mW) | ≤ 20 at tt | 4.85 | 4.83 | 5.11 | loop, schematic, settling run |
| cold lock, worst of N = 13 to 25, from EN to the phase error within 10 ps (µs) | ≤ 20 | 12.55 (N 19) | 12.74 (N 16) | 12.98 (N 16) | model, RTL with models fitted at the corner |
| logic cases failed, of 22 | 0 | 0 | | | logic, RTL with models on the committed tt fit |
| output bits X or Z after reset | 0 | 0 | | | reset, RTL alone |
| DAC code / fine gain (GHz/V) / pump trim for 6.25 GHz | | 443 / 2.23 / 5 | 696 / 0.90 / 15 | 387 / 3.20 / 2 | loop, schematic, preset search |
| DAC code for 6.25 GHz / fine gain (GHz/V) / detector gain (V/rad) | | 444 / 2.23 / 0.57 | 698 / 0.90 / 0.43 | 387 / 3.21 / 0.71 | model, fit on the schematic blocks |
| pump window / sample delay (ps) | | 299 / 75.7 | 438 / 104.7 | 190 / 56.7 | model, fit on the schematic blocks |

The logic and reset benches run once, at tt, since no transistor corner bears on them. The DAC step
from the DC sweeps and the same step in a transient differ by at most 0.04 MHz at tt and ss and
0.18 MHz at ff; [doc/dac_steps.rst](doc/dac_steps.rst) gives the method and the steps within
the band. At ff the margin is 10 %, and the steps that reach into the band (+39.01 and
−25.97 MHz, from that run's per-code tables) exceed the handover budget of ±15 MHz; that is
open in the pending list. The dco bench now prints these in-band steps itself
(dac_step_band_forward_mhz and dac_step_band_backward_mhz); in the run named here they were read
from its per-code tables through the same function.

Cost of each bench and its runs (CPU minutes, from the bench's own lines; ngspice runs, and how
many of them needed a rerun at a smaller step):

| Bench | tt | ss | ff | ngspice runs, reruns |
|---|---|---|---|---|
| dco (tuning curve, fine span, DC sweeps of 1024 codes for 9 netlists, worst step in a transient) | 17.9 | 13.4 | 19.9 | 62 runs a corner, 0 reruns |
| loop (preset search and settling run) | 16.6 | 15.2 | 18.1 | 8, 7 and 8 runs, 0 reruns |
| model (fit, then cold lock over 13 channels in Icarus) | 4.6, of it the fit 4.4 | 3.5, fit 3.3 | 4.4, fit 4.2 | 24 ngspice runs a corner, 0 reruns |
| logic (22 cases in Icarus, most of it the jitter sweeps) | 8.0 | | | no ngspice |

Relock after 100 µs of standby takes 0.38 µs at ff and 125 °C (limit 2 µs). That figure is
from the model, with the filter's leakage, the gains and the ring's restart taken from the
schematic blocks at that corner, in one run of
`signoff sim signoff/vioclk.toml relock --corner ff --at temp=125` on commit bd06cf9, which took
5.3 CPU minutes (3.3 of them the fit). It is not part of the whole run above, and
[doc/relock.rst](doc/relock.rst) gives the method and the rest of that run's figures.

Not built yet, so with no figure: the reference spur, the jitter estimate, bandwidth and peaking,
the model's agreement with the transistors, and the logic's flow through OpenROAD. They
are all in the pending list.

The plots in [doc/plots](doc/plots) are made by `make main`: the tuning curve at tt
(`tuning_tt.png`, dco bench) and the lock transient at tt (`lock_tt.png`, loop bench).

### Simulation settings

Every bench deck runs trap integration with a 3 ps maximum step (2.8 and 2.5 ps on a rerun),
rshunt = 1 GOhm, and BSIM-CMG's gate tunnelling current turned off with `altermod` (igcmod = 0
in place of the kit's 1). Without the last, ngspice's Newton iteration fails at random points of
the whole deck whatever the step, so the figures above leave out gate leakage (0.8 pA a fin at
0.7 V). That is listed as open, and the reasons are in [doc/failures.rst](doc/failures.rst).
Every transistor bench prints `runs` and `reruns`: how many ngspice runs it made and how many of
them ended in 'timestep too small' and were run again at a smaller step.

The logic bench runs in Icarus Verilog rather than Verilator. Verilator is two-state, so an
unknown control line would read as 0 or 1 and the models' checks for unknown lines could not
fire; the RTL itself is linted with `verilator --lint-only -Wall` (`make lint`).

## Running it

Two commands do all the set-up and the work on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make main` | installs the Python packages, runs the loop and dco benches at tt and draws the plots |
| `make test` | installs the Python packages, runs the tests of the measurements, prints the pending list and runs `signoff run signoff/vioclk.toml` whole |

`.ci/run` calls `make test`. Other targets:

| Command | What it does |
|---|---|
| `make logic`, `make reset` | the logic bench and the reset test (`signoff sim` at tt) |
| `make relock` | the relock bench at ff and 125 °C, the corner of its row |
| `make lint` | Verilator lint of the RTL |
| `make pump` | the pump's output current against its differential input, and its linear range, at tt |
| `make blocks CORNER=ss` | every hand deck of the blocks, used while sizing them, at one corner |
| `make blocks CORNER=tt DECKS=sscp_dc` | one hand deck |
| `make crossings` | the shortest hand deck of each block at the crossings of the corners, two crossings at a time, and the table of their figures against their limits (not part of CI) |
| `make crossings-table` | that table again, from the last crossing runs |

The hand decks take the kit from a header that `benches/blocks/header.py` writes from
`$PDK_ROOT` and the corner table, in `build/blocks/CORNER/`, so one deck serves every corner.
A corner can be crossed with another's supply, temperature or passives, and a deck's own
parameters set, for example `python3 benches/blocks/run.py ss --at temp=-40 --param fck=7e9
div16_tran`. The runs and their results are in [Crossing runs](doc/crossings.rst).

### What the project needs

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every transistor bench |
| Icarus Verilog 13 | the logic bench, the reset test and the model bench |
| Verilator 5 | lint of the RTL (`make lint`) |
| the ASAP7 PDK under `$PDK_ROOT` | BSIM-CMG models (OSDI) and the kit's standard-cell netlists |
| Python 3 with numpy, scipy, matplotlib and pytest | bench drivers, measurements and plots (installed by `make setup`) |

## How the design is organised

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `vioclk.sp`, which joins them |
| `rtl/` | the logic in synthesisable SystemVerilog: sequencer, fll, monitor, trim, regs, dac_decode and the top `vioclk_logic` |
| `rnm/` | a real-number model of each analog block, and `params_tt.txt`, the parameters that `model/fit.py` measured at tt (a generated file) |
| `benches/` | the signoff benches (`dco.py`, `loop.py`, `model.py`, `relock.py`, `logic.py`, `reset.py`), the filter's standby leakage deck (`leakage.py`), the deck builder and preset search, the mismatch sweeps, the hand decks of each block under `blocks/`, and behavioural stand-ins used while closing the first loop |
| `model/` | the fit of the models to the transistor blocks, the product's measurements (zero crossings, frequency, cycle count, phase error, wander, lock time, DAC steps) and the plots |
| `tests/` | pytest tests of the measurements, the fit, the models' checks and the logic, with their inputs in `tests/cases/` |
| `signoff/` | the sign-off configuration, an equal copy of the locked limits, and the pending list |
| `doc/` | the design review table, the design failures, the DAC step method, relock after standby and the plots |

The loop bench runs the whole IP as transistors. It first searches the DAC code and VCTRL that
put the free-running DCO on 6.25 GHz, with the loop held open (REF held low), then starts the
closed loop with the first reference edge 20 ps after the ring's zero crossing, and judges lock
over the last 10 reference cycles. See [doc/design_review.rst](doc/design_review.rst) and
[doc/failures.rst](doc/failures.rst).
