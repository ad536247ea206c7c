OTA model
=========

The OTA model (``model/gauvra_ota.va``) is a two-stage Miller amplifier in
continuous-time Verilog-A. It has the ports of ``gauvra_ota`` in the same
order, so it drops into both OTA positions of the biquad through a
``gauvra_ota`` wrapper around an ``N`` device. ``make model`` compiles it with
OpenVAF into ``build/model/gauvra_ota.osdi``, and every deck that uses it loads
that file with ``pre_osdi`` in its control block. The model has no cross,
timer, transition, idtmod or absdelay.

Structure
---------

Each side has a first-stage node and an output, and the two sides share the
input stage and the common-mode loop:

* The input stage drives a current gm1 (vid + a1 vid^3) (1 + k_cm vic) into
  the two first-stage nodes in opposite directions, with vid the differential
  input plus the input-referred noise and vic the input common mode about
  vcm. The input pair's tail current moves with vic, and k_cm carries that.
  The input common mode also drives a small common-mode current into both
  nodes. The input capacitance sits across inp and inn.
* Each first-stage node has a resistance and a capacitance to ground and a
  Miller capacitor to its output through a lead resistor of 1/gm2.
* Each output is pulled down by gm2 (g + b2 g^2 + b3 g^3) plus the terms in
  which the second-stage device's gm and curvature move with its own drain,
  gm2 (c11 g u + c21 g^2 u + c12 g u^2 + c02 u^2 + c03 u^3), with g the
  first-stage node of the other side, as XMN11 and XMN12 are, and u the
  output's swing about vcm. The output resistance returns to vcm.
* The common-mode loop reads each output against vcm through a limited
  transfer r tanh(u / r), as each differential difference pair steers its
  tail fully at large swing, adds a square-law error term on the two limited
  readings, and steers current into both first-stage nodes. Its loop
  therefore runs through both stages and the Miller capacitors, and its gain
  falls at the peaks of a full-scale tone.
* Each output is clamped at its fitted swing about vcm. The clamp is exactly
  zero inside the swing and reaches full strength over 10 mV.
* The noise is white plus flicker, input-referred. The supply draws the fitted
  current, and each bias pin is a resistor that takes the bias block's current
  at the OTA's own diode voltage.

Each polynomial continues in a straight line past a fitted reach (at most
50 mV at the input and 80 mV on a gate), where its slope is still at least a
quarter of the slope at rest, and the drain terms hold their value past
0.3 V of swing, the edge of their fit. Without that, start-up drives a compressive
cubic past its turning point and the biquad latches with its outputs high
(seen at ss_cold). The linear model is the same fit with every polynomial
and drain term, the input common mode's gm1 term, the sense pairs' limit and
square-law term and the clamp set to zero. It keeps the linear common-mode
current of the input stage.

Fit
---

The model bench (``python3 -m gauvra.model``, bench ``model``) simulates one
transistor OTA through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` at the
corner, fed by the real bias block of ``circuits/bias.spice``, so a fault in
the bias block reaches the fit. Every fixture loads each output with 2 kOhm to
vcm, between the loads of the two OTAs in the biquad. The first-stage nodes
are reached through a copy of the netlist's ``gauvra_ota`` with ``firstn`` and
``firstp`` brought out as ports.

.. list-table::
   :header-rows: 1

   * - Block bench
     - Analysis
     - Parameters
   * - whole OTA, closed at DC by a gain of 100
     - DC sweep through clipping
     - DC gain, first-stage resistance, swing, and the output common mode's
       rise at full scale, which sets the sense pairs' square-law term
   * - first stage, its outputs held at rest
     - DC sweep of vid to 20 mV, then to 10 mV at input common modes of
       -20, -10, 10 and 20 mV
     - gm1, a1 (fit over 15 mV), k_cm and the common-mode current (over 5 mV)
   * - second stage, one side, gates' common mode held and outputs held at
       13 levels from -0.3 to 0.3 V about vcm
     - DC sweep of a gate to 50 mV at each level
     - gm2, b2, b3 and the drain terms, one surface of gate and drain for
       each side (over 40 mV and 0.3 V)
   * - second stage across its gates, CMFB active
     - DC sweep to 80 mV
     - check figure ``output_cubic_cm``
   * - CMFB sense pairs, first stage held, outputs held apart by plus and
       minus u about a common mode of -10 to 10 mV
     - DC sweep of u to 0.3 V at each common mode
     - the sense gain against u, and from it the reach r (fit over 0.25 V)
   * - output conductance, gates held
     - DC sweep of the outputs
     - output resistance
   * - open loop, closed at DC through 1 GH
     - AC, 1 kHz to 1 GHz
     - GBW, second pole, Miller capacitor, input capacitance, CMFB gain, supply current
   * - open loop
     - ``.noise``, 1 kHz to 2 MHz, sparse solver
     - white and flicker noise

Every DC fit is a fifth-order polynomial, so the fifth-order part does not leak
into the cubic, and fails when the sweep does not reach its span on both sides.
The Miller capacitor is set from the GBW with the loaded second stage's finite
gain, since the model's integrator gain carries that gain too. The output
capacitance is set so that the model's second pole matches the one read from
the phase at unity gain.

The block decks run with a ``.spiceinit`` of their own. signoff's own sets
``ngbehavior=hsa``, under which every point of a DC sweep starts with gmin
stepping and the sweeps take minutes. The fitted figures agree to four digits
with and without it at tt. The biquad runs keep signoff's setting.

Model bench
-----------

After the fit, the bench runs the hd3 row's deck (``benches/hd3.spice``) on the
transistors with its own trim search, and then twice with the model in both
positions and the trim code that the transistors' run chose: with the full
model and with the linear model. The linear model's HD3 is the floor of the
transient. It also runs one OTA as a lossy integrator at 500 kHz (4 kOhm in,
4 kOhm and 20 pF back, loaded like the second OTA) on both the transistors and
the model. The dynamic range is the largest level, 0 to 18 dB over full scale
in 1 dB steps and interpolated, whose HD3 on the model stays at or below
-60 dBc, over the noise bench's input-referred noise on the model at the
corner's own temperature. The bench exits non-zero when any run or fit fails.
One corner takes about 100 s.

Results
-------

The model bench at each corner (``signoff sim signoff/gauvra.toml model
--corner CORNER``, on the tree of commit 8022c68 before it was committed; tt
ended 12:58 UTC, ss_cold 13:01 UTC and ff_hot 13:06 UTC on 2026-12-25):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - HD3, transistors (dBc)
     - -100.15
     - -81.05
     - -102.44
   * - HD3, model (dBc)
     - -100.85
     - -82.25
     - -101.31
   * - hd3_error_db (at most 4)
     - 0.70
     - 1.21
     - 1.14
   * - HD3, linear model (dBc)
     - -156.2
     - -150.0
     - -206.0
   * - One OTA at 500 kHz, transistors / model (dBc)
     - -81.9 / -81.7
     - -61.3 / -62.4
     - -93.7 / -92.9
   * - Dynamic range (dB, at least 74)
     - 81.3
     - 76.6
     - 85.9
   * - Level where HD3 reaches -60 dBc (dB over full scale)
     - 7.5
     - 2.1
     - 12.4
   * - Trim code
     - 4
     - 7
     - 0
   * - gm1 rise with input common mode (1/V)
     - 1.39
     - 1.78
     - 1.12
   * - gm2 rise with the pin's swing (1/V)
     - 0.195
     - 0.235
     - 0.170
   * - Sense pairs' reach (V)
     - 0.154
     - 0.115
     - 0.204
   * - Output common-mode rise at full scale, DC (mV)
     - 13.0
     - 68.7
     - -3.6

The whole run of 13:08 UTC on commit a322d10 (``make signoff``) gave the
same ``model_hd3`` and ``dynamic_range`` figures to the last digit printed.

The linear model sits at least 55 dB below both figures, so the transient's
floor does not limit the comparison. ff_hot's first run stopped because the
model's HD3 stayed below -60 dBc up to 12 dB over full scale, the top of the
level sweep; the sweep now reaches 18 dB.

At ss_cold the output swings to 0.33 V above vcm before it clips, the sense
pairs steer fully at 0.12 V, and the output common mode rises 69 mV at full
scale at DC. Both the transistors and the model give their worst HD3 there,
and the dynamic range has 2.6 dB of margin over its 74 dB.

How the model came to match the transistors
-------------------------------------------

Each attempt is a run of the biquad at tt with the model in both positions,
against the transistors' -100.15 dBc (phase of the third harmonic -127 deg
against the fundamental cubed).

1. **The two-stage Miller model with each side's second-stage curve and a
   square-law CMFB error** (commit b8cba0e, model bench at tt,
   2026-12-25 12:48 UTC): -91.78 dBc, 8.36 dB off, phase -48 deg. With the
   square term of the second stage set to zero the model gave -105.3 dBc, so
   that term, through the common-mode loop, made most of the model's HD3. The
   transistors' output common mode at 2 f was 7.63 mV, the model's 0.51 mV.
2. **The second stage's drain terms.** The side curves were taken with the
   outputs held at vcm, while in the biquad each output swings 0.2 V and
   XMN11's gm rises 0.19 /V with its drain. A fit with the output loaded by
   2 kOhm gave a square term of 5.65 /V and a cubic of 0.94 /V^2 against 7.10
   and 17.9 held, and -94.21 dBc (5.9 dB off). Fitting each side as a surface
   over gate and drain (the drain terms of the structure above) gave
   -95.11 dBc (5.0 dB off). These and the next runs put edited model cards
   into the bench's tt deck and ran it with ngspice by hand.
3. **The CMFB's sense pairs limit.** A sweep with the first stage held and
   the outputs held apart showed the sense gain falling to 0.21 of its value
   at rest at 0.2 V of swing a pin, so the loop almost lets go at the peaks of
   a full-scale tone, and the output common mode at DC rose 13 mV at full
   scale where the square-law term at rest promised 0.6 mV. With the limited
   sense pairs and the square-law term set from that rise, the model's output
   common mode at 2 f came to 7.48 mV (transistors 7.63 mV), but its HD3 rose
   to -91.11 dBc: the common mode was right and the third harmonic was not.
4. **The input pair's gm moves with the input common mode.** The output
   common mode at 2 f feeds back to both OTAs' inputs (2.6 mV at the first
   OTA, 3.6 mV at the second in the transistors). gm1 rises 1.38 /V with the
   input common mode, because the tail current moves with it, so the
   input's common mode at 2 f mixes with its differential signal at f into
   3 f. The transistors' first OTA showed 1.2 uV at 3 f across its inputs,
   the model without this term 0.21 uV. With the term the model gave
   -100.72 dBc, phase -107 deg, and the model bench on the whole fit
   -100.85 dBc at tt (the table above).

The differential-only fits of the first attempt matched one OTA in a loop
within 2.3 dB, since a single lossy integrator with a resistive network sees
little input common mode; the error came from the paths that run through the
common mode.

Long records on the model
-------------------------

``make dr`` and ``make twotone`` (``python3 -m gauvra.model.records``) run the
model bench at each corner for its fit and then, on the model with the
transistors' trim code, a level sweep of one 500 kHz tone from -60 to +3 dB of
full scale (HD3, SNDR with the model's input noise referred to the output, and
the dynamic range) and two tones at 450 and 550 kHz, each at -6 and 0 dB of
full scale (IM3). The records land in ``build/model/records`` with a line
that names each run, its start and end and any corner that failed, and the
datasheet's table "Linearity on the OTA model" and its HD3 and two-tone
curves are drawn from them.

