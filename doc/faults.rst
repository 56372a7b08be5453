Planted faults
==============

Each planted fault is a slip that a designer could make in one of the parts that the sign-off
checks, kept as a patch under ``tests/faults/`` and listed as a ``[[fault]]`` entry in the
sign-off configuration. signoff applies the patch to a copy of the project, reruns the row
that the entry names at every corner of that row, and passes only if the row turns from pass
to fail. A crash of the bench is no catch, so each slip must leave the benches running and
move a figure past its limit.

.. list-table::
   :header-rows: 1
   :widths: 14 10 26 12 14 24

   * - Fault
     - Part
     - Slip
     - Row
     - Figure without / with
     - Run
   * - ``filter_c1_value``
     - loop filter (circuit, model row)
     - C1 written as 8 pF in place of 80 pF
     - relock (relock bench at ff and 125 °C), at most 2 µs
     - 1.158 / 3.046 µs
     - relock bench at ff and 125 °C, schematic blocks and model
   * - ``monitor_harmonic_low``
     - lock monitor (logic)
     - the band for a harmonic one channel low ends at 16(N − 1) − 1, not 16(N − 1) + 1
     - logic_failures (logic bench), at most 0
     - 0 / 1 failed cases of 22 (on commit b35b62a; 50 cases now)
     - logic bench, RTL with the models on the committed tt fit
   * - ``mirror_clamp_8_fins``
     - mirror's standby clamp (circuit)
     - the VRING clamp drawn with 8 fins in place of 128
     - the standby bench at ss, which fails where the ring still swings in standby
     - 0 / 380.7 mV of ring swing at code 1023
     - standby bench at ss, schematic
   * - ``flow_status_unconstrained``
     - the logic's SDC (layout)
     - the output delays of rdata, locked and fail left out
     - unconstrained (flow bench), at most 0
     - 0 / 18 endpoints
     - flow bench, routed logic clean and the floorplan's netlist with the fault

How each is caught
------------------

``filter_c1_value``
   The block fit measures R, C1 and C2 from the filter's impedance, so the loop model and the
   real-number filter both get the 8 pF C1 (8.01 pF and 5.05 kΩ in the fit at tt). The zero
   1/(2π R C1) moves up tenfold, from about 0.4 MHz, a ninth of the 3.4 MHz crossover, to
   3.9 MHz, next to the 4.0 MHz crossover that the loop then has. The phase margin of the
   trimmed loop falls from 72° to 34°, and its jitter-transfer peaking rises from 0.76 to
   5.75 dB. The boosted loop in ACQUIRE crosses over six times higher, so it still pulls in, the
   cold lock still takes 12.5 µs, and the bench reaches its loop figures rather than stopping on
   a failed lock. The bandwidth rises too, from 4.67 to 4.78 MHz to 6.59 to 6.69 MHz, which also
   misses the 6 MHz limit at tt, but by far less.

   The entry names the relock row, which catches the same slip at its one corner for about a
   third of the CPU of the model bench at three corners. In standby C1 holds the level the
   loop locked at, and at the ends of VCTRL's range C1's hold leakage is −2.35 nA at the bottom
   and 4.19 nA at the top at ff and 125 °C (leakage deck of the relock bench). On 8 pF in place
   of 80 it droops C1 ten times as far over the 100 µs of standby, so the wake-up starts about
   ten times further off, and the slowest relock rises from 1.158 µs at the top of the range to
   3.046 µs at the bottom (2.998 µs at the top, 0.154 µs at VMID), against the row's 2 µs. With
   C1's leakage taken at VMID alone the slip gives 0.154 µs, inside the row, so only the levels
   at the ends of the range catch it.

``monitor_harmonic_low``
   The monitor takes a count of 16(N ± 1), give or take one, as a harmonic false lock. The slip
   writes the low band with the high band's bounds and their signs flipped, which leaves only
   16(N − 1) − 1 in it. The logic bench's ``harmonic_handover`` case moves the DCO one channel
   down in ACQUIRE, so the loop locks on 24 × 250 MHz at N = 25 and the monitor counts exactly
   384 (a run of that case alone in Icarus with the window counts printed). ACQUIRE then times out after four windows and goes back to SEARCH as an unconfirmed
   lock, and the case fails because the harmonic flag is never set. The case holds the
   frequency check's request and its own harmonic flag low, so the flag can only come from the
   monitor, and it also requires a harmonic event from the monitor itself. On a patched copy of
   commit ad993ba (``signoff sim`` at tt) harmonic_handover failed with the flag not set, and
   so did hop_harmonic_high_235 on its check of the DCO, which was then held to 1 MHz of the
   neighbouring channel and also failed without the fault; the case now holds it to 15 MHz, and
   all 50 cases pass without the fault.

``mirror_clamp_8_fins``
   At code 1023 the DAC's current through the mirror's standby pull-up leaves the outputs'
   gates about 0.1 V below VDD, and at ss and 125 °C the outputs then leak about 0.4 mA into
   VRING. Eight fins of clamp hold VRING only near 0.2 V, where the ring still runs, while at
   tt they hold it at 13 mV, so the slip looks safe at the typical corner. The entry runs the
   standby bench at ss with its own command, under the bench name standby_clamp, which no row
   judges. The standby power row beyond the specification names the standby bench and is open,
   so a run under that name fails without the fault too. The bench fails when P0 − N0 swings
   more than 50 mV in standby.

``flow_status_unconstrained``
   Without output delays, the register read port and the two status outputs are endpoints
   that no constraint reaches. The flow's check after the floorplan lists 18 of them and stops
   the flow before placement, so the bench prints their count and no routed figure: the
   unconstrained row fails on its count and the other flow rows have none. The runs and their
   figures are in the logic layout notes.

Runs
----

Each figure comes from ``signoff sim signoff/vioclk.toml BENCH --corner tt``, run once on a
clone of commit b35b62a with the patch applied and once on a clean clone of it. The figures of
``filter_c1_value`` are from the model, with its parameters fitted to the schematic blocks at
tt (no layout exists). The model bench took 12.3 CPU minutes with the fault and 11.3 without it
(31 ngspice runs each, no rerun), and the logic bench 9.3 and 8.6. Only tt was run for the
filter fault here. When the entry named the peaking row, signoff's own fault run repeated the
model bench at ss and ff as well, about 35 CPU minutes in a whole run; the relock row that it
names now runs the relock bench at its one corner, about 18.

The relock figures of ``filter_c1_value`` are from the whole CI run of ae6f137: its relock
bench at ff and 125 °C (17.5 CPU minutes) and the faults check's run of the same bench on the
copy with the patch applied (18.2 CPU minutes, 16.3 wall minutes), each from the model with its
parameters fitted to the schematic blocks and VMID's fine gain at every level.

The ``mirror_clamp_8_fins`` figure is from ``signoff sim signoff/vioclk.toml standby --corner ss``
on a clone of commit 6c0b30a with the patch applied (the ring swung 380.7 mV at code 1023); the
same bench without it, on the blocks of commit 7d423fd, gave a swing under 1 mV and VRING at
22 mV. With the bench name standby_clamp (commit dc2dd0d), a copy with the patch applied gave
381.1 mV and exit 1, and the clean tree a swing of 0 mV and exit 0. The flow fault's run is described with the flow.

In the whole run of ``.ci/run`` on a clean clone of commit 1814e45, signoff's faults check
passed 4 of 4 in 875 s (in that of 04d5e7c, 1424 s, with the same figures): peaking 5.30 to
7.37 dB over the three corners with the filter fault, one failed logic case (harmonic_handover,
flag not set) with the monitor fault, 18 unconstrained endpoints with the flow stopped after the
floorplan (55 s), and 381.1 mV of ring swing in standby at ss with the mirror fault, whose clean
run printed no swing. signoff runs each fault's benches two at a time, so the filter fault's
model bench at three corners took most of those 875 s; with most cores idle, its fit ran its
DCO decks side by side, and each corner took 7.2 to 8.4 wall minutes for 10.7 to 12.3 CPU
minutes.
