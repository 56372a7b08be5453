Design review
=============

Before design work started, the plan (vioclk architecture) was read against the vioclk
specification by reviewers who had no part in it. They worked concrete cases through it by hand
calculation and with small Python loop models, and simulated no circuit. Each of the findings
DR-1 to DR-9 was checked against the plan's numbers, and the plan now carries its fix. A second
reading of the fixed plan added five more cases (R2-1 to R2-5), which were also found by reading
and not by simulation. Neither the reference spur nor the mirror's headroom at ss was estimated,
and both are left to the block benches. Before the logic was written, its plan (states,
timeline, trim law and the controls that each state drives) was read against the specification by
a reviewer who had no part in it, with the fitted block figures at hand; that reading added R3-1
to R3-9, found by reading and hand calculation, not by simulation. The change that holds the loop
gain over corners (the track-and-hold, a pump window that spans the reference period, the
two-segment pump trim and its law, and the pulser held in standby) was read against the
specification before it was built by a reviewer who had no part in it, with the fitted block
figures and the sampled loop model at hand; that reading added R4-1 to R4-7, found by reading,
hand calculation and small runs of the loop model, not by circuit simulation. Two changes of
the loop and dco benches made for CI's run time were each read against the specification by a
reviewer who had no part in them, which added R5-1 and R5-2. A reading of the landed logic
with the real-number models in Icarus found L-1 to L-6. The change that followed (the per-rate
table of stored codes, the rate hop and the frequency check in ACQUIRE) was read against the
specification before it was built by a reviewer who had no part in it, with the present RTL and
an emulation of the change in Icarus on the tt models, which added R6-1 to R6-8. A reading of the
landed table, hop and frequency check by a reviewer who had no part in them, with each case run
in Icarus on the tt models, added the R7 findings. The fix for R7-3 was read against the
specification by another reviewer who had no part in it, which added R7-3a to R7-3e, and the
same reviewer read the fix for R7-5, which added R7-5a to R7-5d. Both readings took the fixes
as first planned, by reading and hand calculation, and ran no simulation. The first form of
the R7-3 fix was built while that reading went on, and was then changed for its findings. The
current path on every die and supply (the bias, DAC reference, mirror and gm drawn as parallel
instances, a filter on the bias outputs, the merged netlist of the transients and the dco and
model benches' new figures) was read against the specification by a reviewer who had no part
in it, with the rejected designs for the supply at hand; that reading added R8-1 to R8-11. It
was made while the instances were being drawn, so R8-1 and R8-7 speak of runs that came after
it, and the reviewer ran two DC operating points of the bias alone. A reading of the present
current path and relock bench by a reviewer who had no part in them, with DC operating points and
sweeps of the whole deck, added CP-1 to CP-5. The duty-cycle trim (four banks at the buffer's
third stage, a detector of the two outputs' means with an input swap, and the logic's search) was
read against the specification before it was built by a reviewer who had no part in it, with the
block-deck sensitivities of single added legs at hand; that reading added DT-1 to DT-11, found by
reading and hand calculation, not by simulation. The mend of the DAC's gate line (a filter of
lower resistance and larger capacitance with a larger reference) was read, in its first form of
five times the reference with 40 kOhm and 110 pF, by a reviewer who had no part in it, with hand
decks of the blocks at the corners and crossings and gate tunnelling on; that reading added GL-1
to GL-6, and GL-0 is the fault that the mend answers. PO-0 is a fault whose mend, the pump's
devices as more and smaller units, changes no block's function and had no separate reading. The
last column names the bench or run that covers each case, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 9 35 30 20

   * - ID
     - Severity
     - Failing case
     - Fix (or the reason for none)
     - Covered by
   * - DR-1
     - serious
     - The first filter (R 5 kOhm, C1 40 pF, C2 2 pF) put the zero at a quarter of the
       crossover and the C2 pole at five times it, which gave 5.2 MHz and 1.4 dB at tt. With ff
       passives (R and C scaled by 0.8, g_cp·R held) the zero moves to 1.24 MHz and peaking
       reaches 1.9 dB at nominal gain. Peaking of 1.5 dB needs a loop gain of 1.43 or more,
       where the bandwidth is already 7.7 MHz, so no trim meets both rows.
     - R 5 kOhm, C1 80 pF and C2 1.5 pF with a 3 MHz crossover give 4.0 MHz and 0.8 dB at tt
       and 1.2 dB at ff passives. The rows then hold for a loop gain of 0.76 to 1.39 times
       nominal at all three passive corners, rechecked with a continuous model that includes
       1 ns of delay.
     - model bench, bw_min, bw_max and peaking at tt, ss and ff (ss and ff carry rscale and
       cscale of 1.2 and 0.8) with the sampled loop of model/loop.py; the loop model's tests
       (a plain second-order loop with known bandwidth, peaking and phase margin); loop bench,
       the transistor loop settles at every corner
   * - DR-2
     - serious
     - The DAC and the minimum source take a resistor-set bias, so their current goes as 1/R.
       At ff (rscale 0.8) f(0) is already 3.07 to 3.25 GHz, and at ss f(1023) is only 6.5 to
       6.8 GHz, before any spread of devices, supply or temperature. That leaves 0 to 8 % of
       margin at the ends of the band.
     - The DCO is sized for f(0) ≤ 2.25 GHz and f(1023) ≥ 8.9 GHz at tt, with an LSB near
       6.5 MHz. If the ring can't reach 8.9 GHz, a range bit in the mirror ratio is added
       rather than accepting a smaller margin.
     - dco bench: range_low and range_high at every corner; crossing runs (dco_tuning at
       slow and cold, fast and hot at low supply and both passive crossings), where f(0) is
       at most 2.71 GHz and f(1023) at least 7.46 GHz
   * - DR-3
     - serious
     - A plain differential pair with the sub-µA tail that the loop gain calls for is linear
       over only ±67 mV (0.07 rad). Beyond that it acts as a bang-bang detector with a
       lock-in range of 0.27 MHz, so a 4 MHz handover error takes 23 µs to pull in and a
       relock from 6 MHz takes 31 µs.
     - The pump is degenerated by a resistor so that it stays linear over the detector's
       whole swing of ±0.5 V, and wake-up goes through the boosted pump. Pull-in is budgeted
       with the saturating detector's own formula.
     - pump bench (make pump): output current against differential input and its linear
       range; model bench, cold lock from the fitted pump; relock bench, relock_us at ff and
       125 °C (0.38 µs)
   * - DR-4
     - serious
     - Transconductances in weak inversion go as 1/T. With one trim table taken at tt, the
       loop gain is 1.28 times nominal at −40 °C and 0.75 times at 125 °C, which leaves the
       window of DR-1 on temperature alone.
     - A constant-gm bias makes gm track 1/R. The band's trim is scaled by the fine gain
       measured in the search, and the remaining spread of K_pd, g_cp and T_cp is held to
       ±15 % by design.
     - model bench, bw_min, bw_max and peaking at tt, ss and ff with the trim that the logic
       chose at N = 13 and 25; logic bench, search_correction; the crossing runs at both
       temperature ends. The spread that the trim could not see was larger than ±15 %, so the
       loop-gain change of R4-1 to R4-7 holds it at its cause.
   * - DR-5
     - serious
     - The search can't end within ±4 MHz. One count of the 1024-cycle window is 3.9 MHz,
       rounding to a code adds half an LSB and a local DAC step of 26 MHz adds 13 MHz, for a
       handover error near 17 MHz. The sampling loop pulls in over only 3.5 MHz, but the
       256-cycle monitor (15.6 MHz a count) already reads 16N while the loop still slips.
       LOCKED then drops the pump in mid pull-in, and cold lock at ss exceeds 23 µs.
     - The handover error is budgeted at ±15 MHz. BOOST raises the pump four times, for a
       lock-in range of at least 15 MHz, until lock is confirmed by phase as well as by count.
       cold_lock_us is taken from the model's phase error and not from the flag.
     - model bench, cold_lock_us at tt, ss and ff over N = 13 to 25, from the model's phase
       error; logic bench, handover_15mhz_high, handover_15mhz_low, dac_step_below and
       dac_step_above
   * - DR-6
     - serious
     - Wake-up went from STANDBY straight to LOCKED with the monitor live. A 256-cycle window
       that straddles the 0.05 µs ring restart reads about 380 counts at N = 25, or 384, which
       is a harmonic flag. Either one restarts the search, presets VCTRL and throws away the
       charge on C1, so relock takes about 14.5 µs against the specification's limit of 2 µs.
     - Wake-up enters ACQUIRE with the boosted pump and no search. A monitor window that
       straddles a change of state is discarded, and the relock case runs through the RTL
       over two monitor windows or more.
     - logic bench, standby_wake (relock with the monitor live and no search, on the tt
       parameters); relock bench, the same case after 100 µs of standby at ff and 125 °C
   * - DR-7
     - moderate
     - The first C1 of 40 pF is 32 pF at ff (cscale 0.8), and 2 nA over 100 µs of standby
       droops it by 6.25 mV. Where K_fine is above 1 GHz/V that is 6.25 MHz or more, beyond
       the lock-in range at the locked trim, so the loop slips cycles. At a loop gain of 0.6
       relock takes 1.3 to 2 µs.
     - The 80 pF C1 of DR-1 halves the droop to 3.1 mV. Wake-up uses BOOST, and the relock
       bench prints its bandwidth at ff and 125 °C.
     - relock bench at ff and 125 °C: C1 leaks up to 3.2 nA at the bottom of VCTRL's range
       (4.97 mV of droop), more than the 2 nA above, the bandwidth is 3.30 MHz at the locked
       trim and relock takes 0.670 µs (signoff sim of the relock bench on commit a725d46)
   * - DR-8
     - serious
     - About 600 OSDI devices at a 1 ps step need roughly 4.5 ms a step, so 0.45 µs of
       settling takes 34 to 38 minutes a corner, over the 30-minute line. The ten transistor
       cycles of the fallback also could not give lock rows defined over 20 cycles.
     - Lock rows are defined over the last 10 reference cycles. The fallback was two
       transistor runs of ten reference cycles, one started in lock for the count and wander
       and one with a reference phase step for the sign and the model comparison. The bench
       records its CPU minutes. R2-4 later replaced the two-run form. At a 3 ps step the whole
       transistor loop settles in 12 to 15 CPU minutes a corner, so no fallback is used.
     - loop bench: lock judged over the last 10 reference cycles, CPU minutes recorded
   * - DR-9
     - moderate
     - The 1:4 mirror gives the DAC's current noise a gain of 16 at the ring. With a 5 mA
       ring the DAC and mirror share is 1.3 to 1.6 ps from thermal noise alone instead of
       0.6 ps, for about 2.0 ps in all. The specification's limit of 4 ps still holds.
     - The budget carries 1.6 ps for this share. A gate filter on the mirror or a lower ratio
       was kept in reserve for the stretch row, and R2-3 moves that filter out of the fine
       path.
     - model bench, jitter_rms_ps at tt, ss and ff with the DAC, mirror, bias and gm share
       printed on its own (jitter_dac_ps), and the phase-noise plot by source at tt
   * - R2-1
     - serious
     - At N = 25 the falling REF edge samples DIV16 at 16 positions 160 ps apart, and two of
       them lie next to a DIV16 edge. With 2 ps rms of jitter and a divider delay that drifts
       with temperature, those samples flip, so the monitor flags loss of lock while the loop
       is truly locked (about 7 % of divider delays).
     - DIV16 is sampled at two instants, the second through a 65 ps delay line (at tt), and a
       broken pattern is flagged only when both sequences change within two windows. The
       logic bench gets jitter and a sweep of the divider delay.
     - logic bench, jitter_delay_sweep (2 ps rms, divider delay swept over a whole DIV16 period
       in 10 ps steps, 10,000 reference cycles at each), jitter_second_sample_40ps and
       jitter_second_sample_120ps
   * - R2-2
     - serious
     - N is changed from 25 to 13 during standby. Wake-up enters ACQUIRE with the kept code,
       the sampling loop relocks at the old frequency, and the monitor never confirms because
       it reads 400 counts against 208 ± 1. ACQUIRE has no time-out, so the sequencer stays
       there.
     - A write of N in standby discards the kept code, so wake-up goes through the search.
       ACQUIRE returns to SEARCH after four windows without confirmation, and to FAIL after
       three attempts.
     - logic bench, standby_new_n and acquire_never_confirms
   * - R2-3
     - serious
     - The noise of the DAC's reference current is multiplied by about 25 in the DAC and by 4
       in the mirror. With IB_DAC = 50 µA that is about 40 times the ring's own noise power,
       or about 7 ps against the specification's limit of 4 ps. A filter on the mirror gate
       would sit inside the fine path and cost phase margin.
     - The DAC's bias gate line is filtered outside the fine path, and bias noise is added to
       the budget. The first-cut DAC takes 64 µA of reference and filters its gate line with
       60 kOhm and about 2.3 pF (near 1 MHz rather than 100 kHz), so that the DAC settles to
       0.1 % within 1 µs of enable without a bypass switch. A lower corner needs the bypass
       during BIAS.
     - model bench, jitter_rms_ps and jitter_dac_ps at tt, ss and ff. The estimate of the first
       cut was 7.0, 4.5 and 11.6 ps at tt, ss and ff, almost all of it the bias generator's noise
       through the 1 MHz gate line. The line now has 200 kOhm and 20 pF (36 kHz at tt) with a
       bypass that the logic drives (FAST) in BIAS, SEARCH and CALIBRATE.
   * - R2-4
     - moderate
     - In the two-run form the count and the wander came from a 40 ns transistor run started
       in lock. That is shorter than one loop time constant (53 ns at 3 MHz), so a loop that
       is unstable at some corner could pass, and the settling run gave no figure at all.
     - The loop bench runs the whole transistor loop from a phase error until it settles, and
       takes the count and the wander from the last 10 reference cycles of that same run. A
       run that does not settle fails. The same bench fits the blocks at its corner and runs
       the loop model on the same step, and prints the largest gap between the two histories
       as a share of the step, and how far the transistors still are from their final phase.
     - loop bench, model_error_pct and tail_distance_ps at tt, ss and ff (settling run on
       transistors and the loop model on the same step)
   * - R2-5
     - serious
     - The VCAL window is compared with the last VMID window, which was taken at another DAC
       code after the final correction (up to three codes, about 20 MHz). A fine-path shift
       of 100 MHz can then read as 120 MHz, and the trimmed loop gain falls to 0.71, below
       the 0.76 end of the window of DR-1.
     - The VCAL window is taken at the same code as the long VMID window, and the code is
       corrected after it. Counting error and the TRIM step are still to be included in the
       loop-gain budget.
     - logic bench, search_correction; model bench, bandwidth and peaking at every corner with
       the gain count the logic measured
   * - R3-1
     - serious
     - The trim law scales the band's TRIM by the measured fine gain alone. The pump window
       (CPEN) spreads from 190 ps at ff to 438 ps at ss against 299 ps at tt, and the pump's
       charge a cycle goes with it, so at ff the trimmed loop gain is about 0.64 of nominal,
       below the 0.76 end of the window of DR-1.
     - The pump window now runs from the hold to the next REF edge (about 3.9 ns, within 0.5 %
       over corners), the track-and-hold settles fully, and the trim law follows the pump's
       two-segment scale (R4-1 to R4-7).
     - model bench, bw_min, bw_max and peaking at tt, ss and ff
   * - R3-2
     - serious
     - During the VCAL window CAL pulls VCTRL away from VMID and C1 follows it through R, so
       after the window the loop would be handed over from a VCTRL that is not the one at
       which the code was chosen.
     - HOLD is raised during VCAL so that C1 keeps the VMID preset. With the code override,
       which skips the search, BIAS lasts 768 cycles so that C1 settles to VMID through R.
     - logic bench, cold_lock_13, cold_lock_19 and cold_lock_25; model bench, cold_lock_us at
       every corner
   * - R3-3
     - serious
     - The plan never measured the handover: the search ended on a computed code with no window
       at that code, so a wrong correction reached ACQUIRE unseen.
     - A verify window of 512 cycles is counted at the corrected code, and a second one follows
       when the first misses by more than two counts.
     - logic bench, dac_step_below, dac_step_above and search_correction
   * - R3-4
     - serious
     - Counting rising DIV16 edges alone, the planned windows added up to about 24.9 µs before
       ACQUIRE, beyond the specification's cold-lock limit of 20 µs.
     - Both DIV16 edges are counted, which halves each window for the same resolution. ACQUIRE
       now starts after about 3100 reference cycles (12.4 µs).
     - model bench, cold_lock_us (12.6 µs worst at tt)
   * - R3-5
     - serious
     - The ring restarts in the first ACQUIRE window after the search, so the first monitor
       window could read a broken pattern or a harmonic and restart the search.
     - ACQUIRE blanks the monitor for 64 cycles, and a harmonic is called only after two
       windows in ACQUIRE.
     - logic bench, harmonic_handover and cold_lock_13 to cold_lock_25
   * - R3-6
     - serious
     - In standby the pump shares EN with the ring and stays live, so it can still move C1
       while the loop is open and the ring stopped.
     - The pulser gets a STBY input that holds SMP and CPEN low, so the detector holds and
       the pump is off in standby. The circuit and the models have it.
     - the pulser's hand deck (pulser_window, SMP and CPEN below 1 mV in standby at tt, ss and
       ff); relock bench (models); no transistor run covers the wake-up, which the pending list
       keeps under standby
   * - R3-7
     - moderate
     - The second DIV16 sample is delayed by a chain of cells whose delay grows at ss; if it
       falls near a DIV16 edge, the two sequences are no longer independent.
     - The delay line gives 65 ps at tt. The logic bench runs the jitter sweep with 40 ps and
       120 ps as well. On the routed logic the chain takes 73.9 to 74.1 ps at the slow Liberty
       and 37.5 to 41.0 ps at the fast one, so the fast end lies partly below the 40 ps sweep.
     - logic bench, jitter_second_sample_40ps and jitter_second_sample_120ps; flow bench
       (delay_line figures); not covered: a sweep below 40 ps, and the skew between the two
       DIV16 tree leaves that feed the samples
   * - R3-8
     - moderate
     - In STANDBY the ring is stopped, so a monitor window there counts zero DIV16 edges, which
       the plan read as a dead divider and took to FAIL.
     - The monitor runs its windows in ACQUIRE and LOCKED only, so no window is counted in
       STANDBY.
     - logic bench, standby_wake and standby_new_n
   * - R3-9
     - minor
     - A measured fine gain of zero divided by zero in the trim; the harmonic check had no limit
       on its attempts; a code override could be written while the loop ran.
     - A fine gain below 8 counts ends the calibration in FAIL, and the trim's divisor is
       clamped to at least 1. A harmonic in ACQUIRE counts as a failed attempt toward FAIL. A
       code or trim override written while the loop runs is refused with an error bit.
     - logic bench, cal_dead_fine_path, harmonic_handover and bad_register_writes
   * - R4-1
     - moderate
     - The residual budget of the change did not close. K_pd spreads by more than ±6 % at
       3.25 GHz (the ring's slope there is 0.85 of tt at ss and 1.06 at ff), the gain count is
       the difference of two windows and can be off by two counts (±9.4 % at 21 counts), VCAL −
       VMID follows the supply (0.0926, 0.0982 and 0.1034 V at ss, tt and ff), and the pump's
       trim ratio drifts over corners. Stacked, these give 0.67 to 1.51 of nominal gain against a
       window of 0.75 to 1.35.
     - The rows are judged at each corner and channel end rather than on a stacked budget. The
       model bench runs the logic with the real-number models at N = 13 and 25, takes the code,
       gain count and trim that the logic chose, and builds the sampled loop from the fit at that
       code (the detector's gain follows the ring's slope there).
     - model bench, bw_min, bw_max and peaking at tt, ss and ff
   * - R4-2
     - minor
     - The gain window of 0.80 to 1.40 was taken with the short pump pulse. With the pump on for
       the whole period it is 0.75 to 1.35, centred near 1.0.
     - The trim table aims at a crossover of 3.3 MHz at tt, 10 % above the window's centre,
       because the fine gain's slope at VMID over the secant that the logic measures is 1.28 at
       tt and only 1.13 at ss.
     - model bench, bw_min, bw_max and peaking; tests of the loop model
   * - R4-3
     - moderate
     - A 1:6 output mirror from the earlier diodes needed half a fin, and a ×2.2 segment could not
       be drawn with whole fins; the trim's range of 4.84 had no spare room against the targets'
       spread of 4.63.
     - Diodes of 12 fins, a 2-fin base output and 3 more fins under TRIM[3] (×2.5), so the trim
       runs from 1.0 to 5.5 with steps of 8 to 17 % and no duplicate code.
     - fit at every corner (cp_scale); trim law test over every gain count
   * - R4-4
     - minor
     - The table's entries for bands 4 to 7 were undefined, though ss reaches them at N = 22 to
       25.
     - Every band has its entry, set from the detector's gain that the model expects there (the
       entry only has to carry K_pd, because the gain count already carries K_fine).
     - model bench at ss, N = 25 (band 5)
   * - R4-5
     - minor
     - With no valid gain the trim fell back to TRIM 5, which is a scale of 1.86 in the new
       encoding.
     - The untrimmed value is TRIM 7 (scale 2.2), near the middle of the range in scale. Runs under
       a code override skip calibration and run untrimmed, which the datasheet states.
     - trim law test (invalid gain)
   * - R4-6
     - minor
     - A window that spans the period adds about 2 ns of delay, which costs the boosted loop 7 to 9
       degrees of phase margin.
     - Cold lock and relock are rerun in the model with the new window. With the crossover now
       at 3 MHz, a fourfold BOOST (about 11 MHz boosted crossover) no longer pulled in the +15 MHz
       handover case of the logic bench at tt, which went back to SEARCH. BOOST is now six times,
       which pulls that case in within 1.4 µs at tt with 38 to 53° of boosted phase margin over
       the three corners (loop model on the fits of the model bench).
     - logic bench, handover_15mhz_high and handover_15mhz_low; model bench, cold_lock at tt, ss
       and ff; relock bench at ff and 125 °C
   * - R4-7
     - minor
     - The larger sampling switches double the load on the aperture drivers, which slows the edges
       most at ss.
     - The SMP driver and the SMPN inverter are doubled.
     - fit at ss, K_pd against the ring's slope
   * - S-1
     - serious
     - At code 1023 the mirror's standby pull-up, which carries the DAC's whole current, leaves
       the output gates 0.1 V or more below VDD, so the outputs leak enough to hold VRING near
       0.2 V and the ring keeps running in standby (about 100 MHz at tt, 725 MHz at ss). Found
       by the standby bench, not by a review.
     - An NMOS clamp of 128 fins pulls VRING to VSS in standby (0.8 mV at tt, 22 mV at ss at
       code 1023).
     - standby bench at every corner, codes 0 and 1023, which fails where P0 - N0 swings more
       than 50 mV in standby

   * - R5-1
     - serious
     - The whole run passed CI's 120 minutes, and the specification allows two runs in place of
       a transistor settling run that takes over 30 minutes a corner. Read against the
       specification before it was adopted, by a reviewer who had no part in it, with small
       runs of the loop model on the fits at tt, ss and ff: the two-run form (the loop model's
       settling run and ten transistor cycles started at the predicted locked phase, and ten
       more after a 20 ps step) passes loop-gain errors from about 0.5 to 1.5 over ten cycles,
       against about 0.7 to 1.4 over 66, the model's settling run is still 1.5 to 2.1 ps from
       its final phase after 66 cycles, the stepped run stays in the detector's clipped range
       for most of its ten cycles, and the form reopens R2-4. Its run at ff also missed the
       wander row (2.055 ps).
     - Not adopted. The loop bench keeps its 66-cycle settling run of the whole transistor deck,
       about 37 CPU minutes a corner, which is over the specification's 30-minute line and
       stands in signoff/pending as ci-wall-time. DR-8's 12 to 15 CPU minutes a corner no
       longer hold since the DAC units became 16 devices.
     - loop bench at tt, ss and ff, model_error_pct and tail_distance_ps
   * - R5-2
     - minor
     - Read by the same kind of reviewer, by reading alone: the loop bench now fits the DCO at
       its preset's code alone, so model_error_pct no longer passes through the interpolation
       between the nine fitted codes that the model bench's bandwidth, peaking and cold lock
       use, and a code mismatch between the fit and the preset would give single-row tables
       that answer any code. The dco bench's shorter curve runs had no settling check.
     - Accepted: the detector's gain and the fine gain at the loop's own code are what the
       loop runs on, and the model bench keeps the nine-code fit. The loop bench stops when
       its fit holds any code but the preset's, and the dco bench stops when the ring's periods
       spread by more than 0.5 % after its 0.6 ns settle (0.10 % at most in the runs at tt, ss
       and ff).
     - loop bench at tt, ss and ff (model_agreement 8.96, 9.33 and 19.03 %); dco bench at tt,
       ss and ff
   * - L-1
     - serious
     - The pump's zero-input current (−4.13 nA at tt) makes the boosted pull-in one-sided. At
       N = 25 on the tt models a hand-over error of −18 MHz was not pulled in and ACQUIRE went
       back to SEARCH after 4.35 µs, while +22 MHz locked in 2.9 µs.
     - The frequency check in ACQUIRE: when a 256-cycle count shows the DCO more than 15.6 MHz
       off, the logic moves the code by the measured LSB and presets the filter again. The
       loop's own pull-in is not changed by it (see L-2).
     - logic bench, handover_15mhz_high and handover_15mhz_low; model bench, pullin_offset
   * - L-2
     - serious
     - With the pump's transfer shifted by one sigma of its input offset (0.07 V, BOOST low),
       −15 and −13 MHz needed a second search, and at 0.14 V −10 MHz failed, inside the verify
       window's own acceptance. On silicon the search returns the same code, so the third
       attempt ends in FAIL. With BOOST high the sigma is 0.112 to 0.130 V.
     - The frequency check of L-1 brings the cases at ±0.22 V to lock with one correction, but
       not every error of 10 to 15 MHz against an offset of 0.08 to 0.16 V (see PO-0). The
       boosted loop's own pull-in at two sigma is 0 to 5 MHz against the 15 MHz row, which
       stays pending (design failures, pull-in under the pump's offset).
     - logic bench, handover_15mhz_{high,low}_offset_{plus,minus} at ±0.22 V; model bench,
       pullin_offset at every corner (correction off)
   * - L-3
     - serious
     - With the code override on, a write of N re-entered ACQUIRE at the same code, the loop
       relocked at the old rate, the monitor read 400 counts against 384 and the third attempt
       ended in FAIL (about 6 µs). A write in standby did the same on wake-up.
     - A write of N under the override is refused with the error flag while the logic runs.
     - logic bench, override_write_n and override_standby_write_n
   * - L-4
     - moderate
     - The gain's valid bit was cleared only by reset or a failed window, so an override run
       after a lock at N = 13 with code 445 took TRIM 1 from the old gain, where the loop
       model gives 2.92 MHz of bandwidth.
     - The valid bit clears on entering BIAS, so the override runs at TRIM 7 unless TRIM's
       override is set (datasheet, CODE register).
     - logic bench, override_after_lock
   * - L-5
     - moderate
     - The monitor judged a window against the live N. A write of N = 24 on the last cycle of a
       window at N = 25 read 400 counts, inside 16(24 + 1) ± 1, and set a HARMONIC flag that
       stayed after the relock; a change of two set LOST.
     - The monitor latches N at the start of each window.
     - logic bench, n_write_at_window_end_24 and n_write_at_window_end_23
   * - L-6
     - minor
     - The datasheet gave BOOST as four times and TRIM as 0.5 to 2 times, where the fit gives
       5.99 and 1.0 to 5.55 times the TRIM 0 current. The SDC's comment on the trim divider
       claimed 520 cycles between the last code move and ACQUIRE, where the fll leaves about
       ten.
     - Datasheet and SDC comment corrected; the three-cycle path is unchanged and still holds,
       since TRIM is first used in ACQUIRE (and at least 60 cycles after a move in HOP).
     - flow bench, setup and hold slack at the slow and fast Liberty
   * - R6-1
     - serious
     - The first definition of pullin_offset counted any error brought to lock without a new
       search, the logic's code corrections included. At tt with +0.14 V a −15 MHz hand-over at
       N = 13 runs away with the check off (−219 MHz after 20 µs) and locks in 1.68 µs with it,
       so the figure would have read about 240 MHz for a loop that pulls in 5.
     - Accepted. pullin_offset is taken with the correction forced off, so only an error that
       the boosted loop locks from its first hand-over counts; the row stays pending.
     - model bench, pullin_offset and its four partial figures
   * - R6-2
     - serious
     - C1 presets to VMID through R, about 0.56 µs, so 64 cycles of HOP leave 63 % of C1's old
       offset. An old rate locked 15 MHz off and an entry 15 MHz off the other way hand over
       near 30 MHz, and the emulation settled 2.33 µs after the write.
     - A direct preset gate on C1 (32 fins a gate) was added, but VMID comes from the bias
       divider, near 9 kOhm, so C1 drags it along: 64 % of the offset is left after 256 ns at
       tt (81 % before), 71 % at ss, 54 % at ff (lpf_preset block deck). The hop row, with
       entries from the logic's own searches, is met; a VMID buffer for the preset is not
       built.
     - model bench, hop at every corner; lpf_preset block deck
   * - R6-3
     - moderate
     - A check that needs 2 counts of a 128-cycle window (15.6 MHz a count) corrects a 25 to
       30 MHz error or not depending on where the window starts.
     - The check sums two 128-cycle windows every 128 cycles (7.8 MHz a count) and corrects at
       3 counts or more.
     - logic bench, hop and offset hand-over cases
   * - R6-4
     - moderate
     - Nothing floored the LSB used by a correction. A backward step inside window B gives an
       LSB count near 6, and a 2-count error then moves about 21 codes (140 MHz); an LSB of 0
       divides by zero.
     - The LSB in use is floored as the search floors its slope (below 8 is taken as 26), the
       floored value is stored, a RATE_LSB write below 8 is refused, and one correction moves
       at most 16 codes.
     - logic bench, table_writes and acquire_corrections_exhausted
   * - R6-5
     - moderate
     - The models step the code at once, so the hop figure can't see an unsettled DAC.
     - Not mended in the model. HOP lasts 64 cycles (256 ns), above the 140 to 200 ns in which
       a 16-unit step settles with FAST high (dac-code-step-settling in the pending list).
     - nothing simulates the DAC's settling after a hop
   * - R6-6
     - moderate
     - The hop figure samples one point of the code grid a corner. With the old rate's and the
       entry's errors both inside ±15 MHz, the emulated hop at tt took 0.77 to 2.33 µs.
     - Not covered by a figure yet; hop_stale_us prints hops from entries 20 °C away, which
       are corrected by the check.
     - model bench, hop and hop_stale (printed)
   * - R6-7
     - minor
     - One unreachable rate ended the every-rate calibration in FAIL and left the other entries
       empty.
     - A rate that fails, or that needed a correction, is left invalid, STATUS bit 9 is set and
       the calibration goes on.
     - logic bench, calibrate_out_of_reach
   * - R6-8
     - minor
     - A corrected hop stored a code up to 16 MHz off at VMID, outside the search's own
       ±15 MHz, which the next hop inherits.
     - An entry is written only from an ACQUIRE that made no correction.
     - logic bench, calibrate_every_rate (entries on the code nearest each rate)
   * - R7-3
     - minor
     - With the entry for N = 25 written 240 MHz high and a write of N from 24 to 25, the loop
       locks at 6500 MHz (N = 26), and the frequency check sends it to SEARCH 1.1 µs later,
       before the monitor's second window in ACQUIRE. STATUS then shows neither HARMONIC nor
       LOST, and 240 MHz low does the same at 6000 MHz, so a host that counts false locks
       sees none.
     - The check's search on a sum 30 to 34 counts from 32 N (a whole channel, give or take
       2 counts) also sets HARMONIC, while the state is still ACQUIRE. A larger error, or a
       corrected code outside the DAC, searches without the flag (R7-3a to R7-3e).
     - logic bench, hop_harmonic_high and hop_harmonic_low (both failed on the logic before the
       fix) and the same at ±235 and ±245 MHz; n_write_at_check_end_24 for a write of N on a
       check window's last cycle
   * - R7-3a
     - serious
     - harmonic_handover holds the check's request low so that it tests the monitor alone, and
       its 250 MHz offset gives a sum exactly 32 counts off. A flag taken straight from the
       check's branch is not held by that force, so STATUS bit 5 is set by the check. With the
       monitor_harmonic_low fault the case would then still find the flag set and pass, and
       the fault would go uncaught.
     - The bench's correction_off holds the check's harmonic flag low together with its
       request, and harmonic_handover also requires a harmonic event from the monitor itself
       (R7-3e).
     - planted fault monitor_harmonic_low: harmonic_handover fails with the flag not set (logic
       bench on a patched copy of commit ad993ba at tt)
   * - R7-3b
     - moderate
     - The check compares its sum with the N in use, while the monitor judges a window against
       the N it started with (L-5). A write of N accepted in ACQUIRE after a search, on the
       last cycle of the check's second window, leaves the check a sum counted at the old N
       and a whole-channel error, so HARMONIC would be set and kept through the relock at the
       new N.
     - The check's flag counts only while the state is still ACQUIRE, and the sequencer leaves
       ACQUIRE for the write of N on that same edge. The sum itself is still taken against the
       N in use.
     - logic bench, n_write_at_check_end_24 (a write of 24 after a search, which set HARMONIC
       without the condition). The write of 23 and the write after a wake-up from standby are
       not run.
   * - R7-3c
     - minor
     - The check flagged a harmonic on any sum 32 counts or more off, a channel or more, while
       the monitor calls one only at 16(N ± 1) ± 1. With the entry for 25 written 400 MHz low,
       the hop hands over at 5846 MHz, between channels, and the first sum read 52 counts off,
       so the search set HARMONIC with no false lock. 300 MHz low read 39 counts at 5953 MHz
       and did the same.
     - HARMONIC is set only for a sum 30 to 34 counts off. A larger error searches without the
       flag.
     - logic bench, hop_beyond_correction (300 MHz low) and hop_beyond_correction_400, both
       with STATUS bit 5 required clear (both failed on the RTL of commit 2594d5c)
   * - R7-3d
     - minor
     - A sum can read a count or two short of a whole channel while the pull-in to the
       neighbouring channel is still running. With the entry for 25 written 235 MHz high or
       low, the first sum read 30 or 31 counts off, so the check corrected the code through
       HOP in place of a search, and no HARMONIC was set.
     - A sum 30 or 31 counts off also searches and sets HARMONIC. A correction of at most 16
       codes could not reach such an error anyway.
     - logic bench, hop_harmonic at ±235, ±240 and ±245 MHz (±235 failed on the RTL of commit
       2594d5c, ±240 and ±245 read 32 counts and passed on both); at +235 the check acts at
       6493.036 MHz, still pulling in, so the case holds the DCO to 15 MHz of the neighbouring
       channel. A sweep of the divider delay over a DIV16 period is not run.
   * - R7-3e
     - moderate
     - The logic bench counted only the monitor's harmonic events, so the cases that require no
       harmonic flag (cold_lock, standby_wake, which the relock bench also runs, the hand-over,
       hop_valid and override cases) could not see a flag raised by the check.
     - The bench counts every event into STATUS bit 5 and keeps the monitor's own events apart,
       and harmonic_handover requires at least one of the latter.
     - logic bench as a whole (45 of 45 passed with the new count on the RTL of commit 2594d5c)
   * - R7-5
     - minor
     - The relock bench took C1's hold leakage with C1's node held at VMID, where the direct
       preset gate on C1 (R6-2) has no voltage across it (31 pA at ff and 125 °C). In standby
       C1 holds the level the loop locked at, anywhere in VCTRL's range, and the lpf_preset
       block deck at ff and 125 °C gives 8 to 162 pA with C1 from 0.25 to 0.45 V and −369 pA
       at 0.2 V.
     - The leakage deck holds C1's node at VMID and at both ends of VCTRL's range in turn and
       sweeps VCTRL each time, and the wake-up runs with the leakage of each level. At ff and
       125 °C C1 leaks −3.2 nA at 0.130 V and 2.4 nA at 0.570 V, and the slowest relock is
       0.670 µs, at the bottom of the range (signoff sim of the relock bench at ff and 125 °C
       on commit c4489b4, model), against 0.242 µs with C1 at VMID in the same signoff sim
       on commit 8700b94. With the block fit's decks merged, which took the drawn deck's
       shunt leakage out of the pump's range, the bottom level is 0.120 V, where C1 leaks
       −4.3 nA, and the slowest relock is 1.250 µs (whole CI run of 8c0c148).
     - relock bench, relock_us at ff and 125 °C, the slowest of the three levels
   * - R7-5a
     - moderate
     - Relock fix as first planned: the VCTRL sweep ended at the pump's range, so a VCTRL move
       that starts at an end level and goes outward would leave the sweep, and the bench would
       stop with "outside the sweep" in place of a relock figure.
     - The sweep goes three steps (66 mV at ff) past each end; the moves at ff and 125 °C are
       +20.0 mV from the bottom and −23.3 mV from the top, both inward. A move that still
       leaves the sweep fails the bench.
     - relock bench at ff and 125 °C (signoff sim on commit a725d46); tests of a move outward
       from the top end and of the worst VCTRL figure kept inside the range
   * - R7-5b
     - moderate
     - The worst of three levels is new measurement code, and a level whose deck or RTL run
       failed could leave the worst of two.
     - Every level's sweep and wake-up must run; a failed run stops the bench, and an empty or
       non-finite set of relock times fails.
     - tests of the slowest restart and level (ties, either order, empty and non-finite input)
       and of the deck's three sweeps
   * - R7-5c
     - minor
     - The real-number DCO's fine path is linear at the K_fine of the locked code, so a wake-up
       at an end level differs from the VMID one only in its leakage, not in its loop gain.
     - None in the model. Relock after standby says that only the leakage is taken at each
       level. The slowest end level took 0.670 µs when this was filed; in the whole CI run of
       ae6f137 it is the top of the range, at 1.158 µs. With the top's own fine gain relock
       there misses the row (CP-5; pending, relock-top-own-gain).
     - relock bench, per-level figures (relock_at_vctrl_min_us and the others)
   * - R7-5d
     - minor
     - The gate-tunnelling fallback could hold at one level and not another, which one flag
       cannot show.
     - None needed: the three levels run in one deck, so the kit's gate tunnelling holds at all
       three or the igcmod = 0 fallback stands in for all three, and gate_tunnelling says which.
     - relock bench, gate_tunnelling
   * - R8-1
     - serious
     - The range rows had been run only on other cores and mirrors, not on the path being
       built; with the 1:8 core drawn as 1-fin instances the reviewer's operating points put
       one sigma of IB_DAC at 14 % at ff and range_low_mismatch near 2.9 GHz, a thin margin.
     - The built path was run: 2.46, 2.02 and 2.63 GHz at f(0) and 8.63, 7.14 and 8.89 GHz at
       f(1023) three sigma out at tt, ss and ff (hand runs of codes 0 and 1023 at DC, nominal
       and eight seeds, through the ring's f(I) of the run of 070137c). The instance counts
       were not raised.
     - dco bench, range_low_mismatch and range_high_mismatch at tt, ss and ff
   * - R8-2
     - moderate
     - The gm's fine sink stayed one device against its 32-fin diode, a 10 mV ratio offset on
       the fine current, which is part of f(0).
     - The sink is 16 instances of 2 fins, as the diode is. The spur bench reads one of them and
       takes 16 times its current, which holds in its run without mismatch.
     - dco bench, range rows; spur bench, ref_spur
   * - R8-3
     - moderate
     - The mismatch convention gives every instance 10 mV whatever its area, so splitting a
       device further always narrows the modelled spread, and the range margin rests on it.
     - The specification gives the mismatch as a 10 mV sigma threshold offset per device, and
       every split keeps the device's total fins and length, at 1 to 8 fins an instance. No
       print with the sigma scaled by area is built; it is on the pending list.
     - none yet (pending, mismatch-per-instance)
   * - R8-4
     - minor
     - Three sigma comes from eight seeds, whose sample deviation has a 95 % interval of 0.56
       to 1.42 times the true one, and the spread hides any skew.
     - None now. The margins are 0.62 GHz or more at f(0) and 0.89 GHz or more at f(1023),
       against three sigma of 0.34 to 0.55 GHz. A 32-seed run is not made.
     - none yet (pending, mismatch-per-instance)
   * - R8-5
     - minor
     - The f(I) map pairs frequencies from the merged netlist with DC currents from the drawn
       one, and the merge was shown equal only once, at tt.
     - The dco bench runs codes 0 and 1023 at DC on the merged and the drawn netlist at every
       corner, prints the largest gap of IIN, VRING and VMID and fails above 0.5 mV (0.13 mV
       at tt in a hand run).
     - dco bench, merged_netlist_gap_mv at tt, ss and ff
   * - R8-6
     - moderate
     - The seeded decks grow from about 940 to about 1550 devices, which adds to the dco
       bench's DC sweeps and duty runs.
     - Measured in the whole run (Run time). The fix first given here, that the duty runs'
       current path merges, was not true: a seeded device carried its own offset and never
       merged, so the duty runs carried every instance too (CP-4 below has the fix).
     - whole CI run, dco bench's CPU minutes
   * - R8-7
     - moderate
     - The filter on the bias outputs could oppose the core's start-up after EN.
     - It did: the ring's current came within 0.1 % 1.59, 1.70 and 1.24 µs after EN at tt, ss
       and ff, past the BIAS state's 1.024 µs (0.67 µs at tt without it). The filter is taken
       out (design failures).
     - enable hand deck of bias, DAC, gm and mirror at tt, ss and ff
   * - R8-8
     - moderate
     - The pushing was printed with its sign against a row with a maximum alone, so a large
       negative pushing would pass.
     - supply_pushing_mhz_per_mv is the size of the change, and the signed figure is printed
       beside it.
     - dco bench, supply_pushing; tests of the pushing's arithmetic
   * - R8-9
     - minor
     - The pushing and drift runs had no check that the ring's periods had settled, their
       arithmetic no test, and a failure of the drift runs came before the duty rows.
     - They take the curve runs' period check, the three-sigma and pushing arithmetic moved to
       model/steps.py with known-answer tests, and the pushing and drift run after the duty. A
       failed run still fails the bench.
     - dco bench; tests of model/steps.py
   * - R8-10
     - moderate
     - The supply noise figure takes the DC pushing as flat to 100 MHz, although the bias's
       shares reach the ring through the DAC's 36 kHz gate filter, and it leaves out the
       mirror's capacitive feed-through and the buffer's delay.
     - None built. The figure is labelled an estimate at an assumed 30 nV/√Hz, taken at the
       channel's code with VCTRL at VMID. An .ac transfer from VDD to the ring's current is on
       the pending list.
     - model bench, jitter_supply_30nv_ps (pending, supply-noise-flat)
   * - R8-11
     - serious
     - The record did not show supply_pushing out of reach: the attempts failed on fixable
       points (headroom of IB_DAC at ss, the VMID string, super-low-threshold devices), and no
       breakdown by block was written.
     - A fourth attempt took the breakdown by block and a combined design as hand runs (design
       failures). The row stays on the pending list with its figure.
     - dco bench, supply_pushing at tt, ss and ff

   * - CP-1
     - serious
     - At ss and code 697 IB_DAC sits at 0.537 V, so the bias block's 68 output instances have
       128 mV across them (gm/gds 1.33, against 8.5 at tt and 45 at ff). IB_DAC is then
       50.8 µA, not the 64 µA that the netlist's comment states, and it moves 0.32 % a mV of
       VDD. The core's Nn2 and Np1 have gm/gds of 8.9 and 7.0.
     - None yet.
     - none yet (pending, supply_pushing)
   * - CP-2
     - serious
     - The ring's current moves 0.21, 0.36 and 0.10 % a mV of VDD at tt, ss and ff. The
       mirror's outputs alone give 0.075, 0.05 and 0.06, while 1 MHz/mV needs about 0.03 in
       all, so no repair of the bias alone meets supply_pushing.
     - None yet.
     - none yet (pending, supply_pushing)
   * - CP-3
     - serious
     - At ss and code 1023 the gm's VMID-side device has 29 mV across it, with gds above gm,
       so IFINE swings 87 µA over VCTRL from 0.20 to 0.45 V at ss against 147 at tt and 176 at
       ff. That is the thin fine span at ss (159.5 MHz) and the 149 MHz at the ss crossing with
       passives at 0.8.
     - None yet.
     - dco bench, fine_span; the ss crossings (pending, crossing-runs)
   * - CP-4
     - moderate
     - The seeded decks were never merged, because a seeded device carries its own delvtrand:
       1622 devices in the DC sweeps under mismatch and 1690 in each duty run, against 488 in
       the merged nominal deck. The failures note and R8-6 said that they merged.
     - Every seeded deck merges each group of equal parallel devices into one device at the
       mean of its members' offsets. The reading asked for one fresh offset of sigma / sqrt(N)
       for each group, which spreads the same but would make another die in each deck, while
       the mean keeps a seed the same die in the DC sweeps, the step runs and the duty runs. The nominal DC sweep of every code takes the merged cells too, and every
       deck with a static code takes the DAC written for that code. With every seed the dco
       bench's sweep deck has 370 devices, as the merged nominal one, and its duty runs 312
       (``signoff sim`` of the dco bench at tt on the work tree over 8279e0b, and the whole CI
       run of 8c0c148 at every corner). The model bench's pump-offset deck, seeded on the pump
       alone, stays drawn: merged, its offset sigma moved by up to a fifth at ff (whole CI run
       of 08fcced), because the pump's devices run in weak inversion at −40 °C, and the deck
       costs under a CPU minute. The failures note and R8-6 now say what was done.
     - dco bench, devices_seeded_merged_max and devices_duty_seeded_max at tt, ss and ff;
       tests of a seeded group's merge against its drawn devices on two device laws
   * - CP-5
     - moderate
     - The relock bench takes C1's leakage at VCTRL's ends (0.130 and 0.570 V at ff and
       125 °C), but its loop locks near VMID with VMID's fine gain. At ff, 125 °C and code 246
       the ring's current moves 3.12 mA/V at VMID and 0.68 and 0.55 mA/V at the two ends, so
       relock at an end would take about 3 µs against the row's 2 (an estimate, not a run).
     - None yet.
     - none yet (relock bench at VMID's gain)

   * - DT-1
     - high
     - A single-instance StrongARM behind four transmission gates has an offset of about
       15 mV sigma, 1.07 % of the differential duty error d. At two sigma a seed with d of
       −1.16 % puts the search's far edge beyond a ±3 % range, and the trim's compression moves
       the mean of the two edges off balance by 0.17 to 0.33 %.
     - Every input and latch device is drawn as 16 instances, and each comparator input
       carries 50 fF so that the swap removes the kickback (design failures, the detector's
       swap). Over eight seeds the flip points spread as 2.29, 2.35 and 2.27 mV at tt, ss and
       ff, and the swap leaves at most 0.028 mV (hand runs of the detector alone, and the dco
       bench).
     - dco bench, duty_detector_flip_sigma_mv and duty_detector_residual_max_mv; logic bench,
       duty_search and duty_search_offset_minus at 10.5 mV
   * - DT-2
     - high
     - The legs' gates add 31 + 31 fins on each of P2 and N2 even with every bank off, so the
       sensitivities of one added leg do not describe the built buffer.
     - Measured with all four banks drawn, every code at tt and the key codes at ss and ff
       (block deck outbuf_trim). Stage 2 is re-tapered to 5 + 5 fins and stage 3 widened to
       15 + 12 (design failures, the trim banks). The runs with doubled wire loads and at
       3.25 GHz are not made.
     - outbuf_trim hand deck; dco bench, duty_error_max_pct and duty_trimmed_error_max_pct
   * - DT-3
     - moderate
     - A 1-fin unit gives about 0.24 % a step and ±3.4 % of reach at tt, leaving little margin
       over corners, and the reach falls at 3.25 GHz.
     - The block deck gives ±3.32 / 3.37 % and a largest step of 0.22 % at tt, ±5.5 % and
       0.38 % at ss, ±2.45 % and 0.17 % at ff. The range at ff and the step at ss miss the
       design's targets of ±3 % and 0.3 %. No search reached an end of the range on any die
       (dco bench, duty_trim_limits). 3.25 GHz is not run.
     - outbuf_trim hand deck; dco bench, duty_trim_codes_min, duty_trim_codes_max and
       duty_trim_limits
   * - DT-4
     - moderate
     - Leaving the common error c untrimmed has no margin: with \|c\| at 0.5 % and a residual
       of one step the worst output reaches 0.80 % at tt over only eight seeds, and c at ss and
       ff had not been measured.
     - c stays untrimmed. The dco bench prints it before and after the trim: with drivers of
       100 + 90 fins it reached 1.30 % at ss and the trimmed duty 1.58 %, so the drivers are
       now 107 + 90 fins, which gave 0.73, 0.85 and 0.64 % at tt, ss and ff (design failures,
       the trimmed duty at ss). A trim of c through the same banks is measured on the block
       deck and not built.
     - dco bench, duty_common_untrimmed_max_pct and duty_common_trimmed_max_pct (pending,
       duty_trimmed)
   * - DT-5
     - moderate
     - A search cut short by a hop, standby or a lost lock keeps the trim it was walking at,
       often near an edge, and every hop or wake searches again, for 2 µs and more.
     - A cut search restores the trim it started from, and the next entry into LOCKED searches
       again from there. The search runs after the loop is locked, so it does not lengthen a
       hop or a relock; a wake with an unchanged N searches again, because the trim is taken
       after each lock. Standby in the middle of a walk takes the same path as a hop and is not
       run as a case of its own.
     - logic bench, duty_cut_by_hop
   * - DT-6
     - moderate
     - A stuck detector walks 93 steps across the whole range on every entry into LOCKED, and
       a SWAP that has no effect ends the search on the first edge, off by the offset.
     - A phase that would leave −31 to +31 or take 64 steps restores the start trim and sets a
       sticky limit flag (DUTY bit 13), and no search starts while it is set. A SWAP that has no
       effect is not detected.
     - logic bench, duty_stuck_low and duty_stuck_high; none for a SWAP without effect
   * - DT-7
     - moderate
     - 128 cycles a step are 1.78 tau with R and C both 20 % high, and with one decision a step
       comparator noise can end a walk one or two codes early.
     - 256 cycles a step (3.6 tau at 288 ns) and a majority of 7 decisions. The dco bench
       still takes the filters as settled and the comparator as noiseless.
     - logic bench, duty_search; none for the comparator's noise (pending, duty-search-bench)
   * - DT-8
     - moderate
     - At one whole-deck run for each code that the search visits, nine dies add many runs at
       each corner.
     - Each visited code keeps its own whole-deck run, because the decisions must come from
       the die's transistors; the runs added are counted by the bench (duty_trim_runs) and the
       CPU table gives the cost.
     - dco bench, duty_trim_runs; Bench CPU minutes
   * - DT-9
     - low
     - Address 15 is refused by the register port's default branch, and the design does not
       say when DUTY may be written, which trim holds when the override drops, how the limit
       clears, or how DEC is constrained.
     - DUTY is defined at address 15 (datasheet, Registers), DTPB and DTNB reset high, and
       duty_dec has its input constraint in the flow's SDC.
     - logic bench, duty_forced; reset bench; flow bench, unconstrained_endpoints
   * - DT-10
     - low
     - A merged 16-unit bit takes one full 10 mV offset, so the 15 to 16 step spreads more than
       the others and about 12 % of dies would be non-monotonic there.
     - Each bank is drawn as 31 identical 1-fin units, so a merged bit carries its units' mean
       offset and spreads as sigma over the square root of its unit count.
     - tests of the banks' writer; dco bench
   * - DT-11
     - low
     - The mean-based detector is sound: the edge shape is common to both outputs and cancels
       in d, VDD scales only its gain, and its 200 kOhm load and ripple are negligible.
     - None needed, because the row's figure is taken from the outputs' crossings.
     - dco bench, duty_trimmed_error_max_pct
   * - GL-0
     - serious
     - At ss the unit gates' leakage drooped the 200 kOhm gate line after FAST fell, faster
       than the unboosted pump followed; every channel lost lock.
     - 10 kOhm and 440 pF, a 640 uA reference, BIAS of 512 cycles.
     - model bench, cold_lock_held; handover bench, handover_margin
   * - GL-1
     - moderate
     - In standby the DAC keeps its reference, so the larger one adds to the standby power (the
       bias alone 0.26 mW at tt with five times the reference), and a standby mend that keeps
       only the bias on could no longer meet 0.2 mW.
     - None in this change. The built reference is ten times the ratio's current, and the
       standby rows give its cost.
     - standby bench (standby_power, pending); pending, standby-dac-current
   * - GL-2
     - moderate
     - No sign-off run could see the fault or the mend: every bench ran with igcmod = 0, and a
       1 GOhm shunt on the line reads 0.18 mV at ff where the leakage makes 0.03 mV.
     - The fit measures the line with tunnelling on and a shunt of 100 GOhm or weaker, the DCO
       model carries the drift, and the handover bench runs the hand-over at ss on transistors
       with tunnelling on.
     - model bench, cold_lock_held; handover bench, handover_cycles, handover_wander and
       handover_margin
   * - GL-3
     - minor
     - Scaling the bias output and the diode together leaves the bias core's noise on the line
       unchanged, so the DAC path's noise does not halve; with 100 pF the corner rose to 39 kHz
       at tt.
     - No claim of halved noise is made. The built filter keeps the corner at 36 kHz at tt.
     - model bench, jitter at every corner
   * - GL-4
     - minor
     - Comments on the diode, the bias outputs and the corner were stale, and the wider bypass
       kept the junction areas of 8 and 4 fins.
     - Comments and junction areas follow the built sizes.
     - none (netlist text)
   * - GL-5
     - minor
     - The filter capacitor must not leak: 100 pF of thin-oxide gate leaks 0.5 uA at ss, a
       drop many times the one being mended.
     - Cflt is an ideal capacitor here and stands for a metal one (datasheet, Block diagram).
     - none (pre-layout)
   * - GL-6
     - minor
     - The leakage is largest with ss devices at 125 °C and 0.735 V, 1.4 times that of the ss
       corner, and the old ff devices at 125 °C leaked as much as ss.
     - None; the built mend's factor of twenty leaves about 14 there against the 11 to 12.5
       that the hop at 3.25 GHz needs at ss (model what-if). The relock bench's fit at ff and
       125 °C carries its own drift.
     - relock bench; pending, gate-line-hot-supply
   * - PO-0
     - serious
     - A drawn die's boosted pump offset (-0.37 V) lay beyond the ring's ±0.33 V swing at
       3.25 GHz; it never locked.
     - Every pump mirror, tail and bias device as more 1-fin units; boosted sigma 0.054 V.
     - offset_die bench; model bench, offset_lock
   * - PO-1
     - serious
     - A drawn die with a large boosted offset at its trim slipped cycles at 3.25 GHz from a
       small hand-over error and stopped short of the frequency check's threshold.
     - None yet; pullin_offset stays pending.
     - none yet
