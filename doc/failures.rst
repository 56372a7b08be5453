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

Loop gain spread over corners from the detector, the window and the trim
   With the landed blocks the loop gain after the trim spread from 0.50 to 1.26 of tt over
   the corners, against a window of 0.75 to 1.35. Three blocks caused it. The track-and-hold
   (2-fin switches, 4 fF) settled only in part, so K_pd was 0.56 to 0.84 of the ring's own
   slope and spread with the switch speed. The RC pump window spread with the devices and with
   rscale times cscale (189 to 438 ps). The pump stayed live in standby, because nothing but EN
   gated it. The detector now has 4-fin switches, 2-fin dummies and 0.7 fF holds, and K_pd is
   0.96 to 1.0 of the ring's slope at every corner. The pulser's window opens a gate after the
   hold and closes at the next REF edge, so T_cp is the period less about five gate delays
   (3.91 to 3.95 ns), and STBY gates both the aperture and the window. The pump's output is 12
   times smaller for the 13 times longer window, with a two-segment trim (fit runs
   build/fit3_tt, build/fit3_ss and build/fit3_ff against the whole CI run's fit).

Hold capacitors of 2 fF still too slow at ss
   With the switches doubled and 2 fF, K_pd at ss was 0.87 of the ring's slope, because the
   switches are weakest at 0.665 V and 125 °C and the ring's edge carries harmonics up to
   20 GHz. 8-fin switches helped at ss but lost 9 % at ff, where the heavier load shortens the
   27 ps aperture. 0.7 fF with 4-fin switches gives 0.96 or more at every corner (detector deck
   of the fit runs build/fit2 with the hold varied). kT/C rises to 2.4 mV a side.

Pump offset under threshold mismatch
   With 10 mV of delvtrand on every pump device, the input offset was 0.33 V sigma at TRIM 0
   over 8 seeds (sim/pump_offset.py). The whole bias current runs through the tails and
   mirrors in weak inversion, where 10 mV moves a current by about 30 %, and the signal current
   is a small part of it. Longer devices can't help where the gates sit at 0.15 V. The tails
   now follow the degeneration through TRIM[2:0], so the bias is only about 1.2 times the
   largest signal current, and every tail, diode and base output is split into 1-fin units
   that average their mismatch. The sigma is now 0.12 V at TRIM 0 and 0.09 to 0.11 V above it.

Pump offset growing with temperature after the current was cut
   At a twelfth of the old current the pump's zero-current input moved to -0.24 V at ss and
   125 °C (+32 nA at zero input), against -0.02 V at tt. There were two causes, both in the
   output mirrors. The mirrors that feed the disabled TRIM3 and BOOST segments pulled their
   nodes to the rail, so the 20 nm enable switches sat at Vgs = 0 with 0.36 V across them and
   leaked 34 nA into PSD and 13 nA out of PLD. The source side also copies its current twice
   (DN into PD, PD into OUT), and both copies carried 19 % more than their diodes, because the
   copies' drains sat 0.2 to 0.4 V further from the rail. The PMOS diode was only 90 mV below
   VDD, so it was deep in weak inversion. The sink side copies once and ran 12 % high, so the
   source side won.

   Every disabled segment node is now pulled to the opposite rail, which leaves its enable
   switch with about -0.3 V of Vgs. The copy of DN is cascoded from the followers' common mode
   (the midpoint of the split fixed resistor), and the PMOS mirror is 160 nm long. With the
   copies accurate the gain fell by 8 %, so the degeneration resistors are 8 % smaller and the
   tails 8 % larger. The zero-current input is now within ±0.035 V at tt, ss and ff over
   -40 to 125 °C, and at the crossings, with the gain and trim steps as before. The decks that
   show it are the fit's pump transfer at ss and 125 °C, and sim/pump_offset.py for the
   mismatch (0.07 to 0.10 V sigma at tt and ss).

   Without rshunt, the DC sweep at -40 °C (ss and ff) does not converge, with or without this
   change. The nodes behind the off tail switches are held only by femtoamps of leakage, and
   the kit's BSIM-CMG gets no gmin from ngspice. With rshunt = 1e9, as the fit runs it, the
   pump works there with the right sign.

A drawn die never locked at 3.25 GHz
   At tt the seed with the largest boosted pump offset of 32 (-0.367 V at TRIM 0, -0.354 V at
   TRIM 2, the trim that the logic sets at its code) was handed over at its own code for
   3.25 GHz with C1 and VCTRL at VMID and BOOST high. The ring's sampled swing there is
   ±0.330 V, so the boosted pump's zero lay beyond it. Over 75 reference cycles the ring kept
   slipping: the last ten were one DCO cycle off, and it ended 29.6 MHz above the channel
   (offset_die bench at tt on the old pump). In the model with the logic, the pump's transfer
   shifted by three sigma (0.401 V) left every channel searching again on one side of the
   offset (model bench at tt on the old pump, offset_lock).

   The offset came from the pump's mirrors and its bias. BOOST's share and its TRIM3 share
   were one 10-fin and one 15-fin device a side, each with a whole 10 mV offset. The 5 uA
   diode, its 1 uA copy and the tails' diode were single devices, so one offset moved every
   tail unit together. Every other group had the 12 units that the currents need.

   Every one of these is now a 1-fin unit: the mirror groups have three times as many (36 to a
   diode) and the tails twice as many (12 a side at TRIM 0). Over 32 seeds at TRIM 0, tt, ss
   and ff (pump_offset.py, hand runs of both pumps):

   - boosted sigma: 0.134, 0.131 and 0.141 V before, 0.053, 0.054 and 0.054 V now;
   - unboosted sigma: 0.112, 0.107 and 0.118 V before, 0.078, 0.081 and 0.079 V now.

   With the transfer shifted by three sigma of the largest (0.233, 0.242 and 0.236 V), every
   channel locks at every corner, in 17.0 µs at worst (model bench runs of the new pump at
   each corner, offset_lock). The drawn die with the largest boosted offset of 32 at tt on the new
   pump (-0.140 V at TRIM 0, -0.121 V at TRIM 2 with its units merged as the deck carries
   them) locks at its code for 3.25 GHz, 3.9 MHz below the channel: no cycle off over the last
   ten, and 0.04 MHz off at the end (offset_die bench at tt).

   Costs of the units:

   - A mirror unit carries a third of the current, so a step of the pump's input settles to
     90 % in 0.63 ns, against 0.25 ns before (pump deck at tt by hand). That is well inside the
     4 ns window.
   - The pump's gain rose by 5 to 10 % (10 % at tt on the hand deck, 5.4 % in the fit at ss),
     by a path not traced. The fit carries it.
   - The nominal pump's zero-current input lies between -0.047 and +0.021 V over -40 to 125 °C
     at tt, ss and ff, against -0.022 to +0.031 V before. It is largest at 125 °C (hand sweeps
     of both pumps).
   - The pump has 486 devices where it had 183. The merged decks carry the same groups, but the
     model bench's 32 drawn offset decks take about 10 CPU minutes a corner.
   - The DCO's fitted frequencies at ss moved by up to 0.17 MHz with the new pump in the deck,
     by a path not traced. With them the phase after the hop from 25 to 13 at ss stays above
     10 ps after BOOST falls until 1.94 µs, against 0.30 µs before. The old fit with only its
     DCO table taken from the new one gives 1.93 µs (model bench at ss with both pumps, and
     the hop case on the mixed fits).

   The frequency check does not make up for the loop's own pull-in in every case. With the
   check on, at tt, every hand-over error within ±15 MHz locks at N = 13, 19 and 25 with the
   transfer shifted by 0.04, 0.20 or 0.24 V. Between 0.08 and 0.16 V, an error of 10 to 15 MHz
   against the offset goes back to SEARCH, and the check made no correction in those runs (model
   what-if runs on the fit of the new pump at tt).

   The offset deck's ideal 5 uA source also let some seeds' operating points at ff put IB_CP
   near 11 V, and the sweep up from -0.8 V stayed on that branch. The ff sigma therefore read
   0.159 V for the old pump where 0.141 V is right. The deck's source now falls away near VDD,
   as the bias block's output does.

A die with a large boosted offset did not lock from a small hand-over error
   At tt and N = 13, the die with the largest boosted pump offset of a draw of 32 other than the
   offset_die bench's, 10 mV of threshold sigma on every device of the pump and its bias, was
   handed over at its own code for 3.25 GHz, a little below the channel, with C1 at VMID and
   BOOST high as in ACQUIRE (transistor run outside the benches). The ring slipped cycles, and
   the offset's mean current carried the DCO above the channel but short of the error at which
   the frequency check corrects, so ACQUIRE could not confirm. The models clip the detector at
   the top code's swing, which is wider than the ring's sampled swing at 3.25 GHz
   (detector-swing-one-code), so their runs at the low rates, the check's what-if runs among
   them, are optimistic there. Still open: the datasheet gives no bound on the hand-over error
   that the check brings to lock, and pullin_offset stays pending.

Divider and output buffer
-------------------------

Buffer too weak for the converter's load
   The first buffer of four stages with a 40 + 40 fin driver gave 0.49 V of swing and 40 % duty
   at ss and 6.25 GHz into 120 fF. Five stages with a fanout of about 3 and a 112 + 90 fin
   driver give full swing at every corner.

Buffer duty cycle followed the PMOS to NMOS ratio
   In the four-stage buffer, eight more PMOS fins in the last stage moved the duty from 47.8 % to
   51.6 %, because the taper was uneven. An even fanout of about 3, with the two sides
   cross-coupled at stages 2 to 4, gives 50.3 to 50.8 % at all three corners.

Divider input load of 1.2 to 2 fF at 2 GHz
   The input is AC coupled into a self-biased inverter, and with a 200 kOhm bias resistor its
   current flowed back through the coupling capacitor. 1 MOhm with 5 fF brings the load to
   0.5 fF.

Simulation
----------

Runs stop with "timestep too small", whatever the step
   About one run in three of the whole deck stopped at a point where the time step fell to
   1e-24 s, always naming REF or EN, the nodes that are driven through a resistance (the 100 ohm
   REF source, a kit inverter) and loaded only by gates. Gmin, trtol, vntol, abstol, more Newton
   iterations, Gear integration, a smaller trap damping factor and two other divider designs each
   moved the failure but did not remove it. Turning off BSIM-CMG's gate tunnelling current
   (igcmod = 0 instead of the kit's 1) cured every failing case, including a closed loop that had
   stopped at 4.6 ns. We take it that the gate current model as compiled for OSDI gives Newton a
   wrong derivative, which only shows on gates with a weak driver. Every deck therefore runs
   `altermod nmos_lvt igcmod=0` and the same for pmos_lvt. The gate current it removes is
   0.8 pA a fin at 0.7 V, which the loop doesn't see, but the filter's leakage (the relock row)
   must not be judged this way. That stays open.

Operating point singular with nodes on off devices only
   With EN low, and at the detector's dummy switches, some nodes connect only to devices that
   are off, and the operating point failed. Every deck sets rshunt = 1 GOhm, which adds 0.7 nA at
   0.7 V to each node and droops the 4 fF hold capacitors by 0.1 % over one reference period.
   ngspice puts the shunt on the internal nodes of every device too, so a deck of many devices
   leaks more through it. In the relock bench's block fit at ff and 125 °C the drawn pump drew
   about 1 nA more than the merged one over its output sweep (20 nA at 0.12 V), which put
   0.12 V just under the output range's threshold, so the lowest lock level was 0.13 V and
   relock there 0.666 µs. With the netlists merged the level is 0.12 V, C1 leaks 4.32 nA there
   and relock takes 1.250 µs. At a 1 TOhm shunt the drawn and merged pump decks agree within
   0.02 % and both give 0.12 V (hand runs of the fit's pump deck, work tree over 8279e0b).

The whole deck costs 12 ms a time point
   About 650 BSIM-CMG devices take about 15 µs each a step, so 3 ns of the whole deck at a 2 ps
   step took 23 s. A 3 ps maximum step (53 points a cycle at 6.25 GHz) halves the time and moves
   the measured frequency by 0.1 %. Every run of a bench uses the same step and options, so the
   loop's preset and the loop agree.

Loop
----

First closed loop started 95 ps from lock
   The bench placed the first REF edge 20 ps after a falling zero crossing of the ring. The
   switch opens at the end of the aperture, about 75 ps after REF, so the loop started near the
   opposite crossing and pulled slowly the wrong way. The preset search now gives one REF edge in
   a free-running run and measures the delay from REF to the falling edge of SMP, and the bench
   places that sampling instant relative to a falling crossing.

Track-and-hold follows the ring only in part
   Within the 45 ps aperture the hold capacitors track with a time constant of about 16 ps, while
   the ring's edge takes about 20 ps. The held value is therefore a weighted average over the
   aperture, it keeps some of the previous sample, and its effective sampling instant lies inside
   the aperture. The loop still locks through it, 8 to 24 ps ahead of the falling edge of SMP
   depending on the corner. Still open: larger switches or a shorter aperture for a cleaner
   sample.

Loop at ff slipped cycles from a preset at the edge of the fine range
   The code search kept the nearest code below 6.25 GHz. At ff the secant search ended one code
   above the target and the only code below was 43 codes away, so VCTRL was preset at 0.438 V,
   where the fine transconductor runs out of range, and the loop drifted 6 ps a cycle. The search
   now keeps the nearest code on either side, and VCTRL starts within a few mV of VMID.

Loop at ss too slow to settle at the nominal trim
   The fine gain at 6.25 GHz is 0.9 GHz/V at ss against 2.2 at tt, so with the nominal pump trim
   the loop gain was 0.4 of tt and the wander over the last 10 cycles was 2.6 ps. The bench now
   sets the pump trim from the fine gain that the preset search measures, as the logic will,
   and ss settles to 0.04 ps. The trim clips at 15 there (2.0x against the 2.5x wanted).

Boosted loop could not pull in a 15 MHz handover
   With the trim table aimed at 3 MHz of crossover, BOOST's four times gave about 11 MHz of
   boosted crossover, and the logic bench's handover_15mhz_high case at tt slipped cycles
   through four monitor windows and went back to SEARCH (the RTL with the models on the fit at
   tt). The lock-in range of the boosted loop follows its crossover, and the earlier design had
   passed only because its trimmed crossover was 4 MHz. BOOST is now six times (10 and 15
   more output fins in sscp), which pulls that case in within 1.4 µs at tt, with 38 to 53° of
   boosted phase margin over the three corners in the loop model.

Loop model slower than the transistors at ff
   The loop bench's first comparison on the present blocks gave a gap of 10, 17 and 27 % at tt,
   ss and ff (loop bench at each corner, settling run of 50 cycles): the transistors left the
   step faster than the model while VCTRL moved the same in both. The dco table's fine gain is
   the secant from VMID to VCAL, as the logic's count reads it, but the fine transconductor's
   slope at VMID is 1.28, 1.13 and 1.41 times that secant at tt, ss and ff (DC sweep of bias
   and gm). The fit now measures that ratio, the loop model works on the slope, and the trim
   table is aimed with it. The real-number DCO keeps the secant, which the pending list
   records under fine-gain-local.

The loop bench's phase step carried a frequency step at ff
   After the gate line's mend the loop bench's gap to the model at ff was 21.93 % against 20
   (whole CI run of 6bcb6ee). The preset search set VCTRL in one step on the fine gain between
   VMID and VCAL, which left the DCO 0.92 MHz fast at code 387, so the settling run started with
   a frequency step as well as the phase step that the model is given. Its history fell below
   the final phase and turned back before the run's end, and the tail fit, which takes one
   decaying mode, put the final phase below that turning point. With VCTRL's change taken out at that fine gain, the ring's frequency in that
   run lay 0.8 to 1.5 MHz above the target, and 0.8 to 0.9 MHz over its second half (a reading
   of its waveform), so the offset was in the run; giving the model the probe's offset still
   made the gap larger, 28.9, 19.7 and 24.2 % at ff, tt and ss (signoff sim of the
   loop bench at each corner on the work tree over 6bcb6ee). The search now takes a second
   step on the secant between its two free runs near the target, which leaves the DCO 0.08,
   0.14 and 0.27 MHz off at ff, tt and ss, and the gap is 13.33, 13.93 and 13.08 % (signoff sim
   of the loop bench at each corner, same work tree). At tt and ss the gap rose, from 8.83 % at
   the lower of the two (whole CI run of 6bcb6ee), which suggests that the frequency step there
   had partly hidden the model's own gap.

C1's direct preset gate pulls VMID along
   A hop presets C1 for only 64 reference cycles, while C1 relaxes to VMID through R with a time
   constant of 0.71 µs at tt (lpf_preset block deck), which left 81 % of its old offset. A direct
   gate from C1 to VMID of 32 fins a gate measures 238 Ω at tt and 338 Ω at ss, a time constant
   of 19 to 32 ns against an ideal VMID. VMID comes from the bias divider, near 9 kΩ, so C1
   drags it along, and with the bias block behind it 64 % of the offset is still left after
   256 ns at tt (71 % at ss, 54 % at ff). The gate is kept, and a low-impedance VMID for the
   preset is still open. The models' preset path through R and 2 kΩ gives about the same
   figures, so the gate is not modelled on its own.

Relock bench took C1's leakage where the preset gate sees no voltage
   The leakage deck held C1's node at VMID, where the direct preset gate from C1 to VMID has
   nothing across it, so the relock bench saw 31 pA on C1 at ff and 125 °C. In standby C1 holds
   the level the loop locked at, anywhere in VCTRL's range, and at 0.130 and 0.570 V C1 leaks
   −3.2 and 2.4 nA. The deck now holds C1's node at VMID and at both ends of the range in
   turn, and the wake-up runs with the leakage of each level. The slowest relock is now
   0.670 µs at the bottom of the range, against 0.242 µs before (signoff sim of the relock
   bench at ff and 125 °C on commits c4489b4 and 8700b94, model). The gate is unchanged.

Relock bench stopped on the filter fault
   The bench required every wake-up of a level to end at one code, trim and gain count, and
   stopped otherwise. With the lowest lock level at 0.12 V (the note on the shunt under
   Simulation) and the planted filter fault's 8 pF C1, C1 drooped about 67 mV over the standby,
   one wake-up ended at code 247 where the others ended at 246, and the bench stopped, so the
   fault's relock row gave no figure and the faults check failed 3 of 4 (whole CI run of
   08fcced). Such a wake-up still relocks in phase, and its relock time counts as any other's.
   A level now takes the code, trim and gain count of its slowest run, which sets its figure,
   and prints how many runs ended at another code (relock_code_moved_runs_at_LEVEL).

Relock at the top of VCTRL's range missed 2 µs with that level's own fine gain
   The relock bench's loop locks near VMID with VMID's fine gain at every level and takes only
   the leakage of each level, so its 1.158 µs at the top of the range (whole CI run of
   ae6f137) is not the relock of a loop locked there. A model run of the wake-up at ff and
   125 °C outside the benches, with the DCO's fine gain taken as its local slope at the level
   and the loop brought to lock at the top of the range by a slow drift of the DCO after
   calibration, missed the 2 µs row there and met it at the bottom. With far less fine gain
   than at VMID, the boosted loop did not pull in the wake-up error: the ring slipped cycles
   through ACQUIRE, and ACQUIRE timed out into a new search on most restart phases. Still open:
   the relock row is not met at the top of the range (pending list, relock-top-own-gain).

DAC steps under mismatch
------------------------

DC sweep of every code stalled in gmin stepping
   With the 36 code lines driven through kit inverters, each new code point of the DC sweep
   started from a state where some inverters were mid-switch, and ngspice fell back to gmin
   stepping at many codes. The dco bench now drives the code lines with B-sources at the rails.
   At codes 0 to 3 the two forms agree to 3e-5 LSB, so the steps do not depend on the choice.

Frequency mapped from the DAC current was wrong at low codes
   Under mismatch the 1:4 mirror's ratio differs from 4 by up to about 9 % at low codes, so a
   map from the DAC's own current to frequency gave the wrong steps there. The ring's f(I) is
   now taken against the mirror's output current (the sum of its four outputs), which the same
   run measures at about 33 codes, and every code is mapped through it.

DAC step of 50.89 MHz at ff, over the limit of 50
   The whole CI run of commit 3f79735 gave 50.89 MHz at ff (seed 8, code 127 to 128, rising),
   where earlier runs had given 45.11. The FAST bypass and dummy had been added to the DAC
   ahead of its units, and the bench draws the offsets in netlist order, so the eight seeds had
   become eight other dies; the DAC itself had no more than 10 % of margin for any of them. The
   cause is the carry from B[4:0] = 31 to the next unit: each unit was 8 devices of 4 fins and
   the binary weights were fin-scaled devices (four, two and one of 4 fins, one of 2, one of
   1). The offset is per device whatever its size, so the carry's error had a sigma of about
   1.3 LSB at ff (0.9 from the unit, 0.9 from the binary sum; read from the per-seed DC sweeps
   of the dco bench in a run of .ci/run on commit 12f5ccb, whose DAC is that of 3f79735 and
   which gave the same 50.89 MHz), and a LSB is up to 14 MHz at the lowest codes at ff. Each
   unit is now 16 devices of 2 fins, and each binary weight is 2^k copies of a one-fin device
   at the same current density, so the same fins and current give the carry about 0.8 LSB. A
   unit's sigma is now about 1.65 % at tt, within the plan's 2 % budget for σ(I)/I, which the
   8-device unit (2.3 %) did not meet. Tried before the choice, on that run's ff deck with only
   the DAC changed (DC sweeps of the eight seeds, mapped through that run's f(I)): 8 devices of
   4 fins gave back 50.89 MHz; 16 of 2 fins with one-fin binary devices 32.94; 16 of 2 fins
   with two- fin binary devices 32.16; 32 of 1 fin 30.23. The 16-device unit was kept because a
   transient of the whole deck costs about 1.5 times as long as before with it and 2.3 times
   with 32 (curve run at code 127, ff: 16.6, 25.2 and 37.5 s). The whole CI run of commit
   aa8dc54 gives 23.30, 17.37 and 32.94 MHz at tt, ss and ff.

Crossings
---------

These were found by the crossing runs (Crossing runs, Failures). Each note says whether it is
mended.

Fine span of 148 to 149 MHz at code 1023 with ss devices and passives at 0.8
   The fine transconductor swings 0.093 mA over VCTRL 0.2 to 0.45 V, against 0.146 mA at tt,
   and still sources 0.027 mA at 0.2 V. The ring's gain per mA is as at tt. Every crossing run
   so far gives it, the last one 149 MHz. Still open.

DAC settles to 0.1 % after the BIAS state at −40 °C
   With ss devices it takes 1.17 µs and with ff devices and passives at 1.2 it takes 1.45 µs,
   against 1.024 µs. The cause was the time constant of the gate-line filter (60 kΩ with 3.1 pF
   of capacitor and unit gates, 185 ns at tt and 240 ns with passives at 1.2), which the current
   had to follow after the bias started. Mended: the FAST bypass now ties the gate line to the
   diode during BIAS, and the current settles in 0.97 µs with ss devices at −40 °C and 0.92 µs
   with ff devices and passives at 1.2 (hand runs of bias, dac, gm and mirror after enable,
   commit 0a316f2). The margin was small because the diode's 64 µA had to charge the filter's
   20 pF. The gate line's later mend changed the filter and the reference, and BIAS is now 512
   cycles (the note on the DAC current's drift after FAST fell).

Pump gain 28 % above tt with ss devices at −40 °C
   g_cp·rscale left the plan's ±15 %, and the trim's span fell from 4.6 to 3.1 times. The cause
   was not found. The present pump (a twelfth of the current, two-segment trim) gives +4.5 %
   there and a span of 5.58 against 5.56 at tt (crossing run of commit b141c87), so the note
   no longer applies.

Pump charge a cycle 21 % low with ss devices, 125 °C and passives at 0.8
   The detector and pump together give 20.6 % less charge a picosecond of the ring edge than at
   tt once multiplied by rscale, against the plan's ±15 % for what the trim can't see. The held
   slope on the deck's ideal edge is 13.6 % below tt, and the pump's charge per volt held times
   rscale 8.1 % below. Still open, and not yet run through the loop model at that crossing.

Pump linear range below 0.5 V at 125 °C and 0.665 V
   At TRIM 0 the chord gain stays within 10 % only to 0.45 V (ff devices) and 0.40 V (ss
   devices, passives at 0.8), against 0.5 V at tt and at −40 °C. Still open, with the note on
   the pump's non-linearity at the ends of the swing.

Model bench stops in its fit with ss devices and passives at 0.8
   At code 0 the ring's periods still spread by 10.9 % after the fit's 0.6 ns of settling
   (``signoff sim signoff/vioclk.toml model --corner ss --at rscale=0.8 --at cscale=0.8``), so
   the fit raises an error and the bench gives no loop figure there. Still open.

Hand decks find no operating point at −40 °C
   div16_tran, lpf_leak, sscp_dc and sscp_tran had no rshunt, and at −40 °C gmin stepping,
   source stepping and the transient start all failed, or failed at some points of a sweep. In
   the pump the nodes behind the off trim and segment switches (TS0P to TS2N, PSE, PLE) are
   held only by leakage of well under a femtoamp, and the kit's BSIM-CMG gets no gmin. A
   nodeset of every node at its solution with 10 GOhm, a smaller pivtol, gshunt or KLU did not
   help, and the pump's deck found no operating point with 100 GOhm or more on every node, even
   when started from the solution at 1 GOhm. Mended in the decks: all four set rshunt = 1 GOhm,
   as the sign-off benches do. The filter's leakage, the pump's leakage with the window closed
   and its output at zero input are each solved at 1 and at 0.5 GOhm and carried on to no
   shunt, because the shunts' share goes with 1/rshunt. At tt, where the decks also run without
   rshunt, this comes within 0.16 pA of the hold leakage (5.2 pA), 1 pA of the track leakage
   and 0.6 pA of the pump's leakage, and 1.4 % of the pump's output at zero input (hand runs of
   the decks with and without rshunt at tt). The shunt also lowers the pump's charge a cycle in
   sscp_tran by 1.6 % at tt, which the crossing table compares with tt on the same deck. At −40 °C
   there is no run without the shunt to check against. There the carried-on value is less
   certain where the probe reaches many driven nodes: with the window open, the pump's output
   at zero input with ss devices at −40 °C comes to 0.56 nA from 1 and 0.5 GOhm but 0.16 nA from
   10 and 1 GOhm, about 3 mV of input.

Logic
-----

First handover ran 12 MHz high
   The first logic let C1 follow the VCAL level through R during the gain calibration, so the
   loop was handed over from a VCTRL above VMID. HOLD is now raised during VCAL and C1 keeps its
   VMID preset.

Window B across a backward DAC step
   The slope window B steps the code by a few LSBs toward the target. Where a backward DAC step
   lies inside that span, the measured slope is near zero or negative, and dividing the first
   window's error by it gave a correction of hundreds of codes. Below 4 counts the fll now
   divides by 13 counts, the slope of a typical LSB (6.5 MHz), and leaves the rest to the verify
   windows.

Yosys could not read the delay line
   Under SYNTHESIS the delay line instantiates the kit's BUFx2 cells, and read_slang stopped on
   the unknown module. The kit's INVBUF Liberty is now read with `read_liberty -lib` before
   read_slang.

Gray counter of the DIV16 domain reset only on a falling rst_n
   The counter in the DIV16 domain resets asynchronously on the falling edge of rst_n, so a
   testbench that starts with rst_n already low never resets it, and it stays unknown. Every
   testbench drives rst_n high and then low at the start.

Cold-lock trace test failed before the DAC settled
   The test held the model's phase error within half a 2 GHz period over the whole cold lock,
   but right after EN the DAC's current is still settling and the ring runs below 2 GHz, so the
   wrapped error is larger. The bound now holds from 2 µs after EN, past the DAC's settling
   time of about 1 µs.

Search-correction case found nothing to correct
   On the fitted tt parameters the search at N = 19 ended on code 248, which the slope window
   left as it was, so the logic bench's search_correction case failed without testing a
   correction (whole CI run, logic bench). The search ends within about two LSBs of the target,
   so some channels need no correction. The case now writes the next N in ACQUIRE until a
   search needs one: N = 20 goes from 281 to 278, with a handover 0.93 MHz off and the trim
   equal to the one that the true fine gain calls for (run of that case alone in Icarus).

Real-number DCO hung at the ring's restart
   A what-if run of the standby_wake case in Icarus, on the fitted parameters of the relock
   bench at ff and 125 °C with the pump's boost ratio set to 1.0, stopped advancing at the
   ring's restart after standby. The restart time is a real number, and it sat a rounding error
   after the DCO's present step, so the wait to it rounded to zero and the DCO's loop never
   left that instant. Every wait of the DCO now lasts at least 1 fs, and the same run
   completes. Rerun with the fix on the relock bench's own fit and leakage at ff and 125 °C,
   the 75 wake-up runs give the same worst relock, 0.230 µs. The fitted and committed parameter
   files had not met it, because the instant of the restart depends on how long the lock before
   standby took.

Trim division missed setup by 3.6 ns at the slow Liberty
   The band's trim divides the table entry by the measured gain in one combinational step,
   about 7.7 ns at the slow Liberty against the 4 ns REF period (stock flow, routed, with single
   cycle timing). Its inputs only move while the code moves under PRESET or CAL, or on a register
   write, and TRIM is first used in ACQUIRE, so the SDC gives that path three cycles. An earlier
   comment claimed 520 REF cycles between the last code move and ACQUIRE; the fll's last code
   move is only about ten cycles before it. Still open: a registered or sequential divider would remove the exception.

Tree builder stopped on the kept delay line
   The first buffer of the DIV16 delay line hangs on the DIV16 clock net, and the tree builder
   stopped (ODB-0370) when it moved that input onto a tree net of a dont_touch instance. The
   flow now releases that one buffer for the tree builder and keeps it again before the repair
   that follows.

A write of N under the code override relocked at the old rate
   With the code override on, a write of N went back to ACQUIRE at the same code, so the loop
   relocked at the old rate, the monitor read 400 counts against 384 and the third attempt
   ended in FAIL, about 6 µs later. A write in standby did the same on wake-up. The logic bench
   cases override_write_n and override_standby_write_n failed on that logic ("write of N = 24
   in ACQUIRE not flagged", and the same in STANDBY). A write of N under the override is now
   refused with the error flag while the logic runs, and the rate is changed by disabling,
   writing CODE and N, and enabling.

An override run took its trim from an earlier lock's gain
   The measured gain's valid bit was cleared only by reset or a failed window, so a run with
   the code override after a locked one trimmed the pump from the old gain. Locked at N = 13,
   disabled and enabled again with code 445 forced, the logic gave TRIM 1 against the untrimmed
   7 (case override_after_lock: "TRIM 1 in ACQUIRE with the code override, 7 expected"), where
   the loop model gives 2.92 MHz of bandwidth, below the specification's 3 MHz. The valid bit
   now clears on entering BIAS.

A write of N at the end of a monitor window raised a false flag
   The monitor judged each window against the live N. A write of N = 24 on the last cycle of a
   window at N = 25 read 400 counts, inside 16(24 + 1) ± 1, and set a HARMONIC flag that stayed
   after the relock, and a write of N = 23 set LOST (case n_write_at_window_end). The monitor
   now latches N at the start of each window.

Pull-in one-sided under the pump's offset
   While the loop slips, the sampled detector's output averages to zero over a beat, so the
   pump's offset current drives C1 one way at a constant rate. It carries one sign of
   hand-over error into lock and the other away. At tt, N = 25, the hand-over cases at ±15 MHz
   with the pump's transfer shifted by 0.14 V failed on the side that the offset opposes
   (handover_15mhz_high_offset_minus and handover_15mhz_low_offset_plus: "more than one
   attempt", four ACQUIRE windows reading 401 and 398 counts). The boosted pump's offset is
   larger than the unboosted one that was measured first: sigma 0.112, 0.121 and 0.130 V at tt,
   ss and ff with BOOST high (pump_offset.py, 8 seeds), against 0.07 to 0.10 V with BOOST low,
   mostly from the single multi-fin BOOST output devices. The logic now checks the frequency in
   ACQUIRE and, when it is surely beyond the pull-in, moves the code by the measured LSB and
   presets the filter again, which brings these dies to lock. The loop's own pull-in, which the
   row pullin_offset judges with that correction off, is still short of 15 MHz. Three attempts
   at it, each run on the model with the logic at tt (the grid is 5 to 30 MHz, both signs, the
   figure the largest value where both pass):

   - The frequency check and its correction (kept): the dies lock, but the loop's own figure is
     unchanged at 5 MHz at two sigma (0.224 V), 15 MHz at no offset.
   - The BOOST output devices split into 1-fin units (46 more devices), with and without twice
     the tail units: the boosted sigma falls to 0.069 and 0.066 V at tt (0.073 and 0.084 V over
     32 seeds), and the figure at the new two sigma stays at 5 MHz, with the worse side's edge
     at 8.9 and 9.1 MHz. Not adopted, since it costs every transistor run 46 devices and does not
     meet the row.
   - Model what-ifs, not circuits: the nominal zero-input current removed, twice the boost, both
     together (5, 5 and 10 MHz), both together on the split pump's sigma (15 MHz, edge 15.5 MHz),
     and a fully chopped pump, its input and output swapped on alternate reference cycles
     (15 MHz, edge 17.3 MHz, with about ±140 kHz of ripple at half the reference, whose spur was
     not evaluated).

   The row needs a two-sigma offset below about 0.033 V with the present model (0.067 V without
   the nominal zero-input current), a fifth of today's, or a chopped pump. The model's boosted
   transfer is the unboosted TRIM 0 curve times the boost ratio, so it carries the unboosted
   zero-input offset (about +0.02 V) into ACQUIRE, where the boosted circuit crosses zero at
   −0.007 V. That makes the model's low side pessimistic. A fitted boosted table would remove
   the doubt.

Rate table stored the trim divider's output directly
   The first rate table wrote the band's trim into an entry straight from the three-cycle trim
   divider, a path that the SDC times as a single cycle into the table's flops, and the flow
   bench gave a setup slack of −3.622 ns at the slow Liberty. The trim in use is now registered
   first, and the entry takes that register, which the three-cycle path covers like TRIM.

Hop sequence lost lock on a temperature ramp
   The model bench's hop sequence first brought the DCO back from the calibration's temperature
   to the corner's by a ramp of 20 K over 20 µs while locked at N = 13. At ff, where the fit's
   coefficient is 2268 ppm/K, that is about 150 MHz, and the logic searched again after the
   ramp, so the bench stopped ("after the drift: state 2, not LOCKED"). Holding lock over
   temperature is not what the case measures, so the die now returns to the corner's
   temperature in standby. An entry too far off for the check goes through a search, which the
   sequence now waits out before the next hop.

A hand-over 27 MHz low searched at ss
   In the model bench at ss, the hop from 25 to 13 from an entry stored 20 °C away handed over
   27 MHz low. The boosted loop pulled the frequency in too slowly for ACQUIRE's four monitor
   windows, while the frequency check read under its 3 counts, so ACQUIRE timed out and the
   logic searched (16.1 µs). Still open: a check that also acts on 2 counts once a monitor window
   has gone unconfirmed would close the gap.

The frequency check's search left no HARMONIC flag
   With the entry for N = 25 written 240 MHz high, a write of N from 24 to 25 hopped onto
   6500 MHz (N = 26), and the check's sum, a whole channel off, sent the logic to SEARCH
   1.09 µs into ACQUIRE. The monitor acts on a harmonic in ACQUIRE only after two windows, so
   the check came first and STATUS showed neither HARMONIC nor LOST, and 240 MHz low did the
   same at 6000 MHz (design review R7-3). The logic bench cases hop_harmonic_high and
   hop_harmonic_low failed on the RTL of commit 8700b94 ("harmonic flag not set as the check
   sent the hop to SEARCH", both run alone in Icarus on the committed tt fit). The check's
   search on an error of a whole channel then also set HARMONIC (commit 2594d5c). The flag is
   taken only while the state is still ACQUIRE, because a write of N on the last cycle of a
   check window leaves a sum counted at the old N. Without that condition the new case
   n_write_at_check_end_24 set HARMONIC (run alone in Icarus).

   That first band, any sum 32 counts or more from 32 N, was wrong at both ends (design review
   R7-3c and R7-3d). An entry 400 MHz low hands over at 5846 MHz, between channels, and its
   first sum read 52 counts off, so the search set HARMONIC with no false lock, and 300 MHz low
   (39 counts) did the same. An entry 235 MHz high or low reads 30 or 31 counts while the
   pull-in to the neighbouring channel is still running, so the check corrected the code
   through HOP and set no flag. The check now searches on 30 counts or more and sets HARMONIC
   only for 30 to 34 counts, a whole channel give or take 2 (about 234 to 266 MHz). A corrected
   code outside the DAC still searches without the flag. hop_beyond_correction (300 MHz low, now
   with STATUS bit 5 required clear), hop_beyond_correction_400, hop_harmonic_high_235 and
   hop_harmonic_low_235 failed on the RTL of commit 2594d5c (each run alone in Icarus on the
   committed tt fit). In the logic bench on commit ad993ba (``signoff sim`` at tt) 49 of the 50
   cases passed. hop_harmonic_high_235 failed on its own check that the DCO sat within 1 MHz of
   6500 MHz as the check asked for the search: the DCO was at 6493.036 MHz and still pulling in,
   while the flag, the one search and the relock at 25 all held. That check took the DCO as
   already settled on the neighbouring channel, which holds at ±240 and ±245 MHz but not at
   235, where the check acts during the pull-in, so the case now holds the DCO to the
   hand-over's 15 MHz of that channel. With it, all 50 cases pass on commit ad993ba's RTL
   (``signoff sim`` of the logic bench at tt). The routed logic of commit ad993ba meets timing
   in the flow bench at tt (``signoff sim``, 0.0256 ns of hold slack at the fast Liberty,
   0.3603 ns of setup slack at the slow, no route violations).

Noise
-----

Jitter estimate over the limit from the DAC's reference
   The first noise estimate gave 7.0 ps at tt, 4.5 at ss and 11.6 at ff against the
   specification's 4 ps (noise estimate at each corner, model). Nearly all of it is the noise of
   the bias generator and of the 60 kΩ gate-line resistor in the DAC. Their filter's corner lies
   inside the loop's bandwidth, so the DAC's gain and the 1:4 mirror carry the noise to the
   ring. The gate line was then filtered by 200 kΩ and 20 pF (36 kHz at tt with the unit gates),
   and a PMOS switch with a half-size dummy bypasses the resistor while FAST is high, so the DAC
   still settles within BIAS. The estimate is now 2.99, 1.51 and 3.59 ps (noise runs of commit
   0a316f2 with the fit at each corner). A first cut with 10 pF gave 4.62 ps at ff, because the
   trim law's low pump trim leaves the loop at about 2 MHz there, so the bias generator's
   flicker below the corner still counts.

DAC code steps settle in 140 to 200 ns with FAST high
   The search needs the current within 0.1 % eight reference cycles (32 ns) after each step. A
   step of 16 units takes 160 ns at tt and 200 ns with ff devices and passives at 1.2 (hand runs
   of bias, dac, gm and mirror, code 256 to 768 and back). Each unit that switches moves about
   3 fC into the gate line through its gate-drain capacitance, and the diode (about 2.3 kΩ) must
   then recharge the whole 22 pF of the line. With the unit gates alone on the line the same
   step settles in 18 to 21 ns at tt. The gate line's later mend (the note on the DAC current's
   drift after FAST fell) put the diode at a tenth of its impedance, and the same step at ss now
   stays within 0.1 % throughout, with a tenth of the current error's integral (hand run of
   bias, dac, gm and mirror). tt and ff were not rerun.

The DAC current drifted after FAST fell, faster than the unboosted loop could follow
   Every bench ran with gate tunnelling off, and no model carried a drift, so none of them saw
   this. With the kit's tunnelling on, the unit gates leak about 6 nA at ss, and the 200 kΩ of
   the old gate-line filter turned that into a drop of 1.4 mV once FAST fell (7.4 µA of DAC
   current at code 693, a DC operating point), reached with the line's time constant of
   5.9 µs. LOCKED drops BOOST after the shortest ACQUIRE, 1.28 µs after FAST falls, and there
   following the drift still asked 276 nA of C1, against the 210 nA that the unboosted pump
   gives at the edge of the ring's sampled swing (handover bench at ss on 9dd887a, margin 0.76).
   With the drift in the DCO model, its size taken at every DCO code from operating points with
   tunnelling on and its time constant from the line's ac response, every channel at ss lost
   LOCKED after its first lock and searched again, and at tt the hop from 13 to 25 took 2.07 µs
   (model bench at each corner on the blocks of 9dd887a). The handover bench's transistor run held
   lock over its 40 cycles after BOOST fell (0.43 ps of wander), because the shortfall takes
   longer than that to slip the phase.

   The drift's rate goes as the leakage over the line's capacitance and its size as the
   leakage times the resistor, so the filter is now 10 kΩ and 440 pF, with the same corner,
   and both are a twentieth of what they were: 0.07 mV at ss and code 693, margin 16.4 in the
   handover bench. A reduction of five (40 kΩ and 110 pF with a 320 µA reference) was tried first.
   It held every cold lock, but at ss the hop from 25 to 13 took 2.29 µs, because at 3.25 GHz
   the trim's lower pump gain turns the same drift into a larger static phase error, and a
   what-if with the drift scaled in the ss parameter file put the threshold between 11 and 12.5
   times. So that the larger capacitor still charges and settles, the reference is 640 µA into
   a diode of 320 instances, the bypass is 160 fins, and BIAS lasts 512 cycles. The ring
   current is then within 0.1 % of its final value 1.09, 1.38 and 0.75 µs after EN at tt, ss
   and ff, 1.71 µs with ss devices at −40 °C and 0.61 µs with ff devices at 125 °C and
   0.665 V (enable hand deck). A 1.28 mA reference with BIAS unchanged took 1.12 µs with ss
   devices at −40 °C, past the old BIAS state of 1.024 µs, because its 1360 output devices load
   the bias core's gate line, and it would have cost 0.85 mW.

The ring kept running in standby at high codes
   The mirror's standby pull-up carries the whole DAC current, so at code 1023 it leaves the
   outputs' gates about 0.1 V below VDD at tt and more at ss and 125 °C. The 2048 output fins
   then leak enough to hold VRING near 0.2 V, and the ring ran at about 100 MHz at tt and
   725 MHz at ss in standby (standby bench at code 1023, whole transistor deck). The first
   transient of that bench showed it; no earlier run held the ring in standby above code 448.
   An NMOS clamp from VRING to VSS, on in standby, now holds VRING at 0.8 mV at tt and 22 mV at
   ss with 128 fins, where 8 fins still left 190 mV at ss and the ring running. The clamp is
   off in normal running, where it adds only its junction to VRING.

The whole deck's operating point failed for one mismatch seed at ff
   The duty runs put mismatch on every device of the IP. At ff and −40 °C with doubled wire
   loads, the operating point of seed 7's first duty run failed (gmin and source stepping and
   the transient ramp all gave up), whatever the start levels of the ring: 2 mV either way
   and the usual start of the other runs failed alike (hand runs of that seed's deck). The same
   deck solved with rshunt at 100 MΩ in place of 1 GΩ. A duty run whose operating point fails
   is now run once more with 100 MΩ, and the bench prints how many needed it
   (duty_shunted_runs). With the loop open and VCTRL tied to VMID, the larger shunt moves only
   the buffer's input bias, by about 1 % of its 1 MΩ feedback. With the current path drawn as
   instances the same seed's first duty run at ff took about 20 minutes before it moved to the
   larger shunt: once gmin and source stepping had failed, ngspice's transient operating point
   ran 10 µs of the whole deck for about 6.5 minutes and failed, at each of the three steps
   (whole CI run of a809903, stopped there). Without that fallback (``optran 1 1 1 0 0 0``)
   the deck failed in about 1 minute, but with 100 MΩ too, so the bench stopped (whole CI run
   of 1ae41c4). A transient operating point of 1 ns at 10 ps steps (``optran 1 1 1 10p 1n 0``)
   found a point with either shunt in about 1.5 minutes (hand runs of that deck), but the duty
   run from it then showed one rising crossing, not three, and the bench stopped again
   (``signoff sim`` of the dco bench at ff on commit 99b5059): a 1 ns ramp ends long before the
   bias has started, so the point it finds is not the circuit's. The seed's short run, from
   start levels 12 mV away, had found its point by source stepping, and from that point as a
   ``.nodeset`` the judged deck solved at once, in 2 s, while the nominal die's point as a
   nodeset did not help (hand runs of that deck). Every short run of the duty now writes its
   operating point, and the judged run of the same die starts from it, then without it, then
   with 100 MΩ; ngspice's transient operating point stays off. The dco bench at ff then ran
   to its end with no run on the larger shunt (``signoff sim`` of the dco bench at ff on
   commit 0057a81).

Seed 3's short duty run at ff found no operating point after the gate line's mend
   With the gate line's 440 pF filter, the 640 µA reference into its 320-instance diode and the
   160-fin bypass, the short run of seed 3's duty at ff and −40 °C failed gmin and source
   stepping with 1 GΩ and with 100 MΩ, and the dco bench stopped (whole CI run of 6bcb6ee).
   The same deck solved in 15 s by source stepping from the operating point of seed 2's short
   run as a ``.nodeset``, while the nominal die's, seed 1's, more gmin and source steps and
   500 iterations did not help (hand runs of that deck). A short run that fails now tries the
   operating points of the dies solved before it, the latest first, before the larger shunt,
   and the dco bench at ff ran to its end with seed 3 on seed 2's point (``signoff sim`` of the
   dco bench at ff on the work tree over 6bcb6ee).

The loop bench's settling run at ff outran one ngspice run's time-out
   The whole CI run of 3d8c5ca ran on a host that took 1.6 to 1.9 times the CPU minutes of the
   run of ee6e4fa for the same benches (logic 14.8 against 7.3, model at ss 16.3 against 9.6,
   dco at tt 62.0 against 36.6). There the loop bench's 66-cycle settling run took 50 minutes
   at tt, and at ff it passed the 3000 s that the bench driver gave one ngspice run; the driver
   then began the same run at a smaller step, which the bench's own time-out would have cut
   off, so the CI run was stopped there. One ngspice run may now take 6000 s, and the loop
   bench 180 minutes, which leaves room for one rerun of the settling run on such a host.

Ring kicks run too short by one crossing at ss
   The noise estimate's kick run ends 3 ring periods after its last kick. In a model bench run
   at ss the third crossing fell just past the run's end, and the estimate stopped with "kick 23
   has 2 clean crossings before it and 1 after it" (the same run before the C1 preset gate had
   ended a few picoseconds later). The run now lasts 4 periods past its last kick.

Current path
------------

The range's ends moved by a single device's offset
   Under mismatch the eight seeds' f(0) at ff ran from 1.39 to 2.83 GHz around a nominal 2.10,
   which puts a die three sigma out at 3.60 GHz, above the band's 3.25 (DC points of every code
   mapped through the ring's f(I), dco bench of the whole run of 070137c; 3.20 at tt). The
   constant-gm core was four single devices, and the bias's outputs, the DAC's reference diode
   and minimum source and the mirror's diode were single devices too. Each instance carries its
   own 10 mV offset whatever its size, so every one of them moved the ring's current at every
   code; at code 0 the mirror's one diode against its four outputs alone moved it by about
   35 %. Each of those devices is now drawn as parallel instances of the same total size (the
   core and bias outputs one fin an instance, the DAC's reference one fin, its minimum source
   four fins, the mirror eight fins, the gm's pair 32 fins). The nominal circuit is the same
   (2.118 and 9.288 GHz at codes 0 and 1023 at tt, against 2.115 and 9.281), and the three-sigma
   ends came to 2.46 / 8.63, 2.02 / 7.14 and 2.63 / 8.89 GHz at tt, ss and ff (hand runs of
   codes 0 and 1023 at DC, nominal and eight seeds, through the f(I) of the run of 070137c).
   The nominal transients merged the instances again into one device with m=, but a seeded
   device carried its own offset and never merged, so the DC sweeps under mismatch and the duty
   runs carried every instance (the seeded decks' note under Run time). With these blocks one
   duty run at ff found no operating point until the duty runs started from their own die's
   point (the note on the whole deck's operating point for one mismatch seed at ff, above).

A filter on the bias outputs slowed the start-up past the BIAS state
   A 20 kΩ and 2 pF filter between the core's PMOS gate line and the outputs' gates cut the
   bias generator's noise above 4 MHz before it reached the gm's tail, and took the jitter
   estimate at tt from 2.44 to 2.15 ps (model bench at tt on commit 3200a38). But the ring's
   current then came within 0.1 % of its final value 1.59, 1.70 and 1.24 µs after EN rose at
   tt, ss and ff, past the 1.024 µs of the BIAS state, where the same blocks without the filter
   took 0.67 µs at tt (enable hand deck of bias, DAC, gm and mirror, code 448). The filter is
   taken out.

The jitter stretch row stays missed at ff
   The estimate is 3.20 ps at ff against the stretch row's 3 ps, nearly all of it the row of
   the DAC, mirror, bias and gm (3.10 ps), and the bias generator's outputs see the core's noise
   unfiltered. Three designs were tried:

   1. The DAC's gate line filtered by 200 kΩ and 20 pF, bypassed while FAST is high (the note
      on the jitter estimate over the limit, above). It is built, and took ff from 11.6 to
      3.59 ps and later, with the loop's trim, to 3.20.
   2. The bias outputs' gate line filtered by 20 kΩ and 2 pF with no bypass (the note above):
      2.15 ps at tt, but the start-up overran the BIAS state.
   3. The same kind of filter bypassed by a PMOS switch with a half-size dummy while FAST is
      high, as the DAC's gate line is, with FAST brought to the bias block and a start-up
      pull-down on the core's gate line for the added load (branch jit). With 20 kΩ and 2 pF
      the estimate at ff came to 2.91 ps (model bench at ff on commit f9e2b4e), but with the
      switch closed the filter's capacitor loads the core's gate line, and the ring's current
      came within 0.1 % 1.175 µs after EN at ss, past the BIAS state's 1.024 µs (enable hand
      deck, FAST high). 100 kΩ and 1 pF started in 1.008 µs at ss (0.731 at tt, 0.499 at ff)
      but gave 3.28 ps at ff (commit f0c9a5f), because the resistor's own noise below the
      corner adds to the core's. Both left FAST's falling edge a step under 1.5 MHz. Not
      built; the filter needs a line that does not load the core while the bias starts, or a
      stronger start-up, and neither was tried.

   The gate line's later mend (the note on the DAC current's drift after FAST fell) cut the
   resistor's noise on the DAC's gate line, and the estimate at ff came to 2.997 ps (whole CI
   run of 6bcb6ee), so the stretch row is met, by 0.003 ps.

The DCO's frequency followed its supply
   The free-running DCO at the 6.25 GHz code with VCTRL held moved 6.49 MHz/mV at tt (dco
   bench at tt on commit 21b3825), about 13 at ss and about 3 at ff (hand runs of the whole
   deck, VDD 10 mV either side), against the 1 MHz/mV of supply_pushing. With the bias block's
   PMOS fed from a fixed 0.7 V the tt figure fell to 2.24, so the bias block is most of it: the
   outputs' drain voltage follows VDD, and at ss the DAC's reference diode at 0.56 V leaves the
   IB_DAC output about 60 mV, near its linear region. Most of the rest is the mirror, whose
   outputs see VDD − VRING while its diode sees its own gate voltage (the breakdown by block is
   under the fifth attempt). Five designs were tried, none is built, and the row stays open
   with its figure:

   1. A bias with no path from VDD: a 1:32 core in weak inversion, 40 mV of source
      degeneration on every PMOS, and VMID and VCAL from a string fed by the core. The bias's
      share at tt fell from about 4.3 to 1.7 MHz/mV, and ss barely moved (11.6 in all), because
      the IB_DAC output still runs in its linear region there. VCAL − VMID became proportional
      to absolute temperature (0.098, 0.126 and 0.078 V at tt, ss and ff, against 0.101, 0.096
      and 0.106), which would move the logic's gain measurement, and so the loop's bandwidth,
      by up to 31 %, and the free-running drift over temperature at tt grew from 0.77 to
      1.24 GHz.
   2. A cascode on the mirror's outputs. At ss and code 1023 VDD − VRING is 0.18 V at DC,
      too little for two devices, and the ss pushing rose to 4.8 to 5.1 MHz/mV with the bias
      on a fixed supply.
   3. A common-gate device from the mirror's diode side to IIN with its gate on VSS, which
      holds the diode side's drain at a level fixed against ground, as VRING is. With the bias
      on a fixed supply the mirror's share fell to 0.65, −0.21 and −0.75 MHz/mV at ss, tt and
      ff, but the conductance at IIN, and so the mirror's pole, fell by up to 30 % at ss, the
      ratio rose to 4.4 to 4.6, and the DAC kept its headroom only with super-low-threshold
      devices in the mirror, which the specification's low-threshold devices exclude.
   4. A replica of the IB_DAC output with an amplifier that holds its drain. It halved the
      tt sensitivity of IB_DAC (0.05 to 0.025 %/mV) and could not regulate at ss.

   Attempts 1, 3 and 4 were hand runs on the whole deck, free-running DCO, on the blocks of
   commit 99f7488 with the one block changed. A fifth started from a breakdown by block: each
   block in turn fed from a fixed source at the corner's supply (hand runs of the whole deck on
   commit 3200a38, tt at code 444 and ss at code 697, VCTRL near VMID; for the bias core or its
   outputs alone a controlled source kept the outputs' source-gate voltage equal to the core's).

   ============================  ===========  ===========
   Block on a fixed supply       tt (MHz/mV)  ss (MHz/mV)
   ============================  ===========  ===========
   none                          6.54         12.21
   bias core                     1.74         1.74
   bias outputs                  3.53         6.37
   bias core and outputs         5.28         8.09
   VMID divider                  −1.51        −0.24
   gm                            0.54         0.22
   mirror                        2.25         4.34
   ============================  ===========  ===========

   The shares add up to the whole within 0.2 MHz/mV, so the DAC's own drain and the ring carry
   almost nothing. The fifth design then put every fix together in low-threshold devices: the
   core of attempt 1 with 10 mV of source degeneration, one-fin common-gate devices that hold
   the drains of the core's PMOS and of IB_GM at a level fixed against ground, the DAC's
   long devices at twice their fins so that the gate line falls from 0.52 and 0.58 V to 0.44 and
   0.51 V (tt, ss) and IB_DAC keeps about 0.15 V, and a 96-fin common-gate device below the
   mirror's diode side. It gave 0.25, 1.27 and 0.43 MHz/mV at tt, ss and ff (codes 375, 289
   and 382 nearest 6.25 GHz), but the mirror's ratio rose so far that f(1023) reached 10 to
   12 GHz and IIN fell to 0.13 V at code 1023 at ss, and f(0) three sigma out came to 3.22 GHz
   at ff, against 2.63 with the split devices alone, because IB_DAC's devices are little
   degenerated and the common-gate devices are single. At ss the rest is the core, whose
   common-gate device runs near its linear region, so its drain still follows VDD. Still open:
   a lower IB_DAC, which lowers the DAC's reference and gives those devices room, brings the
   codes back up, and lets the mirror's device be sized again, with the common-gate devices
   drawn as instances.

Output duty trim
----------------

The trim banks slowed the buffer's second stage
   The four banks at stage 3 put 62 fins of gate on each of P2 and N2. With stage 2 at 3 + 3
   fins the edges at P2 doubled from 11 to 22 ps, and one LSB moved the differential duty by
   0.52 % at tt (block deck outbuf_trim). Stage 2 is now 5 + 5 fins with 3 + 3 cross-coupled,
   and stage 3 15 + 12 fins with 6 + 5 cross-coupled, which roughly halves the trim's
   compression toward its ends; the largest step is then 0.22 % at tt.

The detector's swap left the switches' mismatch
   With only a few fF on each comparator input, the kickback of a decision recovered through
   the on switch while the comparator was still integrating, so the switches' own offsets
   entered the decision. The swap moves the switches along with the inputs, so that part did
   not cancel, and (f0 + f1)/2 reached 1.9 mV over the eight seeds at tt and ss (hand runs of
   the detector alone). 50 fF on each input holds it through the decision, so the kickback acts
   as the comparator's offset, which the swap removes: (f0 + f1)/2 is now 0.028 mV at most.

The search's start signal never rose in Icarus
   The duty search first took its LOCKED input as the comparison ``state == S_LOCKED`` written
   into the port connection, and Icarus never updated it, so no search started in the logic
   bench. The comparison is now a wire of its own.

The trimmed duty at ss stayed at 1.58 %
   The trim moves the two outputs' duty in opposite directions and leaves their common error c
   to the drivers' P/N ratio. With drivers of 100 + 90 fins, which centred c at tt on the
   block deck, the whole deck put the nominal die's c at −0.07 % at tt and −0.68 % at ss, and
   the seeds' c reached −1.30 % at ss, so the trimmed duty was 0.73, 1.58 and 0.32 % at tt, ss
   and ff against the row's 1 % (signoff sim of the dco bench at each corner, work tree over
   67c982d). Drivers of 107 + 90 fins raise the nominal die's c by 0.76 % at ss, 0.47 % at tt
   and 0.33 % at ff, and gave 0.73, 0.85 and 0.64 %, with c at most 0.76, 0.62 and 0.72 % over
   the seeds (the
   same runs with that driver). A third try kept 108 + 90 fins and drew every device of over 4
   fins as equal instances of at most 4 fins, which narrowed the seeds' c to 0.63 and 0.43 %
   and gave 0.65 and 0.61 % at tt and ss, but at ff seed 3's start-level run found no
   operating point and the bench stopped, so it was not kept. The buffer keeps 107 + 90 fins.
   Still open: a trim of c itself. The same four banks move c alone when the pull-ups of both
   nodes (or the pull-downs) are switched together, by +1.36 % at 31 units at tt and +1.41 %
   at ss on the block deck, with d unchanged, but that needs a second detector channel against
   a reference near VDD/2 and a second walk, which are not built.

The model bench's fit stopped at ss on the ring's start
   In the whole CI run of 519c793 the model bench at ss stopped in its fit: at code 0 the
   free-running ring's periods after the operating point were 412.7, 487.1, 543.1 and
   543.1 ps, so the periods after 0.6 ns still spread by 10.7 %. With the buffer before the
   trim they had been 399.7, 544.6, 543.1 and 543.1 ps (whole CI run of 17a4817), settled from
   the second period. A rerun that judged code 0 from 1.2 ns stopped at code 139, whose periods
   were 202.2, 208.0, 283.0 and then 314.2 ps (215.8 and then 315.5 before), 10.2 % apart after
   0.6 ns. The fit's runs start from the operating point with no set ring state, and with the
   trim's banks and the detector in the deck the ring takes up to two more periods to reach its
   swing. The fit now judges the ring's periods from 1.0 ns (1.4 ns at code 0) and runs to
   2.4 ns (3.4 ns at code 0), and its other measurements keep their 0.6 ns. The same stop was
   met at the ss crossing with passives at 0.8.

Run time
--------

The whole CI run passed CI's 120 minutes
   CI stopped the whole run of e724ba5 at its 120-minute limit; the same run had taken 118
   minutes by hand on the host where it was made. Its benches used 319 CPU minutes on the host of the
   ee6e4fa run and 1.6 to 1.9 times that on the slower one, and the loop bench, the longest
   job, made a block fit at nine codes (11 CPU minutes at tt) before its preset search and its
   37-minute settling run. The loop bench now searches its preset first and measures the DCO
   for its model at that code alone (2.6 minutes of fit), which takes the loop bench from about
   52 to 44 CPU minutes at tt. The dco bench now runs its tuning curve at 17 codes and its
   curve and fine-span runs for 2 ns after a 0.6 ns settle, with a check that the ring's
   periods have settled, which takes it from 44 to 29 CPU minutes at tt (``signoff sim`` of
   each bench at tt, several benches side by side). The benches are listed longest first. An
   ngspice run has no time-out of its own any more, so a run that hangs is stopped by its
   bench's time-out and is not started again at a smaller step.

The two-run form of the loop bench missed the wander row at ff
   In place of the 66-cycle settling run, a loop bench was tried with the loop model's settling
   run and two transistor runs of ten reference cycles, one started at the phase where the fit
   puts the pump's mean current at zero and one 20 ps later. At ff the run started in lock
   drifted by 3.8 ps and gave a lock wander of 2.055 ps against the row's 2 (``signoff sim`` of
   that bench at ff). The predicted locked phase was −2.58 ps at ff, while the transistors
   settle at −13.7 ps (and at −8.1 ps at tt, against −3.8 ps predicted), because the preset's
   VCTRL leaves the DCO a few hundred kHz off and the DAC's bias still settles. A reading
   against the specification also found that ten cycles of comparison pass loop-gain errors
   from about 0.5 to 1.5, against 0.7 to 1.4 over 66 cycles, and that the form reopens R2-4 of
   the design review. The loop bench keeps the whole settling run (design review R5-1).

Runs side by side on a machine whose cores were all busy
   The block fit's DCO decks and the model bench's Icarus runs were first made to run two at a
   time whatever the machine was doing. Run by hand beside two other benches, a model bench at
   tt took 10.5 wall minutes, against 12.8 CPU minutes one run at a time in the whole run of
   04d5e7c, but in the whole run of 94b5796 the model and relock benches start beside six
   single-threaded loop and dco benches, so ten runs shared eight cores: the model benches took
   11.8 to 13.7 wall minutes, no less than before, and the flow, which signoff starts after
   them, started later. The run was stopped after 42 minutes. A bench's runs now go beside the
   first only while the kernel counts a core with nothing runnable on it (deck.CoreGate), so
   they overlap in the faults phase, which went from 24 to 15 minutes in the whole run of
   1814e45, and not in the specification phase.

The whole CI run took 103 minutes and about 583 CPU minutes
   On a slower host the whole run of 070137c took 103 minutes and the loop and dco benches
   356 CPU minutes, most of it in transients of the whole deck. The deck had 932 devices, and
   the DAC's 574 were most of them: each unit is 16 equal devices in parallel so that their
   offsets average. A 12 ns run of the loop deck took 134 s as drawn and 76 s with each unit's
   devices as one device with m=16, and ended with VCTRL within 2e-8 V of the drawn deck (hand
   runs at tt). Every whole-deck transient now includes the netlist with each group of equal
   parallel devices merged into one with m= (merge_parallel in sim/deck.py). In a nominal
   run the merged device is the same circuit; a seeded device carries its own offset and never
   merges, so the mismatch runs keep every instance. The dco bench at tt then gave the same
   figures as before (f(0) 2.1149 GHz, DAC step 24.03 MHz, duty 1.78 %) in 36 CPU minutes.

The seeded decks and the nominal sweep of every code carried every instance
   A seeded device carries its own delvtrand, so merge_parallel never merged it, and the dco
   bench's DC sweeps under mismatch (1622 devices a deck) and its duty runs (1690) carried
   every instance of the current path, where the merged nominal deck had 488. The nominal DC
   sweep of every code took the drawn cells as well, although the transients beside it took
   them merged. At ff the dco bench took 66.7 CPU minutes and the loop bench 40.4
   (``signoff sim signoff/vioclk.toml dco loop --corner ff`` on a clean clone of 8279e0b, with
   other runs on the machine). Every deck now merges each group of equal parallel devices, a
   seeded group at the mean of its members' offsets (the same die to first order, as the
   run-time page's section on seeded decks gives it), and every deck with a static code carries the DAC written for that code,
   with its code lines on one kit inverter a level. A seeded sweep deck has the 370 devices of
   the merged nominal deck, and a duty run 312. The same two benches at ff then took 23.6 and
   26.1 CPU minutes (the same command on the work tree over 8279e0b, beside the run of
   8279e0b), 0.46 of the 107.1 before. On one seed at tt the merged sweep of every code took
   30 s against 134 s drawn (hand run).
