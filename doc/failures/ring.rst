Ring and injector failures
==========================

Top band too slow
-----------------

The first stage (12 and 18 fins at 40 nm, 12 fF fixed load) reached only
557 MHz in band 00 at 0.62 V, tt, far below the 750 MHz that the typical
corner needs. The fixed capacitor dominated the node, so the stage now has 16
and 24 fins and a smaller fixed capacitor.

Slow corner misses 560 MHz
--------------------------

With a 10 fF fixed capacitor, band 00 at 0.62 V gave 778 MHz at tt but 546 MHz
at ss, 125 °C (seven-stage scratch ring with the same stage and tap loads). The
fixed capacitor was cut to 9 fF, and the band capacitors were raised to 3 fF
and 6 fF so that band 11 still reaches below 400 MHz at ff, 125 °C. The ring
bench at ss, 125 °C then gave 577.8 MHz.

Band span wider than planned
----------------------------

Each band spans about 2.0 from 0.40 V to 0.62 V at 25 °C, against the 1.5 of
the frequency plan, because even slvt devices sit near threshold at 0.40 V. The
overlap gains from this (49 % at the least), but the steepest gain is about
5.2 /V of relative frequency near 0.40 V. One step of a 7-bit ladder over the
0.22 V window is 1.7 mV, which moves the ring by up to 0.9 %, above the 0.5 %
step that the ladder must give. This is open. The ladder can narrow its range
per band, or the ring can run from a partly fixed current.

Injection strength between settings
-----------------------------------

At tt, 280 MHz (ring in band 01 at 0.522 V), one finger unit gives β = 0.270
and two units give 0.427, so only the weakest setting falls inside 0.268 to
0.357, at its lower edge, and no setting sits in the middle of the window. The
unit is too coarse by about a factor of 1.5. The fingers do not yet follow the
band (``band0`` and ``band1`` are unused in the injector), so the spread of β
over bands is not yet controlled.

At 200 MHz (ring in band 10 at 0.467 V) both test edges of the injector bench
fell on the late side of the null for every setting, so the two-point slopes
(0.04, 0.27, 0.48 and 0.62 for one to four units) are not β at the null. With one
unit the advance saturates near 16 ps. The test edges are placed
at a fixed fraction of the ring period and must be moved closer to the null at
the low end of the range.

Operating point with the ring preset
------------------------------------

With the injector in the deck, the operating point under the ring's ``.ic``
did not converge (gmin and source stepping both failed). The injector bench
starts with ``uic`` and sets every injector and receiver node to its rest
value for the reference level, so the start makes no stray pulse.

Timestep failure at an injection
--------------------------------

At the default tolerance, and again at ``reltol=1e-4``, trap stopped on
``vreg`` with a timestep too small when the hold pulse met an early ring edge
(tt, 280 MHz, one finger unit). A 0.1 Ω resistor in series with the bench's
100 pF decoupling capacitor cured that case, but trap still stopped once three
or four finger units fired. The injector bench runs with gear.

The ring bench stops the same way at ff, -40 °C on its step of ``vreg`` from
0.40 V to 0.62 V, in every band. A 1 ns step with the series resistor failed
with trap and with gear alike, so the 0.62 V points at ff, -40 °C are missing
and ``fmax_mhz`` and ``band_overlap_pct`` are not measured there. This is
open. Separate runs at 0.62 V, started at that supply, are the next thing to
try.

Ring restart bench at ff, -40 °C
--------------------------------

The operating point under the mode preset failed at ff, -40 °C (gmin and
source stepping), while ss at both temperatures converged. The restart bench
now starts with ``uic``, with ``vreg`` preset with the ring nodes.

Timestep failure on the ladder top
----------------------------------

With ``vreg`` supplied by ``bias``, ``dac_ladder`` and ``regulator`` (each
point starting from the operating point of the chain at its own code), the
ring bench at ff, -40 °C stopped with a timestep too small on ``vhi`` at 80 to
120 ps into bands 00, 01 and 10 at code 127, with a 10 ps maximum step. Code
0 ran in every band. The node ``vhi`` holds little more than its wire load and
the diffusion of the 64-fin segment switches between resistors of a few
hundred ohms, and trap most likely could not settle it once the fast ring
edges set the step.
The points at code 127 now run with a 3 ps maximum step. In a scratch copy of
the bench (band 00, code 127, ff, -40 °C) this gave 1242.5 MHz against
1248.5 MHz with a 1 ps step, so the coarser step reads about 0.5 % low.

The supply step of the earlier bench is gone with this change, so the stop
on ``vreg`` at ff, -40 °C no longer occurs.

Lowest frequency above 400 MHz at ff
------------------------------------

On the supply chain, ``fmin_mhz`` at ff was 415.4 MHz at -40 °C and
448.0 MHz at 125 °C, against at most 400 MHz. The ladder ends come from the
resistor divider in ``bias``, so they follow ``vdd``. At ff (0.735 V) code 0
gives ``vctl`` = 0.420 V and code 127 gives 0.651 V, where the ring was sized
for 0.40 V to 0.62 V. At ss (0.665 V) the window moves down to about 0.38 V
to 0.59 V in the same way.

At ff, 125 °C the operating point also put ``vreg`` at 0.445 V for a
``vctl`` of 0.420 V, because the preset ring draws only leakage and the
regulator cannot sink the leakage of its pass device. The bench now loads
``vreg`` with 0.25 mA at the operating point only (``iring``), released
within 0.2 ns. The 448.0 MHz above was measured before that load was added
and reads high. With the load in place, ss at 125 °C still starts with
``vreg`` at 0.412 V for a ``vctl`` of 0.380 V (0.387 V at -40 °C), so the
regulator does not follow ``vctl`` at the bottom of the window when hot.

This is open. The ladder ends need a reference that does not scale with
``vdd``, or the lowest band must reach below 400 MHz at 0.42 V.

Resized ring not in this build
==============================

The notes below were met while the ring was resized for junction geometry on every device and moved onto the resized supply chain. With those circuits the sign-off run's ring bench met every ring row at every corner and both temperatures (fmin 360.2 MHz at ff and -40 C, fmax 639.1 MHz at ss and 125 C, least overlap 15.0 % at ss and 125 C), but the transistor loop at tt lost lock: with the lighter ring node the first injector's beta rose to 0.719, the detector decided early in every cycle and the spur read -24.1 dBc. The build keeps the previous ring, bands and supply chain until the injector and detector are placed for the resized ring, so the sizes that these notes call current are those of the resized ring.

Band plan with junction capacitance
-----------------------------------

With junction geometry on every device and the slice and shifter inputs on
the taps, a seven-stage copy of the ring on an ideal ``vreg`` (scaled to 35
stages) gave band 00 only 527 MHz at ss, 125 °C and 0.62 V with the old 9 fF
node capacitor, and 636 MHz at ss, -40 °C. Across the old 0.40 to 0.62 V
window band 00 spanned 2.3 at ss, -40 °C, which no 7-bit ladder can cover in
0.5 % steps. Fitting the four bands at each voltage gave an intrinsic node
capacitance of 8 to 12 fF. The node capacitor is now 4 fF and the band
capacitors 4.2 fF and 8.4 fF, for a window of about 0.40 to 0.51 V when cold
and 0.40 to 0.53 to 0.56 V when hot. The plan from those fits gave a least
``fmax`` of 610 MHz (ss, 125 °C), a greatest ``fmin`` of 371 MHz (ff,
125 °C), a least overlap of 12.5 % and a bottom step near 0.37 %. A first
35-stage run with 4 fF and 8 fF band capacitors gave 384.4 MHz in band 11 at
code 0, ff, 125 °C, under the 5 % margin that was aimed at, so the band
capacitors were raised by 5 %.

Ideal sink and lumped tap loads in the ring bench
-------------------------------------------------

The ring bench started with an ideal 0.25 mA sink on ``vreg`` and 1.5 fF on
each tap. The sink is gone, and the combined taps now carry the input devices
of the slices and level shifters that load them in the core. Holding every
other node with ``.ic`` left the ring's preset fighting its own stages at the
operating point, and ``vreg`` then overshot by 12 mV and took 25 ns to
settle. Only n0 is held now, the rest of the ring solves to a running ring's
levels, and ``vreg`` stays within 0.3 mV from the first nanosecond.

Trap stops on the bias nodes
----------------------------

With a 30 ps maximum step (about 50 steps a cycle) the ring bench stopped
with a timestep too small, naming ``vhi``, ``ibias`` or the bias mirror gate,
within the first 2 ns. Gear at 30 ps stopped the same way, and larger
capacitors on ``ibias`` and the mirror gate did not help. The waveforms up to
the stop are smooth, so the failure lies in Newton at that step rather than in
the circuit. A 15 ps step ran every point at tt, 125 °C but stopped at
-40 °C, and 10 ps with ``xmu=0.45`` still stopped at 10.6 ns in band 00 at
code 127, tt, -40 °C. Only code 127 fails when cold, where the top switches
of the ladder tie ``vhi`` to the switch tree. A 1 GΩ shunt on every node
(``rshunt=1e9``) let band 11 at code 127, tt, -40 °C run through (445.9 MHz),
but band 00 at code 127, ss, -40 °C still stopped at 1.9 ns. Gear at 10 ps
and 15 ps stopped there too. Saving every node up to that stop showed a normal
ring, with an unloaded tap buffer output (0.15 fF of wire) swinging 0.42 V in
one 10 ps step, so the named node only carries the largest error. With 7 ps
and 5 ps that point ran through (703.7 and 705.0 MHz), so the bench now takes
5 ps at code 127 and 10 ps at code 0. Each corner and temperature then costs
about ten minutes, against the five that were aimed at. Input-only dummy
gates in place of the tap buffers that feed nothing would cut both the edge
rate and the cost. The DC code sweep of the supply bench
fails at ff, -40 °C in the same circuit (see the supply failures), which
points at the ladder or the regulator at cold rather than at the ring.

Operating point at code 127 when cold (open)
--------------------------------------------

At ss, -40 °C, band 01 at code 127 the ring bench's operating point failed
gmin stepping, source stepping and the transient operating point, and the
run is void. A ``.nodeset`` of the bias, ladder and ``vreg`` levels did not
help. This is the same failure as the supply bench's code sweep, and it is
open.

Top code run too short at ss, 125 °C
------------------------------------

Band 11 at code 127, ss, 125 °C runs near 320 MHz, slower than the 400 MHz
that the first stop time assumed, so its third falling edge fell after 11 ns
and the run failed. The code 127 points now run for 14 ns.

Bias stops at the top code at ff, -40 °C
----------------------------------------

With the split stage driving n0 in the ring, the ring bench's points at code
127 stopped at ff, -40 °C about 0.42 ns into the run with a timestep too small
on the bias's PMOS gate line and on ``vhi`` (clean-clone sign-off run). A
1 GΩ shunt on every node, or a shunt of 1 TΩ with a tighter ``abstol``, left
the failure where it was, and gear integration failed at every top-code point.
A 2 ps largest step runs every point. The bench now takes 2 ps steps, about
twice the CPU of 5 ps.

Split stage slower than every other stage (open)
------------------------------------------------

The ring bench reads the rise plus fall delay of stage 34 (n34 to n0) less
the mean of the other 34 stages, in the free ring with injection idle and the
taps loaded. With the branch's previous edge taken from ``r34``, a
quarter-size replica of stage 33 that drives the branch's 16 gate fins
through the select's pass gates, the figure at tt was:

============  =========================  =========================
Temperature   Code 0, bands 00 to 11     Code 127, bands 00 to 11
============  =========================  =========================
-40 °C        13.63 to 14.06 ps          6.33 to 6.65 ps
125 °C        14.59 to 14.99 ps          7.70 to 7.98 ps
============  =========================  =========================

The replica's edge is late and slow, and its gates also load n33.

In the first repair the branch took n34 itself through its pass gates, and
the replica was removed, so n33 carried only what every node carries. Each
unit became a crossbar of four pass gates onto the branch gates and a copy of
them, so n34 and ``edge`` each saw one pass gate and one unit's gates
whatever the select, and the injector's ``sel0`` driver grew from 4 and 3 to
8 and 6 fins for the larger load. The ring rows held at tt (``fmin`` 236.3
and 249.4 MHz, ``fmax`` 786.4 and 948.1 MHz, overlap 81.8 and 104.1 % at
125 and -40 °C), but the figure only fell to 5.89 to 6.47 ps at code 0
and 2.45 to 2.89 ps at code 127. It hardly changes from band to band, so
it is a fixed lag of the branch's input behind n34 through the pass gates,
and that lag grows as ``vreg`` falls to 0.39 V. A second run with the fixed
unit's four pass gates at 10 fins in place of 5 read 5.68 to 6.60 ps at
code 0 and 2.29 to 2.67 ps at code 127. A wider pass gate carries more
channel charge of its own, so the lag stays.

The same repair moved the injector's null. The loop bench's injection run
at tt (band 01, code 2135, 560.0 MHz) found it at 201.1 ps against 183.8 ps
before, with beta 0.265, early and late slopes 0.282 and 0.228 (ratio
1.236). The null lies where the injected edge meets the branch's usual
input, which no longer lags by the replica's delay. The marker, the
detector benches' copies of the split stage and the loop's reference
placement were all set for the old null. The ten transistor cycles did not
start, because the whole core's operating point failed at all five starts
(``vreg`` 0.51726 to 0.51734 V). The same deck with the old split stage
failed its operating point at 0.51734 V too, so the start is marginal for
both.

A third version took the pass gates out of the branch's input. Stage 34 was
written out as ``ring_stage`` is, with each injection unit doubled, one copy
with its gates on n34 and one on ``edge``, and each copy switched at its
sources by the select. n33, n34 and ``edge`` then carry fixed loads. With
source switches of three times each unit's fins at minimum length it read
3.85 to 5.34 ps at code 0 and 2.02 to 2.59 ps at code 127 (-40 °C), and
4.32 to 5.93 ps and 2.57 to 3.48 ps (125 °C). With switches of eight times
each unit's fins it read 2.63 to 3.32 ps and 1.38 to 1.88 ps (-40 °C), and
2.89 to 3.65 ps and 1.85 to 2.40 ps (125 °C). The ring rows held in both
(``fmax`` 787.6 and 949.6 MHz, ``fmin`` 236.5 and 249.6 MHz, overlap 81.7
and 104.0 % with the larger switches). The residue now grows with the
band, about 1.5 ps plus 1.6 % of the stage's rise plus fall delay when cold at
code 0. That fits the switches' resistance and the second copy's drains on
n0. A trim of the unit fins or of stage 34's node capacitor could take it
out, but neither was run. This version was not run with injection. It
takes the replica's lag out as well, so the null will move as in the first.

None of the three versions is in this build. Each needs the marker, the
detector benches' copies of the split stage and the loop's reference
placement moved to the new null before the loop can be run on it. The same
pass gate in every stage would cost about 8 % of the ring's frequency, which
``ring_fmax`` cannot spare at ss.

The figure with the replica at the other corners (ring bench, code 0 and
code 127, worst band) was 18.30 and 8.43 ps at ss, -40 °C, 19.40 and
10.15 ps at ss, 125 °C, 10.88 and 5.43 ps at ff, -40 °C and 11.77 and
6.54 ps at ff, 125 °C.

Junction geometry on the select's pass gates
--------------------------------------------

Source and drain junction geometry went on every device, and each explicit
node capacitor lost what the junctions add to its node, so that the total
load stays as it was. ``Cnode`` went from 9 fF to 7.6 fF, and ``r34`` lost
its own 0.75 fF (2.25 to 1.5 fF). The ring kept its frequencies within
0.6 % (ring bench, tt, 125 °C: 369.3 against 371.6 MHz in band 00 at code
0, 781.4 against 783.3 MHz at code 127, 236.9 against 235.8 MHz in band 11
at code 0), but stage 34's excess rose from 14.68 to 14.99 ps to 19.15 to
20.34 ps at code 0 and from 7.70 to 7.98 ps to 9.92 to 10.55 ps at code
127. The select's pass gates put 0.39 fF of diffusion on ``gate0`` and
0.18 fF on ``gate1`` and ``gate2``, which no capacitor there can give back,
so the branch's gates lag n34 further.

With ``r34`` at 1.2 fF the excess read 17.68 to 18.62 ps at code 0 and 9.11
to 9.64 ps at code 127 (same bench and corner), about 5.7 ps a femtofarad at
code 0. With ``r34`` at 0.6 fF it read 14.50 to 14.89 ps and 7.42 to
7.74 ps, as before the junctions, with 370.0, 783.1 and 237.2 MHz at the
same three settings. The injected edge reaches the branch's gates through
the same pass gates, so ``edge`` lost the same 0.9 fF beyond its own
junctions (2.25 to 0.45 fF). The null still moved, as the loop failures
record under "Null and spur with junction geometry".
