Loop model and loop gain
========================

The loop
--------

We work in the phase of the DCO, so the loop has no 1/N. At each rising REF edge the
track-and-hold samples ring phase 0, the pump turns the held difference into a current for the
rest of the period, and the filter (R in series with C1, C2 across) turns that current into
VCTRL, which moves the DCO through the fine transconductor. model/loop.py holds this loop
exactly as it is sampled. Its state is the C1 voltage, VCTRL and the DCO phase, and one
reference period is

.. math::

   x_{k+1} = A x_k + B\,i_k, \qquad i_k = g_{cp}\,K_{pd}\,e_k, \qquad e_k = \phi_{ref} - \phi_k

with :math:`A = e^{A_c T}` and :math:`B` the state that a unit current between the window's
opening (``cp_delay_s`` after the sample) and its close (``cp_window_s`` later) leaves at the
next sample. The open-loop gain is :math:`G(z) = K_{pd} g_{cp} C (zI - A)^{-1} B`, the jitter
transfer is :math:`G/(1+G)` and the DCO's own noise is left as :math:`1/(1+G)`. The
bandwidth is where :math:`|G/(1+G)|` falls through −3 dB, and the peaking is its largest value.
The tests check the model against a plain second-order loop (bandwidth, peaking and phase
margin from their closed forms), a factor of two in the gain, a reversed sign, and a step
response.

For settling, ``settle`` runs the same state equation with the detector as the real-number
model has it (a triangle through the falling crossing with slope :math:`K_{pd}`, clipped at the
detector's swing) and the pump's measured transfer, so pull-in uses the curve and not its slope.

Every parameter comes from the fit that the bench runs at its own corner: :math:`K_{pd}` at the
channel's code (measured on the detector at the top code and scaled by the ring's slope at each
fitted code), the pump's transfer, window and delay, R, C1, C2 and the fine gain at the code.
The trim is the one that the logic chose: the model bench runs the RTL with the real-number
models at N = 13 and 25 and takes its code, gain count and TRIM at the end of the cold lock.

Holding the loop gain
---------------------

Above the zero the crossover goes as :math:`K_{pd}\,g_{cp}\,(T_{cp}/T)\,R\,K_{fine}`. The
logic measures :math:`K_{fine}` in its VCAL window and sets the pump's scale to the band's table
entry over that count, so what the trim can't see must hold by design:

- The track-and-hold settles fully (4-fin switches on 0.7 fF), so :math:`K_{pd}` follows the
  ring's own slope at the falling crossing, which spreads by a few per cent over the corners at
  6.25 GHz.
- The pump window runs from the hold to the next REF edge, about 3.9 ns, so it holds to about
  0.5 % over corners. The earlier window was an RC delay of about 0.3 ns that spread from 190 to
  438 ps, and it partly cancelled a detector gain that spread the other way.
- The pump's gain is set by a degeneration resistor biased from the constant-gm reference, so
  :math:`g_{cp} R` holds over the passive spread.
- The trim has two segments on its four lines, 1.0 to 2.2 in TRIM[2:0] and 2.5 times that with
  TRIM[3], so the nearest code is within about 9 % of any wanted scale from 1.0 to 5.5.

The table's reset value comes from ``model/trim_table.py``, which puts the crossover at 3.3 MHz
at each band's middle code on the fit at tt. The aim sits 10 % above the 3 MHz of the plan
because the fine transconductor's slope at VMID is 1.28 times its VMID-to-VCAL secant at tt but
only 1.13 times at ss, so the logic's count, which reads the secant, leaves ss about 12 % low. An entry only has to carry :math:`K_{pd}`, because
the gain count already carries :math:`K_{fine}`. The rows hold for a loop gain from about 0.75
to 1.35 of that (design review R4-2), and the figures in the datasheet's table show where each
corner and channel end lands.

BOOST multiplies the pump by six during ACQUIRE. At four times the boosted crossover was about
11 MHz, which did not pull in a 15 MHz handover error (design review R4-6).

Model against transistors
-------------------------

The loop bench searches its preset code and VCTRL, fits the blocks at its corner with the DCO
measured at that code alone (at VMID and at VCAL), runs the whole transistor deck from the
preset with the first sample 20 ps ahead of a falling crossing, and then runs ``settle`` on the
same step, measured from the transistors' final phase. Because the detector's gain and the fine
gain are measured at the loop's own code, model_error_pct checks the loop model's equations
and the fitted blocks, not the interpolation between the nine fitted codes that the model
bench's bandwidth, peaking and cold lock use. That interpolation is checked by nothing but the
model bench's own fit. The final phase comes from a fit of
final + a·exp(−k/τ) to the last 60 % of the transistor history; the bench prints how far the
last sample still is from it (tail_distance_ps). model_error_pct is the largest gap between the
two histories over the whole run, as a share of the step. The model starts with no frequency
error, so the preset search sets VCTRL in two steps, the first on the fine gain between VMID and
VCAL and the second on the secant between its two free runs near the target. That leaves the
DCO 0.08, 0.14 and 0.27 MHz off the target at ff, tt and ss (loop bench, ``signoff sim`` at each
corner on the work tree over 6bcb6ee), where one step had left up to 0.9 MHz (design failures,
the loop bench's phase step carried a frequency step at ff). The model also keeps a slow mode (the zero at 1/(2πRC1)), whose tail after a phase
step it prints as model_distance_ps.
