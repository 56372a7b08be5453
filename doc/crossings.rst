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
divider, buffer, filter and pump decks take their levels from it at the same crossing.

.. list-table::
   :header-rows: 1

   * - Block
     - Deck
     - Conditions at the crossing
   * - ring, DAC, mirror, gm
     - dco_tuning
     - codes 0, 256, 448, 512, 768 and 1023, each at VCTRL = VMID, 0.2 V, VCAL and 0.45 V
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
   * - sscp
     - sscp_dc
     - VMID of the crossing. The detector's common mode stays at the deck's 0.25 V and the bias
       is the deck's ideal 5 µA.
   * - sspd
     - sspd_cin
     - as written

The limits come from the specification where it has a row (the DCO's range and fine span) and
otherwise from the plan or the deck. The divider must divide by 16 at both ends of the range.
The DAC's current must be within 0.1 % of its final value by the end of the BIAS state, which
is 256 reference cycles (1.024 µs) after EN. The pulser's aperture and window must both be
present, with the window opening after the hold. The pump's gain times rscale must stay within
±15 % of tt, since the plan holds g_cp·R over the passive spread and leaves ±15 % for K_pd,
g_cp and T_cp together. The filter's leakage in hold must stay below 2 nA. The plan's pump window
of 0.2 to 0.4 ns, the pump's linear range of 0.5 V and the buffer's duty cycle of 50 ± 3 % (a
stretch row) are judged as well. Rows with no limit are printed for comparison.

Running it
----------

``make crossings`` runs every crossing and prints the table. ``make crossings CROSSINGS=ss_cold``
runs one, and ``make crossings-table`` prints the table of the last runs again. The command is
not part of CI and takes about 50 CPU minutes, or about 25 minutes on two cores. Each crossing
has its own run folder under ``build/crossings/`` with its header, logs, deck copies and
``record.json``, and runs one ngspice job at a time. At most two crossings run at once. The
table is also written to ``build/crossings/table.txt`` and ``table.rst``, and the command exits
with an error when any row fails.

A deck whose parameters are set at the crossing runs as a copy in the run folder, with the
values in a last ``.param`` line and its includes pointed back at ``blocks/``. Where ngspice
finds no operating point, the deck is run once more with rshunt = 1 GOhm, as every sign-off
bench is. Its "run ended cleanly" row still fails, and its figures are those of the retry. The
retry draws about 0.3 nA from every node, so its leakage figures are dropped and fail.

Results
-------

The figures are from the schematic. They come from one run of ``make crossings`` on the blocks
of commit 1fa110b (the blocks that ``ff3a5f9`` carries unchanged). ss_cold was run again alone,
by ``python3 benches/blocks/crossings.py one ss_cold``, once the rshunt retry was in, and the
table was then printed by ``make crossings-table``. The five runs took 49.4 CPU minutes in all.
"—" marks a figure that the run did not give.

===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================
Run              Measure                                         Limit                     tt         ss_cold      ff_hot_low  ss_passives_low  ff_passives_high
===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================
dco_tuning       run ended cleanly                               yes                       yes        no FAIL      yes         yes              no FAIL
dco_tuning       tuning points measured, of 24                   24 ± 1 % (deck)           24         23 FAIL      24          24               23 FAIL
dco_tuning       f at code 0, VMID (GHz)                         ≤ 3.25 (spec)             2.107      1.442        2.713       1.988            1.375
dco_tuning       f at code 1023, VMID (GHz)                      ≥ 6.25 (spec)             9.266      7.594        9.753       7.555            7.463
dco_tuning       smallest fine span of the complete codes (MHz)  ≥ 150 (spec)              312        281          207         148 FAIL         389
dco_tuning       code of the smallest span                                                 1023       1023         1023        1023             1023
dco_tuning       lowest f measured (GHz)                                                   1.491      1.442        2.195       1.627            1.375
dco_tuning       highest f measured (GHz)                                                  9.410      7.724        9.857       7.632            7.653
dco_tuning       fine gain VMID to VCAL, lowest (GHz/V)                                    1.31       1.28         0.81        0.59             1.81
dco_tuning       fine gain VMID to VCAL, highest (GHz/V)                                   4.40       3.51         3.80        2.86             4.11
dco_enable       run ended cleanly                               yes                       yes        yes          yes         yes              yes
dco_enable       ring current within 0.1 % after EN (us)         ≤ 1.024 (BIAS state)      0.962      1.170 FAIL   0.779       0.587            1.453 FAIL
dco_enable       ring current within 1 % after EN (us)                                     0.664      0.822        0.524       0.400            1.014
dco_enable       IB_DAC at 90 % after EN (ns)                                              4.7        6.2          3.3         3.0              5.4
dco_enable       VMID (V)                                                                  0.324      0.308        0.306       0.300            0.344
dco_enable       VCAL - VMID (mV)                                                          98.2       93.4         92.8        91.0             104.2
dco_enable       ring current at code 448 (mA)                                             4.41       3.02         5.47        3.87             2.87
div16_tran_low   run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              rshunt FAIL
div16_tran_low   DIV16 period at the lowest f (ring cycles)      16 ± 1 % (÷16)            16.000     16.000       16.000      16.000           16.000
div16_tran_low   next DIV16 period at the lowest f               16 ± 1 % (÷16)            16.000     16.000       16.000      16.000           16.000
div16_tran_high  run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              yes
div16_tran_high  DIV16 period at the highest f (ring cycles)     16 ± 1 % (÷16)            16.005     16.005       15.995      15.998           16.004
div16_tran_high  next DIV16 period at the highest f              16 ± 1 % (÷16)            16.003     16.003       15.998      15.999           16.002
div16_tran_high  divider power at the highest f (uW)                                       18.0       12.3         19.2        13.2             17.4
outbuf_tran      run ended cleanly                               yes                       yes        yes          yes         yes              yes
outbuf_tran      buffer output f, 6.25 GHz in (GHz)              6.25 ± 1 % (input)        6.251      6.258        6.250       6.250            6.253
outbuf_tran      buffer swing at 100 fF (V)                                                0.715      0.677        0.680       0.676            0.751
outbuf_tran      OUTP duty (%)                                   47 to 53 (stretch)        50.9       50.6         50.6        50.6             50.6
outbuf_tran      OUTN duty (%)                                   47 to 53 (stretch)        50.7       50.5         50.6        50.5             50.5
outbuf_tran      buffer power (uW)                                                         860        861          699         653              1115
pulser_window    run ended cleanly                               yes                       yes        yes          yes         yes              yes
pulser_window    aperture SMP (ps)                               present                   43.3       49.0         44.2        62.0             31.5
pulser_window    pump window CPEN (ps)                           present                   298        417          216         297              324
pulser_window    SMP falling to CPEN rising (ps)                 ≥ 0 (after hold)          14.0       16.5         13.9        19.8             9.9
pulser_window    pump window against the plan (ps)               200 to 400 (plan)         298        417 FAIL     216         297              324
pulser_window    REF to SMP rising (ps)                                                    35.6       41.9         34.3        47.7             27.2
sspd_cin         run ended cleanly                               yes                       yes        yes          yes         yes              yes
sspd_cin         input C in hold (fF)                                                      0.206      0.204        0.210       0.204            0.209
sspd_cin         input C in track (fF)                                                     3.52       2.86         3.36        2.70             4.46
sscp_dc          run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              yes
sscp_dc          pump gain at TRIM 5 (uS)                                                  9.36       9.99         11.01       10.79            8.15
sscp_dc          g_cp x rscale against tt                        within ±15% of tt (plan)  +0.0%      +28.0% FAIL  -5.9%       -7.8%            +4.4%
sscp_dc          pump linear range, 10 % (V)                     ≥ 0.5 (plan)              0.25 FAIL  0.10 FAIL    0.30 FAIL   0.25 FAIL        0.25 FAIL
sscp_dc          gain TRIM 15 / TRIM 0                                                     4.62       3.05         4.92        4.30             4.88
sscp_dc          gain with BOOST / without                                                 3.67       3.65         3.55        3.11             3.80
sscp_dc          pump output at zero input (uA)                                            0.392      0.113        0.717       0.469            0.447
sscp_dc          pump leakage, window closed (nA)                present                   0.005      — FAIL       0.032       0.020            0.006
lpf_leak         run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              yes
lpf_leak         C1 leakage in hold (nA)                         ≤ 2 (plan)                0.0051     — FAIL       0.0084      0.0041           0.0090
lpf_leak         leakage in track (nA)                           present                   0.0256     — FAIL       0.0920      0.0681           0.0193
lpf_leak         zero branch R, lowest (kOhm)                                              4.93       5.96         4.05        4.45             5.51
all              CPU minutes                                                               10.0       10.2         9.6         9.2              10.3
===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================

Failures
--------

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Measure
     - Figure
     - Cause
   * - ring, DAC, mirror, gm
     - ss_passives_low
     - fine span at code 1023
     - 148 MHz against the specification's 150 MHz
     - The fine transconductor's output swings 0.093 mA over VCTRL 0.2 to 0.45 V, against
       0.146 mA at tt, while the ring's gain per mA is unchanged (0.67 against 0.68 GHz/mA). At
       0.2 V it still sources 0.027 mA, so it does not reach the bottom of its range.
   * - bias, DAC
     - ss_cold, ff_passives_high
     - DAC current within 0.1 % after EN
     - 1.17 and 1.45 µs against 1.024 µs
     - Not shown. Both misses are at −40 °C, and the larger one has R and C at 1.2. The 1 %
       point comes at 0.82 and 1.01 µs. The search would start on a DAC that is still settling.
   * - pump
     - ss_cold
     - g_cp·rscale against tt
     - +28 %
     - Not shown beyond the figures. TRIM 15 over TRIM 0 also falls from 4.6 to 3.1, so the
       trim covers less than the 0.5 to 2 times of the plan. This run needed rshunt.
   * - pump
     - every run, tt too
     - linear range at 10 %
     - 0.10 V at ss_cold, 0.25 to 0.30 V elsewhere, against 0.5 V
     - The input pair's sources reach VDD, as already noted under Detector and pump in the
       design failures and on the pending list.
   * - pulser
     - ss_cold
     - pump window
     - 417 ps against the plan's 0.2 to 0.4 ns
     - Not shown beyond the figures. The window's spread over the corners (190 to 438 ps) is
       already on the pending list.
   * - div16, lpf, pump
     - ss_cold (div16 at both ends, lpf, pump), ff_passives_high (div16 at the low end)
     - run ended cleanly
     - no operating point
     - At −40 °C ngspice finds no operating point for decks without rshunt (gmin and source
       stepping fail). With rshunt the divider divides by 16 at both ends. The filter's and the
       pump's leakage at ss_cold is therefore not measured.
   * - ring
     - ss_cold, ff_passives_high
     - tuning points measured
     - 23 of 24
     - At code 0 with VCTRL at 0.2 V the ring makes fewer than 6 cycles between 2.5 and 7 ns.
       A 20 ns run of that point alone gives 1.00 GHz at ss_cold and 0.88 GHz at
       ff_passives_high, so the ring runs, and the span at code 0 is far above 150 MHz. The
       divider was run at the lowest point measured, which is f(0) at VMID, where the search
       starts.

No block stopped working at any crossing. The DCO's range holds everywhere. f(0) at VMID is
2.71 GHz at ff_hot_low, the crossing closest to the 3.25 GHz limit (design review, DR-2), and f(1023) is
7.56 GHz at ss_passives_low. The filter's hold leakage is at most 9 pA where it was measured,
far below 2 nA, with gate tunnelling on, because the hand decks keep the kit's igcmod = 1.

What was not run
----------------

The decks sscp_tran and sspd_kpd were not run, since their ring edges are placed for the
pulser's timing at tt and would sample off the crossing elsewhere. The detector's gain is
therefore not covered at the crossings. dco_standby, div16_enable and outbuf_enable are longer
decks of blocks already covered and were not run. No crossing was run with mismatch or with the
wire loads doubled, and no deck ran the whole loop.

Rerun on the blocks of commit 3f79735
-------------------------------------

``make crossings`` was run again on the blocks of commit 3f79735, which carry the track-and-hold
that settles fully, the pump window that runs to the next REF edge, the pump at a twelfth of its
current with the two-segment trim, and the DAC's gate-line filter with its bypass. The five runs
took 61.8 CPU minutes. The figures are from the schematic. The DAC's units were split into 16
two-fin devices afterwards (commit a797fad), with the same fins and currents; ``make crossings``
has not been run on that DAC.

===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================
Run              Measure                                         Limit                     tt         ss_cold      ff_hot_low  ss_passives_low  ff_passives_high
===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================
dco_tuning       run ended cleanly                               yes                       yes        no FAIL      yes         yes              no FAIL
dco_tuning       tuning points measured, of 24                   24 ± 1 % (deck)           24         23 FAIL      24          24               23 FAIL
dco_tuning       f at code 0, VMID (GHz)                         ≤ 3.25 (spec)             2.103      1.440        2.710       1.983            1.374
dco_tuning       f at code 1023, VMID (GHz)                      ≥ 6.25 (spec)             9.260      7.590        9.754       7.551            7.460
dco_tuning       smallest fine span of the complete codes (MHz)  ≥ 150 (spec)              312        281          207         149 FAIL         390
dco_tuning       code of the smallest span                                                 1023       1023         1023        1023             1023
dco_tuning       lowest f measured (GHz)                                                   1.487      1.440        2.191       1.622            1.374
dco_tuning       highest f measured (GHz)                                                  9.405      7.720        9.857       7.628            7.650
dco_tuning       fine gain VMID to VCAL, lowest (GHz/V)                                    1.31       1.28         0.81        0.59             1.82
dco_tuning       fine gain VMID to VCAL, highest (GHz/V)                                   4.41       3.51         3.81        2.87             4.11
dco_enable       run ended cleanly                               yes                       yes        yes          yes         yes              yes
dco_enable       ring current within 0.1 % after EN (us)         ≤ 1.024 (BIAS state)      0.619      0.940        0.387       0.462            0.895
dco_enable       ring current within 1 % after EN (us)                                     0.471      0.733        0.280       0.338            0.708
dco_enable       IB_DAC at 90 % after EN (ns)                                              204.0      330.5        113.6       126.7            326.5
dco_enable       VMID (V)                                                                  0.324      0.308        0.306       0.300            0.344
dco_enable       VCAL - VMID (mV)                                                          98.2       93.4         92.8        91.0             104.2
dco_enable       ring current at code 448 (mA)                                             4.41       3.02         5.49        3.88             2.87
div16_tran_low   run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              rshunt FAIL
div16_tran_low   DIV16 period at the lowest f (ring cycles)      16 ± 1 % (÷16)            16.000     16.000       16.000      16.000           16.000
div16_tran_low   next DIV16 period at the lowest f               16 ± 1 % (÷16)            16.000     16.000       16.000      16.000           16.000
div16_tran_high  run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              yes
div16_tran_high  DIV16 period at the highest f (ring cycles)     16 ± 1 % (÷16)            16.005     16.005       15.995      15.998           16.004
div16_tran_high  next DIV16 period at the highest f              16 ± 1 % (÷16)            16.003     16.003       15.998      15.999           16.003
div16_tran_high  divider power at the highest f (uW)                                       18.0       12.3         19.2        13.2             17.4
outbuf_tran      run ended cleanly                               yes                       yes        yes          yes         yes              yes
outbuf_tran      buffer output f, 6.25 GHz in (GHz)              6.25 ± 1 % (input)        6.251      6.258        6.250       6.250            6.253
outbuf_tran      buffer swing at 100 fF (V)                                                0.715      0.677        0.680       0.676            0.751
outbuf_tran      OUTP duty (%)                                   47 to 53 (stretch)        50.9       50.6         50.6        50.6             50.6
outbuf_tran      OUTN duty (%)                                   47 to 53 (stretch)        50.7       50.5         50.6        50.5             50.5
outbuf_tran      buffer power (uW)                                                         860        861          699         653              1115
pulser_window    run ended cleanly                               yes                       yes        yes          yes         yes              yes
pulser_window    aperture SMP (ps)                               present                   37.9       41.8         39.7        54.4             27.3
pulser_window    pump window CPEN (ps)                           present                   3936       3928         3934        3910             3953
pulser_window    SMP falling to CPEN rising (ps)                 ≥ 0 (after hold)          15.1       17.8         15.0        21.9             10.7
pulser_window    pump window against the plan (ps)               200 to 400 (plan)         3936 FAIL  3928 FAIL    3934 FAIL   3910 FAIL        3953 FAIL
pulser_window    REF to SMP rising (ps)                                                    77.8       88.5         78.4        107.5            58.2
sspd_cin         run ended cleanly                               yes                       yes        yes          yes         yes              yes
sspd_cin         input C in hold (fF)                                                      0.351      0.346        0.358       0.346            0.356
sspd_cin         input C in track (fF)                                                     2.02       2.05         1.97        1.83             2.21
sscp_dc          run ended cleanly                               yes                       no FAIL    rshunt FAIL  no FAIL     no FAIL          rshunt FAIL
sscp_dc          pump gain at TRIM 5 (uS)                                                  —          —            —           —                —
sscp_dc          g_cp x rscale against tt                        within ±15% of tt (plan)  — FAIL     — FAIL       — FAIL      — FAIL           — FAIL
sscp_dc          pump linear range, 10 % (V)                     ≥ 0.5 (plan)              — FAIL     — FAIL       — FAIL      — FAIL           — FAIL
sscp_dc          gain TRIM 15 / TRIM 0                                                     —          —            —           —                —
sscp_dc          gain with BOOST / without                                                 —          —            —           —                —
sscp_dc          pump output at zero input (uA)                                            —          —            —           —                —
sscp_dc          pump leakage, window closed (nA)                present                   — FAIL     — FAIL       — FAIL      — FAIL           — FAIL
lpf_leak         run ended cleanly                               yes                       yes        rshunt FAIL  yes         yes              yes
lpf_leak         C1 leakage in hold (nA)                         ≤ 2 (plan)                0.0051     — FAIL       0.0084      0.0041           0.0090
lpf_leak         leakage in track (nA)                           present                   0.0256     — FAIL       0.0920      0.0681           0.0193
lpf_leak         zero branch R, lowest (kOhm)                                              4.93       5.96         4.05        4.45             5.51
all              CPU minutes                                                               11.7       14.5         10.9        10.4             14.3
===============  ==============================================  ========================  =========  ===========  ==========  ===============  ================

What changed, and what the rerun leaves open:

- The DAC's current now settles within the BIAS state at every crossing (0.94 µs at ss_cold
  and 0.90 µs at ff_passives_high against 1.024 µs), because FAST bypasses the gate-line filter.
- The pump window is 3.91 to 3.95 ns at every crossing, within 0.6 % of tt. The table still
  judges it against the first plan's 0.2 to 0.4 ns, so those five rows fail on a limit that no
  longer applies.
- The table could not read the pump's hand deck, whose output changed with the pump (it now
  prints the transfer at TRIM 0, 7, 8 and 15), so the sscp_dc rows give no figure. The pump's
  transfer was measured at the crossings on its own deck while it was repaired (doc/failures.rst,
  pump offset growing with temperature): the zero-current input stays within ±0.035 V and the
  gain at TRIM 0 within 0.129 to 0.196 µA/V at ss −40 °C, ss 125 °C, ff −40 °C and ff 125 °C at
  0.665 V.
- The fine span at code 1023 with ss devices and passives at 0.8 is 149 MHz against 150 MHz, as
  before. It is not mended and stays in the pending list.
- At −40 °C the divider, filter and pump decks still need rshunt to find an operating point, and
  the tuning deck misses one slow point at code 0, as before.
