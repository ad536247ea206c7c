Design failures
===============

Each failure met while the first circuit was brought up, with its cause and
the fix. The figures were read from single-bench runs (``signoff sim``) at the
corner named.

Output common mode off by tens of millivolts between corners
------------------------------------------------------------

The first OTA put its outputs at 1.145 V at tt and moved by 50 mV between
ss_cold and ff_hot, with ideal 10 uA bias currents. The kit's threshold shift
at a corner scales with a device's total width, so a 4 um diode and a 352 um
mirror moved apart at ss and ff. We build every mirror from fingers of the
reference's width and keep total widths at 16 um or more, and the mirror
devices on the NMOS reference now all have L = 3 um. The spread dropped to a
few millivolts.

Fold sources drifted against the NMOS currents
----------------------------------------------

With the PMOS fold sources on ibias_p and the pair and sinks on ibias_n, the
bias block's own output ratio (4 % at ss, -40 C) reached the folding nodes,
and the common mode sat 18 mV high at ss_cold and 24 mV low at ff_hot. The
fold sources now take their gate from a PMOS diode fed by an NMOS copy of
ibias_n inside the OTA (XMNF, XMPF), with a replica cascode on each diode so
that both see the drain voltages of the devices they copy. ibias_p now feeds
only the second-stage loads and the cascode bias.

The operating point latched with the outputs at ground
-------------------------------------------------------

Newton's method found a solution with both OTAs' outputs near 0 V, the input
pairs off and the first-stage outputs at the rail. The first start-up helpers
(W/L 4) carried 40 uA each, short of the 90 uA that each folding node needs
once the DDA is at full range. With W/L 8 the same state reappeared at ff_hot
after the tail current was raised for noise. W/L 20 (60/3 um) held on the
hand-sized OTA. The sized OTA has a 400 uA tail and now carries W/L 50
helpers (W = 90 um, L = 1.8 um, XM1H and XM2H), which leave margin at all
three corners with vcm arriving last (row ``startup_vcm_last``).

The operating point fell back on a transient at zero supply
-----------------------------------------------------------

Gmin and source stepping failed on the whole biquad, and ngspice took its
transient operating point, once with the supply still at the ramp's 0 V and
once short of settling (common mode 1.25 V). Every AC bench now includes a
node guide (``benches/nodeset.inc``) from a working tt operating point, and
every filter bench stops when the operating point's common mode is off by
more than 50 mV, or 10 mV for the stability bench.

The AC phase of an injection source cannot be altered
------------------------------------------------------

``alter vb1n acphase=180`` was ignored, so the differential injection was in
fact common mode and the voltage return ratio read -1. The negative sources
carry their 180 deg in the netlist, and the control block alters only the
magnitude.

The return ratio of the first OTA starts at 180 deg
---------------------------------------------------

With the loop broken at one OTA's inputs, the other OTA, R3 and RQ still form
a loop of their own, which is positive at low frequency. The return ratio
therefore starts near 180 deg and crosses unity near 60 MHz at about
-100 deg. The margin is read from the phase at each falling unity crossing,
wrapped into (-360, 0] deg, and the smallest is kept. A flipped sign still
reads 180 deg low and fails the row.

Noise 61 % over the row
-----------------------

The first noise run gave 113 uVrms at ss_cold, 85 C. Per device, the DDA
halves (18 um2 each) and the sinks (96 um2) dominated with their flicker, and
the sinks, fold sources and input pair with their thermal noise. The DDA
halves and sense devices went to L = 2.5 um, the NMOS mirrors to L = 3 um at
half the W/L, the fold sources to L = 1.8 um, and the tail from 224 to
340 uA. That gave 80 uVrms; the row is still open.

Phase margin fell to 45 deg at ff_hot
-------------------------------------

After the tail current was raised, the unity loop-gain frequency at ff_hot
was 100 MHz against 64 MHz at tt, and the margins were 47 and 45 deg. A
larger lead resistor made it worse (2 kOhm and 3 kOhm gave 27 deg at ss_cold,
the zero pulled the crossing up). The Miller capacitors went from 2.9 to
5.0 pF, which gives 63 and 60 deg at ff_hot and about 33 MHz at ss_cold.

Cascode bias too low at ff_hot
------------------------------

The OTA listing showed the NMOS cascodes with 35 mV above vdsat and the bias
replica cascode in triode at ff_hot. The cascode bias diode went from
W/L 0.6/2.5 to 0.8/1.2, which leaves every device at least 73 mV above vdsat
at all three corners. The fold sources were then widened by one finger to
bring the common mode back within 7.4 mV.

Bandwidth over temperature with three trim bits
-----------------------------------------------

The code chosen at 27 C lands up to 4 % from 2 MHz, and the resistors then
add 2.9 % at -40 C and take 3.2 % at 85 C. Three scalings of the capacitor
banks were run (``bandwidth`` at all three corners, worst of the corner and
-40 and 85 C at both supply limits):

.. list-table::
   :header-rows: 1

   * - Capacitance against the first drawing
     - tt
     - ss_cold
     - ff_hot
   * - 1.000 (kept)
     - 2.119 MHz
     - 1.905 MHz
     - 1.937 MHz
   * - 1.028
     - 1.934 MHz
     - 1.851 MHz
     - 1.883 MHz
   * - 1.012
     - 2.093 MHz
     - 1.881 MHz
     - 1.913 MHz

No scaling holds all three within 5 %, as the plan's quantisation analysis
expected. We keep the plan's 19.9 pF at code 4, and the row stays open with
its best figure.

The first sized OTA latched, missed its power and its headroom
---------------------------------------------------------------

The sizer's first result (1.55 mA an OTA, 60 MHz loop at ss in its budget)
met the noise row, but in the biquad it latched at ff_hot with vcm arriving
last, drew 5.65 mW, and left the NMOS reference cascode 22 mV and the NMOS
cascodes 5 mV into triode at ff_hot. The output common mode sat 17 mV low at
ff_hot, which stopped the stability bench there. The causes and fixes:

- Its 450 uA tail needed about 170 uA per start-up helper, and W/L 20 gives
  less. The helpers went to W/L 50.
- The sizer's corner margins use fixed threshold shifts at 1 uA per square,
  while in the biquad the bias current itself rises by 39 % at ff_hot. The
  cascodes under vbnc now keep 70 mV (120 mV for the reference cascode) over
  their overdrive at the fast corner.
- With those margins the 60 MHz loop at ss cost 6.01 mW. The loop target went
  to 45 MHz, which the bandwidth rows absorb at the chosen code (the biquad
  shows 44 MHz at ss_cold), and the current fell to 1.30 mA an OTA.
- The fold balance is now set 0.6 % short of the draw, which puts the output
  common mode within 6.5 mV of vcm at all three corners.

Bandwidth missed at ss_cold, 85 C
---------------------------------

With the sized OTA the ss process chose code 6, and the band edge fell to
1.882 MHz at 85 C and 1.98 V. The array spanned 1.83 to 1 in steps of 6.9 to
11.9 %, wider
than the kit's RC spread (1.66 to 1), so the corners sat at arbitrary places
inside a step, and ff already used code 0. The search's 2 MHz target also left
the temperature drift (+3.1 % at -40 C, -3.3 % at 85 C) off centre.

The fixed part and the unit are now sized from the kit's res_high_po and MIM
corner data, so that ss lands on code 7, ff on code 0 and tt on code 4, each
within 0.8 % of the target, and the target is 2.002 MHz at 27 C. The row now
reads 1.921 MHz at tt, 2.079 MHz at ss_cold and 2.079 MHz at ff_hot. The
sizing and the worst case between corners are in Trim array and Q.

Q of the loaded biquad
----------------------

RQ was R/sqrt(2), which gives Butterworth with ideal amplifiers. A magnitude
fit gave Q = 0.750 at tt and 0.763 at ss_cold, because each OTA's finite loop
gain adds phase lag to its integrator at 2 MHz. RQ went from 2.83 to
2.659 kOhm, which gives 0.704 at tt, 0.720 at ss_cold and 0.693 at ff_hot. The
spread of 3.8 % follows the OTAs' unity-gain frequency and is not narrowed by
RQ.

The DDA tail resistors could not be drawn at 0.5 um
---------------------------------------------------

XRA and XRB (W = 20 um, L = 0.5 um) failed Magic's full rules when drawn as
the kit's generator draws a res_high_po: Magic takes 0.08 um off each end of
the body for the contact heads, and reads the 0.34 um that is left as a
resistor narrower than its 0.35 um minimum (P+ poly.1a). KLayout's deck passed
it. LVS compares the body within 1%, so the layout could not simply differ.
Both resistors now have L = 0.51 um in the netlist, the shortest body that
Magic takes, which raises the body of each by 2% (0.16 Ohm at the kit's
325 Ohm a square).

Row-end dummies stayed in LVS
-----------------------------

The first layout gated each row-end dummy from the row's bulk, with both of its
strips on the neighbouring strip's net (tail, outn, ibias_p). netgen kept these
as extra devices, since only a device with every terminal on one net is
dropped as shorted. Each dummy's gate now sits on the net of its own strips.

No operating point on the extracted OTA alone
---------------------------------------------

With the resized trim array in the OTA bench, ngspice found no operating point
at tt on Magic's extracted OTA, which has one device a finger (551 MOS devices
with the dummies): gmin stepping, source stepping and the transient fallback
all failed. The same bench passed on the schematic. The extracted netlist is now
simulated with its parallel fingers merged into one device each, with Magic's
junctions and every capacitor kept, and the bench converges at tt, ss_cold and
ff_hot.

The OTA alone had no DC feedback
--------------------------------

The first ``ota`` bench closed one OTA with the second integrator's network
and held the first OTA's outputs and virtual grounds at vcm. Through R2 and
R3 that network feeds back only through C2, so at DC the OTA ran open loop
and its operating point was not the one that the filter gives it. An inductor of
1 GH from each output to the opposite input node now closes the loop at DC
alone, and the sweep starts at 100 kHz, where the inductors are open and the
loop gain is flat (bench notes, section OTA alone).

Trim search fell back on a transient on the extracted OTA
---------------------------------------------------------

With the trim guides set once, at the corner's code, the trim search on the
extracted OTA still reached some of its codes only through ngspice's
transient fallback: the guides held the switch gates and plates of one code
while the pins carried another. The search now sets ``guide_trim2`` to
``guide_trim0`` with ``alterparam`` and a ``reset`` for every code it tries,
and again for the code that it keeps.

Fold reference cascode out of saturation at 1.62 V
--------------------------------------------------

The crossings run on the first drawn OTA found the fold reference cascode
XMNFC out of saturation at three crossings: -87.4 mV at ff, 85 C and 1.62 V,
-60.5 mV at ss with res and cap low, and -2.7 mV at ff, -40 C and 1.62 V
(crossings note). Its drain pfold hangs one XMPF gate-source drop below vdd,
which left 0.48 V at ff, 85 C and 1.62 V, while nfold (0.40 V) and the vdsat
of XMNFC (0.17 V) needed 0.57 V. Low passives raise the bias current and with
it both drops. The sizer held this stack at typical and 1.8 V only. It now
holds it at 1.62 V at ss and at ff, with the overdrives of XMPF and XMNC
scaled for the spread of the bias current (0.9 at ss, 1.25 at ff), and keeps
40 mV more on the sinks for -40 C. XMPF went from W/L 16/1.69 to 22.76/1.185
and the vbnc diode XMNC from W = 0.72 to 0.94 um, and the rerun sizer moved the
folding sources (512 to 751 um, L 1.7 to 1.2 um) and most other devices with
them. The same crossings now hold ``ota_headroom`` with at least 25.9 mV, and
ss_cold has 70.4 mV where the schematic of the sizes before had 18.7 mV
(README table).

Cuts off the grid after the resize
----------------------------------

The first redraw of the resized OTA failed DRC in KLayout and Magic on 18 via3
cuts (via3.1, width under 0.2 um) and then on 9 pairs (via3.2, spacing): the
Miller capacitor of 64.29 um put the centre of its bottom-plate via row on a
2.5 nm point, and each edge of a cut was rounded to the 5 nm grid on its own,
so cuts came out 0.195 um wide or 0.195 um apart. Each cut's centre and each
row's first cut now go on the grid first, and the layout is clean in both.

Trim search at the corner's temperature
---------------------------------------

Setting the trim guides for every code of the search (above) put a ``reset``
inside the search's loop. ngspice's ``reset`` brings back the temperature of
the netlist, while ``alterparam`` keeps vdd at 1.8 V, so the search ran at
the corner's own temperature: ss_cold chose code 7 from 2.085 MHz at -40 C,
and ff_hot code 0 from 1.957 MHz at 85 C. The signoff corners sit on the
ends of the array, so their codes did not change, but the search no longer
did what it says. ``option temp=27`` now follows the ``reset``, and
``tests/test_trim_search.py`` follows the temperature of every analysis of the
search. The runs in the trim note, after the fix, put the chosen codes at
+1.00 % (ss) and +1.01 % (ff), and the array was scaled by 0.25 %.

The sizer's loop model read the margin 15 deg low
--------------------------------------------------

The sizer predicted 67.2, 65.6 and 59.8 deg of phase margin for the second
OTA at tt, ss and ff, where the stability bench measured 82.6, 82.8 and
67.2 deg on the drawn OTA (circuits of commit bb6cf18), and its unity-gain
frequencies were 11 to 40 % high. We compared the sizer's loop with the
bench's return ratio over frequency, first with the bench's own device values
in the sizer's model and then with the drawn OTA alone on the sizer's ideal
network in ngspice. The OTA alone gave 67.3 deg, so the device model held and
the error sat in the network and the corners:

- A set trim bit leaves its unit on the output, with the free plate held at
  vss by a 1 um NMOS of about 670 Ohm. The sizer took the unit as a capacitor
  to ground (5.5 pF at code 4, 9.6 pF at code 7), while above about 45 MHz it
  loads the output mostly as a resistor. This alone was worth 13 to 16 deg.
- The sizer took the return ratio of the input pair's transconductance with
  the network on the same side of the OTA. The bench measures the loop gain at
  the OTA inputs by double injection, and the filter feeds each output back to
  the opposite input. This was worth about 3 deg.
- The wiring and the shorted dummies of the drawn OTA were left out (about
  0.55 pF on each folding node, 0.34 pF on each output and 0.37 pF across each
  Miller capacitor), and the junctions of fingered devices were counted as if
  no strip were shared. Together these moved the margin about 5 deg the other
  way.
- ss and ff were scaled from tt by fixed ratios of 0.79 and 1.31 for the
  unity-gain frequency. In the biquad the bias block moves the current with
  the corner, and the bench shows 0.54 and 1.83.

The sizer now builds the loop as the bench measures it: double injection on
the differential half circuit with the network crossed, and each trim unit
with its switch or hold device. It adds the wiring and dummies of Magic's
extraction (``sizing/ota_wiring.toml``), and takes the ss_cold and ff_hot
device values and passives from its own stage on the bias block. On the sizes
of bb6cf18 it predicts within 2.2 deg and 4.3 % of the bench. The sizing note
compares it with the bench on the final sizes.

Sizer results moved between runs
--------------------------------

The same code and inputs as commit 0987a1f gave widths up to 0.7 % off its
committed result (XMN7 12.78 against 12.87 um), while two reruns on one
machine agreed to the bit. The whole-finger phase stopped on a 0.1 % change
of the objective while its steps were still 2 % (the trust floor), and its
last program ended "optimal_inaccurate", so the sizes followed the solver's
last digits, which change with package versions and machine. That phase now
shrinks its steps until no size moves by more than 0.01 %, the fold balance
goes on its grid before that phase, and the Python packages are pinned.

Gate contacts off the grid after the resize
-------------------------------------------

XMPF's new length of 1.055 um put its gate centre between two grid points.
The li and the contact were then rounded 5 nm apart, which failed ct.4 and
via.4a in KLayout and licon.1 and via.5a in Magic. The contact stack of every
gate is now centred on the grid.

The OTA model missed the paths through the common mode
-------------------------------------------------------

The first fitted model put the biquad's HD3 at -91.8 dBc where the
transistors gave -100.2 dBc at tt (8.4 dB off; model bench, 12:48 UTC,
commit b8cba0e), although one OTA alone in a 500 kHz loop agreed within
2.3 dB. Its block benches fitted every stage with the outputs held at vcm and
the inputs at vcm, so the fit saw only differential paths. In the biquad at
full scale the CMFB's sense pairs steer almost fully at the peaks, the output
common mode carries 7.6 mV at twice the tone, that common mode reaches both
OTAs' inputs, and gm1 moves 1.4 /V with the input common mode, so the input's
common mode mixes with its differential signal into the third harmonic. The
second stage's gm also moves with its own drain. The fix added the three
effects to the model, each from a block bench of its own, and the model now
lies within 1.3 dB at every corner. The model note keeps each step with its
figure.

The dynamic-range sweep ended below the crossing at ff_hot
----------------------------------------------------------

The model bench at ff_hot stopped with "HD3 stays below -60.0 dBc up to the
top of the sweep" (model bench at ff_hot, 2026-12-25 about 13:02 UTC, on the
tree of commit 8022c68): the fast corner's output reaches 0.66 V above vcm
before it clips, and the model's HD3 was still -63.4 dBc at 12 dB over full
scale, the top of the level sweep. The sweep now runs from 0 to 18 dB over
full scale, and the dynamic range at ff_hot is 85.9 dB, with HD3 reaching
-60 dBc at 12.4 dB.

The bias start-up pull-up was too narrow for its contacts
---------------------------------------------------------

The first drawing of the bias block failed li.5 and li.6 in KLayout and Magic
on xp_start alone (``signoff run signoff/gauvra_bias.toml --only drc,lvs,pex``,
2026-12-25 about 15:17 UTC, on the working tree that became commit cb5f602).
At W = 0.55 um the li strip over each source and drain contact is 0.31 um long, which leaves
0.07 um of li beyond the contact and 0.053 um2 of li. The pull-up is now
0.6 um wide, the narrowest that keeps both rules. The bias block's own deck
still passes at all three corners, with the start-up branch at 0.28 uA at ff,
85 C and 1.98 V (``tests/cases/bias_block.spice``, same time).

The drawn bias block started later than its schematic at ss_cold
----------------------------------------------------------------

The bias bench gave 2.2 us after a 1 us ramp at ss_cold on the schematic and
4.8 us on the first drawn block, and 0 against 3.7 us after a 30 us ramp
(``signoff run signoff/gauvra_bias.toml`` at 15:22 UTC and ``signoff sim
signoff/gauvra_bias.toml bias --corner ss_cold --schematic`` at 15:23 UTC,
2026-12-25, commit a9538a7). On the schematic the start node carries a
few femtofarads, so the pull-up (about 0.1 uA near the top of a 1 us ramp)
lifts it to 1.5 V within 0.1 us and the injector starts the core with 20 uA.
The drawn start net carried 47 fF of wiring and a dummy, so it had reached
only 1.1 V when ngate rose far enough for xn_start_off to hold it near 1.2 V.
The injector then sits near its threshold at -40 C and discharges the 2.7 pF
of the PMOS mirror gates for about 3 us before the loop takes over.
Taking the start net's wiring and dummy out of the extracted netlist brought
back 2.3 us, and either alone did not. The start-up devices now sit next to
the trunks and the PMOS start-up row below the mirror, which cuts the start
net's wiring to 31 fF, and the drawn block settles in 4.2 us and 3.1 us
(``signoff run signoff/gauvra_bias.toml``, 15:35 UTC, commit c0061b8). The
row holds with a factor of 2.4 to spare. The schematic's start-up time is
optimistic at the slow corner, and the start-up circuit itself is unchanged.

Gate contacts of minimum-length fingers broke poly spacing
----------------------------------------------------------

The first drawing of the RC network kept the switches, hold devices and trim
buffers at L = 0.15 um. The row primitive gives every finger a 0.27 um poly pad
for its gate contact, at a pitch of 0.44 um, so neighbouring pads were
0.17 um apart (506 poly.2 errors in KLayout, 1,518 in Magic). The row geometry
is shared with the OTA and stays as it is, so these devices went to
L = 0.2 um, which gives 0.24 um between pads.

The longer switches missed their time constant
----------------------------------------------

At L = 0.2 um and the old W/L the block deck (``tests/cases/rc_block.spice``)
gave 0.54 ns for Ron times the unit at ss, -40 C and 1.62 V, over the 0.5 ns
that we allow. The switches grew to W = 112, 224 and 448 um (W/L 560), which
gives 0.44 ns.

Magic refused a via3 on a MIM under a met5 line
-----------------------------------------------

With the top-plate lines drawn in met5 straight over the units, Magic flagged
168 via3 cuts on capm as "MiM cap contact width < 0.32um" wherever a met5 line
crossed them, while KLayout passed. The lines also coupled 100 fF from each
switched plate to its neighbours. The lines now run in a gap beside each
column, reached by a met4 tab from each unit, and the via3 grid is whole.

Codes of the drawn network fell 1.1 % from the target
-----------------------------------------------------

On the schematic the ten fixed units and a unit of 27.31 um put the codes at
-0.73 % (tt), +0.81 % (ss_cold) and +0.87 % (ff_hot) of the search's target.
The drawn network adds 63 fF to every unit in Magic's extraction, and the
switched plates' wiring, and after refitting the unit side on it the codes sit
at -1.10 %, +1.12 % and -0.35 %. With ten fixed units, tt's process takes
13 units where the kit's RC ratio of tt to ss asks for 12.7, which leaves tt
and ss_cold about 1.6 % apart at best on the schematic. The drawn parasitics
widen that to 2.2 %, so no unit side brings both within 1 %. Every bandwidth row still holds, with ss_cold's
2.089 MHz the closest to its limit.

The sizer's rerun moved five sizes on a fresh machine
-----------------------------------------------------

A clean clone of commit 46a48d3 on another machine of the same kind stopped
at the size check. Its rerun ended after 23 iterations against the committed
24, and XMN7 and XMN8, XMP3 and XMP4 and XMPF each moved by one grid step
(XMN7 10.8 to 10.78 um), with one BLAS thread as with eight. The whole-finger
phase shrank its trust region until no continuous size moved by more than
0.01 %, and only then snapped. A size that lay near the middle of two grid
points went to one or the other with the solver's last digits, and the stop
itself was decided on a move of about 1e-4. The second phase now runs on the
snapped sizes and stops when they repeat, and a size within 5 % of a step of
a boundary is settled by simulating its lower candidate (sizing report,
section End game). Rerun from the committed point with every size moved by
1e-4 up and down, the sizer gives the committed sizes back with one and with
eight BLAS threads (``tests/test_size_check.py``).

Snapping a length at the edge of its bin broke the bin
------------------------------------------------------

The first snapped second phase rounded the L of the NMOS mirrors, which the
sizer held at the upper edge of its BSIM4 bin less the margin, to the next
grid point above it. The next program then found that bound broken at its
starting point and the elastic form was infeasible. A size held at a bin edge
is now rounded into the bin, and the infeasible program's message lists the
bounds that its point breaks.

The first balanced drawing of the OTA was less balanced
-------------------------------------------------------

The OTA as landed had one trunk a net in alphabetical order, and each track
ran from its trunk to its own last riser, so sinkp carried 29 % more wiring
than sinkn and firstn, zn and the DDA's sa2 5 to 10 % more than their
partners (``python3 -m gauvra.netcaps`` on Magic's extraction). Our first
redraw placed the trunks mirrored about the middle of the channel, p nets on
the vss side and n nets on the vdd side, with partners' tracks of one length.
It made inp 17 % lighter than inn, because each net of a pair now had other
neighbours, and the n nets lay next to the vdd trunk. The drawing that holds
puts the two trunks of a pair side by side between vss shield trunks and
their tracks side by side between vss shield tracks. What was left came from
two places. A dummy's gate takes the net of its strip, so a dummy beside
XMN7 put a lone sinkp track in the gate-track stack, right next to a lone
outn track (7.7 fF). Every pair is now drawn whole where either of its nets
rises. The DDA row had XMB1 next to XMA2P and XMA2N but no XMA1 next to a
B-side device (sa2 6.5 fF to sb1, sb2 0.7 fF to sa1); its order now reads
the same backwards with A and B swapped. The largest spread is 2.0 %, on
foldp and foldn (layout note, section Balanced pairs).

Two planted faults no longer applied
------------------------------------

``signoff run signoff/gauvra_ota.toml`` failed its fault check after the
drawing primitives moved into their own module, because the lead-resistor
patch still edited the OTA script. The filter's two patches stopped applying
once the bias block and the RC network were drawn and their netlists changed.
The bias block's slip also needs a drawing now: W=4 for its 40 um output
mirrors cannot be drawn in its interdigitated row, and a schematic-only edit
no longer reaches the filter, which simulates the extraction. The
lead-resistor patch now edits the resistor row in the primitives, and the
bias fault gives the output mirrors L=20 and rebuilds the extraction (Q at tt
1.186 with it, ``signoff sim signoff/gauvra.toml bandwidth --corner tt`` in a
patched clone of commit dabe174, 2026-12-25 16:00 UTC).

switched plates' wiring, and after refitting the unit side on it the codes sat
at -1.10 %, +1.12 % and -0.35 % (-1.08 %, +1.17 % and -0.34 % with the drawn
bias block, commit 833176e). With ten fixed units, tt's process takes 13 units
where the kit's RC ratio of tt to ss asks for 12.7, which leaves tt and
ss_cold about 1.6 % apart at best on the schematic. The drawn parasitics widen
that to 2.2 %, so no side of a square unit brings both within 1 %.

Two effects of the kit move ss and ff against tt while every part stays a
whole number of units: the poly width bias of res_high_po, which weighs half
as much at 4 um as at 2 um, and the MIM edge term, which weighs more on a
strip than on a square. Both shift the ss and ff codes in opposite directions
by about the same amount. We tried them on the extracted network with
``signoff sim signoff/gauvra.toml bandwidth --corner tt,ss_cold,ff_hot -j 2``
on 2026-12-25 (codes at tt, ss_cold and ff_hot against the target):

* Resistors at 4 um, sizes edited in the netlists of commit 833176e
  (15:53 UTC): -1.05 %, +0.88 %, +0.02 %. tt and ss_cold are still 1.9 % apart.
* With that, a unit of 53.6 x 13.4 um (15:54 UTC, edited as above): -1.34 %,
  +0.42 %, -0.11 %. ss_cold and ff_hot come within 1.8 % of tt.
* A unit of 79.8 x 9 um (15:53 UTC, edited as above): -1.75 %, -0.25 %,
  -0.26 %. ss_cold and ff_hot sit together, 1.5 % above tt, so a common scale
  of the unit centres all three within 0.75 %.
* The 79 x 9 um unit drawn and extracted (15:56 UTC, uncommitted): -1.06 %,
  +0.43 %, +0.37 %, and 8.97 um for its length to take off the 0.3 %.

The drawn network of commit 55a9885 has the 4 um resistors and the
79 x 8.97 um unit, and puts the codes at -0.78 %, +0.69 % and +0.66 % (16:05
UTC). The wide strips make each bank array about twice as wide and half as
tall, and the cell grew from 436,190 to 495,053 um2. Every bandwidth row holds,
with ss_cold's 2.082 MHz the closest to its limit.

Lead capacitor lines met a row's track
--------------------------------------

The lead capacitors were first moved to the lower right of the cell, beside
the device rows, and their met4 lines ran left through the rows to the
trunks. The trunk loop puts a via2 wherever a line meets its trunk, and its
met2 pad landed on a row's track, so LVS found c1p_x2 joined to outp. The
capacitors now stand right of the rows with their lines just above the top
row, where no track runs.

Lead lines coupled to the other side's output
---------------------------------------------

With the two lead capacitors side by side and their lines stacked at 3 um
pitch, the lead_p line ran between the outn and outp lines and took 16 fF from
outn, and lead_p carried 4.3 % more wiring than lead_n. The second pair of
lines now sits 10 um above the first, which gives each lead line only its own
output line beside it, and the pair is within 0.2 %.

Output lines grew apart on the wider array
------------------------------------------

Below each bank the p output, n output and vss lines run the width of the
array. On the 1,000 um wide array of strip units the n output's line took
74 fF more from the vss line beside it than the p output's, -3.7 % between
out1p and out1n. Both outputs now run between two vss lines, and the pairs are
within 1.2 %.

Output common mode outside the stability guard under mismatch
-------------------------------------------------------------

The mismatch record at ss_cold (mismatch note, run of 11:42 UTC on commit
3e4e64b) stopped 27 of 30 stability runs at the bench's 10 mV common-mode
guard, with a sigma of 14.6 and 16.4 mV and 8.0 mV in the nominal run. The
fold sources copy the fold reference (XMNF into the diode XMPF) into both
folding nodes, 32 times over, and only the DDA's vcm-side halves can take up
what the pair, the sink and the DDA do not draw. They do it at the cost of an
input difference on the DDA, about the current error over gm of one half. A
threshold estimate put 98 % of the variance on XMNF and XMPF, and an
operating-point deck of the biquad outside the project agreed: eight times the
fold reference area cut the sigma from 14.0 to 5.3 mV on the schematic (30
samples at ss_cold, ``signoff sim`` with ``--schematic``, 15:52 and 15:53 UTC,
on the tree of commit 120d7b1 with the fold reference drawn eight times
larger).

The sizer was given a design row for this error (sizing note, "Output common
mode under mismatch"). Three attempts were recorded on the same deck and
schematic, at ss_cold over the same 30 samples, before the OTA was resized:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Sigma (mV)
     - Nominal (mV)
     - Largest (mV)
     - Power at tt (mW)
   * - Fold reference at 8 reference currents, DDA tails at 80 uA, row at 2.7 mV
     - 3.1
     - 4.1
     - 11.5
     - 5.58
   * - Fold reference at 16 reference currents, row at 2.3 mV
     - 2.7
     - 3.7
     - 9.45
     - 5.79
   * - As the second, with the DDA in the 1 to 2 um bin and the row at 2.0 mV
     - 2.4
     - 3.3
     - 8.6
     - 5.90

Each attempt was the sizer's own answer (``python3 -m gauvra.sizer`` into
``build/``, 15:50 to 16:12 UTC, on the tree of commit 120d7b1 with the sizer
changes of that attempt). The first left the largest sample past the guard, and
the second within 0.6 mV of it, because the corners leave a systematic error of
about 3.5 mV at ss_cold on top of the samples. The tails XMT and XMTA drain
one gate drop below vcm, while XMNB's drain follows vbnc, which moves 155 mV
between ss_cold and ff_hot, so the tails' share of the folding-node current
drifts by about 2 % between the corners. The balance trim centres ss_cold
against ff_hot, and only more transconductance in the halves narrows that
drift in millivolts. In the 1 to 2 um bin the halves reach it with less
capacitance on the folding nodes, which the loop rows price. The third
attempt, with more and narrower fingers in the DDA (below), met the row at
9.55 mV on the extracted OTA of that day. It is not in the committed design:
on the drawn RC network and the balanced OTA the same rows sized the OTA at
1.692 mA, and the power bench read 6.113 mW against the 6 mW row (sizing
note). The row cm_error_mismatch stands in ``signoff/pending``.

Whole fingers broke the top width bin
-------------------------------------

With the common-mode row at 2.2 mV and below, the first phase drove the widest
devices to the 959.5 um top of their width bin (XMP3 stood at 958.3 um with
the row at 2.1 mV), rounding their fingers up took them past, and the
whole-finger program was infeasible at its own point. Before the fingers
are whole, each fingered device then kept 3 % below the top of its bin,
which covers two fingers of a mirror of 70. That reserve went with the
common-mode row, since without the row no size reaches the top of its bin.

The end game moved the DDA by one grid step
-------------------------------------------

The end-game test (``tests/test_size_check.py``) came back with the DDA's
per-finger width one 0.01 um step up with one BLAS thread and one step down
with eight (sizer with the row at 2.0 mV and two fingers a vcm-side half,
16:20 UTC). At 68 um a finger, the test's relative move of 1e-4 is 0.7 of a
grid step, so the start already sat on the next step, and the last programs,
which hold the common-mode row a few parts in 10,000 past its margin, gave no
reason to move it back. With twice the fingers (34 um each) and the row at
2.03 mV, both end-game runs returned the sizer's own sizes (16:30 UTC), but that
drawing broke the latch-up rule (below). At six fingers a half (24 um each),
the row at 2.03 mV ended with the solver failing on the elastic program, and at
2.0 and 2.06 mV both end-game runs return the sizer's own sizes (16:42 UTC).
The row stayed at 2.0 mV, and a move of 1e-4 was then a quarter of a grid step.

The DDA's widest fingers broke the latch-up rule
------------------------------------------------

With four fingers a vcm-side half, the first drawing of the resized OTA failed
Magic's LU.2 (N-diff distance to P-tap must be < 15.0 um) at 57 points in the
DDA row (``signoff run signoff/gauvra_ota.toml``, 16:35 UTC, commit
c24d3cb). Each finger was 31.3 um wide, and with the tap ring at both ends of
the fingers its middle sat 15.7 um from a tap. The halves then took six
fingers and the sense devices twelve, 24.3 um each.

The model's HD3 drifted to the edge of its row at ff_hot
--------------------------------------------------------

On the OTA of commit c24d3cb, ``model_hd3`` missed at ff_hot with 4.02 dB
(transistors -99.5 dBc, model -103.5 dBc, whole run of 16:34 UTC), where it
had been 1.14 dB. The sizes of commit b2bd297 gave 3.58 dB (transistors
-97.6 dBc, model -101.2 dBc, whole run of 16:50 UTC). Both tones sit about
40 dB under the hd3 row. The cause in the model's fit was not traced, and
those sizes are not the committed ones (sizing note, Output common mode under
mismatch).

The sizer read the margins at ss and ff 13 to 25 deg low
--------------------------------------------------------

Once the RC network's resistors were 4 um wide, the sizer fitted res_high_po
at 4 um in its corner runs and used that fit for the OTA's 2 um lead resistor
as well. Rz at ss and ff came out at about half its drawn value, and at the
committed sizes of the time the loop model gave the second OTA 54.1 deg at
ss_cold and 48.1 deg at ff_hot, where the stability bench read 79.7 deg at
ss_cold (``signoff sim signoff/gauvra.toml stability --corner ss_cold``,
2026-12-25 17:16 UTC, commit 7e1b7f1). Every check of the model against an
older tree pointed at the corner passives alone. The corner runs now fit the
two widths apart, and the model gives 79.4 deg at ss_cold on the same sizes.

A device back at one finger kept its nf
---------------------------------------

``make resize`` wrote nf only for a device with more than one finger, so when
XMNFC and XMPFC went back from 16 fingers to one, the netlists kept nf=16 on
a 7.35 um device, and the size check failed on them. A single finger now
takes nf out of the card, and a device that gains fingers gets nf beside L.

The resized OTA moved Q and the typical code
--------------------------------------------

The OTA sized on the drawn network, without the common-mode row, put Q at
0.714 to 0.716 over the corners (whole run of 17:49 UTC on commit ea38466,
``q`` missed at ss_cold), and with its DDA in more fingers (below) the typical
code fell to 1.37 % under the trim target, where the drawn network had left
it at 0.78 % (``signoff sim signoff/gauvra.toml bandwidth --corner C``,
17:53 UTC). Q follows the OTAs' lag, which the lead branch cancels only in
part, and the codes follow their loading of the integrators. RQ went from
2.89 to 2.84 kOhm, which puts Q at 0.705 to 0.710, and the MIM unit from
8.97 to 8.845 um long, which moves every code up by 1.3 % and leaves them at
-0.63 %, +0.84 % and +0.77 % (same benches, 18:02 UTC, commit 76ecbb3). A
length of 8.905 um on the way left the typical code at -1.27 %, because the
resized OTA had moved it by another 0.6 %.

The DDA's fingers broke the latch-up rule again
-----------------------------------------------

Sized without the common-mode row, on the drawn network, the DDA's sense
devices came out 151 um wide in four fingers, 37.8 um each, and Magic's LU.2
failed at 45 points of the DDA row (whole run of 17:49 UTC on commit ea38466).
The vcm-side halves now have four fingers and the sense devices eight, which
keeps each finger under 20 um.

The model missed HD3 at ff_hot on the committed OTA
---------------------------------------------------

On the committed OTA the model bench puts the biquad's HD3 at -102.7 dBc on
the Verilog-A model and at -108.0 dBc on the transistors at ff_hot, 5.28 dB
apart against the 4 dB row (whole run of 18:02 UTC, commit 76ecbb3). tt and
ss_cold agree within 2.8 and 1.6 dB, and the OTA in its own loop agrees
within 1.9 dB at ff_hot (-94.4 against -92.5 dBc). The transistors' biquad
HD3 at ff_hot lies 14 dB under the OTA's own, so the two OTAs' cubic terms
nearly cancel there, and the model's residue decides the figure. The row has
moved with every resize of the day: 3.18 dB on commit ea38466 (whose DDA
fingers broke latch-up), 3.58 dB on b2bd297 and 4.02 dB on c24d3cb.

What was read and tried (2026-12-25 22:04 to 22:24 UTC, the model bench's
ff_hot decks of the whole run of 21:42 UTC on commit 38694dd, run again with
ngspice by hand on edited model cards and Verilog-A copies; the committed
model was not changed):

* The one-OTA loop of the bench (lossy integrator) at other tone
  frequencies: the model's HD3 lies above the transistors' by 0.46, 0.79,
  1.21, 1.91 and 2.44 dB at 100, 200, 300, 500 and 700 kHz (transistors
  -105.28, -99.89, -97.18, -94.44 and -93.12 dBc), with the phase 1 to 6 deg
  apart. The static fit holds at low frequency, and the error grows about in
  proportion to the frequency: a nonlinearity with a time constant that the
  model lacks, for example the folding nodes, which it leaves out.
* In that loop at 500 kHz the first-stage nodes agree: the differential
  third harmonic 0.322 against 0.323 mV, the common mode at 2 f 1.335
  against 1.332 mV. The outputs' common mode at 2 f does not: 0.92 mV at
  104 deg on the transistors, 0.33 mV at -135 deg on the model (phases
  against the fundamental's). In the biquad it is 1.74 mV at 98 deg against
  0.27 mV. An AC current into both outputs of the biquad sees the same
  common-mode impedance on both, 23.5 and 22.7 Ohm at 1 MHz, so the
  difference is a common-mode source at 2 f that the model lacks, about
  90 deg from the fundamental's square.
* The transistors' one-OTA loop at 500 kHz with parts of the netlist
  changed (22:50 UTC): without Magic's wiring capacitors -94.74 dBc, without
  those on the folding nodes -94.48 dBc, with each lead resistor an ideal
  197 Ohm (1/gm2, as in the model) -94.46 dBc, against -94.44 dBc as
  drawn. None of them is the missing mechanism.
* Setting each model term to zero in turn, the second stage's square term
  makes the HD3 (without it -111.4 dBc in the loop, -111.8 dBc in the
  biquad), then the rise of gm2 with the pin's swing.

Attempts, each on the biquad and the loop at ff_hot (transistors -107.98 and
-94.44 dBc):

1. A pole in the common-mode loop's sense path at 200, 50, 20 and 5 MHz:
   -102.70 to -102.71 dBc, the output common mode at 2 f unchanged.
2. A charge on each output that grows with the square of its swing, 0.1 to
   1 pF/V either sign: -102.57 to -102.84 dBc; the common-mode impedance at
   the outputs is too low for it to matter.
3. A sensed common-mode error that follows the rate of the squared swing,
   the quadrature source the transistors show: at -1e-8 s/V the biquad's
   common mode at 2 f came to 1.03 mV at 88 deg and its HD3 phase to
   -63.5 deg (transistors -60.1 deg), but the HD3 stayed at -101.59 dBc and
   the loop's at -92.84 dBc, both still above the transistors'.
4. The open-loop fixture of the bench run on the model: its gain agrees
   with the transistors' within 0.1 % up to 1.5 MHz, but the transistors'
   phase leads the model's by 1.7 deg at 1.5 MHz and 10.6 deg at 10 MHz,
   the left-half-plane zero of the drawn lead resistor, which the model puts
   at infinity. A lead resistance of 300 Ohm above 1/gm2 matched the phase
   to 10 MHz within 1.3 deg and moved the HD3 by 0.01 dB (the third
   harmonic's phase by 1.3 deg).

Scaling the second stage's square term by 0.92 would bring the loop to the
transistors' -94.4 dBc and the biquad to about -104.3 dBc, but it is a fitted
static term that the 100 kHz loop confirms, so it was not taken. The row
stays open in ``signoff/pending`` at 5.28 dB. What is left to find is the
source of the quadrature common mode at the outputs and the frequency
dependence of the second stage's square term, each needing a fixture of its
own in the model bench.

Magic crashed in the DRC of the blocks with the RC network
-----------------------------------------------------------

Magic exited with signal 11 right after "Loading DRC CIF style." in the DRC
of ``signoff/gauvra_ota.toml`` or ``signoff/gauvra_rc.toml``, both of which
check the OTA, the bias block and the RC network in one flat layout. It
happened in ``.ci/run`` on clean clones of commits 9d25e1d (18:34 to 18:43
UTC, the OTA's configuration), f0a2ab1 (19:29 to 19:38 UTC, the RC network's)
and 3288636 (20:14 to 20:36 UTC, both, with ``make signoff`` on one core),
and once in four runs of ``signoff run signoff/gauvra_rc.toml`` in a clone,
while other runs of the same commits passed. The project's CI of 3288636
failed in ``make signoff`` too; the part of its output on record does not
show which check.
``signoff/gauvra_bias.toml``, whose layout holds no MIM capacitor, never
crashed. Running one core did not prevent it, and the Makefile no longer
asks for it.

Cause, traced on the flat layout that Magic had crashed on in the run of
20:14 UTC: Magic run directly on it with the DRC script that signoff had
written, 31 times, and 60 times on the same layout built in the working
tree, did not crash, so the crash needs a particular heap. Under valgrind's
memcheck (one run) Magic read 16 and 24 bytes past the end of a 128-byte
block in ``drcTile`` (DRCbasic.c line 961), and used uninitialised values in
18 places after it. A gdb breakpoint there showed what reads it: on a
metal3 edge, Magic's wide-metal3 spacing rule (met3.3d) leaves its list of
wide rectangles behind, and the capm.11 rule that follows on the same edge
(``spacing *metal3 *mimcap 1340 surround_ok``) then reads one entry of that
list for each capacitor tile that it finds on the plate, although the list
holds a single rectangle in room for eight. Each column of the RC network's
bank arrays had one met3 bottom plate under all seven units, so the rule
found up to 13 tiles on it (1811 reads beyond the one rectangle, 179 of
them past the block). In test layouts of the same unit, the rule read up to
15 entries for a column of seven units under one plate, and at most 3 with a
plate for each unit, as for a single capacitor.

Fix: each unit of the arrays has its own bottom plate, joined to the next by
a met3 neck 2.4 um wide, narrower than the 3 um at which metal3 counts as
wide; the dummies' shorting vias land on the necks. On the new layout
(21:30 UTC) the rule reads at most 3 entries, memcheck finds no read past
the list, and DRC, LVS and extraction pass. ``tests/test_layout_rc.py``
checks that no wide met3 plate holds two capacitors. What is left is Magic's
own: 11 places still use uninitialised entries of the list, as under any
single MIM capacitor of this kit, the OTA's among them; Magic is not ours
to mend, so whether the crash is gone for good is known only from runs.
Since the fix, 18 runs of ``signoff run signoff/gauvra_rc.toml --only drc``,
six side by side at a time (22:30 to 22:49 UTC), and ``.ci/run`` on clean
clones of fc2e255 (22:04 to 22:12 UTC) and 67120bd (22:32 to 22:40 UTC)
passed without a crash. Before it the same command had passed six runs of
six that evening as well, so these runs show only that the crash has not
come back, not that it cannot. The
plates of the redraw took about 3.3 fF of coupling off each unit (layout
note, Extraction in simulation).

The size check hung on the host's vector units
----------------------------------------------

``.ci/run`` on a clean clone of commit 565c35b, with an empty HOME, failed at
the size check (2026-12-26, 06:51 to 06:55 UTC): the rerun put XMN7 and XMN8
at W = 12.80 um against the committed 12.78 um, and a second rerun on the same
clone gave the same. The host was an Intel Xeon with AVX-512; the runs that
landed the committed result passed the same check. numpy 2.4 chooses its
loops by the CPU (its X86_V4 and AVX512_ICL paths on this host), and OpenBLAS
chooses its kernels the same way. Reruns of ``python3 -m gauvra.sizer`` on
the same clone, the first two by the size check (06:53 to 06:59 UTC):

.. list-table::
   :header-rows: 1

   * - Held back
     - XMN7 and XMN8 W (um)
   * - nothing (two runs)
     - 12.80
   * - OpenBLAS to its Haswell kernels
     - 12.81
   * - OpenBLAS to Haswell, numpy's X86_V4 and AVX-512 loops off
     - 12.78, all 39 instances as committed

Cause: the end game stops on a fixed point of snapped sizes, and for the
sink devices, whose width is bound only by their drain-source headroom with a
small dual, more than one fixed point lies within three grid steps. The last
digits of numpy's and OpenBLAS's arithmetic choose between them, so an exact
check hung on the host's floating point.

Fix: importing ``gauvra.sizer`` sets ``NPY_DISABLE_CPU_FEATURES`` and
``OPENBLAS_CORETYPE`` before numpy loads, which holds both to their AVX2 and
FMA paths on any host, and the sizer and its effects runs fail when numpy was
loaded first or when the CPU lacks AVX2 or FMA. With it, ``python3 -m
gauvra.sizer.check`` on the same host agreed on all 39 instances (07:03 to
07:04 UTC).
``tests/test_size_check.py`` checks that a sizer process runs numpy on those
paths and that both failures are raised. Not pinned: the C library's own
choice of FMA variants of exp, log and pow, which ngspice and Python's math
module use; whether all hosts with AVX2 and FMA take the same ones was not
checked. Not changed: the sizer's several fixed points near XMN7's width.
