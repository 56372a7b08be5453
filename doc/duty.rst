Output duty under mismatch
==========================

The output buffer drives OUTP and OUTN into the converter's clock tree, 100 fF a side. The
specification's stretch row holds the output duty cycle to 50 ± 3 % at that load under mismatch
(vioclk specification, stretch rows), and the dco bench prints it at 6.25 GHz at each corner as
duty_error_max_pct. The row is printed and gates nothing.

Method
------

Outputs
   Each side feeds its own CMOS clock tree, which switches near VDD/2, so OUTP and OUTN are
   judged single-ended at VDD/2. A differential receiver switches where OUTP − OUTN crosses
   zero, so that crossing is judged too. The figure is the largest \|duty − 50 %\| over the three
   outputs and every seed.

Mismatch
   Each seed's netlist of the DAC steps (see DAC steps under mismatch) keeps its offsets on the
   bias, DAC, mirror and fine transconductor, and every device of the ring, buffer, divider,
   detector, pulser, pump and filter gets its own delvtrand of sigma vtsigma, drawn from a second
   stream of the same seed. The dummy loads in the vioclk subcircuit itself carry none.

Code
   For each seed the bench takes the code whose frequency, mapped from the DC sweep, lies
   nearest 6.25 GHz, and for the nominal netlist the same from the nominal sweep. The map knows
   only the DAC's mismatch, so a seed can run a few percent away from 6.25 GHz, and the bench
   prints the frequency of the worst seed's run.

Start of the run
   Each input stage of the buffer is AC coupled (5 fF) and biased at its own trip point through
   1 MOhm, and that bias settles with a time constant of 2 to 3 ns at tt. In an 8 ns
   free-running run of the nominal netlist at tt from the ring's usual start (P1 at 0.4 V, N1
   at 0 V), OUTP − OUTN was still at 48.5 % at the end. So every judged run
   starts with ring phase 1 at levels that charge both coupling capacitors to their running
   value. The operating point then puts each gate at its trip point, and the levels sit below
   the ring's running mean by the few millivolts that the gate moves away from it when running.
   The levels are found where the mean of (stage output − gate) over whole ring cycles is zero:
   one secant step between two 1 ns runs of the nominal netlist, then, for each seed, one more
   1 ns run at the nominal levels and a correction by the nominal slope.

Judged cycles
   The judged run is free running with REF held low and PRESET high. After 0.4 ns it judges 8
   whole periods of each output. The bench also prints duty_drift_max_pct, the largest change
   from the first four periods to the last four over every run and output, which shows whether
   the start had settled.

Results
-------

From one `signoff sim signoff/vioclk.toml dco --corner tt` run on the schematic of commit
399ece8, with other work loading the machine:

.. list-table::
   :header-rows: 1

   * - Seed
     - Code
     - Frequency (GHz)
     - OUTP (%)
     - OUTN (%)
     - OUTP − OUTN (%)
   * - none
     - 445
     - 6.2525
     - 50.57
     - 50.58
     - 50.00
   * - 1
     - 356
     - 6.2321
     - 49.99
     - 51.22
     - 49.39
   * - 2
     - 606
     - 6.2128
     - 49.34
     - 51.65
     - 48.84
   * - 3
     - 439
     - 6.1756
     - 50.13
     - 51.11
     - 49.51
   * - 4
     - 504
     - 6.1384
     - 50.37
     - 50.80
     - 49.79
   * - 5
     - 299
     - 6.0630
     - 51.43
     - 49.34
     - 51.05
   * - 6
     - 479
     - 6.2463
     - 50.00
     - 51.19
     - 49.40
   * - 7
     - 429
     - 6.1136
     - 50.25
     - 50.10
     - 50.07
   * - 8
     - 567
     - 6.3144
     - 51.29
     - 49.52
     - 50.88

duty_error_max_pct is 1.65 % (seed 2, OUTN), against 0.58 % without mismatch, and the largest
drift is 0.011 %. The seeds run from 6.063 to 6.314 GHz at their mapped codes, 3.0 % below to
1.0 % above 6.25 GHz, because the map leaves out the ring's own mismatch. The duty's 19 runs
took 8.4 of the bench's 45.7 minutes, read from the run's log times (the bench's CPU and wall
minutes were 45.7 and 45.9). The ss and ff corners have not been run with this
method yet.
