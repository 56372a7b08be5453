Relock after standby
====================

The converter sleeps between bursts, so vioclk has a standby state. When the standby bit is
written, the logic raises STBY and HOLD and keeps EN, the DAC code and the pump trim. STBY pulls
the mirror's gate up, which stops the ring, and HOLD opens the T-switch between R and C1 while
the unity buffer drives the switch's middle node to the voltage of C1. The pulser's STBY input
holds SMP and CPEN low, so the detector holds its last sample and the pump is off. On wake-up
the logic drops STBY and HOLD together and enters ACQUIRE with the boosted pump and no search,
and LOCKED follows once the monitor confirms lock. The specification asks for a phase error
within 10 ps less than 2 µs after 100 µs of standby, at the fast corner and 125 °C, with the
filter switch's leakage taken from its bench.

While the loop is open, two things move. C1 loses charge through the T-switch, the buffer's
input and the direct preset gate to VMID, and VCTRL (C2) drifts with the leakage of every
block on it. When R joins them again, VCTRL settles to their charge-weighted mean within a
few R·C2, and the DCO is then off by K_fine times that step. The ring also restarts with a
phase that has nothing to do with the one it stopped with, so the loop must pull in from any
phase error up to half a DCO cycle.

Method
------

The relock bench (``benches/relock.py``) runs at one corner in four steps.

1. The block characterisation (``sim/characterise.py``) measures every block at the corner and
   writes the models' parameter file. The ring's restart time, the pump's output range and R, C1 and C2 come from
   there.
2. The leakage deck (``sim/leakage.py``) holds the IP in standby at DC: EN, STBY and HOLD
   high, CPEN and BOOST low, the DAC at its code for 6.25 GHz, with the bias, DAC, mirror, ring,
   gm, pump and filter as transistors. The detector's held outputs are sources at its common
   mode in lock. In standby C1 keeps the level the loop locked at, and VCTRL starts from the
   same level, which can be anywhere in the pump's output range. So C1's node is held in turn
   at three lock levels (VMID and the two ends of the pump's range from the fit), and each
   time VCTRL is swept over the pump's range in 21 points, and three steps past each end, so that a
   move of VCTRL that starts at an end and goes outward stays inside the sweep. The three sweeps run in one ngspice
   run. Every block reaches VCTRL through its own zero-volt probe, so the current of the
   filter, the pump and the gm input are read apart. The deck has no rshunt, because its
   1 GΩ would add 0.3 nA at VCTRL.
3. At each level, C1's current is read where VCTRL is at the same level, and its droop is
   I·t/C1. VCTRL is integrated over the standby from the level with that level's sweep and C2,
   and the constant current that gives the same move is passed to the model. The bench checks
   at each level that the model's own droop and VCTRL move agree with this within 1 %.
4. The RTL runs its ``standby_wake`` case with the real-number models and the currents of
   each level: cold lock at N = 25, 25000 reference cycles (100 µs) of standby, then wake-up
   with the monitor live. The run ends 1000 cycles after LOCKED, and the case fails on any
   search, harmonic or loss flag. The relock time runs from the register write that ends
   standby to the first sampling instant after which the model's phase error stays within
   10 ps, and that settled stretch must last two monitor windows (512 cycles) or more.

The ring's phase at restart is unknown, so the bench sets it in the model. It runs 32 phases
over one DCO cycle at each of the three levels, then zooms three times around the slowest of
those 96 runs, with 16 steps over the two grid steps beside it, which ends at 1/16384 of a cycle
(0.01 ps at 6.25 GHz). relock_us is the slowest run of all, and the bench prints the level that
gave it and the slowest run of each level. The slowest restarts with little leakage land next
to the detector's unstable crossing, half a cycle from lock, where the held voltage is near zero
and the loop barely acts until the phase has drifted off. The model is noiseless, so a restart
still closer to that point would settle later yet. In the circuit the ring's own noise moves
it off.

We zoom at one level only to keep the bench's run time down. A variant of the bench that
zoomed at every level, run once by hand on the fit of this bench's run at ff and 125 °C on
commit 8700b94 (the same fit figures as the run below), took 9.1 CPU minutes of wake-ups
(223 runs) against 5.8 here, and gave the same slowest run (0.670 µs at the bottom of the
range). Its zooms took VMID from 0.110 to 0.242 µs and left the top of the range at
0.534 µs. Where the leakage is large, the relock is set by pulling in the frequency error at
wake-up and changes little with the phase, so the coarse grid already ranks the levels. Where
it is small, as at VMID, the slowest run sits on a sharp peak that only the zoom finds, so such
a level can hide a slower run than its coarse grid shows. In the run below the slowest end
level is 1.05 µs slower than VMID's coarse grid, far more than the 0.13 µs that VMID's zooms
added in that variant, so a zoom at VMID would not change the figure.

The bandwidth is that of the sampled loop model at the code and trim that the RTL held in
LOCKED, with K_fine at that code from the fit, both at the locked trim and with BOOST.

Results
-------

The figures come from the model, with the leakage, gains and restart time from the schematic
blocks at the same corner (no layout exists yet). They were made by the relock bench at ff and
125 °C in the whole CI run of ae6f137 (the ff corner at 0.735 V with passives at 0.8), with
BSIM-CMG's gate tunnelling on (igcmod = 1), which converged at DC at all three levels. Its
block fit takes every deck with its equal parallel devices merged. At every level the model's
loop locks near VMID with VMID's fine gain, and only the leakage is that of the level (What is
not modelled). Relock with the loop locked at the top of VCTRL's range, with that level's own
fine gain, misses the 2 µs row: the boosted loop slips cycles on wake-up and ACQUIRE can time
out into a new search. The figures below do not show it, and the pending list holds it
(relock-top-own-gain).

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - VMID
     - bottom
     - top
     - Note
   * - lock level of C1 and VCTRL (V)
     - 0.339
     - 0.140
     - 0.590
     - VMID and the pump's range from the fit
   * - relock to 10 ps after 100 µs of standby (µs)
     - 0.106
     - 0.358
     - 1.158
     - limit 2 µs; the zooms ran at the top, the other two are their coarse grid's slowest
   * - C1 discharge current (pA)
     - 31.0
     - −2350
     - 4191
     - 4175 at the top with igcmod = 0
   * - VCTRL discharge current at the level (pA)
     - −67.8
     - −655
     - 1187
     - at VMID: filter 10.5, pump 2.3, gm input −80.6; 11.0 with igcmod = 0
   * - effective VCTRL current over the standby (pA)
     - −65.4
     - −234
     - 312
     - the constant current passed to the model
   * - droop of C1 (mV)
     - 0.048
     - −3.67
     - 6.55
     - C1 from the fit
   * - move of VCTRL in standby (mV)
     - +5.45
     - +19.5
     - −26.0
     - on C2 alone
   * - step of VCTRL after wake-up (mV)
     - +0.053
     - +3.96
     - −6.91
     - charge-weighted mean of the two; 15.8 MHz at the top

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Figure
     - ff, 125 °C
     - Note
   * - median relock over the 32 coarse restart phases at the top (µs)
     - 1.120
     - slowest coarse phase 1.158
   * - largest VCTRL current over the pump's range, C1 at VMID (pA)
     - 2559
     - at the top of the range
   * - ring restart (ns)
     - 0.21
     - from the fit
   * - code / trim / measured gain (counts)
     - 245 / 5 / 60
     - code and trim as the RTL held them, the same at every level and in every run; the gain at the top
   * - K_fine at the code (GHz/V)
     - 2.29
     -
   * - bandwidth at the locked trim, with BOOST (MHz)
     - 3.48, 25.4
     -
   * - CPU minutes, of which the fit and the wake-ups
     - 17.5, 4.7, 12.7
     - 37 ngspice runs with no rerun, 138 runs of the RTL

The row is judged at ff alone. Before the leakage was taken at the ends of the range, the same
bench run with ``--corner tt`` and ``--corner ss`` (signoff applies the row's 125 °C there too)
gave 0.29 µs at tt and 0.26 µs at ss, with C1 leaking 6.6 and 4.3 pA at VMID and a bandwidth
of 5.11 and 5.28 MHz at trims 10 and 15. Neither corner has been run with the three levels.

At VMID the leakage is small. C1 leaks 31 pA, most of the VCTRL current is gate tunnelling
into the gm's wide PMOS input pair, and after wake-up the step shrinks to 0.05 mV. The relock
there is set by the restart phase, up to 0.106 µs over the coarse grid. At the ends of the
range the direct preset gate on C1 has 0.20 V across it at the bottom and 0.25 V at the top,
and C1 leaks −2.35 nA at the bottom and 4.19 nA at the top, both above the 2 nA that the plan
budgeted. Gate tunnelling plays little part there (4.18 nA at the top with igcmod = 0). Over
the standby C1 moves by 3.7 and 6.5 mV, and VCTRL moves 19.5 and 26.0 mV back towards the
middle of the range. After wake-up the step is 3.96 mV at the bottom and −6.91 mV (15.8 MHz) at the top,
and pulling it in with the boosted loop takes 1.120 µs at the top in the median of the coarse
grid and 1.158 µs at the slowest phase, which the zooms did not better, so the restart phase
matters little there. With VMID's fine gain the slowest relock is 0.84 µs inside the 2 µs
limit, and at the top the wake-up error is just above the 15 MHz that the boosted loop is
budgeted to pull in.

What is not modelled
--------------------

The model has the ring's restart as a fixed delay from the fit, but not the transient of the
first cycles or the phase the ring restarts with, which is why that phase is searched. It has
no charge injection from the T-switch or the pump's steering switches at the HOLD and STBY
edges, and the detector's held value does not droop. C2 is the filter's own, without the gm's
input capacitance, which overstates the move of VCTRL. The model's loop locks where its own
DCO table puts VCTRL, near VMID, at every level, and only the leakage currents are those of
the level, so the fine gain at the ends of the range is not used. When the design review
read it (CP-5), the ring's current at ff, 125 °C and code 246 moved 3.12 mA/V at VMID and
0.68 and 0.55 mA/V at the two ends, about a fifth as much, so the figures at the ends are not
those of a loop locked there, and at the top of the range such a loop misses the row
(Results). No transistor run covers the wake-up.
