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
            trim, regs, rate_table, dac_decode      phase 1 ──► outbuf ──► converter
            duty ◄──────────DEC─── dutydet ◄──OUTP,OUTN──┘  ▲
              └──DCLK, SWAP───────┘    └──DTP, DTN─────────┘

The DAC's units take their gates from a line filtered by 10 kΩ and 440 pF (36 kHz at tt with the
unit gates), which cuts the bias generator's noise before the loop stops removing it, and FAST
bypasses the resistor while the code may move. Once FAST falls, the units' gate tunnelling
current flows through the resistor, so the DAC current drifts down with the line's time
constant: at ss and code 695 the line settles 0.072 mV below IB_DAC with 6.3 µs, and the
unboosted pump reaches 16.4 times the current into C1 that following it asks (handover bench,
schematic with gate tunnelling on, whole CI run of abe5ce7).
The reference puts 640 µA into the DAC's diode, ten times what its ratio needs, so that the line
charges and settles within the BIAS state. Resistors and capacitors are ideal; the 440 pF stands
for a metal capacitor, because a thin-oxide one would leak far more than the units' gates.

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
     - raises the pump's current 5.99 times during acquisition (fit at tt)
   * - TRIM0 to TRIM3
     - input
     - pump current trim: TRIM[2:0] steps it from 1.0 to 2.22 times its TRIM 0 current and
       TRIM3 multiplies by 2.5, so the 16 codes span 1.0 to 5.55 times (fit at tt)
   * - T0 to T30, B0 to B4
     - input
     - DAC code: 31 thermometer lines of 32 LSB and 5 binary weights of 16 to 1 LSB
   * - DTP0 to DTP4, DTN0 to DTN4
     - input
     - the buffer's duty trim, t = DTP − DTN from −31 to +31 (only one of the two nonzero);
       a positive t raises OUTP's duty against OUTN's
   * - DTPB0 to DTPB4, DTNB0 to DTNB4
     - input
     - complements of DTP and DTN, for the trim's PMOS switches
   * - DCLK
     - input
     - the duty detector's comparator clock, low while no search runs
   * - SWAP, SWAPB
     - input
     - exchanges the detector's comparator inputs, and its complement
   * - DIV16
     - output
     - ring phase 2 divided by 16, to the logic
   * - OUTP, OUTN
     - output
     - the sampling clock, into the converter's clock tree of 100 fF a side
   * - DEC
     - output
     - the duty detector's decision, high while DCLK is high when the plus input's mean is
       the higher (SWAP low: OUTP's)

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
   * - dtp[4:0], dtn[4:0], dtp_b[4:0], dtn_b[4:0], dclk, swap, swap_b
     - output
     - the duty trim and the detector's controls, each from a register
   * - duty_dec
     - input
     - DEC, sampled in the middle of DCLK's high phase and then through two flops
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
     - 0 enable, 1 standby, 2 restart, 3 calibrate every rate
     - read and write (restart and bit 3 read 0)
     - enable starts the sequence from OFF, standby enters and leaves STANDBY, restart runs
       the search again, bit 3 searches every rate in turn and fills the rate table
   * - 1
     - NDIV
     - 4:0 N
     - read and write
     - 13 to 25, reset 25; any other value is refused and sets the error flag. A write in
       LOCKED or STANDBY hops when the rate table holds a valid entry for the new N, and
       searches when it does not. A write during a hop, or under the code override while the
       logic runs, is refused and sets the error flag.
   * - 2
     - STATUS
     - 3:0 state, 4 locked, 5 harmonic, 6 lost, 7 fail, 8 error, 9 calibration incomplete
     - read; write 1 to bits 5, 6, 8 and 9 to clear them
     - states: 0 OFF, 1 BIAS, 2 SEARCH, 3 CALIBRATE, 4 ACQUIRE, 5 LOCKED, 6 STANDBY, 7 FAIL,
       8 HOP; bit 5 is set when the monitor finds a harmonic false lock, and also when the
       frequency check in ACQUIRE searches again because its 256-cycle sum is 30 to 34 counts
       from 32 N (about 234 to 266 MHz from N × 250 MHz), while a larger error searches
       without it; bit 9 is set when the every-rate calibration could not lock a rate
   * - 3
     - CODE
     - 9:0 code, 15 override
     - read; write only while OFF or FAIL
     - the DAC code in use, or the code to force. With the override there is no search, hop
       or frequency check, the pump runs at the untrimmed TRIM 7 unless TRIM's override is set,
       and N is changed by disabling, writing CODE and N, and enabling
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
   * - 12
     - RATE
     - 4:0 N
     - read and write
     - selects the rate table's entry; 13 to 25, reset 13, any other value is refused
   * - 13
     - RATE_CODE
     - 9:0 code, 13:10 trim, 15 valid
     - read and write
     - the selected entry's DAC code, pump trim and valid bit
   * - 14
     - RATE_LSB
     - 7:0 LSB count
     - read and write
     - the selected entry's DAC step, in counts of a 512-cycle window a 16 codes; a value
       below 8 is refused
   * - 15
     - DUTY
     - 5:0 trim (two's complement), 13 limit, 14 searching, 15 override
     - read and write, at any time
     - the duty trim in use, or the trim to force. A write sets the override and the forced
       trim from bits 15 and 5:0, and a 1 in bit 13 clears the limit flag; −32 is refused and
       sets the error flag. The override stops the search and holds the forced trim, and
       releasing it keeps that trim until the next search. The limit flag is set by a search
       that would leave −31 to +31 or take 64 steps in a phase, and while it is set no search
       starts

Operation
---------

After EN the logic holds BIAS for 512 reference cycles, searches the DAC code from the MSB down
on DIV16 counts with VCTRL at VMID, measures the fine gain from one window at VCAL, corrects the
code once by the measured slope and checks it in a verify window. It then enters ACQUIRE with
the band's trim scaled by the measured gain and BOOST high. The monitor confirms lock when DIV16,
sampled at two instants about 65 ps apart, repeats its pattern over 256 reference cycles and the
count is 16N ± 1, and LOCKED drops BOOST. A harmonic, a loss of lock or an ACQUIRE that never
confirms restarts the search, and the third failed attempt ends in FAIL.

In STANDBY the ring stops, C1 is held, the pump and detector are off, and the code and trim are
kept. Wake-up enters ACQUIRE with the boosted pump and no search. The lock times below are taken
from the model's phase error, never from the LOCKED flag.

Stored codes and rate hops
--------------------------

Every confirmed lock fills the rate table's entry of its N with the DAC code, the pump trim in
use and the DAC step that the search measured (its LSB count), and sets the entry's valid bit.
An entry is not written when the lock needed a frequency correction or runs under the code
override. Only reset clears the table, so EN low, FAIL and standby keep it. A host that saves
the table can load it after power-up through RATE, RATE_CODE and RATE_LSB, and an enable with a
valid entry for N then goes from BIAS to HOP without a search. CTRL bit 3 calibrates every rate:
it searches N = 13 to 25 in turn, fills each entry from a confirmed lock and ends with a hop
back to the N last written. A rate that can't be locked without a correction is left invalid
and sets STATUS bit 9, and the calibration goes on. Table writes are refused while a hop or the
calibration runs, and so are an index outside 13 to 25 and an LSB count below 8.

A write of N in LOCKED or STANDBY with a valid entry hops (in STANDBY on wake-up). HOP holds
PRESET and FAST for 64 reference cycles while the DAC takes the stored code and the pump the
stored trim, and ACQUIRE follows with BOOST, as after a search. A write of N with no valid entry
searches. In ACQUIRE the logic counts both DIV16 edges over 256 reference cycles every 128
(7.8 MHz a count). At 3 to 29 counts from 32N it moves the code by the error over the stored
LSB, at most 16 codes, and goes through HOP again. An error of 30 counts (234 MHz) or more, a
code beyond the DAC or a fourth correction sends the logic to SEARCH as a failed attempt. An
error of 30 to 34 counts is a lock on the neighbouring channel, give or take the count's ends,
and also sets HARMONIC in STATUS. The check also
brings to lock a die whose pump offset keeps the boosted loop from pulling in where the
offset's drift carries the count to 3 while ACQUIRE lasts, but no hand-over error is known
below which every die locks. Model what-if runs at tt, with the pump's transfer shifted by 0.08 to 0.16 V,
sent errors of 10 to 15 MHz against the offset back to SEARCH. A die whose boosted offset at its
trim lies at the top of that band can fail to lock at 3.25 GHz even from a small hand-over
error: the ring slips cycles, the offset's drift can leave the DCO short of the count at which
the check corrects, and ACQUIRE does not confirm. The model what-if runs are optimistic at the
low rates, because the models clip the detector at the top code's swing, which is wider than
the ring's sampled swing at 3.25 GHz (pending list, detector-swing-one-code). The pullin_offset
row judges the loop with the check off.

A stored code drifts with temperature. The model bench measures the DCO at its 6.25 GHz code
20 °C toward the middle of the range and the models carry that coefficient (schematic, model
bench fits of the runs named in the results):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - From, to (°C)
     - Coefficient (ppm/K)
     - At that code (MHz/K)
   * - tt
     - 485
     - 25, 45
     - +711
     - +4.63
   * - ss
     - 740
     - 125, 105
     - −393
     - −2.52
   * - ff
     - 356
     - −40, −20
     - +2268
     - +13.6

The sign and size change with the code and the corner, and the models use one coefficient for
every code, which is listed as open. An entry stored 20 °C away is corrected by the check in
ACQUIRE; at ff the 270 MHz that 20 K makes at the top code is beyond the check, and the hop
goes through a search.

The hop time is taken from the model's phase error, from the REF edge that takes the write of N
to the last sample outside 10 ps (model bench, with the table filled by the logic's own
calibration at the corner's temperature, worst of 13 to 25, 25 to 13 and 13 to 14; ``signoff
sim`` runs of the model bench at each corner on commit 7e3b155). For the stale column the
table was filled 20 °C toward the middle of the range and the die brought back to the corner's
temperature in standby. At ss the hop from 25 to 13 handed over 27 MHz low, which the boosted
loop pulled in too slowly for ACQUIRE's four windows while the check read under 3 counts, so it
searched; this is listed as open.

.. list-table::
   :header-rows: 1

   * - Corner
     - hop (µs)
     - entries 20 °C away (µs)
     - an entry 300 MHz off, through a search (µs)
   * - tt
     - 0.484
     - 1.768
     - 12.74
   * - ss
     - 0.344
     - 16.07 (25 to 13 searched)
     - 12.76
   * - ff
     - 0.436
     - 12.80 (13 to 25 searched)
     - 12.79

Output duty trim
----------------

The converter samples on both edges of OUTP and OUTN, so their duty is its track and hold time.
The buffer carries a duty trim at its third stage, four banks of 31 one-fin units that move the
two outputs' duty in opposite directions, and a detector filters each output (200 kOhm into
1 pF) and compares the two means in a clocked comparator whose inputs can be swapped. After each
entry into LOCKED, so after a lock, a hop or a wake, the logic walks the trim one code a step
toward balance with the inputs straight and then swapped, and ends on the mean of the two edges,
where the comparator's offset cancels. The search takes about 11 µs (2859 REF cycles in the
logic bench's duty_search case) and runs after the loop has locked, so it adds nothing to a lock
or hop time. The common error, both outputs' duty together, is set by the drivers' P/N ratio and
is not trimmed (Output duty under mismatch, Trim). The method is in Output duty under mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
     - Source
   * - trim range, differential duty at −31 / +31 (%)
     - −3.32 / +3.37
     - −5.47 / +5.55
     - −2.44 / +2.45
     - block deck outbuf_trim, drivers of 100 + 90 fins
   * - largest step (%)
     - 0.22
     - 0.38
     - 0.17
     - the same runs, next to trim 0
   * - detector's flip points over 8 seeds, sigma (mV)
     - 2.29
     - 2.35
     - 2.27
     - dco bench, the detector alone with each seed's offsets
   * - detector's residual after the swap, largest (mV)
     - 0.015
     - 0.009
     - 0.027
     - the same runs; 1 mV is 0.07 % of differential duty
   * - duty untrimmed, worst over 8 seeds (%)
     - 2.30
     - 2.62
     - 2.10
     - dco bench, stretch row duty, against 3
   * - duty trimmed, worst over 8 seeds (%)
     - 0.71
     - 0.72
     - 0.59
     - dco bench, row duty_trimmed, against 1
   * - trim codes reached, and whole-deck runs added
     - −3 to 13, 44
     - −3 to 9, 32
     - −3 to 17, 58
     - dco bench, nine dies

The dco bench's figures come from the whole CI run of 519c793 on the schematic. The trimmed
duty is limited by the common error, which the trim leaves alone: at most 0.64, 0.58 and 0.57 %
at tt, ss and ff after the trim, while the differential error falls from 1.54, 1.96 and 1.40 %
to 0.09, 0.14 and 0.06 %. The
buffer's wake-up from its disabled state takes 13.3 ns to bring each output's duty within
0.5 % of its final value and 18.2 ns within 0.1 % (block deck outbuf_wake at tt, ring-like
source at 6.25 GHz, drivers of 100 + 90 fins), so the first few hundred cycles after EN or a
wake from standby carry a larger duty error.

Results at every corner
-----------------------

Every figure in this section comes from the whole run of ``.ci/run`` (``make test``, which
runs ``signoff run signoff/vioclk.toml``) on a clean clone of commit ae6f137, with an empty
HOME, on 8 cores, which took 86.6 minutes. It ended in **SIGNOFF OPEN**: every row of the
specification passed at every corner, the five open items are rows beyond the specification
on the pending list, and the faults check passed 4 of 4. Only SIGNOFF PASS is signed off.
Corners: tt 0.70 V 25 °C, ss 0.665 V 125 °C, ff 0.735 V −40 °C, with R and C at 1.0, 1.2 and
0.8; relock is judged at ff and 125 °C, and the logic's rows once, at tt. The bench of each row
says where the figure comes from: dco, spur, loop and standby are the schematic (the loop row
model_agreement compares the schematic with the model), model and relock are the model with
its parameters fitted on the schematic blocks at the same corner, logic and reset are the RTL,
and flow is the routed logic. The margin is the distance to the nearer limit in the row's unit,
and a negative one is a miss. Stretch rows gate nothing.

.. include:: results_table.rst

Every row of the specification is met at every corner as its bench judges it, but the relock
row is not met at every lock level (Power and standby). The nearest to their limits are hold
slack of the routed logic (22 ps), the fine span at ss (159 MHz against 150), bandwidth at
ss (3.60 MHz against 3), peaking at ff (1.08 dB against 1.5) and jitter at ff (2.953 ps
against 4; the 3 ps stretch row is met there by 0.047 ps). The output duty under mismatch is 2.13 %
untrimmed and 0.83 % trimmed at worst. Of the rows beyond the specification, the range rows
under mismatch, hop (1.936 µs at ss, against 2), duty_trimmed, cold_lock_held, the three
handover rows, offset_lock and offset_die_cycles are met, hop_stale is missed at tt and ff
(3.18 µs at tt and, at ff, where the hop from 13 to 25 goes through a search, 12.90 µs) and met
at ss (1.76 µs), supply_pushing is missed (Supply, mismatch and temperature), standby_power is
missed (Power and standby), hop_offset is not built yet, and pullin_offset is missed: the
boosted loop alone, with the pump's transfer shifted by two sigma of its input offset (0.155,
0.161 and 0.157 V), pulls in 5, 0 and 5 MHz of both signs. With the frequency check on, the
logic bench's hand-over cases at ±0.22 V lock after one correction, but not every die (Stored
codes and rate hops). The four attempts at the loop's own figure are in the design failures.

Power and standby
-----------------

The supply power in lock at 6.25 GHz, with the buffer driving the converter's 100 fF a side, is
the loop bench's power row above (power at tt, power_every_corner at ss and ff). The logic's
power is not in it, since the logic has no power analysis yet.

In standby the ring stops, the pulser holds SMP and CPEN low and C1 is held, but the DAC keeps
sinking its current through the mirror's pull-up so that its bias stays settled, and that
current sets the standby power. The standby bench holds the whole transistor deck in standby at
the lowest and highest code, with REF running. The standby power row beyond the
specification (0.2 mW) judges it and is open; the figures below are from the whole CI run of
82986eb (schematic). About 0.4 mW at every code is the DAC reference's 640 µA, which lets the
DAC's 440 pF gate line settle within BIAS:

.. list-table::
   :header-rows: 1

   * - Corner
     - code 0 (mW)
     - code 1023 (mW)
     - VRING at code 1023 (mV)
   * - tt
     - 0.82
     - 2.23
     - 0.8
   * - ss
     - 0.66
     - 1.96
     - 22.7
   * - ff
     - 0.94
     - 2.53
     - 0.0

A channel's code lies between the two, so its standby power does too. The ring's swing in
standby stays under a millivolt at every corner (the bench fails above 50 mV). Wake-up is the
relock row: the phase error is within 10 ps 1.158 µs after STBY falls, after 100 µs of standby
at ff and 125 °C, with C1's hold leakage that of the top of VCTRL's range, where C1 leaks most
(4.19 nA). The figure is the model's, with the filter's hold leakage at VMID and at both ends
of VCTRL's range from the relock bench's transistor deck (relock bench, schematic blocks,
whole CI run of ae6f137). It is taken with VMID's fine gain at every level: the model's loop
locks near VMID, and only the leakage is that of the level. At the ends of the range the ring's
current moves about a fifth as much with VCTRL as at VMID (design review, CP-5). Relock with the
loop locked at the top of VCTRL's range, with that level's own fine gain, misses the 2 µs row:
the boosted loop slips cycles on wake-up and ACQUIRE can time out into a new search (Relock
after standby; pending list, relock-top-own-gain). The ring restarts within 0.21 ns of STBY
falling (relock bench's fit).

Supply, mismatch and temperature
--------------------------------

The pump's mirrors, tails and bias are 1-fin units, three times as many in the mirrors as their
currents need, so that the pump's input offset averages. Over 32 seeds at TRIM 0 its sigma is
0.053, 0.054 and 0.054 V with BOOST high and 0.078, 0.081 and 0.079 V with BOOST low, at tt, ss
and ff (pump offset decks of the model bench, schematic, whole CI run of ae6f137). The offset_lock row locks every channel in the model with the pump's transfer shifted by
three sigma of the largest over the trims and both levels. The offset_die_cycles row hands over, at
its own code for 3.25 GHz, the transistor deck of the drawn die with the largest boosted offset
of 32 at tt. 3.25 GHz is the lowest rate, where the ring's sampled swing is smallest.

The bias core and outputs, the DAC's reference diode and minimum source, the mirror and the gm
are drawn as parallel instances of their devices. The specification gives every device its own
10 mV threshold offset, so the offsets of many instances average where one device would move
the ring's current at every code. A die three sigma out has the nominal frequency at code 0
plus three standard deviations of the eight seeds, and at code 1023 less three, each seed's DC
currents mapped through the ring's f(I) with VCTRL at VMID (dco bench, schematic).

The supply pushing is the free-running DCO's change with VDD, 10 mV either side of the corner's
supply, at the nominal code nearest 6.25 GHz with VCTRL held where it gives 6.25 GHz (dco bench,
schematic). It misses its 1 MHz/mV and stays on the pending list, with five attempts in the
design failures. The same code and VCTRL give the drift of the free-running frequency from the
corner's temperature to the ends of the range. The supply noise is an estimate (model): a white
30 nV/√Hz on VDD, taken through the pushing at the channel's code with VCTRL at VMID as flat
with frequency and shaped by the loop, gives the jitter below, outside the IP's own total. The
allowed level is the white noise that brings the total to the jitter row's 4 ps. Every figure
is from the whole CI run of 82986eb.

.. list-table::
   :header-rows: 1

   * - Corner
     - f(0) three sigma out (GHz, limit ≤ 3.25)
     - f(1023) three sigma out (GHz, limit ≥ 6.25)
     - Pushing (MHz/mV, limit 1)
     - Code, VCTRL (V)
     - Drift to −40 °C / 125 °C (MHz)
     - Jitter of 30 nV/√Hz on VDD (ps)
     - Supply noise the jitter row allows (nV/√Hz)
   * - tt
     - 2.38
     - 8.59
     - +6.50
     - 443, 0.325
     - −566 / +211
     - 3.71
     - 27
   * - ss
     - 1.99
     - 7.13
     - +12.33
     - 695, 0.308
     - −49 / —
     - 7.96
     - 14
   * - ff
     - 2.50
     - 8.79
     - +2.89
     - 387, 0.341
     - — / +1243
     - 1.62
     - 49

The supply must carry no more than about 14 nV/√Hz of white noise for the jitter row to
hold at every corner. The pushing is the IP's largest open point for its users: at ss a slow
move of 6 mV after calibration is about 74 MHz, half the fine span, so the loop
slips and searches again. The merged netlist that the transients use lay within
0.16 mV of the drawn one at DC at every corner.

Doubled wire loads
------------------

Every bench with corners was rerun with every wire load doubled (``--at wscale=2``), and the
table gives each row's figure and margin at both loads. The wscale 2 runs are ``make wire2``
in four parts on the commits named below, whose blocks are those of the whole run (the mirror's
standby clamp included), and whose benches differ from it only where no figure of a row moves:
the loop bench on 7d423fd, the spur and model benches and the dco bench at ss and ff on
b7c3027, and the relock bench and the dco bench at tt on 45c1ec5. The wscale 1 figures are those
of the whole run of ee6e4fa, before the dco bench's shorter curve runs and the loop bench's fit
at its own code; the wscale 2 runs were not repeated with those benches. ``make wire2-table
WIRE2_BASE=...`` wrote the table. They were made before the bias, DAC reference, mirror and gm
were drawn as parallel instances, which keeps their sizes but adds each instance's junction
perimeter; they were not repeated on those blocks.

Doubling the wire loads moves most margins by a few per cent. Two results need attention:

* model_agreement at ff rises from 19.35 % to 22.96 %, over its 20 % limit, and at ss from
  8.77 % to 19.24 %. The transistor loop settles with a lock wander of 0.805 ps at ff instead
  of 0.084 ps, and the model, fitted at the same wire loads, does not follow the
  transistors' step response as closely. This row is listed as open (wire2-model-agreement);
  it is not mended.
* The dco bench at ff with doubled wire loads gave no figure. The operating point of seed 7's
  duty run failed with the usual shunt, and with the larger one the ring did not start, so the
  bench stopped. Its rows at ff stand as "no figure" in the table and are listed as open
  (wire2-dco-ff). Before the duty runs, that run printed f at code 0 of 2.093 GHz, f at code
  1023 of 10.396 GHz, a smallest fine span of 444 MHz and a largest DAC step of 34.21 MHz, which
  signoff did not take as figures because the bench stopped.

.. include:: wire2_table.rst

Crossing runs
-------------

The sign-off corners move process, supply, temperature and passives together. The crossings
that the ranges also allow (slow and cold, fast and hot at low supply, and passives against
transistors) were run once outside CI with the shortest hand deck of each block
(``make crossings``, the blocks of commit a797fad; the mirror's standby clamp and the current
path's instances came later and were not in that run). Every deck ran to its end at every crossing, and four figures miss:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Miss
   * - smallest fine span, ss devices with passives at 0.8
     - ≥ 150 MHz (specification)
     - 149 MHz at code 1023
   * - pump charge a cycle × rscale against tt, same crossing
     - ±15 % (plan)
     - −20.6 %
   * - pump linear range at TRIM 0, 125 °C and 0.665 V
     - ≥ 0.5 V (design review)
     - 0.45 V (ff devices), 0.40 V (ss devices, passives at 0.8)
   * - model bench at ss with passives at 0.8
     - runs
     - stops in its fit (ring periods spread 10.9 % after 0.6 ns at code 0)

The whole table and its method are in the crossing runs notes. These cases stay on the pending
list.

The logic's layout
------------------

The logic goes through the kit's stock OpenROAD flow on the asap7 platform with the LVT cells
(``flow/run.sh``, with our configuration, SDC and hooks), routed and timed at the slow and fast
Liberty with a 5 % derate early and late. REF is constrained at 250 MHz, the DIV16 domain at the
rate that the search can reach at the top code, and the Gray crossing by bounded delays. Its
figures are the flow rows of the table above (routed layout). The trim's division is timed as a
three-cycle path, because it takes about 7.7 ns at the slow Liberty; its inputs only move with
the code under PRESET or CAL (BIAS, SEARCH, CALIBRATE and HOP) or on a register write, and
TRIM is first used in ACQUIRE, at least ten cycles later. The set-up and the reasons for each constraint are in
the logic layout notes, and the routed logic is drawn in ``plots/logic_layout.png``.

.. image:: plots/logic_layout.png
   :width: 60 %

Planted faults
--------------

Four slips that a designer could make are kept as patches under ``tests/faults/``. signoff
applies each to a copy of the project in the whole run, reruns what the entry names and passes
only if it turns from pass to fail:

.. list-table::
   :header-rows: 1

   * - Fault
     - Part and slip
     - Caught by
   * - ``filter_c1_value``
     - loop filter: C1 written as 8 pF in place of 80 pF
     - relock row (model), 3.04 µs at ff and 125 °C against 2
   * - ``mirror_clamp_8_fins``
     - mirror: the standby clamp drawn with 8 fins, which holds VRING at tt but not at ss
     - standby bench at ss (schematic), the ring still swings 381 mV in standby
   * - ``monitor_harmonic_low``
     - lock monitor: the low harmonic band with flipped bounds
     - logic_failures row (RTL), the harmonic hand-over case fails
   * - ``flow_status_unconstrained``
     - the logic's SDC without output delays on rdata, locked and fail
     - unconstrained row (flow stopped after the floorplan), 18 endpoints

The figures in the last column are from single runs of the benches on the faulted copies; the
planted faults notes give them with their runs. In the whole CI run of ae6f137, the faults
check passed 4 of 4 in 984 s: each fault turned its check from pass to fail (relock 3.046 µs at
ff and 125 °C with the filter fault, the logic bench's harmonic hand-over case, 18
unconstrained endpoints with the flow stopped after the floorplan, and a ring swing of
382.7 mV in standby at ss).

Bench CPU minutes
-----------------

Each bench prints the CPU minutes of its ngspice, Icarus and flow runs. In the whole run of
.ci/run on a clean clone of ae6f137 they were as follows (one bench and corner on one core, the
flow on two threads, 8 cores). That run took 86.6 minutes (the specification phase 69.3,
the planted faults 16.4), and the benches of the specification phase used 400.0 CPU minutes,
against the aim of 60 minutes and 200 CPU minutes (ci-wall-time on the pending list). The page
Run time tells where the time goes, what took it back and how the machines' speed varies
between runs:

.. include:: cpu_minutes.rst

Plots
-----

The tuning curves at every corner and the lock transient at tt with the loop model's history
beside it and the phase noise by source at tt come from the whole CI run of ae6f137 (``make
plots-corners RUN=...``).

.. image:: plots/tuning_corners.png
   :width: 80 %

.. image:: plots/lock_tt.png
   :width: 80 %

.. image:: plots/phase_noise_tt.png
   :width: 80 %

The phase noise is an estimate from .noise at the cycle's bias points and the ring's impulse
sensitivity function, because ngspice has no periodic noise analysis and its devices are silent
in a transient.

The device noise under every jitter and phase-noise figure is BSIM-CMG's default, because the
kit's model cards (TT, SS and FF) set no noise parameter. The channel's thermal noise is the
charge-based model (TNOIMOD = 0, NTNOI = 1) and its flicker noise the unified model with
NOIA = 6.25·10³⁹, NOIB = 3.125·10²⁴, NOIC = 8.75·10⁷, EM = 4.1·10⁷ V/m and EF = 1, the defaults
of BSIM-CMG 111.0.0 and not values fitted to the kit. The ring's figure of merit of about 167 dB
at tt (schematic, the ring noise check on the blocks of d6989de) sits at the ceiling that
analyses of CMOS rings give, so the estimates are as good as those defaults and no better
(Random jitter estimate, device noise).

Open items
----------

The pending list (``signoff/pending``, printed by every CI run) holds every open item, each with
its reason and best figure. None of its rows is a row of the specification; each is an open
point of the design or of its benches, such as the gate tunnelling that the transient runs leave
out, the crossing runs' misses, the two doubled-wire-load results above and the trim's
three-cycle timing path.
