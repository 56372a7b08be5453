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

While the loop is open, two things move. C1 loses charge through the T-switch and the buffer's
input, and VCTRL (C2) drifts with the leakage of every block on it. When R joins them again,
VCTRL settles to their charge-weighted mean within a few R·C2, and the DCO is then off by
K_fine times that step. The ring also restarts with a phase that has nothing to do with the
one it stopped with, so the loop must pull in from any phase error up to half a DCO cycle.

Method
------

The relock bench (``benches/relock.py``) runs at one corner in four steps.

1. The block fit (``model/fit.py``) measures every block at the corner and writes the models'
   parameter file. The ring's restart time, the pump's output range and R, C1 and C2 come from
   there.
2. The leakage deck (``benches/leakage.py``) holds the IP in standby at DC: EN, STBY and HOLD
   high, CPEN and BOOST low, the DAC at its code for 6.25 GHz, with the bias, DAC, mirror, ring,
   gm, pump and filter as transistors. The detector's held outputs are sources at its common
   mode in lock. C1's node is held at VMID and VCTRL is swept over the pump's output range in
   21 points. Every block reaches VCTRL through its own zero-volt probe, so the current of the
   filter, the pump and the gm input are read apart. The deck has no rshunt, because its
   1 GΩ would add 0.3 nA at VCTRL.
3. The C1 current is taken at its largest magnitude over the sweep, with its sign, and its
   droop is I·t/C1. VCTRL is integrated over the standby from VMID with the swept current and
   C2, and the constant current that gives the same move is passed to the model. The bench
   checks that the model's own droop and VCTRL move agree with this within 1 %.
4. The RTL runs its ``standby_wake`` case with the real-number models: cold lock at N = 25,
   25000 reference cycles (100 µs) of standby, then wake-up with the monitor live. The run
   ends 1000 cycles after LOCKED, and the case fails on any search, harmonic or loss flag. The
   relock time runs from the register write that ends standby to the first sampling instant
   after which the model's phase error stays within 10 ps, and that settled stretch must last
   two monitor windows (512 cycles) or more.

The ring's phase at restart is unknown, so the bench sets it in the model. It runs 32 phases
over one DCO cycle, then zooms three times around the slowest with 16 steps over the two grid
steps beside it, which ends at 1/16384 of a cycle (0.01 ps at 6.25 GHz). The slowest restarts
land next to the detector's unstable crossing, half a cycle from lock, where the held
voltage is near zero and the loop barely acts until the phase has drifted off. The model is
noiseless, so a restart still closer to that point would settle later yet. In the circuit the
ring's own noise moves it off.

The bandwidth is that of the sampled loop model at the code and trim that the RTL held in
LOCKED, with K_fine at that code from the fit, both at the locked trim and with BOOST.

Results
-------

The figures come from the model, with the leakage, gains and restart time from the schematic
blocks at the same corner (no layout exists yet). They were made by
``signoff sim signoff/vioclk.toml relock --corner ff --at temp=125 --out build/relock_ff``
on commit bd06cf9 (the ff corner at 0.735 V with passives at 0.8, and the temperature moved to
125 °C), with
BSIM-CMG's gate tunnelling on (igcmod = 1), which converged at DC.

.. list-table::
   :header-rows: 1
   :widths: 50 15 35

   * - Figure
     - ff, 125 °C
     - Note
   * - relock to 10 ps after 100 µs of standby (µs)
     - 0.382
     - limit 2 µs; worst restart phase
   * - median relock over the 32 coarse restart phases (µs)
     - 0.058
     -
   * - C1 discharge current (pA)
     - 10.99
     - 10.76 to 10.99 over VCTRL; 9.89 with igcmod = 0
   * - VCTRL discharge current at VMID (pA)
     - −67.5
     - filter 10.7, pump 2.4, gm input −80.6; 11.2 with igcmod = 0
   * - largest VCTRL current over the pump's range (pA)
     - −128
     - at the low end of the range
   * - droop of C1 (mV, MHz)
     - 0.017, 0.039
     - C1 from the fit
   * - move of VCTRL in standby (mV)
     - +5.43
     - on C2 alone
   * - step of VCTRL after wake-up (mV, MHz)
     - +0.083, +0.19
     - charge-weighted mean of the two
   * - ring restart (ns)
     - 0.2
     - from the fit
   * - code / trim / measured gain (counts)
     - 246 / 4 / 61
     - as the RTL held them
   * - K_fine at the code (GHz/V)
     - 2.29
     -
   * - bandwidth at the locked trim, with BOOST (MHz)
     - 3.19, 10.7
     -
   * - CPU minutes, of which the fit
     - 5.3, 3.3
     - 26 ngspice runs with no rerun, 74 runs of the RTL

The row is judged at ff alone. The same bench run with ``--corner tt`` and ``--corner ss``
(signoff applies the row's 125 °C there too) gave 0.29 µs at tt and 0.26 µs at ss, with C1
leaking 6.6 and 4.3 pA and a bandwidth of 5.11 and 5.28 MHz at trims 10 and 15.

The leakage is far below the 2 nA that the plan budgeted, so the droop of C1 plays no part.
Most of the VCTRL current is gate tunnelling into the gm's wide PMOS input pair, which charges
VCTRL up by about 5 mV over the standby. After wake-up that step is shared with C1 and shrinks
to 0.08 mV. The relock time is set by the restart phase. A restart near lock settles in
tens of nanoseconds, and one half a cycle away takes up to 0.38 µs.

What is not modelled
--------------------

The model has the ring's restart as a fixed delay from the fit, but not the transient of the
first cycles or the phase the ring restarts with, which is why that phase is searched. It has
no charge injection from the T-switch or the pump's steering switches at the HOLD and STBY
edges, and the detector's held value does not droop. C2 is the filter's own, without the gm's
input capacitance, which overstates the move of VCTRL. On transistors the pulser has no STBY
input yet, so the pump is still live in standby there, and no transistor run covers the
wake-up.

Present blocks
--------------

On the blocks of commit 3f79735 (track-and-hold, pump window to the next REF edge, pump at a twelfth of its
current with BOOST six times, and the DAC's filtered gate line), the whole CI run of that
commit gave a relock of 0.238 µs at ff and 125 °C, with C1 leaking 10.9 pA (0.017 mV of droop
over 100 µs), a bandwidth of 3.31 MHz at the locked trim and 24.1 MHz with BOOST. That figure is
from the model, with the leakage, gains and ring restart taken from the schematic blocks at that
corner.

With the DAC's units split into 16 two-fin devices (commit a797fad), the whole CI run of
commit aa8dc54 gave 0.230 µs, with the same leakage (10.9 pA), 3.31 MHz and 24.0 MHz.
