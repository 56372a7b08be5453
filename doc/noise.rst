Random jitter estimate
======================

The specification limits the integrated jitter at 6.25 GHz from 10 kHz to 100 MHz, and asks for
it from the model (vioclk specification, rows). ngspice has no periodic noise analysis, and its
devices are silent in a transient, so no run of ours can show random jitter. The figure is an
estimate: we simulate how sensitive the output phase is to each noise source and how much noise
each device makes, and combine the two with the fitted loop. The jitter of a noiseless transient
is never reported as random jitter.

`model/noise.py` holds the equations and `benches/noise_sources.py` the ngspice decks.
`noise.estimate(corner, params, loop, folder)` takes the fitted parameter file of the corner and
the loop at 6.25 GHz after trim, and returns jitter_rms_ps, one jitter figure for each source
and ring_pn_1mhz_dbc. It writes `phase_noise.csv` (L(f) by source and in total, on 40 points a
decade) and `noise_sources.txt` (the sensitivities and noise it measured) into the folder, and
`python3 model/noise.py TABLE PNG --run RUN` draws the table.

Sources
-------

Every source is turned into the single-sided phase noise L(f) at the output. The jitter is
sqrt(2 ∫ L df) / (2π · 6.25 GHz) over the band, integrated as a power law between grid points.
The code is the one that the fit's DCO table gives for 6.25 GHz, and every deck reads its
devices from the corner's netlist and its levels from the parameter file.

Ring
   One transient of the whole IP at that code, with VCTRL preset to VMID and REF held low, puts
   24 charge kicks of 2 fC (4 ps triangles) into P0. They come every 3.38 cycles, so each lands
   at a new phase and the ring settles in between. A line with a common period through the
   clean crossings on either side of a kick gives its phase step, and a Fourier series of five
   harmonics through the 24 steps gives the sensitivity g(x) = dφ/dq of P0 over the cycle. The
   last whole cycle before the first kick gives 32 bias points. At each, every ring node is held
   at its voltage and .noise gives the channel noise of each device on P0, thermal (W) and
   flicker (F). A device whose channel ends on VRING also moves VRING, whose sensitivity g_s is
   2π K_fine / G_m (G_m from the supply run below). With g_d = g − g_s for those devices and g
   for the others, Hajimiri's method with the noise folded into the ISF gives

   L_ring(f) = 6 · Σ_d ( <g_d² W_d> + <g_d √F_d(f)>² ) / (2 (2πf)²)

   where < > is the mean over the cycle. White noise folds down from every harmonic, and flicker
   only through the mean of g weighted by how the device's noise follows the cycle. The six
   ring nodes are taken as equal, so P0 stands for all of them.

DAC with mirror, bias and gm
   .noise of the current that the mirror drives into VRING, with VRING held at its mean in the
   ring transient and VCTRL held at VMID, at the same code. It is referred to VCTRL through the
   gain G_m from VCTRL to that current in the same deck, so the bias generator's noise (design
   review R2-3), the DAC's gate-line filter, the 1:4 mirror and the gm all count. The fitted fine
   gain turns it into frequency: L = K_fine² S_v(f) / (2 f²).

Filter resistor
   4kTR of the fitted R (which carries rscale and the T-switch) reaches VCTRL as
   C1 / (C1 + C2 + sRC1C2) with the pump's output open, and from there as the gm's noise does.

Detector and pump
   .noise of the track-and-hold while it tracks, with its inputs held at the voltage where P0
   and N0 cross and the pump as its load, integrated to 10 THz, gives the variance of each held
   sample (about 2kT/C across the pair). Each sample is fresh, so the input-referred phase noise
   is L = σ² T_ref / K_pd². .noise of the pump's output current, with the window open and both
   inputs at the same level, gives a white floor W (the median from 100 MHz to 1 GHz) and a slow
   part F(f) above it. The floor only counts for the window and the slow part all the time:
   L = (F(f) + W T_ref / T_cp) / (2 (K_pd g_cp)²). The trim is the one whose fitted gain is the
   loop's g_cp.

Output buffer
   At the crossing of each stage that leads to a rising OUTN edge (the INP side, five stages)
   every buffer node is held at its voltage in the ring transient, and .noise gives the channel
   noise S into that stage's node and the operating point the current I that charges it. Over
   the time t that the node takes to swing halfway, the white part moves the edge by
   σ² = (W/2) t / I², fresh at every edge, and the slow part moves the delay by t·i/I. The buffer
   is outside the loop.

Reference
   −150 dBc/Hz at 10 kHz, falling 20 dB a decade to a −160 dBc/Hz floor, times N² = 625.

Shaping by the loop
-------------------

The fitted loop (model/loop.py) gives G(z) at each offset. The DCO's own noise, and everything
that enters at VCTRL, leaves the loop through E = 1/(1 + G). The reference and the
detector-side sources, referred to the DCO's phase, pass through H = G/(1 + G). A VCTRL
disturbance v gives the open-loop phase 2π K_fine v / (j2πf) before E. The loop is sampled at
250 MHz, and the band ends at 100 MHz, inside the first Nyquist zone.

What is left out
----------------

The pulser's own edge noise and the divider are not counted. The track-and-hold is taken as
fully settled in its aperture, although it settles only in part (design failures, loop). VRING's
sensitivity is its low-frequency value through the whole cycle, which holds while VRING's own
pole stays above the band. Gate current noise is absent because every deck runs with gate
tunnelling off. The kick is 2 fC, and the shift it leaves is taken as linear in the charge.

Results
-------

From `noise.estimate` of commit 0c0c3a6, run once at each corner through `signoff sim` of a
configuration whose only bench calls it, on the schematic, with the fitted parameter files of
the model bench from the last whole CI run (cp_delay_s set to 20 ps, which those files predate)
and the pump trim that the loop bench's preset search gives (5, 15 and 2). All figures are estimates from the
model, in ps rms from 10 kHz to 100 MHz at 6.25 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Ring
     - DAC, mirror, bias, gm
     - Filter resistor
     - Detector and pump
     - Buffer
     - Reference
     - Total (limit 4, stretch 3)
     - Ring, free running, at 1 MHz (dBc/Hz)
   * - tt
     - 0.54
     - 6.98
     - 0.32
     - 0.22
     - 0.04
     - 0.02
     - 7.01
     - −93.0
   * - ss
     - 0.62
     - 4.43
     - 0.17
     - 0.14
     - 0.05
     - 0.02
     - 4.48
     - −92.4
   * - ff
     - 0.71
     - 11.53
     - 0.43
     - 0.26
     - 0.03
     - 0.02
     - 11.56
     - −92.0

The estimate misses the specification's limit at every corner. The DAC row carries almost all
of it, and within that row the bias generator gives 57 to 89 % of the noise power (summed over
the analysis frequencies) and the 60 kΩ resistor of the DAC's gate-line filter most of the
rest. At 1 MHz the two together make 98 % of it at every corner. The gate-line filter (60 kΩ
with 1 pF) has its corner in the megahertz range, inside the loop's bandwidth, so this noise
passes the DAC's gain and the 1:4 mirror and reaches the ring where the loop only partly removes
it (design review R2-3). The ring and the detector are within their budgets at every corner, and
the filter resistor is too except at ff (0.43 ps against 0.4).

The noise runs took 1.1, 0.9 and 1.1 CPU minutes at tt, ss and ff (six ngspice runs a corner),
nearly all of it the kicked transient.
