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

The logic runs on REF. After EN it holds BIAS for 256 cycles, searches the DAC code by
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
from pulling in) it moves the code by the measured DAC step and goes through HOP again.

## Results

The figures below come from the whole run of `.ci/run` (`make test`, and so
`signoff run signoff/vioclk.toml`) on a clean clone of commit 32f7cb3, with an empty HOME, on
8 cores: 67 minutes in all (4002 s), the specification phase 51 minutes and the planted faults
16. It ended in SIGNOFF OPEN: every row of the specification passed at every corner (26 of 31
items; the five open ones are rows beyond the specification, each on the pending list), and the
faults check passed 4 of 4. Only SIGNOFF PASS is signed off, so this is not a sign-off. The
whole runs of 1814e45 (76 minutes) and 04d5e7c (80 minutes), with the same designs, gave the
same figure in every row on slower machines of the same kind.

Transistor figures are from the schematic (no analog layout exists), simulated in ngspice 45.
Model figures are from the sampled loop of model/loop.py and from the RTL in Icarus Verilog
around the real-number models, both with parameters that the bench's own fit measured on the
transistor blocks at the same corner. The flow rows are from the routed logic (stock OpenROAD
flow, slow and fast Liberty). Corners: tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C,
passives at 1.0, 1.2 and 0.8; relock is judged at ff and 125 °C. The margin is the distance to
the nearer limit in the row's unit. Stretch rows gate nothing. The last six rows are beyond the
specification: pullin_offset is missed (the boosted loop alone, with the pump's offset at two
sigma) and stays on the pending list with three recorded attempts, hop is met, and the other
four are not built yet.

| Row | Bench | Unit | Limit | tt | ss | ff | Least margin |
| --- | --- | --- | --- | --- | --- | --- | --- |
| lock_cycles_typical | loop | cycles | ≤ 0 | 0 |  |  | 0 |
| lock_wander_typical | loop | ps | ≤ 2 | 0.066 |  |  | 1.934 |
| lock_cycles | loop | cycles | ≤ 0 | 0 | 0 | 0 | 0 |
| lock_wander | loop | ps | ≤ 2 | 0.066 | 0.141 | 0.107 | 1.859 |
| model_agreement | loop | % | ≤ 20 | 9.01 | 9.49 | 19.73 | 0.27 |
| power | loop | mW | ≤ 20 | 4.832 |  |  | 15.17 |
| power_every_corner (stretch) | loop | mW | ≤ 20 | 4.832 | 4.814 | 5.093 | 14.91 |
| range_low | dco | GHz | ≤ 3.25 | 2.115 | 1.842 | 2.095 | 1.135 |
| range_high | dco | GHz | ≥ 6.25 | 9.281 | 7.273 | 10.4 | 1.023 |
| fine_span | dco | MHz | ≥ 150 | 311.8 | 159.5 | 444 | 9.5 |
| dac_step | dco | MHz | ≤ 50 | 24.03 | 18.22 | 34.25 | 15.75 |
| duty (stretch) | dco | % | ≤ 3 | 1.78 | 1.77 | 1.72 | 1.22 |
| jitter | model | ps | ≤ 4 | 2.441 | 1.656 | 3.201 | 0.799 |
| jitter_stretch (stretch) | model | ps | ≤ 3 | 2.441 | 1.656 | 3.201 | -0.201 |
| bw_min | model | MHz | ≥ 3 | 4.653 | 3.409 | 4.631 | 0.409 |
| bw_max | model | MHz | ≤ 6 | 4.749 | 3.437 | 4.867 | 1.133 |
| peaking | model | dB | ≤ 1.5 | 0.762 | 0.701 | 1.102 | 0.398 |
| cold_lock | model | us | ≤ 20 | 12.72 | 12.5 | 12.51 | 7.284 |
| relock | relock | us | ≤ 2 |  |  | 0.242 | 1.758 |
| ref_spur | spur | dBc | ≤ -35 | -83.44 | -93.61 | -74.08 | 39.08 |
| logic_failures | logic | cases | ≤ 0 | 0 |  |  | 0 |
| logic_cases | logic | cases | ≥ 8 | 42 |  |  | 34 |
| reset_unknowns | reset | outputs | ≤ 0 | 0 |  |  | 0 |
| route_violations | flow | violations | ≤ 0 | 0 |  |  | 0 |
| setup_slack | flow | ns | ≥ 0 | 0.3638 |  |  | 0.3638 |
| hold_slack | flow | ns | ≥ 0 | 0.0224 |  |  | 0.0224 |
| unconstrained | flow | endpoints | ≤ 0 | 0 |  |  | 0 |
| derate | flow | % | ≥ 5 | 5 |  |  | 0 |
| range_low_mismatch | dco | GHz | ≤ 3.25 |  |  |  | no figure (pending) |
| range_high_mismatch | dco | GHz | ≥ 6.25 |  |  |  | no figure (pending) |
| duty_trimmed | dco | % | ≤ 1 |  |  |  | no figure (pending) |
| pullin_offset | model | MHz | ≥ 15 | 0 | 0 | 0 | -15 |
| hop | model | us | ≤ 2 | 0.484 | 0.344 | 0.436 | 1.516 |
| standby_power | standby | mW | ≤ 0.2 | 1.805 | 1.635 | 2.046 | -1.846 |

In standby the DAC keeps its current, which sets the standby power: the standby bench of the
same run gives 1.81, 1.64 and 2.05 mW at tt, ss and ff at code 1023 (schematic), against the
0.2 mW of the standby power row, which is open and on the pending list.

The datasheet ([doc/datasheet.rst](doc/datasheet.rst)) gives the ports, the registers, every row
with its margin, the change of every margin with doubled wire loads, the crossing runs and the
planted faults. The measurement methods are in [Reference spur](doc/spur.rst),
[Output duty](doc/duty.rst), [Noise estimate](doc/noise.rst), [Loop model and loop gain](doc/loop.rst),
[Relock after standby](doc/relock.rst) and [Logic layout](doc/flow.rst). The plots in
[doc/plots](doc/plots) are the tuning curves at every corner and the lock transient at tt with
the model's history beside it, from the `signoff sim` runs of commit f310bce, the phase noise by
source at tt from the whole run of ee6e4fa, and the routed logic.

CPU minutes of each bench in the whole run of 32f7cb3 (one bench and corner on one core, the
flow on two threads, 8 cores):

| Bench | tt | ss | ff |
| --- | --- | --- | --- |
| loop | 41.1 | 38.2 | 42.3 |
| dco | 27.1 | 22.5 | 33.6 |
| flow | 40.5 |  |  |
| model | 11.7 | 10.1 | 10.7 |
| spur | 8.1 | 7.2 | 8.8 |
| relock |  |  | 8.7 (ff, 125 °C) |
| standby | 1.0 | 0.9 | 0.9 |
| logic | 2.7 |  |  |

The specification phase used 316 CPU minutes and the faults about 42 more (the filter fault's
model bench at three corners 36.1, the monitor fault's logic bench 3.3, the mirror fault's two
standby runs about 2 and the flow fault 1.0), about 358 in all. The machines' speed varies: the
loop and dco benches, whose files are the same in each of these runs, took 204.4 CPU minutes in
this run, 261.3 in that of 1814e45 (76 minutes, about 435 CPU minutes), 247.5 in that of
04d5e7c (80 minutes, about 413) and 213.7 in that of be1f4b1 (71 minutes, about 394); the whole
run of c343595 took 75 minutes and about 400.

Where the time went back: the block fit runs its DCO decks up to three at a time and the model
bench its cold-lock and pull-in runs two at a time, each run beside the first only while a core
is idle. In the faults phase, where most cores are idle, the filter fault's model bench took 7.2
to 8.4 wall minutes a corner in the run of 1814e45 (7.6 to 8.5 in that of 32f7cb3) against 10.2 to 12.5 CPU minutes, one run at a time, in the run of
04d5e7c, and the phase took 15 minutes against 24.
In the specification phase every core already runs a bench, so those runs go one at a time: a
run of commit 94b5796 that let them go two at a time regardless was stopped after 42 minutes,
with the model benches no faster. The flow sets the specification phase: signoff queues it after
the other benches, and in the run of 1814e45 it started 37 minutes in and took 23.7 wall minutes
on two threads, while the loop bench at ff ended 53 minutes in. The detailed router on four threads took 3 wall minutes
less for 11 more CPU minutes in a run by hand ([Logic layout](doc/flow.rst)) and was not
adopted. The whole run is still over CI's aim of 60 minutes on 8 cores and 200 CPU minutes in
all (ci-wall-time in the pending list): the loop bench's 66-cycle settling run of the whole
transistor deck is most of its 48 to 52 CPU minutes a corner.
