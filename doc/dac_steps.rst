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
   dac_step_max_mhz is the largest ``|f(c+1) − f(c)|`` over every code, both signs and every seed.
   The bench also prints the seed, code and sign of that step, and the largest step without
   mismatch.

Transient of the worst step
   The worst seed's netlist runs two free-running transients, at the worst code and the next,
   with VCTRL preset to VMID, and the bench prints their difference in frequency beside the
   mapped step. At DC the ring sits at its balance point rather than running, so the map is an
   approximation; the transient tells how good it is.

Results
-------

From the dco bench at each corner in the whole CI run of ae6f137, on the schematic, with each
unary unit built of 16 two-fin devices and each binary weight of one-fin devices. Every figure
is the worst of the eight dies drawn (seeds 1 to 8); a larger sample of dies would give larger
steps, and no run with more seeds is made.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step over the eight dies, DC map (MHz)
     - Worst seed, code, sign
     - Same step in a transient (MHz)
     - Gap (MHz)
     - Largest step without mismatch (MHz)
   * - tt
     - 26.01
     - 1, 31 to 32, rising
     - 25.55
     - −0.46
     - 13.59
   * - ss
     - 18.81
     - 1, 31 to 32, rising
     - 18.75
     - −0.07
     - 11.54
   * - ff
     - 32.23
     - 1, 31 to 32, rising
     - 32.20
     - −0.03
     - 14.51

The gap is the transient's step less the mapped one. The step without mismatch is largest at
code 0 to 1 at every corner. The dco bench, of which these runs are a part, made 153, 137 and
165 ngspice runs with no rerun at tt, ss and ff, in 35.3, 26.6 and 41.0 CPU minutes.

The limit is 50 MHz; the largest step of the eight dies drawn at ff, 32.23 MHz, is 17.77 MHz
inside it. At every corner the worst step is the same carry on the same die, from B[4:0] = 31
into the first unit, at 2.49, 2.19 and 2.45 GHz at tt, ss and ff, below the channels' band.
The design failures give the earlier DACs, the cause of their larger steps and the choice of
the unit.

Over the steps whose span from f(c) to f(c+1) reaches into the channels' band, 3.25 to
6.25 GHz, the bench prints the largest forward and backward step, through model/steps.py's
band_steps, as dac_step_band_forward_mhz and dac_step_band_backward_mhz with their seed and
code. The frequency is the seed's own at the lower code, read from the run's dac_codes.csv.
These too are the worst of the eight dies drawn.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step in the band over the eight dies (MHz)
     - Seed, code, frequency
     - Largest backward step in the band over the eight dies (MHz), seed, code, frequency
   * - tt
     - +19.12
     - 8, 111, 3.54 GHz
     - −3.25; 5, 351, 5.42 GHz
   * - ss
     - +12.24
     - 8, 175, 3.48 GHz
     - −0.71; 5, 351, 4.57 GHz
   * - ff
     - +26.08
     - 8, 79, 3.31 GHz
     - −7.97; 5, 351, 5.69 GHz

The plan budgets the handover at ±15 MHz: the logic bench's handover_15mhz_high and
handover_15mhz_low cases hand over 15 MHz off, and its dac_step_below and dac_step_above cases
run a 20 MHz backward step beside a channel. On the worst of the eight dies drawn, a channel
inside the largest forward gap, 26.08 MHz at ff, is at most 13.04 MHz from a code, and the
largest backward step, 7.97 MHz, is smaller than the one those cases run. A die beyond the
eight can have a wider gap or a larger backward step than these.

The same tables show how far mismatch moves the whole tuning curve, not only its steps. Over
the eight seeds at ff, the current that the ring gets ranges from 0.82 to 1.02 times the
nominal one at code 0 and from 0.89 to 1.10 times at code 1023 (the run's dac_codes.csv). The
bias core, the bias outputs, the DAC's reference and minimum source, the mirror and the gm are
drawn as parallel instances, so that their offsets average, and the range rows under mismatch
judge the ends on a die three sigma out of the eight seeds: 2.50 GHz at code 0 and 8.79 GHz at
code 1023 at ff (the same run).
