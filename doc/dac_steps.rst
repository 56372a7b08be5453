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
   The same bench's tuning-curve transients give the ring's frequency at 17 codes of the
   nominal netlist, every 64 codes. On the dco run at tt, taking every 32 codes instead moved
   the largest mapped step by 0.1 % (24.01 against 24.03 MHz, with 24.04 MHz in the transient). Their frequencies against the nominal sweep's current at the same codes make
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

From single `signoff sim signoff/vioclk.toml dco --corner CORNER` runs at each corner on commit
a797fad, on the schematic, with each unary unit built of 16 two-fin devices and each binary
weight of one-fin devices:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step, DC map (MHz)
     - Worst seed, code, sign
     - Same step in a transient (MHz)
     - Gap (MHz)
     - Largest step without mismatch (MHz)
   * - tt
     - 23.30
     - 5, 223 to 224, rising
     - 23.29
     - −0.02
     - 13.73
   * - ss
     - 17.37
     - 1, 15 to 16, rising
     - 17.33
     - −0.04
     - 11.68
   * - ff
     - 32.94
     - 5, 223 to 224, rising
     - 33.00
     - 0.06
     - 14.63

The gap is the transient's step less the mapped one. Each corner made 62 ngspice runs (9 DC
sweeps, the tuning curve, the fine span and the two step transients) with no rerun, in 31.3,
26.2 and 33.9 CPU minutes at tt, ss and ff, with six other benches sharing the 8 cores.

The limit is 50 MHz, so ff keeps 34 % of margin. The worst steps are still carries: at tt and ff
from B[4:0] = 31 into the seventh unit, and at ss from B[3:0] = 15 into B4. With the earlier DAC
(units of 8 four-fin devices, fin-scaled binary devices) the same bench gave 35.49, 27.09 and
45.11 MHz in the whole CI run of commit 585e11a, and 36.40, 24.37 and 50.89 MHz in that of
commit 3f79735, after devices added ahead of the units had moved every seed's draw. The design
failures give the cause and the choice of the unit.

Over the steps whose span from f(c) to f(c+1) reaches into the channels' band, 3.25 to
6.25 GHz, the bench prints the largest forward and backward step, through model/steps.py's
band_steps, as dac_step_band_forward_mhz and dac_step_band_backward_mhz with their seed and
code. The frequency is the seed's own at the lower code, read from the run's dac_codes.csv.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step in the band (MHz)
     - Seed, code, frequency
     - Largest backward step in the band (MHz), seed, code, frequency
   * - tt
     - +23.30
     - 5, 223, 5.55 GHz
     - −5.58; 4, 127, 3.33 GHz
   * - ss
     - +16.38
     - 5, 223, 4.26 GHz
     - −0.06; 4, 671, 6.22 GHz
   * - ff
     - +28.02
     - 6, 319, 5.27 GHz
     - −6.67; 6, 159, 3.70 GHz

The plan budgets the handover at ±15 MHz: the logic bench's handover_15mhz_high and
handover_15mhz_low cases hand over 15 MHz off, and its dac_step_below and dac_step_above cases
run a 20 MHz backward step beside a channel. A channel inside the largest forward gap, 28.02 MHz
at ff, is at most 14.01 MHz from a code, and the largest backward step, 6.67 MHz, is smaller
than the one those cases run. With the earlier DAC the gaps were 39 to 51 MHz at ff and a
backward step reached 30 MHz, beyond both cases.

The same tables show how far mismatch moves the whole tuning curve, not only its steps. The
current that the ring gets at code 0 ranges from 0.63 to 1.80 times the nominal one over the
eight seeds at ff, and at code 1023 from 0.74 to 1.30 times, so seed 5 at ff maps to 3.32 GHz
at code 0, above the band's 3.25 GHz, while the range rows are judged without mismatch. Most
of it comes from the constant-gm bias core: at code 0 and ff its current is 8.23 µA on the
nominal netlist, 11.82 µA on seed 5 and 7.20 µA on seed 2 (DC operating points of the same
run's netlists), and the DAC's reference and the fine transconductor follow it. The core, the
bias outputs, the DAC's reference and minimum source, the mirror and the gm are now drawn as
parallel instances, and the range rows under mismatch judge the ends on a die three sigma out:
2.59 GHz at code 0 and 8.86 GHz at code 1023 at ff, from eight seeds (dco bench, whole CI run
of 97e95eb).
