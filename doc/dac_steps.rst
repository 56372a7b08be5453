DAC steps under mismatch
========================

The specification bounds the largest DAC step, forward or backward, over every code and
mismatch seed, before trim, on the transistors (vioclk specification, table of limits, row
dac_step). The dco bench measures it at each corner as follows.

Method
------

Mismatch
   The kit has no statistical models, so the bench adds a threshold offset, BSIM-CMG's
   delvtrand, to every device of the bias, DAC, mirror and fine transconductor. The offsets are
   drawn from a normal distribution of the corner's vtsigma (10 mV) with NumPy's generator
   seeded 1 to mcseeds (8), in netlist order, so one seed is the same die at every corner. In
   this kit's BSIM-CMG a positive delvtrand lowers the threshold's magnitude (about ±6.5 % of
   drain current at ±10 mV, read from one device at tt).

Current at every code
   One DC sweep a netlist (nominal and each seed) runs the whole IP with REF low and PRESET
   high, and steps the code from 0 to 1023. The code lines come from B-sources at the rails
   rather than kit inverters (see the design failures). The figure is the current that the ring
   gets: the sum of the mirror's four output devices, read from the devices themselves, so it
   carries the mirror ratio's own mismatch.

Current to frequency
   The same bench's tuning-curve transients give the ring's frequency at about 33 codes of the
   nominal netlist. Their frequencies against the nominal sweep's current at the same codes make
   the map f(I): a monotone cubic through the points, straight beyond the ends. Every code of
   every seed is mapped through it.

Figure
   dac_step_max_mhz is the largest |f(c+1) − f(c)| over every code, both signs and every seed.
   The bench also prints the seed, code and sign of that step, and the largest step without
   mismatch.

Transient of the worst step
   The worst seed's netlist runs two free-running transients, at the worst code and the next,
   with VCTRL preset to VMID, and the bench prints their difference in frequency beside the
   mapped step. At DC the ring sits at its balance point rather than running, so the map is an
   approximation; the transient tells how good it is.

Results
-------

From the dco bench in the whole run of `.ci/run` on a clean clone of commit 585e11a, on the
schematic (single `signoff sim` runs of the bench at each corner gave the same figures):

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, DC map (MHz)
     - Worst seed, code, sign
     - Same step in a transient (MHz)
     - Gap (MHz)
     - Largest step without mismatch (MHz)
   * - tt
     - 35.49
     - 3, 31 to 32, rising
     - 35.45
     - −0.04
     - 13.76
   * - ss
     - 27.09
     - 3, 31 to 32, rising
     - 27.10
     - 0.01
     - 11.68
   * - ff
     - 45.11
     - 3, 31 to 32, rising
     - 45.28
     - 0.18
     - 14.66

The gap is the transient's step less the mapped one. Each corner made 62 ngspice runs (9 DC
sweeps, the tuning curve, the fine span and the two step transients) with no rerun, in 17.9,
13.4 and 19.9 CPU minutes at tt, ss and ff.

At every corner the worst step sits where the binary part (B[4:0] = 31) hands over to the first
unary unit, as expected of a segmented DAC whose unary unit is 32 LSBs: the binary units'
mismatch adds up at the carry. The limit is 50 MHz, so ff keeps 10 % of margin.

Code 31 lies below the band (about 2.3 GHz). Over the steps whose span from f(c) to f(c+1)
reaches into the channels' band, 3.25 to 6.25 GHz, the same run's per-code tables
(dac_codes.csv in each run folder), read through model/steps.py's band_steps, give the figures
below. The dco bench now prints them itself, through the same function, as
dac_step_band_forward_mhz and dac_step_band_backward_mhz with their seed and code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step in the band (MHz)
     - Seed, code, frequency
     - Largest backward step in the band (MHz), seed, code
   * - tt
     - +28.97
     - 6, 95, 3.43 GHz
     - −15.98; 2, 287, 4.24 GHz
   * - ss
     - +19.46
     - 3, 127, 3.30 GHz
     - −8.32; 2, 287, 3.91 GHz
   * - ff
     - +39.01
     - 6, 95, 3.55 GHz
     - −25.97; 2, 287, 4.07 GHz

The plan budgets the handover at ±15 MHz, and the logic bench's dac_step_below and
dac_step_above cases run a 20 MHz backward step beside a channel. At ff a channel that falls
inside a 39 MHz forward gap would be handed over up to about 20 MHz off, and a 26 MHz backward
step is beyond the case that the logic bench runs. Neither is run yet; both are in the pending
list under dac-step-handover.
