vioclk datasheet
================

vioclk is the sampling-clock PLL of a multi-rate receiver's data converter. From a 250 MHz
reference it makes 3.25 to 6.25 GHz in 250 MHz steps (N = 13 to 25), on ASAP7 low-threshold
FinFETs at 0.7 V ±5 % from −40 to 125 °C. The loop is a sub-sampling PLL around a three-stage
pseudo-differential ring DCO, so the detector samples the ring itself and no divider sits in the
loop. A 10-bit DAC sets the ring's current through a 1:4 PMOS mirror, and a transconductor adds
the fine current from the loop filter into the same mirror. The logic searches the DAC code on a
÷16 count, measures the fine gain, trims the pump for the band and hands over to the sampling
loop. A standby state stops the ring and keeps the code, the trim and the filter's charge, so
the clock comes back without a search.

This is a pre-layout design on predictive models. The analog blocks are schematics with
junction areas and estimated wire loads; the only layout is the logic's, routed by the kit's
stock OpenROAD flow. Every figure below names the run that made it and says whether it comes
from the schematic (ngspice 45 on the transistor blocks), the model (the sampled loop of
``model/loop.py`` and the RTL around the real-number models, with parameters that the same run
measured on the transistor blocks at the same corner), or the routed logic.

Block diagram
-------------

::

   REF ──► pulser ──SMP──► sspd ──VSP,VSN──► sscp ──► lpf ──VCTRL──► gm ──┐
              └──────CPEN────────────────────┘  ▲        ▲               │ IFINE
                                           TRIM, BOOST  HOLD, PRESET, CAL ▼
           bias ──IB_DAC──► dac (31 unary + 5 binary + minimum) ──IDAC──► mirror 1:4
                             ▲ T[30:0], B[4:0]                            │ VRING
                             │                                            ▼
    REF ──► logic ───────────┘ ◄──DIV16── div16 ◄── phase 2 ─────── ring, 3 stages
            sequencer, fll, monitor,                phase 0 ──► sspd
            trim, regs, dac_decode                  phase 1 ──► outbuf ──► converter

Ports
-----

The analog IP is the subcircuit ``vioclk`` in ``blocks/vioclk.sp``. Its digital inputs come from
the logic, whose outputs carry the same names in lower case.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 0.7 V ±5 %
   * - REF
     - input
     - 250 MHz reference
   * - EN
     - input
     - enables the bias, DAC, transconductor, pulser, pump, divider and buffer
   * - FAST
     - input
     - bypasses the DAC's gate-line filter while the search steps the code
   * - STBY
     - input
     - stops the ring (mirror gate pulled up) and holds SMP and CPEN low
   * - HOLD
     - input
     - opens the T-switch between R and C1, whose middle node the buffer drives
   * - PRESET, CAL
     - input
     - tie VCTRL to VMID (search) or to VCAL = VMID + 0.1 V (fine-gain window)
   * - BOOST
     - input
     - raises the pump's current four times during acquisition
   * - TRIM0 to TRIM3
     - input
     - pump current trim, 0.5 to 2 times in 16 steps
   * - T0 to T30, B0 to B4
     - input
     - DAC code: 31 thermometer lines of 32 LSB and 5 binary weights of 16 to 1 LSB
   * - DIV16
     - output
     - ring phase 2 divided by 16, to the logic
   * - OUTP, OUTN
     - output
     - the sampling clock, into the converter's clock tree of 100 fF a side

The logic is ``vioclk_logic`` in ``rtl/``. It runs on REF, and its DIV16 counters run in their
own domain and cross in Gray code.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_clk
     - input
     - REF
   * - rst_n
     - input
     - asynchronous reset, released through two flops
   * - div16
     - input
     - DIV16 from the analog IP
   * - addr[3:0], wdata[15:0], we, rdata[15:0]
     - register port
     - synchronous to ref_clk
   * - en, fast, stby, hold, preset, cal, boost, trim[3:0], t[30:0], b[4:0]
     - output
     - the analog IP's controls, each from a register
   * - locked, fail
     - output
     - status

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Bits
     - Access
     - Function
   * - 0
     - CTRL
     - 0 enable, 1 standby, 2 restart
     - read and write (restart reads 0)
     - enable starts the sequence from OFF, standby enters and leaves STANDBY, restart runs
       the search again
   * - 1
     - NDIV
     - 4:0 N
     - read and write
     - 13 to 25, reset 25; any other value is refused and sets the error flag. A write in
       standby makes the wake-up search again.
   * - 2
     - STATUS
     - 2:0 state, 4 locked, 5 harmonic, 6 lost, 7 fail, 8 error
     - read; write 1 to bits 5, 6 and 8 to clear them
     - states: 0 OFF, 1 BIAS, 2 SEARCH, 3 CALIBRATE, 4 ACQUIRE, 5 LOCKED, 6 STANDBY, 7 FAIL
   * - 3
     - CODE
     - 9:0 code, 15 override
     - read; write only while OFF or FAIL
     - the DAC code in use, or the code to force
   * - 4
     - TRIM
     - 3:0 trim, 15 override
     - read; write only while OFF or FAIL
     - the pump trim in use, or the trim to force
   * - 5 to 8
     - TRIMTAB
     - 16 bits each, two bands a word, band 0 (lowest codes) first
     - read and write
     - the trim table, one entry a band of the top three code bits, reset from the fit at tt
   * - 9
     - GAIN
     - 15:0
     - read
     - fine-gain count of the calibration window (VCAL window less the VMID window)
   * - 10
     - COUNT
     - 11:0
     - read
     - the last window's DIV16 count
   * - 11
     - LSB
     - 15:0
     - read
     - the search's measured DAC step

Operation
---------

After EN the logic holds BIAS for 256 reference cycles, searches the DAC code from the MSB down
on DIV16 counts with VCTRL at VMID, measures the fine gain from one window at VCAL, corrects the
code once by the measured slope and checks it in a verify window. It then enters ACQUIRE with
the band's trim scaled by the measured gain and BOOST high. The monitor confirms lock when DIV16,
sampled at two instants about 65 ps apart, repeats its pattern over 256 reference cycles and the
count is 16N ± 1, and LOCKED drops BOOST. A harmonic, a loss of lock or an ACQUIRE that never
confirms restarts the search, and the third failed attempt ends in FAIL.

In STANDBY the ring stops, C1 is held, the pump and detector are off, and the code and trim are
kept. Wake-up enters ACQUIRE with the boosted pump and no search. The lock times below are taken
from the model's phase error, never from the LOCKED flag.

Results at every corner
-----------------------

RESULTS_RUN

.. include:: results_table.rst

MARGIN_NOTES

Power and standby
-----------------

POWER_TEXT

Doubled wire loads
------------------

WIRE2_TEXT

.. include:: wire2_table.rst

Crossing runs
-------------

CROSSING_TEXT

The logic's layout
------------------

FLOW_TEXT

Planted faults
--------------

FAULT_TEXT

Bench CPU minutes
-----------------

CPU_TEXT

.. include:: cpu_table.rst

Plots
-----

PLOT_TEXT

Open items
----------

OPEN_TEXT
