Random jitter estimate
======================

The specification limits the integrated jitter at 6.25 GHz from 10 kHz to 100 MHz, and asks for
it from the model (vioclk specification, rows). ngspice has no periodic noise analysis, and its
devices are silent in a transient, so no run of ours can show random jitter. The figure is an
estimate: we simulate how sensitive the output phase is to each noise source and how much noise
each device makes, and combine the two with the fitted loop. The jitter of a noiseless transient
is never reported as random jitter.

`model/noise.py` holds the equations, `sim/noise_sources.py` the ngspice decks, and
`sim/phase_noise.py` the runs of each source and the estimate drawn from them.
`phase_noise.estimate(corner, params, loop, folder)` takes the fitted parameter file of the
corner and the loop at 6.25 GHz after trim, and returns jitter_rms_ps, one jitter figure for
each source and ring_pn_1mhz_dbc. It writes `phase_noise.csv` (L(f) by source and in total, on
40 points a decade) and `noise_sources.txt` (the sensitivities and noise it measured) into the
folder, and `python3 sim/plots.py --noise TABLE --run RUN --out FOLDER` draws the table.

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
   review R2-3), the DAC's gate-line filter, the 1:4 mirror and the gm all count. FAST is low, as
   in lock, so the gate line is filtered. The fitted fine gain turns it into frequency:
   L = K_fine² S_v(f) / (2 f²).

Supply
   A white 30 nV/√Hz on VDD, as a level that the user's supply may carry, reaches the DCO
   through its pushing. Two free runs at the same code with VCTRL held at VMID, 10 mV above
   and below the corner's supply, give the pushing k in Hz/V, taken as flat with frequency, and
   L = k² S_v / (2 f²), shaped like the ring's own noise. It is printed as jitter_supply_30nv_ps
   and drawn dashed, and it is kept out of the total, because the supply is the user's. The
   jitter scales with the supply's noise, so supply_noise_allowed_nv_per_rthz gives the white
   level that brings the total to the jitter row's 4 ps.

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

Device noise
------------

The noise of every device on this page, in .noise, in the estimate and in the ring's transient
check, is BSIM-CMG's default. The kit's ngspice model cards (TT, SS and FF) carry a noise heading
with no parameter under it, and no deck of ours sets one, so the figures rest on the model's
default noise parameters and not on values fitted to the kit's devices. The kit's OSDI model is
BSIM-CMG 111.0.0. The table gives that release's defaults as its Verilog-A parameter list states
them, and ngspice's showmod printed the same values for nmos_lvt and pmos_lvt with each of the
three cards. NMOS and PMOS share them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Default
     - Use
   * - TNOIMOD
     - 0
     - channel thermal noise from the inversion charge (BSIM4's TNOIMOD = 0)
   * - NTNOI
     - 1.0
     - scale of that thermal noise
   * - NOIA
     - 6.25·10³⁹ s^(1−EF)/(eV·m³)
     - flicker noise
   * - NOIB
     - 3.125·10²⁴ s^(1−EF)/(eV·m)
     - flicker noise
   * - NOIC
     - 8.75·10⁷ m·s^(1−EF)/eV
     - flicker noise
   * - EM
     - 4.1·10⁷ V/m
     - flicker noise in saturation, through the velocity-saturated length
   * - EF
     - 1.0
     - flicker frequency exponent
   * - LINTNOI
     - 0 m
     - length offset in the flicker noise
   * - CIT
     - 0 F/m²
     - interface traps, which enter N* of the flicker noise

BSIM-CMG has no flicker model selector (no FNOIMOD). Its one flicker model is BSIM4's unified
model, the one that BSIM4 selects with FNOIMOD = 1 (BSIM-CMG technical manual, noise models
section), and the model evaluates it whenever NOIA, NOIB or NOIC is above zero. The correlated
thermal model's parameters (RNOIA to RNOIC and the like) only act with TNOIMOD = 1 and play no part
here. Besides the channel, the cards' source and drain resistances add their 4kT/R, the gate
resistance adds nothing because the cards leave RGATEMOD at 0, and gate current shot noise is
absent because every deck runs with gate tunnelling off.

These defaults bound what the estimate can claim. NTNOI = 1 on the charge-based model makes no
allowance for short-channel excess noise, and the flicker coefficients are not fitted to any
FinFET. The ring's figure of merit at tt comes out at about 167 dB (transient check below), which
sits at the ceiling that analyses of CMOS rings give (Abidi, IEEE J. Solid-State Circuits,
vol. 41, no. 8, 2006). The ring's row and the total are therefore as good as those defaults and
no better. A kit with fitted noise parameters would have to be run again before any of the
figures below could be taken as the devices' own.

Results
-------

The figures below come from the blocks and benches of commit 0a316f2, where the DAC's gate line
is filtered by 200 kΩ and 20 pF (a corner of 36 kHz at tt with the unit gates). Each corner ran
once through `signoff sim` of a private configuration whose only bench runs the block fit at the
corner and then the noise estimate. The loop is taken at the code that
the fit gives for 6.25 GHz, with the fine and detector gains there, and with the pump trim that
the logic's trim law sets from the fine gain it would measure (0, 8 and 0). All figures are
estimates from the model, in ps rms from 10 kHz to 100 MHz at 6.25 GHz.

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
     - 0.81
     - 2.81
     - 0.51
     - 0.38
     - 0.04
     - 0.02
     - 2.99
     - −93.2
   * - ss
     - 0.73
     - 1.29
     - 0.21
     - 0.17
     - 0.05
     - 0.02
     - 1.51
     - −92.6
   * - ff
     - 0.88
     - 3.42
     - 0.57
     - 0.36
     - 0.04
     - 0.02
     - 3.59
     - −92.3

The estimate meets the specification's limit at every corner and the stretch row at tt and ss.
The DAC row still carries most of it. Split by device from the same runs, it is made of the
following, each in ps rms alone:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bias generator
     - Gate-line resistor
     - DAC units and diode
     - Mirror
     - gm
   * - tt
     - 2.02
     - 1.16
     - 0.69
     - 1.11
     - 0.85
   * - ss
     - 0.48
     - 0.59
     - 0.53
     - 0.81
     - 0.35
   * - ff
     - 2.63
     - 1.44
     - 0.66
     - 1.10
     - 0.97

What is left of the bias generator is its flicker noise below the filter's corner, where the
loop removes it only in part. The trim law picks trim 0 at tt and ff, because the fine gain
there is 2.2 and 3.2 GHz/V against the 1 GHz/V that the trim table was drawn for, and the loop's
bandwidth at 6.25 GHz then falls to 2.1 and 2.3 MHz. With trim 5 (5.5 MHz) the DAC row at tt
would be 1.6 ps on the same spectra. Earlier runs with 10 pF in the filter gave 3.78, 1.79 and
4.62 ps, so the capacitor was doubled.

The noise runs took 6.4, 5.6 and 6.7 CPU minutes at tt, ss and ff (30 ngspice runs a corner),
of which the fit took 5.2, 4.3 and 5.6.

Present blocks
--------------

In the whole CI run of 82986eb the model bench gave the estimate through the loop that the
logic trimmed at N = 25 at each corner, on the current path drawn as parallel instances and
the DAC's gate line filtered by 10 kΩ and 440 pF:

========  =====  =====  ========  ========  ======  =========  =====  ============
corner    ring   DAC    resistor  detector  buffer  reference  total  supply 30 nV
========  =====  =====  ========  ========  ======  =========  =====  ============
tt        0.59   2.17   0.45      0.07      0.04    0.02       2.30   3.71
ss        0.70   1.24   0.23      0.07      0.05    0.02       1.45   7.96
ff        0.58   2.89   0.57      0.07      0.03    0.02       2.997  1.62
========  =====  =====  ========  ========  ======  =========  =====  ============

The figures are in ps rms from 10 kHz to 100 MHz at 6.25 GHz, and they are an estimate from
simulated sensitivities and device noise. The supply column is a white 30 nV/√Hz on VDD and is
not in the total. Drawing the current path as instances left the noise where it was (2.44,
1.65 and 3.20 ps in the whole run of 3f79735), because the instances keep each device's total
area. The gate line's mend to 10 kΩ and 440 pF, with the same corner, cut the DAC's share, and
the stretch row of 3 ps is met at ff, by 0.003 ps (design failures, the jitter stretch row).
The supply column is larger than the IP's own total at tt and ss, so there the supply's noise,
not the IP's, sets the jitter that a user sees unless the supply is cleaner than the level
that the datasheet gives (Supply, mismatch and temperature).

Transient check of the ring
---------------------------

The ring's row rests on our own method (the ISF from kicks and the noise folded through it), and
at tt it puts the ring's figure of merit near 167 dB, so we checked it once against a transient
in which the ring's devices make their noise. `make ring-noise` (CORNER ?= tt) runs the model
bench for the corner's netlist, header and fit, and then `sim/ring_noise_check.py`, which
prints the figures below. It is not part of CI.

The deck
   The ring, the mirror and the ring's loads, as `blocks/vioclk.sp` joins them: the divider
   (with the bench's kit inverter on DIV16), the output buffer with 100 fF on each output, the
   track-and-hold with its pulser and REF held low, the three dummies and every wire load on
   those nets. The mirror's diode is fed by a fixed current, the one that the DAC and gm draw at
   the 6.25 GHz code (445 at tt) with VCTRL at VMID and VRING at the ring's mean supply in the
   estimate's kick run, from an operating point of bias, DAC, gm and mirror (1.066 mA at tt).
   Without the DAC, pump and filter the deck takes about 5 CPU minutes per 100 ns at a 0.8 ps
   step, several times less than the whole IP. It runs at 6.2591 GHz with VRING at 0.3811 V, where the whole IP runs at 6.2523 GHz and
   0.3812 V.

Noise
   Each of the 24 ring devices gets a current source across its channel, read from a file of
   1 ps samples (XSPICE filesource, linear between samples, so flat within 1 % to 30 GHz). The
   sizes come from .noise with every ring node held at 32 bias points of the noiseless run's
   cycle, each device taken into its own drain. A white sample has the variance W(φ)/2Δ, with
   W the device's thermal level at the ring's phase φ at that moment and Δ = 1 ps. Flicker is a
   sequence with density K(φ)/f on the sequence's own Fourier grid, from 12 MHz (one over its
   length) to 500 GHz. The phase is read from the noiseless run's crossings, and the noisy runs
   drift from them by 1.2 ps at most. White and flicker go into separate runs, each with seeds
   1, 2 and 3 (NumPy's default generator, keyed by seed, device and kind). A run settles for 32
   cycles without noise and then runs 512 cycles at a 0.8 ps step.

Measurement
   The rising crossings of P0 − N0 are taken against the same crossings of the noiseless run,
   which removes the divider's pattern and the end of the settling. For white noise the
   accumulated jitter grows as σ²(k) = a + b·k over k cycles, and L(f) = f0³ b / f², which is
   L(f) = f0² c / f² with σ²(t) = c·t (Demir, Mehrotra and Roychowdhury, IEEE Trans. Circuits
   and Systems I, vol. 47, no. 5, 2000). b is fitted over k = 1 to 16 on the mean of σ² over
   the seeds, because 512 cycles hold too few independent spans beyond that. For flicker the
   density of the period deviations is fitted with A + B/f from 37 to 626 MHz on the mean of
   the seeds, and L(f) = B f0⁴ / (2 f³) is carried down to 1 MHz along the devices' own 1/f.
   The estimate is `noise.ring_source` run in the same check from the same model folder, with
   its white and flicker parts taken apart by `noise.ring_phase_noise` on the same data.

The figures come from the schematic, from one run of the check at tt on the blocks of commit
d6989de with the check as committed beside this section: the model bench of
`signoff sim signoff/vioclk.toml model --corner tt` (11.6 CPU minutes, ring at 1 MHz −93.03
dBc/Hz) and then `sim/ring_noise_check.py` on its folder (35.5 CPU minutes, 21.8 wall
minutes with two ngspice runs at a time). L(f) is in dBc/Hz at 1 MHz from 6.25 GHz, free
running.

.. list-table::
   :header-rows: 1

   * - Part
     - Transient, 3 seeds
     - ISF estimate
     - Gap (dB)
   * - White (thermal)
     - −92.99
     - −93.10
     - +0.11
   * - Flicker
     - −109.05
     - −110.97
     - +1.92
   * - Total
     - −92.88
     - −93.03
     - +0.15

The accumulated jitter of the white runs against the noiseless run is in the table below. The
slope pooled over the seeds is 2049 fs² a cycle (45.3 fs rms a cycle), with an intercept of
64 fs², and the mean density of the period deviations from 55 MHz to 3.1 GHz gives −92.89
dBc/Hz. Beyond 16 cycles the seeds scatter as much as 512 cycles allow. The flicker runs reach
0.25 fs after one cycle and 7 to 13 fs after 256, and their fits alone give −109.1, −112.8 and
−107.6 dBc/Hz, so the flicker gap is within their scatter.

.. list-table::
   :header-rows: 1

   * - Run
     - 1 cycle (fs)
     - 16 cycles
     - 64 cycles
     - 256 cycles
   * - white, seed 1
     - 44.4
     - 191.9
     - 348.8
     - 453.6
   * - white, seed 2
     - 47.3
     - 157.0
     - 196.7
     - 324.7
   * - white, seed 3
     - 45.7
     - 193.1
     - 390.9
     - 211.1
   * - noiseless
     - 0.18
     - 1.5
     - 2.6
     - 3.4

The noiseless run is the numerical floor. It is taken on its own crossings, so it still holds
the divider's pattern and the last few femtoseconds of settling, which the noisy runs shed by
being taken against it. For those, the density of the flicker runs' period deviations above
1 GHz bounds the floor from above: 0.18 fs rms a cycle, or −141 dBc/Hz at 1 MHz as white noise,
50 dB under the white runs.

The check agrees with the estimate, so the ISF from 24 kicks of 2 fC with five harmonics, the
six nodes taken as equal and the supply term carry the devices' noise into phase as the
transient does. The .noise of each device at the bias points agrees too (the P0 devices' mean
white level is 7.98·10⁻²² A²/Hz in the check and 7.96·10⁻²² in the estimate's own run). The
check shares the device noise with the estimate, though: both take BSIM-CMG's default channel
noise (device noise, above) at the same bias, so it cannot tell whether that noise is right for
the kit's devices at these biases. With about 1.6 mW in the ring (VRING times four times the
diode's current) the figure of merit is 166.8 dB for the estimate and 166.7 dB for the
transient. Where that looks too good for a
latched pseudo-differential ring near threshold, the question lies in the device noise or in
the bound's assumptions, and not in the ISF method. The loads' devices make no noise in the
check, and gate current noise is absent, as in every deck here.
