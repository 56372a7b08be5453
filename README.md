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

Every figure below comes from one whole run of `.ci/run` (`make test`, and so
`signoff run signoff/vioclk.toml`) on a clean clone of commit aa8dc54, which took 46 minutes on
8 cores. That run ended in **SIGNOFF OPEN**: 19 of the 25 specification items passed, and the
six that failed (the reference spur and the five rows of the logic's flow) are on the pending
list and not built yet. Only SIGNOFF PASS is signed off. In that commit each DAC unit is 16
devices of 2 fins and each binary weight is built of one-fin devices; the DAC before it gave a
50.89 MHz step at ff (see the design failures). A second whole run, on a clean clone of commit
253c72d (which changes only how the noise tables report a bad line), gave every figure below
again and the same verdict in 53 minutes.

Transistor figures are from the schematic (no layout exists), simulated in ngspice 45. Model
figures are from the sampled loop of model/loop.py and from the RTL in Icarus Verilog around the
real-number models, both with parameters that the bench's own fit measured on the transistor
blocks at the same corner. Corners: tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C,
passives at 1.0, 1.2 and 0.8.

| Figure | Limit | tt | ss | ff | Bench, source |
|---|---|---|---|---|---|
| f at code 0, VCTRL at VMID (GHz) | ≤ 3.25 | 2.115 | 1.842 | 2.095 | dco, schematic |
| f at code 1023, VCTRL at VMID (GHz) | ≥ 6.25 | 9.281 | 7.273 | 10.403 | dco, schematic |
| smallest fine span, VCTRL 0.2 to 0.45 V (MHz) | ≥ 150 | 312 | 159 | 445 | dco, schematic |
| largest DAC step, 8 mismatch seeds, every code, both signs (MHz) | ≤ 50 | 23.30 | 17.37 | 32.94 | dco, schematic |
| bandwidth after trim, N = 13 / 25 (MHz) | 3 to 6 | 4.67 / 4.78 | 3.44 / 3.40 | 4.85 / 4.60 | model, sampled loop with the logic's trim |
| peaking after trim, largest (dB) | ≤ 1.5 | 0.76 | 0.70 | 1.11 | model |
| random jitter, 10 kHz to 100 MHz at 6.25 GHz, estimate (ps rms) | ≤ 4 (stretch 3) | 2.43 | 1.64 | 3.20 | model, estimate from .noise and the ring's ISF |
| cold lock, worst of N = 13 to 25 (µs) | ≤ 20 | 12.73 | 12.52 | 12.61 | model, RTL with the models |
| relock after 100 µs of standby, ff and 125 °C (µs) | ≤ 2 | | | 0.230 | relock, model with leakage from the schematic |
| DCO cycles in the last 10 reference cycles, less 250 | 0 | 0 | 0 | 0 | loop, schematic |
| phase wander over the last 10 reference cycles (ps) | ≤ 2 | 0.04 | 0.15 | 0.09 | loop, schematic |
| model against transistors, largest gap as a share of the step (%) | ≤ 20 | 8.88 | 8.78 | 19.67 | loop, schematic and model |
| distance from the final phase at the end of the 66-cycle settling run (ps) | | 0.20 | 0.39 | 0.72 | loop, schematic, fit of the tail |
| supply power in lock at 6.25 GHz (mW) | ≤ 20 at tt | 4.83 | 4.81 | 5.09 | loop, schematic |
| logic cases failed, of 22 | 0 | 0 | | | logic, RTL with models on the committed tt fit |
| output bits X or Z after reset | 0 | 0 | | | reset, RTL alone |

The spur bench and its figures at each corner are in [Reference spur](doc/spur.rst). The jitter estimate by source is in [Noise estimate](doc/noise.rst), and the loop model and the
way the loop gain is held over corners in [Loop model and loop gain](doc/loop.rst). The
comparison at ff is close to its limit. The plots in [doc/plots](doc/plots) are the tuning
curve, the lock transient with the model's history beside it, and the phase noise by source, all
at tt from the run above (`make plots` draws them from a bench run's folders).

CPU minutes of each bench in that run:

| Bench | tt | ss | ff |
|---|---|---|---|
| dco | 27.2 | 22.9 | 29.2 |
| loop (fit, preset search, 66-cycle settling run) | 37.3 | 32.9 | 37.7 |
| model (fit, cold lock over 13 channels, loop figures, noise) | 9.6 | 8.1 | 10.0 |
| relock (ff and 125 °C) | | | 7.9 |
| logic | 7.3 | | |

The 16-device DAC units make every transient of the whole deck about 1.5 times as long as
before, so the whole run now takes 46 to 53 minutes against the 30 that CI aims at.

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
| `make main` | installs the Python packages, runs the loop, dco and model benches at tt and draws the plots |
| `make test` | installs the Python packages, runs the tests of the measurements, prints the pending list and runs `signoff run signoff/vioclk.toml` whole |

`.ci/run` calls `make test`. Other targets:

| Command | What it does |
|---|---|
| `make logic`, `make reset` | the logic bench and the reset test (`signoff sim` at tt) |
| `make relock` | the relock bench at ff and 125 °C, the corner of its row |
| `make lint` | Verilator lint of the RTL |
| `make flow` | the logic through the kit's stock OpenROAD flow and its figures (`signoff sim` of the flow bench) |
| `make layout-plot` | the PNG of the routed logic, drawn from the final GDS of a flow bench run (`FLOW_RUN=` its folder) |
| `make pump` | the pump's output current against its differential input, and its linear range, at tt |
| `make blocks CORNER=ss` | every hand deck of the blocks, used while sizing them, at one corner |
| `make blocks CORNER=tt DECKS=sscp_dc` | one hand deck |
| `make crossings` | the shortest hand deck of each block at the crossings of the corners, `JOBS` crossings at a time (two by default, one core each), and the table of their figures against their limits (not part of CI) |
| `make crossings-table` | that table again, from the last crossing runs |
| `make wire2` | every bench with corners again with all wire loads doubled (`--at wscale=2`), and the table of every row's margin at both loads against the last signoff run (not part of CI; `WIRE2_BENCHES`, `WIRE2_JOBS`) |
| `make wire2-table WIRE2_BASE=...` | that table again, from earlier wscale 2 runs, against a given signoff run's `values.csv` |
| `make datasheet-tables RUN=... RUN_NAME="..."` | the datasheet's tables of every row at every corner and of each bench's CPU minutes, from a whole signoff run |
| `make plots-corners RUN=... RUN_NAME="..."` | the datasheet's plots from a whole signoff run: tuning at every corner, lock and phase noise at tt |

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
| OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad` and `yosys` | the logic's layout on the kit's asap7 platform (flow bench) |
| KLayout's Python module (`$PYTHON_EXE`) | the picture of the routed logic |

## How the design is organised

| Folder | Contents |
|---|---|
| `blocks/` | one hand-written SPICE subcircuit a block, and `vioclk.sp`, which joins them |
| `rtl/` | the logic in synthesisable SystemVerilog: sequencer, fll, monitor, trim, regs, dac_decode and the top `vioclk_logic` |
| `rnm/` | a real-number model of each analog block, and `params_tt.txt`, the parameters that `model/fit.py` measured at tt (a generated file) |
| `benches/` | the signoff benches (`dco.py`, `spur.py`, `loop.py`, `model.py`, `relock.py`, `standby.py`, `logic.py`, `reset.py`, `flow.py`), the doubled-wire-load rerun (`wire2.py`) and the datasheet's tables (`results.py`), the filter's standby leakage deck (`leakage.py`), the deck builder and preset search, the mismatch sweeps, the hand decks of each block under `blocks/`, and behavioural stand-ins used while closing the first loop |
| `model/` | the fit of the models to the transistor blocks, the product's measurements (zero crossings, frequency, cycle count, phase error, wander, lock time, DAC steps, reference sidebands) and the plots |
| `tests/` | pytest tests of the measurements, the fit, the models' checks and the logic, with their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `flow/` | the logic's configuration, SDC and hooks for the stock OpenROAD flow, the script that runs it, and the layout plot |
| `signoff/` | the sign-off configuration, an equal copy of the locked limits, and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, the DAC step method, the output duty method, the reference spur, relock after standby, the logic's layout, the crossing runs, the planted faults and the plots |

The loop bench runs the whole IP as transistors. It first searches the DAC code and VCTRL that
put the free-running DCO on 6.25 GHz, with the loop held open (REF held low), then starts the
closed loop with the first reference edge 20 ps after the ring's zero crossing, and judges lock
over the last 10 reference cycles. See [doc/design_review.rst](doc/design_review.rst) and
[doc/failures.rst](doc/failures.rst).
