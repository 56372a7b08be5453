Output duty under mismatch
==========================

The output buffer drives OUTP and OUTN into the converter's clock tree, 100 fF a side. The
specification's stretch row holds the output duty cycle to 50 ± 3 % at that load under mismatch
(vioclk specification, stretch rows), and the dco bench prints it at 6.25 GHz at each corner as
duty_error_max_pct, untrimmed. The row is printed and gates nothing.

The buffer carries a duty-cycle trim at its third stage, and a detector compares the means of
OUTP and OUTN. After each lock the logic walks the trim toward balance, once with the detector's
inputs straight and once swapped, and takes the mean of the two edges, where the comparator's
offset cancels. The row duty_trimmed (beyond the specification) holds the trimmed duty within
1 % of 50 % on every seed, judged as the untrimmed duty is, and the dco bench prints it as
duty_trimmed_error_max_pct. The sections Detector, Trim and Search below describe the three
parts, and Trimmed duty how the bench takes the row's figure.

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

Detector
--------

The detector tells the duty search which output has the larger mean. OUTP and OUTN each pass
through 200 kOhm into 1 pF, and the two means MP and MN reach a clocked StrongARM comparator
through a swap of four transmission gates. With SWAP low MP is on the comparator's plus input
and MN on its minus input, and SWAP high exchanges them. CLK low resets the comparator with DEC
low, and CLK high makes a decision, with DEC high when the plus input is above the minus input.
The logic keeps CLK low while no search runs, so the idle detector draws only leakage.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - core supply
   * - CLK
     - input
     - comparator clock from the logic, REF/4 with 50 % duty while a search runs
   * - SWAP, SWAPB
     - input
     - input swap and its complement, both driven by the logic
   * - OUTP, OUTN
     - input
     - the buffer's outputs
   * - DEC
     - output
     - decision, high when the plus input is above the minus input

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Note
   * - filters
     - 200 kOhm and 1 pF a side
     - ideal, scaled by rscale and cscale
   * - swap
     - four gates of 1 + 1 fins
     - static while a search phase runs
   * - input capacitors
     - 50 fF a side
     - ideal, scaled by cscale
   * - tail
     - 4 fins
     - gate on CLK
   * - input pair
     - 16 × 1 fin a side
     -
   * - latch
     - 16 × 1 fin for each NMOS and PMOS
     -
   * - reset
     - 4 PMOS of 1 fin
     - latch nodes and pair drains to VDD
   * - output inverter
     - 1 + 1 fins, with an idle twin on the other latch node
     -

Every input and latch device is drawn as 16 instances, so that with 10 mV on each instance a
merged group spreads as 2.5 mV. The 23 merged devices stand for 113 drawn ones.

Each comparator input carries 50 fF. Without it the input node had only a few fF, and the
kickback of a decision recovered through the on switches within the comparator's integration
time, so the switches' own mismatch entered the decision. The swap exchanges those switches
along with the inputs, so their part did not cancel, and (f0 + f1)/2 reached 1.9 mV over the
8 seeds at tt and ss. With 50 fF the input holds through the decision, and the kickback acts
as comparator offset, which the swap removes. Between decisions the switches bring each input
back to its filter. After 3 cycles at 62.5 MHz both inputs of the nominal detector sat 7 to
15 µV below their filters, equal to within 0.05 µV.

Decisions, resolve time and power
   The hand deck of the detector holds OUTP and OUTN at VDD/2 ± x/2 and reads DEC a quarter
   period after the rising edge, where the logic samples it. Every decision at x = ±0.5 and
   ±2 mV was right at both SWAP levels and every corner below. The resolve time runs from
   CLK to DEC at VDD/2. Supply power is the detector's own at 62.5 MHz, and the clock's
   figure is what its driver spends on the detector's 0.37 to 0.53 fF of clock load.

.. list-table::
   :header-rows: 1

   * - Corner
     - Resolve at 0.5 mV (ps)
     - Resolve at 2 mV (ps)
     - Supply at 62.5 MHz (nW)
     - Clock driver (nW)
     - Idle (nW)
   * - tt
     - 114
     - 106
     - 378
     - 13.5
     - 13.8
   * - ss
     - 147
     - 134
     - 422
     - 10.9
     - 25.5
   * - ff
     - 86
     - 81
     - 413
     - 17.6
     - 14.5
   * - ss at −40 C
     - 182
     - 170
     - 305
     - 10.3
     - 11.8
   * - ff at 125 C
     - 85
     - 77
     - 625
     - 18.0
     - 45.4

These are hand runs of the schematic in the work tree over commit 67c982d, through the hand
deck runner of the blocks at each corner and with temp overridden for the two crossings.

Flip points
   flip_points holds OUTP and OUTN at VDD/2 ± x/2, so that the operating point starts the
   filters at those levels, and bisects x over ±25 mV at each SWAP level, 13 runs after the
   two ends. Each run is one reset and one decision, read 1 ns after the clock edge, and
   the bracket closes to 6.1 µV. With SWAP low DEC is 1 above f0, and with SWAP high it is 1
   below f1. The comparator's offset moves f0 and f1 equally in opposite directions, so
   (f0 + f1)/2 is what the search is left with. At 0.7 V a difference of 14 mV in the means
   is 1 % of the differential duty error.

The table gives the flip points of the nominal detector and their mean and standard deviation
over seeds 1 to 8 (vtsigma of 10 mV), and the largest and the standard deviation of
(f0 + f1)/2 over the seeds. They come from runs of flip_points on the schematic in the work
tree over commit 67c982d, on the cells netlist in the sign-off's order, each seed's netlist
from the same two streams as the dco bench's and merged as in the whole-deck runs. All values
are in mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal f0
     - Nominal f1
     - Mean f0
     - Sigma f0
     - Mean f1
     - Sigma f1
     - Largest \|(f0 + f1)/2\|
     - Sigma (f0 + f1)/2
   * - tt
     - −0.003
     - −0.003
     - +0.053
     - 2.288
     - −0.051
     - 2.287
     - 0.015
     - 0.007
   * - ss
     - +0.003
     - −0.003
     - +0.175
     - 2.349
     - −0.173
     - 2.349
     - 0.009
     - 0.004
   * - ff
     - +0.003
     - +0.003
     - +0.008
     - 2.274
     - −0.008
     - 2.271
     - 0.028
     - 0.013
   * - ss at −40 C
     - −0.003
     - −0.003
     - −0.022
     - 2.272
     - +0.023
     - 2.269
     - 0.021
     - 0.010
   * - ff at 125 C
     - −0.003
     - −0.003
     - +0.214
     - 2.371
     - −0.214
     - 2.369
     - 0.012
     - 0.007

At tt the seeds flipped as follows (mV).

.. list-table::
   :header-rows: 1

   * - Seed
     - f0
     - f1
     - (f0 + f1)/2
   * - none
     - −0.003
     - −0.003
     - −0.003
   * - 1
     - +2.682
     - −2.682
     - 0.000
   * - 2
     - −0.522
     - +0.552
     - +0.015
   * - 3
     - +0.150
     - −0.162
     - −0.006
   * - 4
     - −2.011
     - +1.993
     - −0.009
   * - 5
     - −2.328
     - +2.328
     - 0.000
   * - 6
     - +0.076
     - −0.064
     - +0.006
   * - 7
     - +4.092
     - −4.092
     - 0.000
   * - 8
     - −1.718
     - +1.718
     - 0.000

The comparator's offset spreads as 2.3 mV, about 0.16 % of the differential duty error, and
the swap leaves at most 0.028 mV of it. Run as drawn instead of merged, seeds 2 and 7 at tt
flipped at +0.125 and −0.101 mV and at ±4.337 mV, up to 0.65 mV away from the merged
detector, with (f0 + f1)/2 within 4 µV of it.

The detector's devices come last in each seed's second stream of offsets, after those of the
buffer, so a seed gives the detector other offsets whenever an output cell drawn before it
changes its device count. These runs had the buffer of 290 devices in that work tree.

Trim
----

The trim sits at stage 3 of the buffer, where a change of drive moves the two outputs' duty in
opposite directions and leaves their mean nearly alone. Four banks are drawn there. Bank A
pulls P3 up and bank B pulls N3 down, both switched by DTN, and they raise the duty of OUTN
against that of OUTP. Bank C pulls P3 down and bank D pulls N3 up, both switched by DTP, and
they raise the duty of OUTP. The legs take their gates from the stage's input (P2 or N2). The
signed trim t = DTP − DTN runs from −31 to +31, and only one of DTP and DTN is nonzero. At
t = 0 every bank is off and the four banks load both sides alike.

Each bank is 31 identical units, each a 1-fin leg in series with a 1-fin switch at the rail.
Bit i is 2^i units that share the bit's control line and one switch node. The PMOS switches of
banks A and D take the complements DTNB and DTPB, which the logic drives.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - DTP[4:0]
     - input
     - magnitude of a positive trim, on the NMOS switches of bank C
   * - DTPB[4:0]
     - input
     - complement of DTP, on the PMOS switches of bank D
   * - DTN[4:0]
     - input
     - magnitude of a negative trim, on the NMOS switches of bank B
   * - DTNB[4:0]
     - input
     - complement of DTN, on the PMOS switches of bank A

The banks put 62 fins of gate on each of P2 and N2. With the old stage 2 (3 + 3 fins) the edges
at P2 doubled to 22 ps and one LSB moved d by 0.52 % at tt, so stage 2 is now 5 + 5 fins with
3 + 3 cross-coupled. The trim compresses toward 31 because the units' drive adds to that of
stage 3, so stage 3 is widened to 15 + 12 fins with 6 + 5 cross-coupled, which roughly halves
the compression at a cost of range. The tables below were run with drivers of 100 + 90 fins,
which put c at t = 0 on +0.02 % at tt on the block deck. The drivers are now 107 + 90 fins,
which moves c up by about 0.4 to 0.8 % over the corners, because c is left to the drivers' P/N
ratio and the whole deck put it 0.68 % lower at ss than at tt (design failures, the trimmed
duty at ss).

A bench whose trim is static writes the banks for it (outbuf_for_duty in the deck module):
the units of one bank at one level share one switch node and one control line, so that
merging leaves at most two legs and two switches a bank, and 8 devices at t = 0.

Results
^^^^^^^

The figures below are block-deck figures of the schematic, from the hand deck outbuf_trim
(ring-like source, 100 fF a side, 6.25 GHz) on the work tree over commit 67c982d, one run a
code. They are not figures of the whole deck. VRING is taken at 6.25 GHz from the dco_tuning
deck at each corner: 0.3815 V at tt, 0.3948 V at ss and 0.372 V at ff. At ff the point at VMID
and code 448 did not converge, so VRING there comes from the point at VCTRL = 0.2 V. Duty is
judged over the 16 cycles from 40 periods after the start. With a = duty(OUTP) − 50 % and
b = duty(OUTN) − 50 %, the differential error is d = (a − b)/2 and the common error is
c = (a + b)/2.

At tt every code from −31 to +8 was run, and +16 and +31:

   ======  ========  ========  =============  =======  =======
   Trim    OUTP (%)  OUTN (%)  OUTP−OUTN (%)  d (%)    c (%)
   ======  ========  ========  =============  =======  =======
      -31     46.62     53.26          46.68    -3.32    -0.06
      -30     46.68     53.21          46.73    -3.26    -0.06
      -29     46.73     53.15          46.78    -3.21    -0.06
      -28     46.79     53.10          46.84    -3.15    -0.06
      -27     46.84     53.04          46.90    -3.10    -0.06
      -26     46.90     52.98          46.96    -3.04    -0.06
      -25     46.97     52.92          47.02    -2.98    -0.06
      -24     47.03     52.85          47.08    -2.91    -0.06
      -23     47.10     52.78          47.15    -2.84    -0.06
      -22     47.17     52.71          47.22    -2.77    -0.06
      -21     47.24     52.64          47.29    -2.70    -0.06
      -20     47.32     52.57          47.37    -2.63    -0.06
      -19     47.40     52.49          47.45    -2.55    -0.06
      -18     47.48     52.41          47.53    -2.47    -0.06
      -17     47.56     52.33          47.61    -2.38    -0.05
      -16     47.65     52.24          47.70    -2.29    -0.05
      -15     47.75     52.15          47.80    -2.20    -0.05
      -14     47.85     52.05          47.90    -2.10    -0.05
      -13     47.95     51.95          48.00    -2.00    -0.05
      -12     48.06     51.84          48.10    -1.89    -0.05
      -11     48.18     51.73          48.22    -1.78    -0.04
      -10     48.30     51.62          48.34    -1.66    -0.04
       -9     48.43     51.49          48.46    -1.53    -0.04
       -8     48.57     51.36          48.60    -1.40    -0.04
       -7     48.71     51.23          48.74    -1.26    -0.03
       -6     48.86     51.09          48.88    -1.11    -0.03
       -5     49.03     50.93          49.05    -0.95    -0.02
       -4     49.20     50.77          49.22    -0.78    -0.02
       -3     49.39     50.59          49.40    -0.60    -0.01
       -2     49.59     50.41          49.59    -0.41    -0.00
       -1     49.81     50.21          49.80    -0.20    +0.01
       +0     50.04     49.99          50.02    +0.02    +0.02
       +1     50.25     49.76          50.25    +0.25    +0.01
       +2     50.46     49.54          50.46    +0.46    -0.00
       +3     50.64     49.34          50.65    +0.65    -0.01
       +4     50.81     49.15          50.83    +0.83    -0.02
       +5     50.98     48.98          51.00    +1.00    -0.02
       +6     51.13     48.81          51.16    +1.16    -0.03
       +7     51.28     48.66          51.31    +1.31    -0.03
       +8     51.41     48.52          51.45    +1.45    -0.04
      +16     52.29     47.60          52.34    +2.34    -0.05
      +31     53.31     46.57          53.37    +3.37    -0.06
   ======  ========  ========  =============  =======  =======

At ss and ff only the key codes were run:

   ======  ========  ========  =============  =======  =======
   Trim    OUTP (%)  OUTN (%)  OUTP−OUTN (%)  d (%)    c (%)
   ======  ========  ========  =============  =======  =======
      -31     43.68     54.62          44.53    -5.47    -0.85
      -16     45.30     52.91          46.19    -3.81    -0.89
       -1     48.75     49.44          49.65    -0.34    -0.90
       +0     49.14     49.06          50.04    +0.04    -0.90
       +1     49.52     48.67          50.42    +0.42    -0.90
      +16     52.99     45.22          53.89    +3.89    -0.89
      +31     54.70     43.60          55.55    +5.55    -0.85
   ======  ========  ========  =============  =======  =======

   ======  ========  ========  =============  =======  =======
   Trim    OUTP (%)  OUTN (%)  OUTP−OUTN (%)  d (%)    c (%)
   ======  ========  ========  =============  =======  =======
      -31     47.59     52.47          47.55    -2.44    +0.03
      -16     48.36     51.76          48.30    -1.70    +0.06
       -1     49.98     50.31          49.84    -0.16    +0.14
       +0     50.16     50.15          50.00    +0.00    +0.15
       +1     50.31     49.97          50.17    +0.17    +0.14
      +31     52.48     47.58          52.46    +2.45    +0.03
   ======  ========  ========  =============  =======  =======

The run at ff and +16 stopped on a failed transient at 1 ps and at 0.9 ps and is missing.

.. list-table::
   :header-rows: 1

   * - Corner
     - d at −31 (%)
     - d at +31 (%)
     - Largest step (%)
     - c at t = 0 (%)
     - Power (µW)
   * - tt
     - −3.32
     - +3.37
     - 0.224 (0 to ±1)
     - +0.02
     - 932 to 935
   * - ss
     - −5.47
     - +5.55
     - 0.38 (0 to ±1)
     - −0.90
     - 926 to 931
   * - ff
     - −2.44
     - +2.45
     - 0.17 (0 to ±1)
     - +0.15
     - 926 to 930

At tt d is monotonic over every code run, and the step falls from 0.224 % next to 0 to
0.052 % next to −31. The largest step lies next to t = 0 at every corner, because the trim
compresses. The range misses ±3 % at ff, and the step exceeds 0.3 % at ss. c at ss is −0.90 %
with the drivers centred at tt. At ss into 120 fF the swing is 0.636 V of 0.665 V, and c there
is −1.52 %. The runs with wscale 2 and at 3.25 GHz have not been made yet.

One caveat on c. The deck starts the coupling capacitors at mid swing, and its judged cycles
come 6.4 ns after the start. The wake-up run below settles to a duty 0.1 % lower, so c on this
deck may read about 0.1 % high. d is the same on both sides and is not affected.

Wake-up
^^^^^^^

The hand deck outbuf_wake starts from the disabled buffer, with both input stages parked and
the coupling capacitors charged to the parked bias, while the ring-like source runs at
6.25 GHz. EN rises 1 ns into the run, and the duty of every whole cycle of each output is
compared with the mean of its last 16 cycles, 40 ns after EN. One run at tt on the schematic
of the same work tree gave:

.. list-table::
   :header-rows: 1

   * - Band
     - OUTP settled after EN (ns)
     - OUTN settled after EN (ns)
   * - ±0.5 %
     - 13.3
     - 13.0
   * - ±0.1 %
     - 18.2
     - 18.2

The first cycle after EN has a duty of 99.8 % on OUTP and 16.2 % on OUTN, and the final duty
is 49.93 % on both. The ss corner has not been run.

Search
------

The search is the logic's duty module. It starts on each entry into LOCKED, so after a cold
lock, a hop and a wake from standby, from the trim in use, unless the DUTY register's override
or its limit flag is set. It waits 512 REF cycles for the detector's filters at the new rate,
and then takes one step at a time: a decision is the majority of 7 comparator decisions, made
while DCLK runs at REF/4, and the trim moves one code toward it, followed by 256 REF cycles for
the filters (3.6 time constants with R and C 20 % high). With SWAP low a high decision means
mean(OUTP) > mean(OUTN) and the trim steps down. The walk ends when the decision differs from
its first one, and the sum of the last two codes is the edge e0. SWAP then goes high for the
second walk, which ends on e1, and the trim becomes (e0 + e1 + 2) >> 2, so a tie rounds up. The
comparator's offset moves the two edges by equal amounts in opposite directions, so their mean
is the balance of the two outputs' means, up to one code: each edge is known to a pair of codes
and the mean may round by half a code.

A walk that would leave −31 to +31, or take 64 steps, restores the trim that the search started
from and sets the limit flag, and a search cut short by leaving LOCKED restores it too. A
detector stuck at either level therefore leaves the trim where it was and sets the flag, and no
search starts again until the host clears it. In the logic bench's duty_search case (the model's
d of −1.3 % and a comparator offset of 10.5 mV) the search took 8 steps and 10 decisions, 2859
REF cycles (11.4 µs) from the entry into LOCKED. The logic bench covers the search with either
sign of offset, a detector stuck low and stuck high, a forced trim through relocks, and a hop
during a search.

Trimmed duty
------------

The row's figure is each seed's duty with the trim that the logic's search reaches from that
seed's own detector decisions. For each die (the nominal one and the eight seeds) the dco bench
first runs the detector alone with the die's offsets and finds its two flip points, f0 and f1:
the values of mean(OUTP) − mean(OUTN) at which DEC changes with SWAP low and high
(sim/duty_detector.py). It then runs the duty module of the RTL alone in Icarus, with a detector
that decides from a table: for SWAP low DEC is high when the mean difference at the present
trim is above f0, and for SWAP high when it is below f1 (sim/duty_search.py with
sim/logic/tb_duty_table.sv). The mean difference at a trim comes from a whole-deck run of the
die at that trim, with the same start levels and the same 8 judged periods as the untrimmed run,
which is the run at trim 0. When the search asks for a trim that has no run yet, the bench runs
it and starts the search again, until the search ends; the trim it ends on lies among the codes
it visited, so its run gives the trimmed duty of OUTP, OUTN and OUTP − OUTN.

The bench takes the detector's filters as settled, so the RC's time constant and the logic's
waits are left out, and the comparator as noiseless (its transient noise is not simulated).
It prints the trim each seed reaches, the number of steps and added runs, the common and
differential errors c and d before and after the trim, and the detector's flip points and the
residual (f0 + f1)/2 that the swap leaves.

