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
         trim, regs, rate_table, dac_decode      phase 1 ──► outbuf ──► converter, 100 fF a side
         EN, STBY to every block
```

The logic runs on REF. After EN it holds BIAS for 512 cycles, searches the DAC code by
successive approximation on DIV16 counts, measures the fine gain from a window at VCAL, corrects
the code once by the measured slope, checks it in a verify window and hands over to the boosted
sampling loop in ACQUIRE. The monitor confirms lock by count and by the DIV16 pattern sampled at
two instants about 65 ps apart; LOCKED drops the boost. Loss of lock, a harmonic or an ACQUIRE
that never confirms goes back to SEARCH, and the third failed attempt ends in FAIL. Standby
keeps the code, trim and C1, and wake-up goes straight to ACQUIRE.

Every confirmed lock stores its code, trim and DAC step in a table of 13 entries, one a rate,
which the host can read, save and load through the register port, and one command calibrates
every rate in turn. A write of N in LOCKED or STANDBY with a stored entry hops: HOP presets the
filter and sets the stored code for 64 cycles, and ACQUIRE takes over without a search. In
ACQUIRE the logic counts DIV16 over 256 cycles every 128, and when the DCO is surely more than
15.6 MHz off (an entry stored at another temperature, or a die whose pump offset keeps the loop
from pulling in) it moves the code by the measured DAC step and goes through HOP again. A
count a whole channel off is a lock on the neighbouring channel: it sets HARMONIC in STATUS
and searches again.

## Results

The figures below come from the whole run of `.ci/run` (`make test`, and so
`signoff run signoff/vioclk.toml`) on a clean clone of commit ae6f137, with an empty HOME, on
8 cores: 86.6 minutes in all, the specification phase 69.3 minutes and the planted faults
16.4. It ended in SIGNOFF OPEN: every row of the specification passed at every corner (35 of
40 items; the five open ones are rows beyond the specification, each on the pending list), and
the faults check passed 4 of 4. Only SIGNOFF PASS is signed off, so this is not a sign-off.
The relock row is not met at every lock level: its figure is taken with VMID's fine gain, and
relock with the loop locked at the top of VCTRL's range, with that level's own fine gain,
misses the 2 µs row (pending list, relock-top-own-gain).

Transistor figures are from the schematic (no analog layout exists), simulated in ngspice 45.
Model figures are from the sampled loop of model/loop.py and from the RTL in Icarus Verilog
around the real-number models, both with parameters that the bench's own fit measured on the
transistor blocks at the same corner. The flow rows are from the routed logic (stock OpenROAD
flow, slow and fast Liberty). Corners: tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C,
passives at 1.0, 1.2 and 0.8; relock is judged at ff and 125 °C, with C1's hold leakage at VMID
and at both ends of VCTRL's range. The margin is the distance to the nearer limit in the row's
unit. Stretch rows gate nothing; jitter_stretch is met at ff by 0.047 ps. The last fifteen
rows are beyond the specification: the range rows under mismatch, hop, duty_trimmed,
cold_lock_held (the model's cold lock judged to the end of a run that keeps LOCKED for 10 µs,
with the DCO carrying the drift of the DAC current after FAST falls) and the three handover
rows (a transistor run at ss with the kit's gate tunnelling on through the fall of BOOST at
LOCKED), offset_lock (the model's cold lock at every channel with the pump's transfer shifted
by three sigma of its input offset) and offset_die_cycles (a transistor run at tt of the drawn
die with the largest boosted pump offset of 32, handed over at its code for 3.25 GHz with BOOST
high) are met; supply_pushing and pullin_offset are missed and stay on the pending list with
their recorded attempts; hop_stale gives 3.18 µs at tt, 1.76 at ss and 12.90 at ff, where a
hop from an entry stored 20 °C away goes through a search; standby_power is missed (below);
and hop_offset is not built yet.

The bias core and outputs, the DAC's reference and minimum source, the mirror and the gm are
drawn as parallel instances, so that each one's threshold offset averages out, and the range
rows under mismatch are met at every corner. supply_pushing stays open with five recorded
attempts.

| Row | Bench | Unit | Limit | tt | ss | ff | Least margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lock_cycles_typical | loop | cycles | ≤ 0 | 0 |  |  | 0 |
| lock_wander_typical | loop | ps | ≤ 2 | 0.053 |  |  | 1.947 |
| lock_cycles | loop | cycles | ≤ 0 | 0 | 0 | 0 | 0 |
| lock_wander | loop | ps | ≤ 2 | 0.053 | 0.181 | 0.132 | 1.819 |
| model_agreement | loop | % | ≤ 20 | 11.51 | 9.98 | 13.95 | 6.05 |
| power | loop | mW | ≤ 20 | 5.315 |  |  | 14.68 |
| power_every_corner (stretch) | loop | mW | ≤ 20 | 5.315 | 5.191 | 5.64 | 14.36 |
| range_low | dco | GHz | ≤ 3.25 | 2.117 | 1.845 | 2.098 | 1.133 |
| range_high | dco | GHz | ≥ 6.25 | 9.292 | 7.279 | 10.42 | 1.029 |
| fine_span | dco | MHz | ≥ 150 | 311.3 | 159 | 443.4 | 9 |
| dac_step | dco | MHz | ≤ 50 | 26.01 | 18.81 | 32.23 | 17.77 |
| duty (stretch) | dco | % | ≤ 3 | 1.74 | 2.13 | 1.57 | 0.87 |
| jitter | model | ps | ≤ 4 | 2.259 | 1.401 | 2.953 | 1.047 |
| jitter_stretch (stretch) | model | ps | ≤ 3 | 2.259 | 1.401 | 2.953 | 0.047 |
| bw_min | model | MHz | ≥ 3 | 4.836 | 3.598 | 4.771 | 0.598 |
| bw_max | model | MHz | ≤ 6 | 4.944 | 4.02 | 5.01 | 0.99 |
| peaking | model | dB | ≤ 1.5 | 0.742 | 0.676 | 1.078 | 0.422 |
| cold_lock | model | us | ≤ 20 | 13.51 | 13.57 | 13.63 | 6.372 |
| relock | relock | us | ≤ 2 |  |  | 1.158 | 0.842 |
| ref_spur | spur | dBc | ≤ -35 | -80.82 | -90.32 | -72.22 | 37.22 |
| logic_failures | logic | cases | ≤ 0 | 0 |  |  | 0 |
| logic_cases | logic | cases | ≥ 8 | 56 |  |  | 48 |
| reset_unknowns | reset | outputs | ≤ 0 | 0 |  |  | 0 |
| route_violations | flow | violations | ≤ 0 | 0 |  |  | 0 |
| setup_slack | flow | ns | ≥ 0 | 0.3652 |  |  | 0.3652 |
| hold_slack | flow | ns | ≥ 0 | 0.0219 |  |  | 0.0219 |
| unconstrained | flow | endpoints | ≤ 0 | 0 |  |  | 0 |
| derate | flow | % | ≥ 5 | 5 |  |  | 0 |
| range_low_mismatch | dco | GHz | ≤ 3.25 | 2.382 | 1.986 | 2.496 | 0.7536 |
| range_high_mismatch | dco | GHz | ≥ 6.25 | 8.59 | 7.128 | 8.789 | 0.8782 |
| supply_pushing | dco | MHz/mV | ≤ 1 | 6.495 | 12.33 | 2.888 | -11.33 |
| duty_trimmed | dco | % | ≤ 1 | 0.76 | 0.83 | 0.72 | 0.17 |
| pullin_offset | model | MHz | ≥ 15 | 5 | 0 | 5 | -15 |
| hop | model | us | ≤ 2 | 0.32 | 1.936 | 0.364 | 0.064 |
| hop_stale | model | us | ≤ 2 | 3.176 | 1.756 | 12.9 | -10.9 |
| hop_offset | model | us | ≤ 2 |  |  |  | no figure (pending) |
| standby_power | standby | mW | ≤ 0.2 | 2.228 | 1.957 | 2.526 | -2.326 |
| cold_lock_held | model | us | ≤ 20 | 13.51 | 13.57 | 13.63 | 6.372 |
| handover_cycles | handover | cycles | ≤ 0 |  | 0 |  | 0 |
| handover_wander | handover | ps | ≤ 2 |  | 0.57 |  | 1.43 |
| handover_margin | handover | times | ≥ 2 |  | 19.3 |  | 17.3 |
| offset_lock | model | us | ≤ 20 | 14.01 | 15.27 | 17.02 | 2.984 |
| offset_die_cycles | offset_die | cycles | ≤ 0 | 0 |  |  | 0 |

In standby the DAC keeps its current, which sets the standby power: the standby bench of the
same run gives 2.23, 1.96 and 2.53 mW at tt, ss and ff at code 1023 (schematic), against the
0.2 mW of the standby power row, which is open and on the pending list. About 0.4 mW of it is
the DAC reference's 640 µA, which lets the DAC's 440 pF gate line settle within BIAS.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the ports, the registers, every row
with its margin, the stored codes and hops, the change of every margin with doubled wire loads,
the crossing runs and the planted faults. The measurement methods are in
[Reference spur](doc/spur.rst), [Output duty](doc/duty.rst), [Noise estimate](doc/noise.rst),
[Loop model and loop gain](doc/loop.rst), [Relock after standby](doc/relock.rst),
[DAC steps under mismatch](doc/dac_steps.rst) and [Logic layout](doc/flow.rst). The plots in
[doc/plots](doc/plots) are the tuning curves at every corner and the lock transient at tt with
the model's history beside it and the phase noise by source at tt, from the whole CI run of
ae6f137, and the routed logic.

CPU minutes of each bench in the same run (one bench and corner on one core, the flow on two
threads, 8 cores):

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| loop | 25.3 | 23.7 | 26.4 |
| handover |  | 23.5 |  |
| offset_die | 22.2 |  |  |
| dco | 35.3 | 26.6 | 41.0 |
| flow | 67.5 |  |  |
| model | 22.7 | 19.9 | 21.5 |
| spur | 6.3 | 5.2 | 6.4 |
| relock |  |  | 17.5 (ff, 125 °C) |
| standby | 0.7 | 0.5 | 0.6 |
| logic | 7.1 |  |  |
| reset | 0.3 |  |  |

The benches of the specification phase used 400.0 CPU minutes, against our aim of 60 minutes on
8 cores and 200 CPU minutes (ci-wall-time on the pending list). Two benches grew with the pump's
units: the model bench, to 19.9 to 22.7 CPU minutes a corner from 7.8 to 9.8, as it now takes
the pump's offset over 32 seeds of a pump with 486 devices drawn (about 10 CPU minutes), and the
new offset_die bench took 22.2, most of it its 75-cycle transient of the whole deck. The
merged pump has 69 devices, as before, and the other benches ran 1.1 to 1.3 times as long as in
the run of 82986eb (the dco bench 35.3, 26.6 and 41.0 against 27.7, 21.1 and 36.0), which is the
machine's speed in this session. The flow, which signoff starts last, started 31 minutes in, took 38 wall minutes
on two threads and ended the specification phase; the handover bench ended 57 minutes in, the
offset_die bench 56 and every other bench by 42.
[Run time](doc/cpu_table.rst) tells where the time goes and what took it back.

## Running it

Two commands do all the set-up and the work on a fresh machine that has the tools below:

| Command | What it does |
| --- | --- |
| `make main` | installs what is missing (`make setup`), runs the loop, dco and model benches at tt side by side and draws their plots in `build/main/plots`; as long as the loop bench at tt, which took 21.5 CPU minutes in the whole CI run of 08fcced (`make main` itself took 52.4 minutes on 31a5603 and was not rerun) |
| `make test` | installs what is missing, runs the tests of the measurements, prints the pending list and runs `signoff run signoff/vioclk.toml` whole, whose last line is the verdict |

`make main` runs the three benches under names that no row judges (`loop_figures`,
`dco_figures`, `model_figures`), so it prints their figures and runs to its end while rows
beyond the specification are still open, and it stops where a run itself fails. Only
`make test` judges the rows. On a clean clone of commit 31a5603 with an empty HOME, `make main`
took 52.4 minutes on 8 cores: the loop bench 52.2 CPU minutes, the dco bench 35.6 and the
model bench 14.1 (9.2 wall minutes, its fit's decks side by side on idle cores). `.ci/run` calls `make test`. Other targets:

| Command | What it does |
| --- | --- |
| `make setup` | checks for the given tools, installs Icarus Verilog from Debian's packages where it is missing, and numpy, scipy, matplotlib and pytest from PyPI |
| `make loop-tt`, `make dco-tt`, `make model-tt` | one bench at tt through `signoff sim`, with its rows judged |
| `make plots` | the tuning curve, lock transient and phase noise at tt from those runs (`LOOP_RUN=`, `DCO_RUN=`, `MODEL_RUN=` for other folders) in `build/plots` |
| `make logic`, `make reset` | the logic bench and the reset test (`signoff sim` at tt) |
| `make relock` | the relock bench at ff and 125 °C, the corner of its row |
| `make lint` | Verilator lint of the RTL |
| `make flow` | the logic through the kit's stock OpenROAD flow and its figures (`signoff sim` of the flow bench) |
| `make layout-plot` | the PNG of the routed logic, drawn from the final GDS of a flow bench run (`FLOW_RUN=` its folder) |
| `make pump` | the pump's output current against its differential input, and its linear range, at tt |
| `make blocks CORNER=ss` | every hand deck of the blocks, used while sizing them, at one corner (`DECKS=sscp_dc` for one) |
| `make ring-noise` | the ring's transient phase-noise check against the impulse-sensitivity estimate at `CORNER` (tt by default): the model bench gives the netlist and fit, then the ring with its mirror and loads runs with seeded device noise (about 50 CPU minutes at tt; not part of CI) |
| `make crossings` | the shortest hand deck of each block at the crossings of the corners, `JOBS` crossings at a time, and the table of their figures against their limits (not part of CI); `make crossings-table` reprints it |
| `make wire2` | every bench with corners again with all wire loads doubled (`--at wscale=2`), and the table of every row's margin at both loads (not part of CI; `WIRE2_BENCHES`, `WIRE2_JOBS`); `make wire2-table WIRE2_BASE=...` rebuilds it from earlier runs |
| `make datasheet-tables RUN=... RUN_NAME="..."` | the datasheet's tables of every row at every corner and of each bench's CPU minutes, from a whole signoff run |
| `make plots-corners RUN=... RUN_NAME="..."` | the datasheet's plots from a whole signoff run: tuning at every corner, lock and phase noise at tt |

The pump's offset under mismatch is measured by `sim/pump_offset.py`, which the model bench
runs at its corner (the boosted and unboosted sigma over 32 seeds). The hand decks take the kit
from a header that `sim/blocks/header.py` writes from `$PDK_ROOT` and the corner table, so
one deck serves every corner. A corner can be crossed with another's supply, temperature or
passives, for example `python3 sim/blocks/run.py ss --at temp=-40 div16_tran`. The runs and
their results are in [Crossing runs](doc/crossings.rst).

## What the project needs

| Tool | Use |
| --- | --- |
| `signoff` | the project's sign-off. It runs every bench at the typical, slow and fast corners and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI | every transistor bench |
| the ASAP7 PDK under `$PDK_ROOT` | BSIM-CMG models (OSDI) and the kit's standard-cell netlists |
| OpenROAD-flow-scripts under `$FLOW_HOME` with `openroad` and `yosys` | the logic's layout on the kit's asap7 platform (flow bench) |
| Python 3 | bench drivers, measurements and plots |
| GNU Make | the two commands and the targets above |
| Verilator 5 | lint of the RTL (`make lint` only) |
| KLayout's Python module (`$PYTHON_EXE`) | the picture of the routed logic (`make layout-plot` only) |

`make setup` installs the rest: Icarus Verilog 13 (the logic bench, the reset test and the
model and relock benches) from Debian's packages where it is missing, and numpy, scipy,
matplotlib and pytest from PyPI. It works with an empty HOME.

## How the design is organised

| Folder | Contents |
| --- | --- |
| `blocks/` | one hand-written SPICE subcircuit a block, and `vioclk.sp`, which joins them |
| `rtl/` | the logic in synthesisable SystemVerilog: sequencer, fll, monitor, trim, regs, the rate table, dac_decode and the top `vioclk_logic` |
| `rnm/` | a real-number model of each analog block, and `params_tt.txt`, the parameters that the block characterisation measured at tt (a generated file) |
| `model/` | the loop's equations and what is drawn from measured data: the sampled loop model, the block fits and the models' parameter file, the noise estimate's equations, the trim law and its table, and the product's measurements on waveforms (zero crossings, frequency, cycle count, phase error, wander, lock time, DAC steps, reference sidebands). It runs no deck and imports nothing from `sim/` or `benches/`. |
| `sim/` | building decks and running them: the deck builder and the merged netlists, the mismatch seeding, the preset search, the block characterisation (`characterise.py`), the noise runs and the jitter estimate drawn from them (`noise_sources.py`, `phase_noise.py`), the buffer's start-level runs, the filter's standby leakage, the pump's transfer and offset, the real-number runs of the RTL and its testbenches under `logic/`, the flow's report readers, the hand decks of each block under `blocks/`, the ring's transient noise check, the doubled-wire-load rerun, and the datasheet's tables and plots. It may use `model/`. |
| `benches/` | the entry points that `signoff/vioclk.toml` names, one a bench: `loop.py`, `dco.py`, `model.py`, `spur.py`, `relock.py`, `standby.py`, `logic.py`, `reset.py` and `flow.py`. Each says which decks it runs, which figures it takes from them and the names it prints them under. |
| `tests/` | pytest tests of the measurements, the fit, the decks and runs, the models' checks and the logic, with their inputs in `tests/cases/`, and the planted faults' patches in `tests/faults/` |
| `flow/` | the logic's configuration, SDC and hooks for the stock OpenROAD flow, the script that runs it, and the layout plot |
| `signoff/` | the sign-off configuration, an equal copy of the locked limits, and the pending list |
| `doc/` | the datasheet, the design review table, the design failures, the run time, the methods (DAC steps, output duty, reference spur, noise, loop, relock), the logic's layout, the crossing runs, the doubled wire loads, the planted faults and the plots |

The loop bench runs the whole IP as transistors. It first searches the DAC code and VCTRL that
put the free-running DCO on 6.25 GHz with the loop held open (REF held low), fits the blocks that
the loop model needs with the DCO at that code, then closes the loop with the first reference
edge 20 ps after the ring's zero crossing, and judges lock over the last 10 reference cycles.
Every deck of the whole IP merges each group of equal parallel devices into one device with
m=, a seeded group at the mean of its members' offsets, and a deck whose code is static carries
the DAC written for that code, so that the units of one level merge too. The merged decks keep
the drawn deck's DC levels within 0.2 mV, and the dco and loop benches at ff take 0.46 of
their CPU before ([Run time](doc/cpu_table.rst)). The design review and its covering cases are in [doc/design_review.rst](doc/design_review.rst),
and every design failure with its cause and fix in [doc/failures.rst](doc/failures.rst).
