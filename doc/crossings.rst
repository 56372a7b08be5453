Crossing runs
=============

The three sign-off corners move process, supply, temperature and passives together. ss has slow
devices at 0.665 V and 125 °C with R and C at 1.2, and ff has fast devices at 0.735 V and
−40 °C with R and C at 0.8. The specification's ranges (0.665 to 0.735 V, −40 to 125 °C,
passives ±20 %) also allow combinations that neither corner reaches, and some of them are harder
on a block than either corner. Before the corners count as closed, we run the shortest hand deck
of each block once at four such crossings, with tt beside them as the reference.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - VDD (V)
     - Temperature (°C)
     - rscale, cscale
   * - tt (reference)
     - tt
     - 0.700
     - 25
     - 1.0
   * - ss_cold (slow and cold)
     - ss
     - 0.665
     - −40
     - 1.2
   * - ff_hot_low (fast and hot at low supply)
     - ff
     - 0.665
     - 125
     - 0.8
   * - ss_passives_low (passives against transistors)
     - ss
     - 0.665
     - 125
     - 0.8
   * - ff_passives_high (passives against transistors)
     - ff
     - 0.735
     - −40
     - 1.2

Decks and their conditions
--------------------------

Each block is covered by its shortest hand deck. The DCO's deck runs first, because the
divider, buffer, filter and pump decks take their levels from it at the same crossing, and the
pulser's deck runs before the pump's charge deck, which takes its hold instant.

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Conditions at the crossing
   * - ring, DAC, mirror, gm
     - dco_tuning
     - codes 0, 256, 448, 512, 768 and 1023, each at VCTRL = VMID, 0.2 V, VCAL and 0.45 V. Code
       0 runs for 11 ns and the other codes for 7 ns.
   * - bias, with the DAC
     - dco_enable
     - EN at 50 ns, code 448
   * - div16
     - div16_tran, twice
     - at the lowest and the highest frequency that dco_tuning measured, with that point's VRING
       as the supply of the ring-like source
   * - outbuf
     - outbuf_tran
     - 6.25 GHz, with VRING interpolated at 6.25 GHz on the tuning curve at VMID
   * - lpf
     - lpf_leak
     - VMID and VCAL of the crossing
   * - pulser
     - pulser_window
     - as written
   * - sspd
     - sspd_cin
     - as written
   * - sscp
     - sscp_dc
     - VMID of the crossing. The detector's common mode stays at the deck's 0.25 V and the bias
       is the deck's ideal 5 µA.
   * - pulser, sspd and sscp together
     - sscp_tran
     - a 6.25 GHz ring-like edge (0.5 V in 25 ps through 200 Ω) at five delays 4 ps apart,
       centred on the crossing's own hold instant from pulser_window. VCTRL is held at the
       deck's 0.325 V and the pump has the deck's ideal 5 µA.

The limits come from the specification where it has a row (the DCO's range and fine span) and
otherwise from the plan, the loop design, the design review or the deck. The divider must divide
by 16 at both ends of the range. The DAC's current must be within 0.1 % of its final value by
the end of the BIAS state, which is 512 reference cycles (2.048 µs) after EN. The runs below
were judged against the 256 cycles (1.024 µs) that BIAS lasted then, on the blocks before the
gate line's mend; on the mended blocks the enable deck alone was run, at the corners and at two
crossings (design failures, the DAC current drifted after FAST fell). The pulser's
aperture and window must both be present, the window must open after the hold and close before
the next aperture opens, and SMP and CPEN must stay below 1 mV in standby (design review, R3-6).
The pump window runs from the hold to the next REF edge, so the loop design takes it as the
period less a few gate delays. It must stay within 2 % of tt, because the trim can't see it and it
shares the ±15 % that the plan leaves after the trim with K_pd and g_cp. The pump's gain at TRIM 0
times rscale must stay within ±15 % of tt, since the plan holds g_cp·R over the passive spread.
The pump's charge a cycle per picosecond of the ring edge (sscp_tran), which carries the
detector's settling, g_cp and T_cp together, must also stay within ±15 % of tt once it is
multiplied by rscale. The filter's leakage in hold must stay below 2 nA. The pump's linear range
of 0.5 V and the buffer's duty cycle of 50 ± 3 % (a stretch row) are judged as well. Rows with
no limit are printed for comparison.

The pump's charge deck drives the detector from an ideal edge of fixed slope, so its held slope
is that of the track-and-hold on a 40 mV/ps edge and not the ring's own. K_pd on the ring's edge
is in the model bench's fit at the three sign-off corners.

Running it
----------

``make crossings`` runs every crossing and prints the table. ``make crossings CROSSINGS=ss_cold``
runs one, ``JOBS=1`` runs one crossing at a time (two by default, one core each), and
``make crossings-table`` prints the table of the last runs again. The command is not part of CI.
Each crossing has its own run folder under ``build/crossings/`` with its header, logs, deck
copies and ``record.json``, and runs one ngspice job at a time. The table is also written to
``build/crossings/table.txt`` and ``table.rst``, and the command exits with an error when any
row fails.

Every deck runs as a copy in the run folder, with the values set at the crossing in a last
``.param`` line. The copy includes the merged blocks, which the runner writes into the
``merged/`` subfolder of the run folder (see Merged blocks below), and any other include that
the run folder does not hold is pointed back beside the deck. div16_tran, lpf_leak, sscp_dc and
sscp_tran set rshunt = 1 GOhm themselves, because at −40 °C they find no operating point without
it (design failures, Hand decks find no operating point at −40 °C). The filter's and the pump's
leakage and the pump's output at zero input are each solved at 1 and 0.5 GOhm and carried on to
no shunt. Where any other deck finds no operating point, the runner runs it once more with
rshunt = 1 GOhm. Its "run ended cleanly" row still fails, its figures are those of the retry,
and its leakage figures are dropped and fail.

Merged blocks
-------------

The drawn DCO blocks are mostly parallel instances (bias, dac, gm, mirror and ring hold 1271
device lines), and a transient of them with ngspice is slow. In ``make crossings`` on the drawn
blocks, dco_tuning did not finish within the runner's 3600 s at tt or at ss_cold, and the decks
that take their levels from it never ran. The runner therefore gives each deck the blocks as
the whole-deck benches include the netlist. In every subcircuit a group of
equal devices with equal terminals becomes one device with m set to the group's size. The
hand decks carry no threshold offsets, so no group has one to average.

The DAC is treated according to the deck's code. A deck that keeps its code through the run
gets the DAC written for that code, so the unary units that are on form one group and those
that are off another, and each group merges to one switch and one unit device. The code is the
run's ``code`` parameter where it is given (``--param code=N``), and otherwise the deck's own
``.param code=``. The deck's unary lines must then follow the code as the hand decks' own
sources do (``Vt0 T0 VSS {floor(code/32) > 0.5 ? vdd : 0}`` and so on), because inside the
written DAC every unit of one level sits on the first line of that level. A deck that changes
the code between analyses, by ``alterparam code`` or by an ``alter`` of a code line's source,
gets the DAC merged unit by unit (16 devices to one) without the code, as dco_tuning does. The
runner stops with an error where a static deck gives no usable code or drives a unary line
otherwise.

.. list-table::
   :header-rows: 1

   * - Deck
     - DAC in its run
     - Merged copies in ``merged/``
   * - dco_enable, dco_standby
     - written for code 448
     - bias, dac_code448, gm, mirror, and ring for dco_standby
   * - dco_tuning
     - merged by unit
     - bias, dac, gm, mirror, ring
   * - every other deck
     - none
     - the blocks that it includes

The deck files keep their includes of the drawn blocks, so a deck still runs by hand on them.
For that run, ``python3 sim/blocks/header.py CORNER FOLDER`` writes the corner header and
``.spiceinit`` into a folder, and a copy of the deck with its ``../../blocks/`` includes made
absolute runs there with ``ngspice -b``. Note that ngspice looks for a relative include in its
working folder first, and from a folder two levels under ``build/`` the deck's
``../../blocks/`` is ``build/blocks/``, so nothing may be written there.

The merge was checked on dco_enable (code 448) at tt, drawn and through the runner, from the
work tree on top of 8279e0b:

.. code-block:: sh

   python3 sim/blocks/header.py tt build/handcheck/drawn
   sed "s#^\.include \.\./\.\./blocks/#.include $PWD/blocks/#" \
       sim/blocks/dco_enable.sp > build/handcheck/drawn/dco_enable_drawn.sp
   (cd build/handcheck/drawn && ngspice -b dco_enable_drawn.sp > dco_enable_drawn.log)
   python3 sim/blocks/run.py tt dco_enable --out build/handcheck/merged

Beside these, the runner's copy was run once with the DAC merged by unit, as dco_tuning gets
it (``merged/dac.sp`` in place of ``merged/dac_code448.sp``), and both the drawn and the merged
copy once more with ``.options rshunt=1e12`` added before ``.end``. The deck's own rshunt is
1 GOhm. The times are from t = 0, and EN rises at 50 ns. The figures are from the schematic.

.. list-table::
   :header-rows: 1

   * - Measure
     - drawn
     - merged, DAC for 448
     - merged, DAC by unit
     - drawn, rshunt 1 TOhm
     - merged, rshunt 1 TOhm
   * - device lines
     - 1248
     - 56
     - 114
     - 1248
     - 56
   * - supply current with EN low, idd_off_ua (µA)
     - 2.097
     - 0.242
     - 0.519
     - 0.1568
     - 0.1574
   * - ring current at 3 µs, iring_ma (mA)
     - 4.4174
     - 4.4111
     - 4.4112
     - 4.41095
     - 4.41094
   * - IB_DAC at 3 µs (V)
     - 0.51653
     - 0.51631
     - 0.51631
     - 0.516302
     - 0.516302
   * - IB_DAC at 90 %, t_ibdac_10pct (ns)
     - 253.99
     - 254.42
     - 254.42
     - 254.446
     - 254.445
   * - ring current within 1 %, t_1pct (ns)
     - 520.51
     - 521.36
     - 521.36
     - 521.405
     - 521.406
   * - ring current within 0.1 %, t_01pct (ns)
     - 668.32
     - 669.49
     - 669.50
     - 669.61
     - 669.57
   * - VMID, VCAL (V)
     - 0.324010, 0.422195
     - 0.324010, 0.422195
     - 0.324010, 0.422195
     - 0.324016, 0.422202
     - 0.324016, 0.422202
   * - supply current at 3 µs, idd_on (mA)
     - 5.8275
     - 5.8185
     - 5.8186
     - 5.81820
     - 5.81819
   * - ngspice CPU (s)
     - 405
     - 17
     - 39
     - 435
     - 17

At the deck's 1 GOhm the drawn deck draws 1.9 µA more with EN low and its ring current is 0.14 %
higher. This is the shunt and not the merge. ngspice puts rshunt on the internal nodes of every
device as well (in a test deck, four parallel PMOS at 0.7 V drew 2.1 nA more than one with m=4),
and the drawn deck has 22 times the devices. With the shunt at 1 TOhm the two copies agree
within 0.4 % in the off current, 0.0002 % in the ring current and 0.04 ns in the settling times.
The merged deck is therefore the nearer of the two to the circuit without a shunt. The DAC
merged by unit gives the figures of the DAC written for the code, apart from its own shunt share
with EN low.

Results
-------

The figures are from the schematic. tt and ss_cold come from ``make crossings CROSSINGS="tt
ss_cold"`` on the work tree on top of 8279e0b, with the merged blocks, two crossings side by side
(``JOBS=2``) and one ngspice job each. The table is the output of ``make crossings-table
CROSSINGS="tt ss_cold"`` after that run. ff_hot_low, ss_passives_low and ff_passives_high were
not rerun. Their figures are those of the run of commit b141c87 (Earlier runs), which was made
on the blocks of commit a797fad, before the DCO's blocks were drawn as parallel instances.

.. list-table::
   :header-rows: 1

   * - Crossing
     - CPU minutes
     - of it dco_tuning
     - Wall minutes
   * - tt
     - 14.7
     - 10.1
     - 14.7
   * - ss_cold
     - 21.8
     - 16.7, its first run and the retry
     - 21.8
   * - the whole command
     - 36.4
     -
     - 21.9

The CPU minutes are the runner's ``cpu_s`` of every deck in ``build/crossings/NAME/record.json``,
and the wall minutes run from a crossing's header to its last record.

Every deck ran to its end at both crossings. At ss_cold one of dco_tuning's 24 transients (code
1023 at VCTRL = 0.2 V) found no operating point, with every node of the Newton iteration at NaN.
The runner then ran the deck once more with rshunt = 1 GOhm, as it does for any deck without an
operating point. The retry measured that point and lost the last one (code 1023 at 0.45 V) in
the same way, and the table holds the retry's 23 points. So the points row and the run row fail.
Code 1023 is therefore not complete at ss_cold, and the smallest fine span of the complete codes
(340 MHz at code 768) leaves out the code that was the narrowest in the earlier run (280 MHz at
code 1023). The cause was not looked into.

The command was run twice. In the first run the table's reader took the failed point's row,
which ngspice prints with empty values, as garbled, so ss_cold ran none of the decks that take
their levels from dco_tuning. The reader now leaves such a row out as a missing point, and the
figures are those of the second run, in which every deck of both crossings ran. The first run
took 19 wall minutes, and every figure that it gave is the same in the second run.

Against the run of commit b141c87, every figure at tt and ss_cold is within 0.6 % (the droop
over the hold and the pump's leakage within 3 %), apart from the ss_cold span above and the
filter's leakage. The filter's leakage in hold and in track is 2.4 to 3.2 times that of the
earlier run, whose filter did not yet have the direct preset gate on C1 (commit a7c18f1), and
stays far below the 2 nA limit.

===============  ==================================================  ==============================  ======  =======
Run              Measure                                             Limit                           tt      ss_cold
===============  ==================================================  ==============================  ======  =======
dco_tuning       run ended cleanly                                   yes                             yes     no FAIL
dco_tuning       tuning points measured, of 24                       24 ± 1 % (deck)                 24      23 FAIL
dco_tuning       f at code 0, VMID (GHz)                             ≤ 3.25 (spec)                   2.103   1.438
dco_tuning       f at code 1023, VMID (GHz)                          ≥ 6.25 (spec)                   9.261   7.575
dco_tuning       smallest fine span of the complete codes (MHz)      ≥ 150 (spec)                    313     340
dco_tuning       code of the smallest span                                                           1023    768
dco_tuning       lowest f measured (GHz)                                                             1.487   0.996
dco_tuning       highest f measured (GHz)                                                            9.405   7.695
dco_tuning       fine gain VMID to VCAL, lowest (GHz/V)                                              1.31    1.29
dco_tuning       fine gain VMID to VCAL, highest (GHz/V)                                             4.41    3.51
dco_enable       run ended cleanly                                   yes                             yes     yes
dco_enable       ring current within 0.1 % after EN (us)             ≤ 1.024 (BIAS state)            0.619   0.941
dco_enable       ring current within 1 % after EN (us)                                               0.471   0.734
dco_enable       IB_DAC at 90 % after EN (ns)                                                        204.4   331.3
dco_enable       VMID (V)                                                                            0.324   0.308
dco_enable       VCAL - VMID (mV)                                                                    98.2    93.4
dco_enable       ring current at code 448 (mA)                                                       4.41    3.02
div16_tran_low   run ended cleanly                                   yes                             yes     yes
div16_tran_low   DIV16 period at the lowest f (ring cycles)          16 ± 1 % (÷16)                  16.000  16.000
div16_tran_low   next DIV16 period at the lowest f                   16 ± 1 % (÷16)                  16.000  16.000
div16_tran_high  run ended cleanly                                   yes                             yes     yes
div16_tran_high  DIV16 period at the highest f (ring cycles)         16 ± 1 % (÷16)                  16.005  16.005
div16_tran_high  next DIV16 period at the highest f                  16 ± 1 % (÷16)                  16.003  16.003
div16_tran_high  divider power at the highest f (uW)                                                 18.0    12.3
outbuf_tran      run ended cleanly                                   yes                             yes     yes
outbuf_tran      buffer output f, 6.25 GHz in (GHz)                  6.25 ± 1 % (input)              6.251   6.258
outbuf_tran      buffer swing at 100 fF (V)                                                          0.715   0.677
outbuf_tran      OUTP duty (%)                                       47 to 53 (stretch)              50.9    50.6
outbuf_tran      OUTN duty (%)                                       47 to 53 (stretch)              50.7    50.5
outbuf_tran      buffer power (uW)                                                                   860     861
pulser_window    run ended cleanly                                   yes                             yes     yes
pulser_window    aperture SMP (ps)                                   present                         37.9    41.8
pulser_window    pump window CPEN (ps)                               present                         3936    3928
pulser_window    pump window against tt                              within ±2% of tt (loop design)  +0.00%  -0.20%
pulser_window    SMP falling to CPEN rising (ps)                     ≥ 0 (after hold)                15.1    17.8
pulser_window    CPEN falling to the next SMP rising (ps)            ≥ 0 (before the next sample)    10.7    12.0
pulser_window    REF to SMP falling (ps)                                                             77.8    88.5
pulser_window    SMP and CPEN in standby, highest (mV)               ≤ 1 (design review)             0.79    0.64
sspd_cin         run ended cleanly                                   yes                             yes     yes
sspd_cin         input C in hold (fF)                                                                0.351   0.346
sspd_cin         input C in track (fF)                                                               2.02    2.05
sscp_dc          run ended cleanly                                   yes                             yes     yes
sscp_dc          pump gain at TRIM 0 (uS)                                                            0.1576  0.1369
sscp_dc          g_cp x rscale against tt                            within ±15% of tt (plan)        +0.0%   +4.3%
sscp_dc          pump linear range at TRIM 0, 10 % (V)               ≥ 0.5 (plan)                    0.50    0.50
sscp_dc          gain TRIM 7 / TRIM 0                                                                2.23    2.24
sscp_dc          gain TRIM 8 / TRIM 0                                                                2.50    2.50
sscp_dc          gain TRIM 15 / TRIM 0                                                               5.57    5.60
sscp_dc          gain with BOOST / without, TRIM 0                                                   5.99    5.99
sscp_dc          gain with BOOST / without, TRIM 8                                                   5.98    5.98
sscp_dc          input for zero output, TRIM 0 (mV)                                                  -6.9    -4.0
sscp_dc          pump leakage, window closed (nA)                    present                         0.0048  0.0033
sscp_tran        run ended cleanly                                   yes                             yes     yes
sscp_tran        pump charge a cycle per ps of earlier edge (fC/ps)                                  0.0270  0.0244
sscp_tran        charge per ps x rscale against tt                   within ±15% of tt (plan)        +0.0%   +8.6%
sscp_tran        pump charge a cycle per V held (fC/V)                                               0.631   0.662
sscp_tran        held slope over the source edge's slope                                             1.071   0.924
sscp_tran        edge delay of zero held difference (ps)                                             87.2    95.1
sscp_tran        held difference change over the hold, largest (mV)                                  1.31    1.25
sscp_tran        pulser, detector and pump supply current (uA)                                       9.81    9.04
lpf_leak         run ended cleanly                                   yes                             yes     yes
lpf_leak         C1 leakage in hold (nA)                             ≤ 2 (plan)                      0.0156  0.0084
lpf_leak         leakage in track (nA)                               present                         0.0648  0.0416
lpf_leak         zero branch R, lowest (kOhm)                                                        4.93    5.96
all              CPU minutes                                                                         14.7    21.8
===============  ==================================================  ==============================  ======  =======

Failures
--------

The first row is from the present run. The others are from the run of commit b141c87, at the
crossings that were not rerun.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Measure
     - Figure
     - Cause
   * - ring, DAC, mirror, gm
     - ss_cold
     - tuning points measured, and the run ended cleanly
     - 23 of 24, and no
     - One transient of code 1023 found no operating point, first at VCTRL = 0.2 V and in the
       retry with rshunt at 0.45 V (Results). Not looked into.
   * - ring, DAC, mirror, gm
     - ss_passives_low
     - fine span at code 1023
     - 149 MHz against the specification's 150 MHz
     - The fine transconductor's output swings 0.093 mA over VCTRL 0.2 to 0.45 V, against
       0.146 mA at tt, while the ring's gain per mA is unchanged (0.67 against 0.69 GHz/mA). At
       0.2 V it still sources 0.027 mA, so it does not reach the bottom of its range. Not mended.
   * - pulser, sspd and sscp
     - ss_passives_low
     - pump charge a cycle per ps, times rscale, against tt
     - −20.6 % against ±15 %
     - The held slope is 0.925 of the source edge's against 1.071 at tt (−13.6 %), and the
       charge per volt held times rscale is 0.580 fC/V against 0.631 (−8.1 %). The pump's DC
       gain times rscale is −7.2 %. The same held slope (0.924) comes with ss devices at
       −40 °C, where passives at 1.2 leave the product at +8.9 %. Not mended. The model bench
       was tried at this crossing (``signoff sim signoff/vioclk.toml model --corner ss --at
       rscale=0.8 --at cscale=0.8``) and stopped in its fit, because at code 0 the ring's
       periods still spread by 10.9 % after the fit's 0.6 ns of settling. Whether the
       bandwidth row holds there is therefore not known.
   * - sscp
     - ff_hot_low, ss_passives_low
     - linear range at TRIM 0, 10 %
     - 0.45 and 0.40 V against the plan's 0.5 V
     - Not shown beyond the figures. Both crossings are at 125 °C and 0.665 V, and the pump's
       non-linearity at the ends of the detector's swing is an open design failure (Detector
       and pump). At tt and at both −40 °C crossings the range reaches the sweep's 0.5 V.

What was not run
----------------

sspd_kpd was not run, since its ring edges are placed for the pulser's timing at tt. The
detector's gain on the ring's own edge is therefore not covered at the crossings. sscp_tran
covers the detector on an ideal edge of fixed slope. dco_standby, div16_enable and
outbuf_enable are longer decks of blocks already covered and were not run. No crossing was run
with mismatch or with the wire loads doubled, no deck ran the whole loop, and neither the model
nor the loop bench was run at a crossing.

ff_hot_low, ss_passives_low and ff_passives_high were not rerun on the merged blocks, and no
crossing was run on the drawn blocks of the DCO. The only run of the drawn blocks is the check
of dco_enable at tt in Merged blocks.

Earlier runs
------------

Run of commit b141c87
~~~~~~~~~~~~~~~~~~~~~

This run gave the figures of ff_hot_low, ss_passives_low and ff_passives_high above. It is
``make crossings`` on commit b141c87, whose blocks are those of commit a797fad (the DAC units of
16 two-fin devices). It was run as two invocations of one core each, ``make crossings JOBS=1
CROSSINGS="tt ss_cold ff_hot_low"`` and, 26 minutes later and beside it, ``make crossings JOBS=1
CROSSINGS="ss_passives_low ff_passives_high"``. The table was then printed by ``make
crossings-table``, once the charge per volt held was given three decimals. The five runs took
114.2 CPU minutes, most of it the 24 transients of dco_tuning (17 to 20 minutes a crossing).
Every deck ran to its end as written at every crossing. "—" would mark a figure that a run did
not give.

===============  ==================================================  ==============================  ======  =======  ==========  ===============  ================
Run              Measure                                             Limit                           tt      ss_cold  ff_hot_low  ss_passives_low  ff_passives_high
===============  ==================================================  ==============================  ======  =======  ==========  ===============  ================
dco_tuning       run ended cleanly                                   yes                             yes     yes      yes         yes              yes
dco_tuning       tuning points measured, of 24                       24 ± 1 % (deck)                 24      24       24          24               24
dco_tuning       f at code 0, VMID (GHz)                             ≤ 3.25 (spec)                   2.103   1.440    2.710       1.983            1.374
dco_tuning       f at code 1023, VMID (GHz)                          ≥ 6.25 (spec)                   9.261   7.590    9.754       7.551            7.459
dco_tuning       smallest fine span of the complete codes (MHz)      ≥ 150 (spec)                    312     280      207         149 FAIL         390
dco_tuning       code of the smallest span                                                           1023    1023     1023        1023             1023
dco_tuning       lowest f measured (GHz)                                                             1.487   0.998    2.191       1.622            0.883
dco_tuning       highest f measured (GHz)                                                            9.405   7.720    9.857       7.628            7.650
dco_tuning       fine gain VMID to VCAL, lowest (GHz/V)                                              1.31    1.29     0.80        0.59             1.81
dco_tuning       fine gain VMID to VCAL, highest (GHz/V)                                             4.41    3.51     3.81        2.87             4.11
dco_enable       run ended cleanly                                   yes                             yes     yes      yes         yes              yes
dco_enable       ring current within 0.1 % after EN (us)             ≤ 1.024 (BIAS state)            0.619   0.940    0.387       0.462            0.895
dco_enable       ring current within 1 % after EN (us)                                               0.471   0.733    0.280       0.338            0.708
dco_enable       IB_DAC at 90 % after EN (ns)                                                        204.0   330.5    113.6       126.7            326.5
dco_enable       VMID (V)                                                                            0.324   0.308    0.306       0.300            0.344
dco_enable       VCAL - VMID (mV)                                                                    98.2    93.4     92.8        91.0             104.2
dco_enable       ring current at code 448 (mA)                                                       4.41    3.02     5.49        3.88             2.87
div16_tran_low   run ended cleanly                                   yes                             yes     yes      yes         yes              yes
div16_tran_low   DIV16 period at the lowest f (ring cycles)          16 ± 1 % (÷16)                  16.000  16.000   16.000      16.000           16.000
div16_tran_low   next DIV16 period at the lowest f                   16 ± 1 % (÷16)                  16.000  16.000   16.000      16.000           16.000
div16_tran_high  run ended cleanly                                   yes                             yes     yes      yes         yes              yes
div16_tran_high  DIV16 period at the highest f (ring cycles)         16 ± 1 % (÷16)                  16.005  16.005   15.995      15.997           16.004
div16_tran_high  next DIV16 period at the highest f                  16 ± 1 % (÷16)                  16.003  16.003   15.998      15.999           16.002
div16_tran_high  divider power at the highest f (uW)                                                 18.0    12.3     19.2        13.2             17.4
outbuf_tran      run ended cleanly                                   yes                             yes     yes      yes         yes              yes
outbuf_tran      buffer output f, 6.25 GHz in (GHz)                  6.25 ± 1 % (input)              6.251   6.258    6.250       6.250            6.253
outbuf_tran      buffer swing at 100 fF (V)                                                          0.715   0.677    0.680       0.676            0.751
outbuf_tran      OUTP duty (%)                                       47 to 53 (stretch)              50.9    50.6     50.6        50.6             50.6
outbuf_tran      OUTN duty (%)                                       47 to 53 (stretch)              50.7    50.5     50.6        50.5             50.5
outbuf_tran      buffer power (uW)                                                                   860     861      699         653              1115
pulser_window    run ended cleanly                                   yes                             yes     yes      yes         yes              yes
pulser_window    aperture SMP (ps)                                   present                         37.9    41.8     39.7        54.4             27.3
pulser_window    pump window CPEN (ps)                               present                         3936    3928     3934        3910             3953
pulser_window    pump window against tt                              within ±2% of tt (loop design)  +0.00%  -0.20%   -0.05%      -0.66%           +0.43%
pulser_window    SMP falling to CPEN rising (ps)                     ≥ 0 (after hold)                15.1    17.8     15.0        21.9             10.7
pulser_window    CPEN falling to the next SMP rising (ps)            ≥ 0 (before the next sample)    10.7    12.0     10.9        13.4             8.7
pulser_window    REF to SMP falling (ps)                                                             77.8    88.5     78.4        107.5            58.2
pulser_window    SMP and CPEN in standby, highest (mV)               ≤ 1 (design review)             0.79    0.64     0.96        0.69             0.99
sspd_cin         run ended cleanly                                   yes                             yes     yes      yes         yes              yes
sspd_cin         input C in hold (fF)                                                                0.351   0.346    0.358       0.346            0.356
sspd_cin         input C in track (fF)                                                               2.02    2.05     1.97        1.83             2.21
sscp_dc          run ended cleanly                                   yes                             yes     yes      yes         yes              yes
sscp_dc          pump gain at TRIM 0 (uS)                                                            0.1581  0.1376   0.1891      0.1834           0.1401
sscp_dc          g_cp x rscale against tt                            within ±15% of tt (plan)        +0.0%   +4.5%    -4.3%       -7.2%            +6.4%
sscp_dc          pump linear range at TRIM 0, 10 % (V)               ≥ 0.5 (plan)                    0.50    0.50     0.45 FAIL   0.40 FAIL        0.50
sscp_dc          gain TRIM 7 / TRIM 0                                                                2.23    2.24     2.19        2.19             2.23
sscp_dc          gain TRIM 8 / TRIM 0                                                                2.50    2.50     2.50        2.50             2.50
sscp_dc          gain TRIM 15 / TRIM 0                                                               5.56    5.58     5.48        5.48             5.58
sscp_dc          gain with BOOST / without, TRIM 0                                                   5.99    5.99     5.99        5.99             5.99
sscp_dc          gain with BOOST / without, TRIM 8                                                   5.98    5.98     5.98        5.98             5.99
sscp_dc          input for zero output, TRIM 0 (mV)                                                  -6.9    -4.0     -18.6       -14.1            -6.5
sscp_dc          pump leakage, window closed (nA)                    present                         0.0049  0.0032   0.0342      0.0216           0.0067
sscp_tran        run ended cleanly                                   yes                             yes     yes      yes         yes              yes
sscp_tran        pump charge a cycle per ps of earlier edge (fC/ps)                                  0.0270  0.0245   0.0306      0.0268           0.0239
sscp_tran        charge per ps x rscale against tt                   within ±15% of tt (plan)        +0.0%   +8.9%    -9.4%       -20.6% FAIL      +6.0%
sscp_tran        pump charge a cycle per V held (fC/V)                                               0.631   0.664    0.703       0.725            0.617
sscp_tran        held slope over the source edge's slope                                             1.071   0.924    1.088       0.925            0.968
sscp_tran        edge delay of zero held difference (ps)                                             87.2    95.1     89.0        114.2            69.5
sscp_tran        held difference change over the hold, largest (mV)                                  1.29    1.22     1.24        1.09             1.48
sscp_tran        pulser, detector and pump supply current (uA)                                       9.87    9.09     11.10       10.23            10.12
lpf_leak         run ended cleanly                                   yes                             yes     yes      yes         yes              yes
lpf_leak         C1 leakage in hold (nA)                             ≤ 2 (plan)                      0.0064  0.0026   0.0084      0.0042           0.0089
lpf_leak         leakage in track (nA)                               present                         0.0249  0.0142   0.0926      0.0692           0.0206
lpf_leak         zero branch R, lowest (kOhm)                                                        4.93    5.96     4.05        4.45             5.51
all              CPU minutes                                                                         25.7    23.6     20.9        21.2             22.8
===============  ==================================================  ==============================  ======  =======  ==========  ===============  ================

Near their limits without failing: SMP and CPEN in standby reach 0.96 and 0.99 mV against
1 mV at ff_hot_low and ff_passives_high, and the DAC's current is within 0.1 % after 0.94 µs
with ss devices at −40 °C, against 1.024 µs.

No block stopped working at any crossing. The DCO's range holds everywhere. f(0) at VMID is
2.71 GHz at ff_hot_low, the crossing closest to the 3.25 GHz limit (design review, DR-2), and
f(1023) is 7.46 GHz at ff_passives_high. The divider divides by 16 from 0.88 GHz (code 0 at
VCTRL = 0.2 V, ff_passives_high) to 9.86 GHz. The pump window stays within 0.7 % of tt. The
filter's hold leakage is at most 9 pA and the pump's leakage with the window closed at most
34 pA, far below 2 nA. Both are carried on from the shunts to no shunt (Running it), and the
hand decks keep the kit's gate tunnelling (igcmod = 1).

Runs before it
~~~~~~~~~~~~~~

The first run, on the blocks of commit 1fa110b (49.4 CPU minutes), had the RC pump window and
the earlier pump. Besides the fine span (148 MHz), it found the DAC settling after the BIAS
state at −40 °C (1.17 and 1.45 µs), the pump's gain 28 % above tt with ss devices at −40 °C,
the window at 417 ps against 0.2 to 0.4 ns, and no operating point without rshunt at −40 °C.
The second, on the blocks of commit 3f79735 (61.8 CPU minutes), had the FAST bypass of the
DAC's gate-line filter, which mended the settling, and the pump window that runs to the next REF
edge. Its table could not read the pump's new DC deck and still judged the window against the
first plan's 0.2 to 0.4 ns, and the decks at −40 °C still needed rshunt. Against that run, the
DAC's split into 16 two-fin units (commit a797fad) moves the DCO's and the bias's figures by about
1 % or less, and the longer code-0 transient now measures the lowest point at −40 °C.
