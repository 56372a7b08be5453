Logic layout
============

The logic (top ``vioclk_logic``, file list ``rtl/files.f``) is laid out by the kit's stock
OpenROAD-flow-scripts flow on the asap7 platform with the LVT cells. We change no script of the
flow. Our part is a design configuration, an SDC and five short Tcl hooks under ``flow/``, and
``flow/run.sh`` runs the flow from the RTL to a routed, filled and extracted design::

   flow/run.sh [work folder]        # default build/flow

Every run empties its work folder first, so nothing is reused from an earlier run. The flow
bench (``benches/flow.py``) runs this script in its own folder and reads the figures from the
flow's reports.

Set-up
------

=======================  ==================================  ==========================================
Variable                 Value                               Why
=======================  ==================================  ==========================================
``ASAP7_USE_VT``         LVT                                 the IP is on low-threshold devices
``SYNTH_HDL_FRONTEND``   slang                               the RTL is SystemVerilog with a package
``CORNER``               WC                                  synthesis maps on the slow Liberty
``CORNERS``              slow fast                           repair and timing see both Liberty corners
``SLOW_LIB_FILES``       ``$(WC_NLDM_LIB_FILES)``            0.63 V, 100 °C
``FAST_LIB_FILES``       ``$(BC_NLDM_LIB_FILES)``            0.77 V, 25 °C
``CORE_UTILIZATION``     35 %                                leaves the router room on M2 and M3
``PLACE_DENSITY``        0.50
``HOLD_SLACK_MARGIN``    40 ps                               hold repair aims above zero at both corners
``SETUP_SLACK_MARGIN``   10 ps
``NUM_CORES``            2                                   set by ``flow/run.sh``
=======================  ==================================  ==========================================

The SDC is in ps and fF, the units of the asap7 Liberty.

The delay line
--------------

``rtl/delay_line.sv`` is a chain of four BUFx2 cells that delays the monitor's second DIV16
sample. The repair steps would remove or resize it, so a hook after synthesis marks the four
buffers and the nets that they drive dont_touch. The first buffer sits on the DIV16 clock net,
and the tree builder has to move its input onto a tree net, which it can't do on a dont_touch
instance (ODB-0370). That buffer is therefore released just before the tree is built and kept
again right after it. The stock repair after the tree is switched off (``SKIP_CTS_REPAIR_TIMING``)
and our hook runs the same repair once the whole chain is kept again.

Note that the tree builder treats both sample inputs as sinks of the DIV16 tree, so each hangs
on a leaf buffer. The spacing of the two samples is the chain's delay plus the skew between those
two leaves. The bench prints the chain's delay, not that skew.

Constraints
-----------

==========================================  ==============  ==================================================
Constraint                                  Value           Reason
==========================================  ==============  ==================================================
REF clock                                   4000 ps         250 MHz reference
DIV16 clock                                 1500 ps         the search drives the DAC to its top code, where
                                                            the DCO reaches about 10.4 GHz at ff, so DIV16 runs
                                                            at up to about 650 MHz
clock transition, uncertainty               20 ps; 20 ps    REF has 20 ps edges in the benches; the
                                            setup, 10 ps    uncertainty covers the source's own jitter
                                            hold
derate                                      0.95 early,     on-chip variation, as the specification asks
                                            1.05 late
rst_n, we, addr, wdata                      1200 ps in      from the chip's REF-domain logic; a read is
                                                            combinational from addr to rdata, so in and out
                                                            together leave 1600 ps inside the block
rdata, locked, fail                         1200 ps out     to the same logic
t, b (DAC lines)                            2000 ps out     the DAC moves only while PRESET or CAL is high and
                                                            the search waits 8 REF cycles after each step
pump, filter and block controls             2000 ps out     the pulser fires on the rising edge of REF, so
                                                            TRIM, BOOST, HOLD, PRESET, CAL, EN, FAST and STBY
                                                            settle well before the next pump pulse
output load                                 4 fF            a kit inverter and a short wire
Gray words into the synchronisers           750 ps max,     one bit moves at a time, so only the bus skew must
                                            0 min           stay well under a DIV16 period
DIV16 into the two pattern samples          500 ps max,     the samples have no fixed phase to DIV16; only the
                                            0 min           65 ps between them matters
rst_n into the DIV16 domain                 2200 ps max,    released through the counters' own two-flop pipes
                                            0 min           on DIV16 edges, so only a bound is needed
trim division                               3 cycles setup  inputs move only with the code under PRESET or CAL,
                                                            or on a register write, at least ten REF cycles
                                                            before ACQUIRE uses TRIM (see the design failures)
==========================================  ==============  ==================================================

The crossings are bounded with ``set_max_delay -ignore_clock_latency`` and ``set_min_delay``,
never cut with a false path, so every endpoint keeps a check.

The constraint check
--------------------

A hook after the floorplan (``flow/check_constraints.tcl``) runs
``check_setup -unconstrained_endpoints`` on the synthesised netlist with the SDC, writes its lines
to ``2_vioclk_constraints.rpt`` and stops the flow there when the check prints anything, which
it does only for an unconstrained endpoint. Such
a netlist has paths that no slack covers, and the routed slacks would mean nothing, so the flow
does not spend the router's minutes on it. The bench then prints the check's count as
``unconstrained_endpoints`` and no routed or timed figure, so the unconstrained row fails on its
count and the other flow rows have no figure. On the clean design the check finds none and the
flow goes on; the same check on the routed design is in the final report below.

What the bench reads
--------------------

A hook at the end of the flow's final report writes ``6_vioclk_timing.rpt`` on the routed
design with the flow's own OpenRCX parasitics. It holds the worst slack of every path group
(``report_checks -format slack_only``) for setup and hold at each Liberty corner,
``check_setup -unconstrained_endpoints``, and the delay-line path at each corner with the same
buffer arc from ``report_dcalc``. The derate is read back from the timer as the ratio of the
buffer's delay in the path to its underated delay, to 0.01 %. The route violations come from the router's
DRC report and must equal the count in its metrics. A missing report or section, or a line that
can't be read, fails the bench.

Results
-------

The figures below are from the routed layout of the logic with the rate table and the
frequency check's harmonic band (stock flow, with OpenRCX parasitics), from the flow bench of
the whole run of ``.ci/run`` on a clean clone of commit d505711, where it took 37.1 CPU and
20.9 wall minutes beside the loop benches. Before the harmonic band, the whole run of 1814e45
gave 0.3638 / 0.4240 ns of setup slack and 0.0403 / 0.0224 ns of hold slack. Earlier runs are in
the history of this file; the run on commit 02e7d35, before the rate table, gave 0.3642 / 0.4237
ns of setup slack and 0.0409 / 0.0228 ns of hold slack.

=====================================================  ==========  ===========
Figure                                                 Limit       Routed
=====================================================  ==========  ===========
route violations (router's DRC report)                 0           0
worst setup slack, slow / fast Liberty (ns)            ≥ 0         0.3603 / 0.4202
worst hold slack, slow / fast Liberty (ns)             ≥ 0         0.0439 / 0.0256
unconstrained endpoints                                0           0
derate read back from the timer (%)                    ≥ 5         5.00
delay line, late / early at the slow Liberty (ps)                  74.16 / 73.99
delay line, late / early at the fast Liberty (ps)                  40.95 / 37.47
=====================================================  ==========  ===========

The run by hand, alone on an 8-core machine but for the one-minute fault run below, took 37.4
CPU minutes and 21.0 wall minutes on two threads, 15 wall minutes of it in
the detailed router, which needed four passes (2175, 211, 128 and 1 violations before the clean
one), each of the first two near 10 CPU minutes. Before the rate table the flow took about 20 CPU
minutes. Two floorplans with more room (a utilisation of 25 %; a density of 0.40 with a layer
adjustment of 0.7) gave the same violations and time, and a table whose code, trim and LSB
fields have no reset (39 flops with a reset pin in place of 299, and 260 fewer tie cells) routed
in 38.8 CPU minutes against 39.3 for the unchanged flow in a run that overlapped it (each flow
run by hand with ``flow/run.sh``), so neither was adopted. The detailed router on four
threads, with placement kept on two (a hook before detailed routing), took 48.2 CPU and 18.0 wall
minutes in all (``signoff sim signoff/vioclk.toml flow --out /tmp/wk/fl`` on commit a074225, with
two model benches running beside it for its first 11 minutes), 9.9 wall and 36.6 CPU minutes
of it in the router, and gave the same figures as the table above; it was not adopted, since it
spends 11 more CPU minutes for 3 wall minutes. The
delay line was sized for about 65 ps at tt. At the fast Liberty it comes out at 37.6 to 41.2 ps,
partly below the 40 ps of the logic bench's shortest jitter sweep.

The plot ``doc/plots/logic_layout.png`` shows the routing metals M2 to M7 of the final GDS of
the flow bench in the whole run of 1814e45. ``make layout-plot
FLOW_RUN=/tmp/ci.fZq5/main/build/signoff/vioclk/spec/flow/tt`` drew it with KLayout.

Planted fault
-------------

The fault ``flow_status_unconstrained`` leaves the output delays of rdata, locked and fail out of
the SDC, a slip that is easy to make when the register port is added late. Applied to a clone of
commit a72fe9b, before the constraint check existed, the flow bench ran to the end and printed
``unconstrained_endpoints = 18`` (every other row met), so the unconstrained row failed. With the
check, the same patch on a copy of a working tree whose flow files are those of commit
04d5e7c (``signoff sim signoff/vioclk.toml flow --corner tt --out build/fault_flow``) stopped
after the floorplan in 0.97 wall and 1.02 CPU minutes (0.92 and 0.96 in the faults check of the
whole run of 1814e45) with ``unconstrained_endpoints = 18``: the unconstrained row
missed with 18 endpoints and the other four flow rows had no figure. Before the check, the
fault's run routed the whole logic again, as long as the clean run.

Not covered
-----------

The flow's ``make lvs`` fails as installed, so no LVS was run, and the kit has no DRC deck
beyond the router's own check. Timing is the flow's OpenSTA at the kit's Liberty corners, not at
the analog corners of the specification.
