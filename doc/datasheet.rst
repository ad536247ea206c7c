Gauvra datasheet
================

Gauvra is a second-order Butterworth low-pass filter for one I or Q baseband
channel of a zero-IF receiver on SKY130. It is a fully differential active-RC
Tow-Thomas biquad with a 2 MHz band edge and 0 dB passband gain. Both
integrators use the same two-stage Miller OTA with a folded-cascode first
stage and a differential difference pair for common-mode feedback. Three
static trim bits switch binary units of both integrating capacitors, so the
band edge can be set once for the wafer's process.

Block diagram
-------------

::

                 C1 bank (trim)                      C2 bank (trim)
              +----||----+                         +----||----+
              +---RQ-----+                         |          |
    inp --R1--+-[-      +]--+--R2------------------+-[-      +]--+-- outp
              |  [ OTA1  ]  |                      |  [ OTA2  ]  |
    inn --R1--+-[+      -]--+--R2------------------+-[+      -]--+-- outn
              |   (CMFB)    |                         (CMFB)     |
              +------------------------- R3 (crossed) -----------+
                   bias: constant-gm beta multiplier with start-up

The first OTA is a lossy integrator (RQ sets Q), the second a lossless one,
and R3 closes the loop with the sign inversion made by crossing the
differential wires. R1 = R2 = R3 = 4.0 kOhm (R1 is drawn at 3.9 kOhm, because
the 100 Ohm source is counted in), and C1 = C2 = 19.9 pF at the typical code.
The bias block makes gm follow 1/R of the same resistor type, so the OTAs'
unity-gain frequency tracks the filter's own resistors.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Type
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     - ground and substrate
   * - inp, inn
     - analog input
     - differential input, biased at vcm by the driving stage
   * - outp, outn
     - analog output
     - differential output, held at vcm by the second OTA's CMFB
   * - vcm
     - analog input
     - common-mode reference, 1.1 V, supplied by the receiver through at
       most 1 kOhm. Inside the filter it drives only MOS gates (the CMFB
       pairs and the OTAs' start-up helpers), but the next stage's load
       returns to it.
   * - trim2, trim1, trim0
     - static digital input
     - trim code (trim2 is the most significant bit), CMOS levels; a set
       bit switches its capacitor unit off and raises the band edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Condition
     - Value
     - Unit
   * - Supply
     - 1.62 to 1.98
     - V
   * - Temperature
     - -40 to 85
     - C
   * - Common mode (vcm)
     - 1.1 V, source resistance at most 1 kOhm
     -
   * - Full-scale input
     - 0.8
     - Vpp differential
   * - Source resistance, each side
     - 100
     - Ohm
   * - Load, each output
     - 10 kOhm to vcm and 2 pF to ground
     -
   * - Trim code
     - chosen once per wafer at 27 C, held over supply and temperature
     -

With a vcm reference of higher source resistance and the load returned to it,
the filter can start with both outputs held near ground.

Every figure below is taken with the extracted layouts of the OTA in both
positions, the bias block and the resistor and capacitor network, unless it is
marked otherwise, with estimated loads only on the wires between the blocks.

Normal operation
----------------

The filter passes 0 dB from DC to about 1 MHz and falls at 40 dB a decade
above 2 MHz. The trim search runs the AC response at every code at 27 C and
1.8 V and keeps the code whose band edge is nearest to 2.002 MHz (0.1 % above
2 MHz, to centre the resistors' temperature drift). The typical process lands
on code 4, the slow process with res and cap high on code 7 and the fast one
with res and cap low on code 0.

.. image:: datasheet_response.png

.. include:: datasheet_tables.rst

Each figure in the tables is marked by what was simulated. A run marked with
blocks took Magic's extraction of each block named ("OTA, bias, RC extracted"
for the whole filter), "schematic" a run on the schematic netlist (the CMFB's
own rows, whose bench drives the CMFB alone), and "model" a run with the
fitted Verilog-A model of the OTA in both positions (the linearity records). ``model_hd3`` compares the model with
the extracted OTA in the same biquad.

Bandwidth between the corners
-----------------------------

At the three signoff corners the band edge holds 1.9 to 2.1 MHz over
temperature and supply with the code that each corner's search chooses. A
process that falls between two corners can need a code half a step away from
the nearest one, and the temperature drift adds to that error. The generated
table "Bandwidth between the corners" gives that worst case from the response
bench's code tables and the whole run's band edges at -40 and 85 C (the
method of the trim note, section Between the corners). Three bits cannot hold
5 % there.

Curves
------

Input-referred noise density, from the response bench at each corner at its
own temperature (noise is judged at 85 C in the signoff table):

.. image:: datasheet_noise.png

HD3 of a 500 kHz tone against its level, on the model fitted at each corner
(``make dr``), with the transistors' figure at full scale from the same
records. Below about -40 dB of full scale the model's HD3 lies under
-170 dBc, at the floor of the transient, and those points show that floor,
not the filter:

.. image:: datasheet_hd3.png

Two full-scale tones at 450 and 550 kHz on the model at tt (``make twotone``).
Together they peak at twice full scale, so at ss_cold, where the output clips
0.33 V above vcm, their IM3 rises to about -51 dBc (table "Linearity on the
OTA model"):

.. image:: datasheet_twotone.png

The drawn OTA with its CMFB, Miller capacitors and lead resistors, the bias
block and the resistor and capacitor network (``make picture``):

.. image:: layout.png
   :width: 30%

.. image:: layout_bias.png
   :width: 20%

.. image:: layout_rc.png
   :width: 45%

The curves and the generated tables come from ``make datasheet``
(``python3 -m gauvra.datasheet``), which runs the response bench at each
corner and reads the last whole run and the records of ``make dr`` and
``make twotone``.

