Design failures
===============

Each note gives what was seen, its cause and the fix. They are kept in the order they were met.

Detector and pump
-----------------

Pump gain 38 % high, rising at large inputs
   The trim steps were not proportional to TRIM either. The output conductance of the short
   (100 nm) tail devices was comparable to the megohm degeneration resistors. The tails are now
   200 nm long and the fixed degeneration resistor is smaller, allowing for the 0.5 µS that the
   tails still add.

Pump non-linear beyond ±0.2 V at nominal trim
   At 0.5 V of input the PMOS input pair's sources reach VDD and the tail leaves saturation, so
   the gain rises by 40 % at the ends of the detector's swing. Still open: a common-mode shift in
   the detector or another input stage is needed to reach the ±0.5 V that the plan asks for.

Pump window too wide after the RC delay
   With 20 kΩ and 20 fF the CPEN window came out at 434 ps, because the inverters add about
   190 ps to the RC delay. 9 kΩ gives 298 ps at tt. The window still spreads from 189 ps (ff)
   to 438 ps (ss), which is open.

0.4 fC of pump charge per cycle at zero input
   The dump nodes sit about 0.1 V away from OUT, and the switch gates and the push-pull
   mismatch add charge. The loop therefore settles with a small static phase offset. Still open:
   a replica that holds the dump nodes at OUT's voltage.

Simulation
----------

Operating point fails on the whole deck
   The detector's dummy switches have drain and source on the same node, which leaves internal
   nodes of the BSIM-CMG model without a DC path. Every bench now sets rshunt = 1e10 ohm, which
   adds 100 pA/V to each node. On the 4 fF hold capacitors that is a droop of 1e-4 of the held
   value over one reference period, far below the detector's resolution.

Trap integration aborts at ring start-up
   Several free-running runs stopped with "timestep too small" in the first 150 ps, where the
   768-fin ring leaves its initial condition. Trap rings on that step. Gear integration at a 3 ps
   step (53 points a cycle at 6.25 GHz) runs every case, so the benches use it.

The whole deck costs 12 ms a time point
   About 600 BSIM-CMG devices take about 15 µs each a step, so 3 ns of the whole deck at a 2 ps
   step took 23 s. A 3 ps maximum step halves the time and moves the measured frequency by
   0.1 %. Every run of a bench uses the same step, so the loop's preset and the loop agree.
