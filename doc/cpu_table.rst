Run time
========

The whole run of ``.ci/run`` (``make test``, and so ``signoff run signoff/vioclk.toml``) must
finish within CI's 120 minutes on whatever machine CI gets, and we aim for 60 minutes on 8 cores
and 200 CPU minutes in all. signoff runs every bench and corner side by side, one core each, in
the order of the locked rows that first name the bench, and then the planted faults. The
whole run is still over that aim, and the pending list keeps it open (ci-wall-time).

CPU minutes of each bench
-------------------------

Each bench prints the CPU minutes of its own ngspice, Icarus and flow runs. The table comes from
the whole run that the datasheet's results name (one bench and corner on one core, the flow on
two threads):

.. include:: cpu_minutes.rst

The table's run is that of commit ae6f137 (The pump's units, below). The whole run of
commit 17a4817 on a clean clone with an empty HOME on 8 cores took 83.3 minutes, 62.8 of them the specification phase and 19.9 the faults, and about
285 CPU minutes with the tests: 253 for the benches of the specification phase, about 31 for the
faults' runs (the filter fault's relock bench 20.9, the monitor fault's logic bench 7.7, the
flow fault 1.8 and the clamp fault's two standby runs 0.9), and the rest the tests. The run
of 8c0c148 took 81.0 minutes and about 301 CPU minutes (270 in the specification phase) with
two relock benches run by hand beside it for its first 17 minutes, and that of 08fcced, alone
on the machine, 74 minutes and about 269 CPU minutes (241). All three gave the same figure in
every row. The whole run of b93f196, the code of 8279e0b, took 79 minutes and about
387 CPU minutes on another machine (364 in the specification phase).

No bench grew with the merge of every deck (Where the time went back), against runs of 8279e0b
on the same machine: the dco and loop benches at ff fell from 66.7 and 40.4 to 23.6 and 26.1 CPU
minutes, the model bench at tt from 14.5 to 11.7 and the relock bench from 19.7 to 16.6. Inside
the relock bench the wake-ups grew from 10.7 to 12.2 CPU minutes, because its lowest level is
now 0.12 V, where the larger droop makes each relock run longer, while its fit fell from 8.4 to
5.4 (``signoff sim`` of each bench on clean clones). Against the run of b93f196 on another
machine the flow (53.3 to 66.4) and the logic bench (4.7 to 6.4) took more with unchanged files,
which is the machine's speed.

The whole run of 581c45f, whose code is that of 17a4817 and which changed only docs and the
pending list's text, took 91.5 minutes on a clean clone (the specification phase 71.4, the faults
19.3) and 297.1 CPU minutes in the benches of the specification phase, against 253.0 for 17a4817.
It gave the same figure in every row. Every bench ran longer on the same decks and Icarus runs
(the loop bench 28.4, 23.2 and 27.1 against 21.2, 19.8 and 23.1, the flow 86.1 against 78.2,
the relock bench 17.3 against 12.2, the logic bench 6.8 against 4.2 and the reset test 0.19
against 0.13), so the growth is the machine's speed in that session, not the code.

The duty trim
~~~~~~~~~~~~~

The whole CI run of 519c793, which built the duty trim, took 93.0 minutes on a clean clone with
an empty HOME on 8 cores (the specification phase 74.3, the faults 17.6) and 337.3 CPU minutes
in the benches of the specification phase, against 253.0 for 17a4817 and 297.1 for 581c45f. It
is not a clean run: the model bench at ss stopped in its fit (design failures, the model bench's
fit), which 788a352 mends, so that bench's minutes are missing from the sum. The run grew,
against the run of the issue before it, and so the wall and CPU minutes are not held.

The dco bench grew most, to 32.1, 25.6 and 42.2 CPU minutes at tt, ss and ff against 19.2, 14.6
and 20.5 in the run of 17a4817. Each code that a die's duty search visits adds one whole-deck run
of about 7 s, and the bench made 44, 32 and 58 of them at tt, ss and ff; the most at ff, where
seed 8 walked to code 17 in 20 steps because the trim compresses toward its ends. The detector's
flip points add nine runs of about 12 s a corner. The decks also carry the detector and the
banks written for their trim, 343 devices in a duty run against 312 and 401 in the merged
nominal sweep against 370. The spur bench at tt, whose deck carries the same additions, took
5.77 and 5.78 CPU minutes on clean clones of 67c982d and 788a352 run side by side, so those
devices cost little in a locked run. In the whole run the loop bench took 29.6, 26.6 and
28.7 CPU minutes against 21.2, 19.8 and 23.1 (28.4, 23.2 and 27.1 in the run of 581c45f on the
code of 17a4817), the relock bench 19.8 against 12.2, the spur bench 5.4, 5.5 and 7.7 against
4.6, 3.5 and 4.3, and the flow 85.3 against 78.2 on unchanged work, which is mostly the machine's
speed in that session. The logic bench's six new cases and its duty model took it from 4.2 to
7.3 CPU minutes.

788a352 lengthens the fit's free-running ring runs from 2.0 to 2.4 ns (3.4 ns at code 0). On it
the model bench took 11.8, 10.8 and 12.1 CPU minutes at tt, ss and ff and the relock bench 22.3
(its fit 6.5, its wake-ups 15.7), in ``signoff sim`` of each bench on clean copies run side by
side with other work. No whole CI run of 788a352 is recorded yet.

The DAC's gate line
~~~~~~~~~~~~~~~~~~~

The whole CI run of 82986eb, which holds the gate line's mend, the handover bench and the
preset's second step, took 78.5 minutes on a clean clone with an empty HOME on 8 cores (the
specification phase 62.3, the faults 15.7) and 315.5 CPU minutes in the benches of the
specification phase. It ended in SIGNOFF OPEN with every row of the specification met.

The handover bench is new and took 22.5 CPU minutes at ss, 20.8 of them its transient of the
whole deck with gate tunnelling on, 77 reference cycles through the fall of BOOST, which the
handover rows need to see the unboosted loop follow the gate line's drift. Against the run of
519c793 no other bench grew: the dco bench took 27.7, 21.1 and 36.0 CPU minutes at tt, ss and
ff against 32.1, 25.6 and 42.2, the loop bench 23.8, 21.9 and 24.5 against 29.6, 26.6 and
28.7 (its preset adds one free run of 3 ns, about 15 s), the model bench 8.8, 7.8 and 9.8, the
relock bench 18.1 against 19.8, the logic bench 6.7 against 7.3 and the flow 68.1 against
85.3. The dco bench at ff now tries seed 3's short duty run without a start point first, which
fails at each of the three steps, before seed 2's point solves it. The flow
started 24.6 minutes in, took 38.0 wall minutes on two threads and ended the specification
phase; the handover bench ended 49.3 minutes in and every other bench 36.8 minutes in.

The whole CI run of abe5ce7, whose benches differ from those of 82986eb only in how the dco
bench lists the dies a failing short run falls back on, took 72.9 minutes on a clean clone with
an empty HOME on 8 cores (the specification phase 56.6, the faults 15.7) and 283.4 CPU minutes
in the benches of the specification phase, and every bench printed the same figures as in the
run of 82986eb. No bench grew: each took 1 to 26 % fewer CPU minutes on the same decks (the
loop bench 21.3, 20.5 and 22.2, the dco bench 25.0, 19.7 and 31.8, the handover bench 20.7, the
relock bench 14.4 and the flow 63.2), which is the machine's speed in that session. The flow
started 22.2 minutes in and took 35.0 wall minutes; the handover bench ended 44.8 minutes in.

The pump's units
~~~~~~~~~~~~~~~~

The whole CI run of ae6f137, which draws every mirror, tail and bias device of the pump as more
1-fin units and adds the offset_die bench and the model bench's cold locks under the pump's
offset, took 86.6 minutes on a clean clone with an empty HOME on 8 cores (the specification
phase 69.3, the faults 16.4) and 400.0 CPU minutes in the benches of the specification phase,
against 315.5 for 82986eb and 283.4 for abe5ce7. It ended in SIGNOFF OPEN with every row of the
specification met.

Two benches grew with the change. The model bench took 22.7, 19.9 and 21.5 CPU minutes at tt,
ss and ff against 8.8, 7.8 and 9.8: about 10 of them are the pump's offset decks, now 32 seeds
of a pump with 486 devices drawn where there were 8 seeds of 183, and about 1 the 26 cold locks
under three sigma of that offset. The offset_die bench is new and took 22.2 CPU minutes at tt,
17.7 of them its 75-cycle transient of the whole deck at 3.25 GHz. The merged pump in every
other deck has 69 devices, as before. Those benches ran 1.1 to 1.3 times as long as in the run
of 82986eb (the loop bench 25.3, 23.7 and 26.4 against 23.8, 21.9 and 24.5, the dco bench 35.3,
26.6 and 41.0 against 27.7, 21.1 and 36.0), which is the machine's speed in this session. The
model bench at ff waited for a core until 21 minutes in, and the flow, which signoff queues
after it, started 31 minutes in instead of 24.6, took 38 wall minutes and ended the
specification phase; every other bench had ended by 57 minutes in.

The whole CI run of f6db2c9, which adds only the results of that run, its plots and the tt
parameter file refitted on the new pump, took 90.8 minutes on a clean clone with an empty HOME
on 8 cores (the specification phase 72.7, the faults 17.0) and 425.2 CPU minutes in the benches
of the specification phase. Every bench printed the same figures as in the run of ae6f137, and
each took 0.96 to 1.13 times its CPU minutes there (the flow 75.8 against 67.5, the offset_die
bench 25.0 against 22.2), which is the machine's speed.

The whole CI run of b3a02d5, which changes only documents and the pending list's text over
0c4eb37 (and 0c4eb37 only routes the offset_die bench's merged-pump offset through the offset
deck's own run), took 95.4 minutes on a clean clone with an empty HOME on 8 cores (the
specification phase 76.3, the faults 18.2) and 440.7 CPU minutes in the benches of the
specification phase. Every bench printed the same figures as in the run of f6db2c9, but for
the offset_die bench's run count (44 against 43, the offset deck's run now counted). Each bench
took 0.59 to 1.20 times its CPU minutes in the run of ae6f137 (the reset bench 0.16 against
0.27, the handover bench 28.3 against 23.5, the flow 78.4 against 67.5, the offset_die bench
25.9 against 22.2), with no change to its decks, which is the machine's speed.

The whole CI run of fcbdb43, which changes only documents and the pending list over b3a02d5,
took 54.6 minutes on a clean clone with an empty HOME on 8 cores (the specification phase
45.0, the faults 8.9) and 281.4 CPU minutes in the benches of the specification phase. It ended
in SIGNOFF OPEN with the same five open items, and the faults check passed 4 of 4. Every row's
figure is that of the run of ae6f137 (the results table made from it differs only in its run
name), and the offset_die bench made 44 runs, as in the run of b3a02d5. Each bench took 0.37 to
0.83 times its CPU minutes in the run of ae6f137 (the reset bench 0.10 against 0.27, the flow
38.5 against 67.5, the loop bench at ss 19.7 against 23.7), with no change to its decks, which
is the machine's speed.

The whole CI run of 30230a7, which changes only documents over fcbdb43, took 43.3 minutes on a
clean clone with an empty HOME on 8 cores (the specification phase 35.2, the faults 7.5) and
215.9 CPU minutes in the benches of the specification phase. It ended in SIGNOFF OPEN with the
same five open items, the faults check passed 4 of 4, every row's figure is that of the run of
ae6f137, and the offset_die bench made 44 runs. No bench grew: each took 0.38 to 0.58 times its
CPU minutes in the run of ae6f137 (the standby bench at tt 0.28 against 0.73, the dco bench at
ss 15.3 against 26.6, the flow 33.4 against 67.5), with no change to its decks, which is the
machine's speed.

The three layers
~~~~~~~~~~~~~~~~

Commit 17a4817 moved the decks and runs out of ``model/`` and out of the benches into
``sim/`` and left ``benches/`` with the entry points alone. It changed no deck. The decks and
parameter files that the loop, dco and model benches wrote at tt (20, 152 and 65 files) were
byte for byte those of a clean clone of b196b67 but for the clone's path, and every figure that
the three benches printed was the same, with only their CPU and wall minutes differing
(``signoff sim signoff/vioclk.toml loop dco model --corner tt`` on clean clones of both, run side
by side on this machine). The whole CI run of 17a4817 gave the figures of 8c0c148 in every row
at every corner.

No bench's CPU minutes grew against the run of 8c0c148 but two whose work did not change: the
model bench at ss (8.53 to 8.59) and the flow (66.4 to 78.2). The CPU minutes of the same decks
follow the machine's load: the clean clone of b196b67 took 19.9, 16.5 and 8.4 CPU minutes for
the loop, dco and model benches at tt while its other benches ran beside it, and that of
17a4817, started a few minutes later with more runs beside it, took 24.4, 21.4 and 9.8 on the
same decks. Run one after the other beside the faults phase of the whole CI run, the model bench
at tt took 12.4 CPU minutes on b196b67 and 10.9 on 17a4817. The flow's scripts, RTL and
constraints did not change, and its bench now only reads the reports through ``sim/``. Run side
by side on clean clones of b196b67 and 17a4817 with nothing else on the machine, it took 74.9
and 74.3 CPU minutes and gave the same figures (``signoff sim signoff/vioclk.toml flow``), so its
78.2 in the whole run is the machine's speed on that day, against 66.4 in the run of 8c0c148.

In the runs of 17a4817, 8c0c148 and 08fcced the flow ended the specification phase. signoff
queues it last, because the locked rows that name it come after those of the other benches, so
it starts only when the transistor benches free a core (20 to 26 minutes in) and then takes 36
to 43 wall minutes on two threads, while every other bench had ended 24 to 30 minutes in.

The loop bench is the largest of the transistor benches: its 66-cycle settling run of the whole
deck is most of its 20 to 26 CPU minutes a corner. The dco bench takes 15 to 23 with its tuning
curve, fine span, DC sweeps of every code under mismatch and duty runs. The flow is the longest
single job in wall time, most of it the detailed router on the rate table's flops.

Where the time went back
------------------------

Every transient of the whole deck includes the netlist with each group of equal parallel
devices merged into one device with m= (merge_parallel in sim/deck.py). The DAC alone drew
574 of the deck's 932 devices, 16 equal devices a unit so that their offsets average, and a
12 ns run of the loop deck took 134 s as drawn and 76 s merged (hand runs at tt). The loop
bench fell from 69, 67 and 73 CPU minutes at tt, ss and ff (whole run of 070137c) to 33, 32 and
35 (the stopped whole run of a809903, same machine), and the model bench from 20, 18 and 19 to
13, 13 and 13. The duty runs start from their own die's operating point, which took each seeded
judged run's operating point at ff from about 80 s of gmin and source stepping to a few
seconds.

Seeded decks, and the DAC written for its code
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A seeded group merges too. Each drawn device draws its offset as before, and the merged device
of a group of N carries the mean of its members' offsets, so it spreads as sigma / sqrt(N) and
a seed stays the same die in the DC sweeps, the step runs and the duty runs. N equal devices in
parallel carry, to first order, N times the current of one device at their mean offset. The
second order is the members' spread about their mean: the drawn group carries more current, by
(sigma_w / n Ut)^2 / 2 in weak inversion (about 5 % for sigma_w = 10 mV, n = 1.2 and 25 °C) and by about
(sigma_w / Vov)^2 in strong inversion. The tests of sim/deck.py check it on both laws over
400 draws of a 16-device group, and they fail for an offset scaled by two or drawn afresh for
the group. On the whole deck the merged sweep of every code of seed 1 at tt carried 0.67 % less
ring current than its drawn deck on average (0.81 % at most), its largest step was 2.34 LSB
against 2.33 and its most backward step -0.37 LSB against -0.32, and the code-to-code steps of
the two correlated at 0.945 (hand run of both decks on the work tree over 8279e0b). The nominal
sweep of every code takes the merged cells as well.

Where the code is static (every transient of the whole deck, the model and relock benches'
block decks and the leakage sweep) the DAC is written for its code (dac_for_code in
sim/deck.py). The unary units that are on are equal parallel branches, and so are those
that are off, so each group's switch gates go on one control line and its unit nodes on one
node, with every wire load kept, and the merge makes each group two devices. The deck drives the
code lines of one level from one kit inverter, which moved the loop's phase by 0.024 ps against
ideal sources on the same netlist over the first 30 ns at ff (hand runs). The dco bench checks
this netlist against the drawn one at DC at codes 0, 511 and 1022 at every corner (0.129 mV at
tt and 0.165 mV at ff, against 0.128 and 0.164 mV for the merged netlist without the written
DAC). Most of that gap is the 1 GOhm rshunt, which ngspice puts on the internal nodes of every
device too, so the drawn deck with 4.2 times the devices leaks more through it. On the enable
hand deck at tt the drawn and merged blocks agree to 0.0002 % in the ring's current with the
shunt at 1 TOhm (Crossing runs, Merged blocks). The hand decks of the blocks take the same
merged blocks.

============================  ========  ===========  ==================
Deck                          drawn     merged       DAC for its code
============================  ========  ===========  ==================
every cell, devices           1572      370          312
bench inverters on the lines  47        47           13
============================  ========  ===========  ==================

The dco and loop benches at ff took 66.7 and 40.4 CPU minutes on a clean clone of 8279e0b and
23.6 and 26.1 on the work tree over it, run side by side on this 8-core machine with other runs
beside them (``signoff sim signoff/vioclk.toml dco loop --corner ff``), 0.46 of the CPU before.

Every figure that is not a mismatch figure was compared with a run of 8279e0b on this machine:
the dco and loop benches at ff above, the model bench at tt and the relock bench at ff and
125 °C (``signoff sim`` of each on a clean clone of 8279e0b and on the work tree over it). The
merged and written netlists lie 0.001 mV apart at DC, but a transient of another netlist takes
other time steps, and with the same start the loop deck's phase drifted 0.43 ps from the unit
by unit merge's over the first 30 ns at ff (hand runs with ideal code sources), so the figures
of the transients move within the solver's tolerance. The rest comes from the 1 GOhm rshunt on
the internal nodes of the drawn deck's extra devices (above). The differences:

- dco bench at ff: f_code_min_ghz 2.0953 against 2.0952 and dac_step_nominal_mhz 14.49
  against 14.48; every other nominal figure to its printed digits.
- loop bench at ff: lock_wander_ps 0.161 against 0.150 and model_error_pct 19.07 against
  19.19, with the fitted detector gain 0.8798 against 0.8658 V/rad, whose DCO run at the
  preset's code ran 1.4 MHz slower (2.2e-4).
- model bench at tt: jitter_rms_ps 2.420 against 2.441, most of it the ring's share (0.538
  against 0.592 ps, the charge-kick transient on the written DAC), bw_min_mhz 4.647 against
  4.634, bw_max_mhz 4.762 against 4.734, peaking_max_db 0.762 against 0.764, cold_lock_us
  12.588 against 12.628 and hop_us 0.492 against 0.480. The pending hop_stale_us went from
  3.132 to 2.092 and pump_offset_sigma_v, a mismatch figure, from 0.1117 to 0.1154 V.
- relock bench at ff and 125 °C: relock_us 0.666 against 1.250. The bottom of the pump's
  output range, which sets the lowest lock level, moved from 0.13 to 0.12 V, one step of the
  fit's 10 mV sweep, and C1's hold leakage there is 4.32 nA against 3.18 nA at 0.13 V. The
  drawn pump deck's 1 GOhm shunts added about 1 nA to the pump's 20 nA at 0.12 V, just enough
  to put that point under the range's threshold. With the shunt at 1 TOhm the drawn and merged
  pump decks agree within 0.02 % and both put the bottom at 0.12 V (hand runs of the fit's
  pump deck), so 1.25 µs is the nearer figure, and the row (2 µs) is still met.

The rows of the whole CI run of 8c0c148 against those of b93f196 (the code of 8279e0b), at
tt, ss and ff, where any printed figure differs:

=====================  ========================  ========================
Row                    b93f196                   8c0c148
=====================  ========================  ========================
lock_wander            0.076, 0.129, 0.161       0.033, 0.107, 0.150
model_agreement        9.15, 9.16, 19.07         9.06, 9.48, 19.19
jitter                 2.420, 1.653, 3.203       2.441, 1.575, 3.217
bw_min                 4.647, 3.405, 4.606       4.634, 3.418, 4.579
bw_max                 4.762, 3.434, 4.863       4.734, 3.789, 4.829
peaking                0.762, 0.702, 1.106       0.764, 0.700, 1.111
cold_lock              12.59, 12.54, 12.58       12.63, 12.53, 12.58
hop                    0.492, 1.808, 0.428       0.480, 0.348, 0.432
relock (ff, 125 °C)    0.666                     1.250
ref_spur               −83.48, −93.66, −74.12    −83.50, −93.67, −74.13
supply_pushing         6.495, 12.34, 2.89        6.496, 12.34, 2.89
=====================  ========================  ========================

Every other row of the specification gave the same figure. The loop's wander is a residual of
30 to 160 fs in a noiseless transient, the size of the time-step differences above. The relock figure is the pump range's step above. The change of bw_max and hop at ss
(3.434 to 3.789 MHz and 1.808 to 0.348 µs) was not traced to its cause; at N = 25 the loop runs
at trim 13 from 20 gain counts there, and both rows stay met. hop_stale, on the pending list,
went from 3.13 µs at tt, 1.80 at ss and no figure at ff to 2.09, 1.99 and 12.79.

The mismatch figures moved by the merge's second order and every row stays met:

==========================  ===========  ===========
dco bench at ff             8279e0b      merged
==========================  ===========  ===========
dac_step_max_mhz            29.49        29.30
f_code_min_3sigma_ghz       2.5893       2.5938
f_code_max_3sigma_ghz       8.8602       8.8028
duty_error_max_pct          1.75         1.73
==========================  ===========  ===========

The block fit of the model and relock benches runs its DCO decks up to three at a time, and the
model bench its cold-lock and pull-in runs in Icarus two at a time. A run goes beside the first
only while a core is idle, judged from the kernel's count of runnable tasks. In the faults phase,
where most cores are idle, the filter fault's model bench took 7.2 to 8.4 wall minutes a corner
in the run of 1814e45 (7.6 to 8.5 in that of 32f7cb3), against 10.2 to 12.5 CPU minutes one run
at a time in the run of 04d5e7c, and the phase took 15 minutes against 24.

In the specification phase every core already runs a bench, so those runs go one at a time. A
run of commit 94b5796 that let them go two at a time regardless was stopped after 42 minutes,
with the model benches no faster (Design failures, Run time).

The flow sets the end of the specification phase, because signoff queues it after the other
benches. In the run of 1814e45 it started 37 minutes in and took 23.7 wall minutes on two
threads, while the loop bench at ff ended 53 minutes in. The detailed router on four threads
took 3 wall minutes less for 11 more CPU minutes in a run by hand (Logic layout, Results) and was not
adopted. The flow's planted fault stops after the floorplan on its unconstrained endpoints,
about one CPU minute in place of a second routed run.

The filter fault (C1 written as 8 pF) was caught by the peaking row, so signoff reran the model
bench at all three corners for it, 35 to 36 CPU minutes. Since C1's hold leakage is taken at the
ends of VCTRL's range, the relock row catches it too, at its one corner: 3.038 µs against 2, in
12.3 CPU minutes in the run of d505711. The faults phase took 9.8 minutes and about 18 CPU
minutes there, against 15.6 minutes and about 42 in the run of 32f7cb3. The relock bench itself grew from 8.7 to 12.0 CPU minutes, because
it now runs its wake-up search at three lock levels, and the logic bench's 50 cases took 2.7.

The two-run form that the specification allows for a bench over 30 minutes a corner was tried on
the loop bench and missed the wander row at ff (design review R5-1).

Machines
--------

The machines' speed varies from run to run. The loop and dco benches, whose files were the same
in each of these runs, took 224.8 CPU minutes in the whole run of d505711 (62.5 minutes, about
360 CPU minutes in all), 204.4 in that of 32f7cb3 (67 minutes, about 358
CPU minutes in all), 261.3 in that of 1814e45 (76 minutes, about 435), 247.5 in that of 04d5e7c
(80 minutes, about 413) and 213.7 in that of be1f4b1 (71 minutes, about 394). The whole run of
c343595 took 75 minutes and about 400 CPU minutes. The whole run of 31a5603, which differs from
d505711 only in the logic bench's test bench and the docs and gave the same figure in every row,
took 111 minutes (6675 s: the specification phase 97, the faults 13) and about 650 CPU minutes
(624 in the specification phase; the faults' relock bench 16.7, logic bench 4.4, flow 1.5 and
standby runs about 3) on a slower machine, where the loop and dco benches took 404.8 CPU
minutes, 1.8 times their figure in the run of d505711; the flow started 60 minutes in, took 37.5
wall minutes and ended the specification phase 14.5 minutes after the loop bench at ff. On the
same machine ``make main`` on a clean clone of 31a5603 took 52.4 minutes, its loop bench at tt
52.2 CPU minutes against 78.9 in the whole run, so a bench slows further when every core is
busy; on a clean clone of 6725833, with the same three benches, it had taken 39.6 minutes (loop
39.4, dco 26.1, model 10.9 CPU minutes). The whole run of 070137c on the same machine, with the locked limits
beside its clone as CI has them, gave the same figure in every row and took 103 minutes (6172 s:
the specification phase 88, the faults 15) and about 583 CPU minutes (555 in the
specification phase, about 28 in the faults), the loop and dco benches 355.8. Compare a bench's own CPU minutes between runs, and the wall minutes only on the same
machine.
