Reference spur
==============

In lock the detector samples ring phase 0 once a reference period and the pump drives the
filter for the rest of the period, so VCTRL and the fine current carry a small ripple at
250 MHz and its harmonics. Through the DCO's fine gain that ripple is a frequency modulation.
A deviation of amplitude Δf_k at k·f_ref gives two sidebands of 20·log10(Δf_k / (2·k·f_ref))
dBc each, and the specification holds the largest of them to −35 dBc at 6.25 GHz.

The pump is a weak transconductor. Its whole output range at tt is about ±65 nA, and its window
is open for all but about 60 ps of the period, so in lock its current is close to zero at every
instant and not only on average. Even a full-scale square wave of pump current would move VCTRL
by only 65 nA × 5 kΩ ≈ 0.3 mV, which is about −53 dBc at the fine gain of tt. The ripple that
we measure is a few nA of fine current.

The sampling switches also act on the ring itself. They load phase 0 for the aperture and take
charge from it (kick-back), which moves the ring's phase directly and never passes through the
fine path. The bench therefore also takes the sidebands of the ring's own zero crossings and
compares them with the fine-current figure.

Bench
-----

The spur bench (``benches/spur.py``) runs the whole transistor deck at one corner, in the same
way as the loop bench, and makes seven or eight ngspice runs one after another.

1. The preset search of the loop bench (``sim/preset.py``) finds the DAC code nearest
   6.25 GHz with VCTRL at VMID (PRESET high, REF held low), then runs the same code with VCTRL at
   VCAL (CAL high). These two runs give the fine gain K_fine in Hz/V. They also give the fine
   gain per unit of fine current, Δf / ΔI_fine, where I_fine is the drain current of the
   transconductor's output device, saved from the simulator as ``@n.xpll.xgm.nnout[ids]``, so
   the product netlist is not changed.
2. The pump trim is the one that the logic's trim law (the RTL in Icarus) gives at that code for
   the gain count of its VCAL window, which is computed from K_fine and the VMID and VCAL levels
   of the same probe runs.
3. Two free-running runs set VCTRL for 6.25 GHz and measure the delay from REF to the sampling
   instant. The loop is then closed with the first sampling instant on a falling crossing of
   P0 − N0, so there is no deliberate phase error, and runs for 10 reference cycles.
4. The first 3 cycles let the start settle, and the next 7 are judged. The fine current over
   those 7 periods is resampled at 2000 points a period and fitted by least squares with a
   fifth-order polynomial in time and a cosine and a sine at each k·f_ref for k = 1 to 12.
   ``ref_spur_dbc`` is the largest sideband of the fitted amplitudes times Δf / ΔI_fine.

The polynomial takes out the loop's settling from the small offset left at the start (the
static phase error is a few ps). It is fitted together with the harmonics, because a trend
removed first would leak into them. The tests show that a quadratic leaves about a thousandth
of a settling exponential at the first harmonic, which is more than the ripple itself, and that
a fifth-order trend leaves a few parts per million. We stop at k = 12 because the ring's
falling crossings sample its phase N = 25 times a period, so the output comparison below can
only resolve harmonics below N/2. This also keeps the ring's own ripple at N·f_ref out of the
fine current's fit.

The bench prints the same figure from VCTRL through K_fine in Hz/V (``ref_spur_vctrl_dbc``),
which includes the transconductor's own transfer, and it agrees with the fine-current figure
within 1 to 3 dB.

Output comparison
-----------------

In the same run the bench takes the falling crossings of P0 − N0 over the judged periods (175
crossings), takes each one's distance from an ideal 6.25 GHz carrier through the first, and
turns it into a phase. The same fit (fifth-order trend and 12 harmonics) gives the phase
amplitude φ_k at each k·f_ref, and ``ref_spur_output_dbc`` is the largest of 20·log10(φ_k / 2).
The bench prints the gap between it and ``ref_spur_dbc``, which is 19 dB at tt, 31 dB at ss
and 6 dB at ff.

At the bench's 3 ps maximum step the output figure is set by the simulator and not by the
circuit. Folded over the reference period, the phase of the crossings is a sawtooth at every
corner. It jumps back by 50 to 100 fs at the REF rising edge, and the ring runs fast by 1 to
3·10⁻⁵ between edges to make that up, because the loop holds the mean frequency at exactly
N·f_ref. ngspice cuts the step from 3 ps to 0.3 ps at each corner of the REF source's edges,
and the ring's trapezoidal integration error changes over those short steps. At the falling
REF edge, where no circuit switches (SMP moves by about half a millivolt there), the phase
still jumps by up to 20 fs.

To see how much of this is the circuit, the locked deck of an earlier tt run of the bench
(the same code, trim and preset VCTRL, with 12 cycles in lock) was run again by hand in ngspice
with the maximum step halved to 1.5 ps. Over the bench's window the figures are:

+----------------------------------------+---------------+---------------+
| Figure at tt                           | 3 ps step     | 1.5 ps step   |
+========================================+===============+===============+
| ``ref_spur_dbc``, fine current (dBc)   | −83.45        | −81.19        |
+----------------------------------------+---------------+---------------+
| output sideband at f_ref (dBc)         | −64.4         | −82.5         |
+----------------------------------------+---------------+---------------+
| ``ref_spur_output_dbc``, worst (dBc)   | −64.45 (k = 1)| −77.17 (k = 6)|
+----------------------------------------+---------------+---------------+

At 1.5 ps the sawtooth is gone. What is left is one crossing, the one at the sampling instant,
which comes about 60 fs early while the crossings after it are back in line. That is the
detector's kick-back on the ring. It moves the crossing that is being sampled but leaves no
lasting phase step, so it spreads over every harmonic at about −77 to −80 dBc. The fine-current
figure moves by only 2.3 dB with the step, and it agrees with the output's within 4 dB at the
smaller step. The output figure at the bench's step is therefore a bound set by the time step
and not a measure of the circuit, which is why the row is judged on the fine current. The
linear interpolation between time points adds an error that repeats with the step grid, and
the grid restarts at every REF edge, so that error also falls on the harmonics of f_ref. A
smaller step should shrink it too.

Results
-------

All figures are from the schematic, one run of ``signoff sim signoff/vioclk.toml spur --corner
C --out build/spur_C`` at each corner (C = tt, ss, ff) on the bench of commit 1e33a00, with
runs = 7, 7 and 8 and no reruns. The limit is the specification's −35 dBc on ``ref_spur_dbc``.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DAC code, TRIM
     - 444, 5
     - 697, 13
     - 388, 1
   * - K_fine (GHz/V)
     - 2.233
     - 0.899
     - 3.206
   * - fine gain per current (MHz/µA)
     - 3.504
     - 2.546
     - 3.954
   * - ``ref_spur_dbc``, fine current (dBc)
     - −83.45
     - −93.55
     - −74.09
   * - worst harmonic, its fine-current ripple (nA)
     - 1, 9.59
     - 1, 4.13
     - 1, 24.97
   * - ``ref_spur_vctrl_dbc``, VCTRL (dBc)
     - −85.54
     - −94.53
     - −77.04
   * - ``ref_spur_output_dbc``, ring crossings (dBc)
     - −64.45
     - −62.86
     - −68.05
   * - its harmonic, phase amplitude (fs)
     - 1, 30.5
     - 1, 36.6
     - 1, 20.2
   * - gap, output less fine current (dB)
     - 19.00
     - 30.68
     - 6.04
   * - CPU minutes
     - 10.7
     - 9.3
     - 11.6

The three runs shared the machine with other jobs (a load of about 14 on 8 cores), so their
CPU minutes are higher than a quiet machine would give.

Planted faults
--------------

The row has about 40 dB of margin at the worst corner, and we have not found a single slip in
the pulser, detector, pump or filter that takes it past −35 dBc. The pump's range bounds the
ripple it can make (about −53 dBc at tt, as above). A pump window that overlaps the aperture,
with CPEN's late term taken from the second delay stage (D2) in place of the guard stage (D4),
was run once at tt on a patched copy (``signoff sim signoff/vioclk.toml spur --corner tt``). It
gave ``ref_spur_dbc`` = −82.57 dBc against −83.45 dBc on the clean design and
``ref_spur_output_dbc`` = −63.24 dBc against −64.45 dBc, so it is not caught and the bench has
no fault entry.
