Injector failures
=================

Transfer from the settled start
-------------------------------

With the supply started at its settled level, the control run serving as the
free ring and 13 single injections at each reference end, the injection bench
gave (schematic, 125 °C unless shown, strength 0 at the 280 MHz end and 1 at the 200 MHz
end):

.. list-table::
   :header-rows: 1

   * - Corner, end
     - Ring
     - Beta
     - Early / late slope
     - Null offset
     - Self-shift
     - CPU for both ends
   * - tt, 280 MHz
     - band 01, code 80, 553.6 MHz
     - 0.275
     - 0.270 / 0.280
     - 5.6 ps
     - 0.27 ps
     - 741 s
   * - tt, 200 MHz
     - band 11, code 66, 391.6 MHz
     - 0.317
     - 0.399 / 0.234
     - -9.3 ps
     - not kept
     -
   * - ss, 280 MHz
     - band 00, code 118, 554.8 MHz
     - 0.288
     - 0.311 / 0.264
     - 11.8 ps
     - 0.24 ps
     - 678 s
   * - ss, 200 MHz
     - band 01, code 80, 397.1 MHz
     - 0.283
     - 0.286 / 0.281
     - 8.2 ps
     - 0.32 ps
     -
   * - ff, -40 °C, 280 MHz
     - band 11, code 44, 554.7 MHz
     - 0.290
     - 0.279 / 0.300
     - -4.7 ps
     - 0.84 ps
     - 552 s, this end alone

Every case was linear over at least 45.9 ps on each side. The four cases
whose figures were all kept (the tt 200 MHz case's window, reversals and
self-shift were lost with its run folder) had no reversal and a window of at
least 3.38 stage delays. Beta misses its 0.29 to 0.33 window
at tt in the 280 MHz case, at ss in both and at ff by 0.0002, the null offset misses ±5 ps in
every case at 125 °C, and at tt in the 200 MHz case the early slope is 1.70 times the late
one. An injection far from the null moved the ring by at most 0.84 ps, where
the earlier bench, on the drifting supply, gave 2.9 ps at ss in the 200 MHz
case. These are open.

At tt and -40 °C the injection run's operating point failed gmin stepping,
source stepping and the transient operating point (``vhi``) with the pass gate
preset by ``.ic``, while the control run with the same start converged. The
same deck converges with only ``vreg`` and its decoupling node preset. The
bench now repeats both runs from ``vreg`` alone when either fails, and the cold
cases and ff have still to be run on it.

Early slope steeper when cold
-----------------------------

The phase-interpolating injector corrects early edges more steeply than late
ones in the cold 280 MHz case. On the injection bench at tt (schematic) the
slopes were:

.. list-table::
   :header-rows: 1

   * - Case
     - Ring
     - Beta
     - Early / late slope
     - Ratio
   * - -40 °C, 280 MHz end, strength 0
     - band 10, code 78, 555.8 MHz
     - 0.309
     - 0.356 / 0.263
     - 1.35
   * - 125 °C, 280 MHz end, strength 0
     - band 01, code 65, 578.0 MHz
     - 0.303
     - 0.331 / 0.275
     - 1.20
   * - -40 °C, 200 MHz end, strength 1
     - band 11, code 43, 394.4 MHz
     - 0.298
     - 0.308 / 0.288
     - 1.07
   * - ss, 125 °C, 280 MHz end, strength 0
     - band 00, code 119, 571.3 MHz
     - 0.288
     - 0.307 / 0.269
     - 1.14
   * - ss, 125 °C, 200 MHz end, strength 1
     - band 01, code 58, 401.3 MHz
     - 0.324
     - 0.354 / 0.294
     - 1.21
   * - ss, -40 °C, 280 MHz end, strength 0
     - band 00, code 86, 556.0 MHz
     - 0.292
     - 0.329 / 0.255
     - 1.29
   * - ss, -40 °C, 200 MHz end, strength 1
     - band 01, code 59, 395.7 MHz
     - 0.287
     - 0.288 / 0.286
     - 1.01
   * - ff, -40 °C, 280 MHz end, strength 0
     - band 11, code 36, 555.9 MHz
     - 0.299
     - 0.296 / 0.303
     - 1.02
   * - ff, -40 °C, 200 MHz end, strength 1
     - band 11, code 0, 416.5 MHz
     - 0.294
     - 0.228 / 0.361
     - 1.58

The ratio must stay under 1.25. The cause is not yet known and this is open.
In the ff case at 416.5 MHz the transfer bends within 17 ps of the null (2.9 ps
at -16.7 ps, -2.2 ps at the null point, -5.7 ps at 13.7 ps), so the late slope
there is steeper. Beta at ss is 0.002 and 0.003 under its window in the 280 MHz
case at 125 °C and the 200 MHz case at -40 °C.

Injections far from the null move the ring when slow and hot
------------------------------------------------------------

An injection whose ring edge lies 19 stage delays from the null drives the
branch against the ring for the whole window, so n0 droops (to 0.84 of ``vreg``
at tt) and recovers. At tt that moved later edges by 0.4 to 1.7 ps, but at ss
and 125 °C in the 200 MHz case by 2.2 and 2.9 ps, against 2 ps. This is open.

Code search under the hot regulator
-----------------------------------

With the earlier supply chain at tt and 125 °C, ``vreg`` kept rising for the
whole injection run, from 0.504 to 0.553 V over 70 ns at code 51 in band 11,
and the ring with it from 390 to 439 MHz. Short runs and the long free run
disagreed on the frequency of a code, and the bench's second code step once
ran the 200 MHz case at code 127 (528.7 MHz). The second step keeps the slope
of the two short search runs since then.

With the ladder ends on the bias current and the sink at the gain stage's
mirror input, the drift is gone. In a 40 ns free run at tt and 125 °C (band
01, code 64, schematic) ``vreg`` settles to 0.5026 V against a ``vctl`` of
0.5024 V. What remains is the regulator's own settling from the operating
point, a ringing of about 10 ns period that dies out within 20 ns, because the
operating point is taken with a 0.25 mA stand-in for the ring and the pass
gate must move from 0.46 to 0.57 V.

Null against the receiver and stage delays
------------------------------------------

The bench quotes the null less the receiver delay and 6.5 stage delays. At tt
this gave -1.4 ps (280 MHz) and -7.3 ps (200 MHz) at -40 °C, and 6.8 ps at
125 °C (280 MHz), against ±5 ps. At ss and 125 °C it gave 13.5 and 13.9 ps, at
ss and -40 °C 5.3 and 0.3 ps, and at ff and -40 °C -4.6 and -4.4 ps. The two cold cases fit 6.0 stage delays plus
12.7 ps, a fixed part from the pass gates and the load of the edge node that
does not scale with the stage delay. This is open.

A quarter share corrected too little
------------------------------------

The phase-interpolating injector splits the stage that drives n0 into a ring
branch and an injection branch of the same devices. Its first sizing gave the
branch 4 of the 16 pull-down fins and 6 of the 24 pull-up fins. On the
injection bench at tt and 25 °C (band 01, code 64, 560.0 MHz, strength 0,
schematic) it gave beta 0.238 against 0.29 to 0.33, with early and late slopes
of 0.246 and 0.230, corrections linear to 82 ps early and 41 ps late, and
0.33 ps of self-shift. Beta came out 5 % under the fin share instead of above
it. The fixed unit now has 5 of 16 and 8 of 24 fins.

Solver stalls on the ladder reference
-------------------------------------

With ngspice's default ``chgtol`` the injection bench's transients stopped
with a timestep too small on ``vhi`` after 50 ps, and once after 61 ns with a
10 ps step cap. With ``chgtol=1e-17`` and a 5 ps cap the runs at tt and at ss,
125 °C completed, but at ff and -40 °C the free run stopped the same way after
28 ns. The bench now caps the step at 3 ps, as the ring bench does for its
fastest case.

Cold operating point with the level shifters
--------------------------------------------

At tt and -40 °C the operating point under the preset ring returned NaN on
every node, through gmin and source stepping, when the bench loaded the taps
with whole level shifters. Without either the shifters or the combiners it
converged. The bench keeps the combiners and loads each shifted tap with the
shifter's input inverter, which is all that a tap or ``vreg`` sees of it, and
adds a 1 GΩ shunt on every node.

Regulator drift in the pilot run
--------------------------------

From the operating point ``vreg`` rose from 0.522 to 0.524 V within 3 ns and
fell to 0.519 V by 15 ns (tt, band 01, code 64, earlier supply chain), which
moves the ring period by about 1 %. Reference edges placed from the first few
nanoseconds of a free run therefore missed their planned offsets by tens of
picoseconds, and the bench took a free run as long as its injection runs.

The bench now starts ``vreg``, its decoupling node and the pass gate by
``.ic`` at the levels of the two search runs, taken linearly in code, with
``vreg`` at ``vctl``. The free run is a few ring periods long, and the control
run serves as the free ring for every error. At tt and 125 °C (band 01,
code 80) the control run's period stayed within 0.3 ps of 1806.5 ps from 8 ns
to its end at 50 ns, and the eleven edges planned inside the window landed
within 0.5 stage delays of their plan.

Replica-timed injector not adopted
----------------------------------

An injector whose hold and pull-down windows are timed by ten ``ring_stage``
replicas on the ring's own band bits was designed and measured on the
injection bench, on bias, ladder and regulator, at the logic's reset strength.
It was not adopted, because it missed the beta window and did not yet serve
the transistor loop. The phase-interpolating injector below replaced both it
and the first injector.

.. list-table::
   :header-rows: 1

   * - Corner, case
     - Ring
     - Beta
     - Null
     - Capture early / late
     - Injection bandwidth
   * - tt, band 01, 280 MHz
     - 566.1 MHz
     - 0.219
     - 198 ps
     - 89 / 107 ps
     - 11.1 MHz
   * - tt, band 10, 200 MHz
     - 386.7 MHz
     - 0.359
     - 252 ps
     - 191 / 237 ps
     - 14.4 MHz
   * - ss, band 00, 280 MHz
     - 561.1 MHz
     - 0.332
     - 215 ps
     - 94 / 102 ps
     - 18.2 MHz
   * - ss, band 01, 200 MHz
     - 400.2 MHz
     - 0.400
     - 261 ps
     - 199 / 106 ps
     - 16.6 MHz
   * - ff, band 10, 280 MHz
     - 556.3 MHz
     - 0.490
     - 177 ps
     - 97 / 114 ps
     - 31.3 MHz, over 20

It fixes the slow corner, where the first injector's window missed the edge,
but beta spreads from 0.22 to 0.49 against 0.268 to 0.357, edges outside both
windows still move by up to 8 ps, and the loop bench's preset search at tt did
not converge with it (two codes 16 apart gave the same 559.259 MHz because the
regulator had not settled within the ring runs). The notes below were met
while designing it and stand for its next attempt.

First injector on the resized ring
----------------------------------

The first injector was tried on the resized ring (junction geometry on every
device, 4 fF node capacitor, resized supply chain) with smaller pull-down
units and hold devices. Each case ran the ring at band 01 within 0.01 % of
560 MHz at tt, then injected twelve 280 MHz edges from 30 ps late of the
guessed null, on the loop bench's step control. Its pull-down window lay
from 167 to 233 ps after the reference in every case.

.. list-table::
   :header-rows: 1

   * - Pull-down unit
     - Hold
     - Injected edges after the reference
     - Fitted beta
   * - 4 fins
     - 8 fins
     - loop bench of the earlier build
     - 0.719
   * - 2 fins
     - 4 fins
     - 207, 194, 200, 195, then within 197 ± 3 ps
     - 1.312, the edge is pinned
   * - 2 fins
     - 2 fins
     - 207, 194, 200, then within 199 ± 4 ps
     - 1.136, the edge is pinned
   * - 1 fin
     - 1 to 8 fins
     - 210, 200, 209, then 3 ps later every cycle, 242 to 245 ps at the end
     - none, the edge leaves the window

With one fin the pull-down barely moves the edge, and the injector's own
current on ``vreg`` slows the ring by about 0.08 %, so the edge walks out of
the window. With two fins the pull-down starts the fall of n0 wherever the
edge lies in the window, so every edge lands near the same time and the
injection is deadbeat rather than a partial correction. No unit size between
the two exists in whole fins at minimum length. The window timing moved with
the corner as well. On the model bench with 2-fin units and a 4-fin hold the
200 MHz injection gave beta 0.218 and a null 233 ps after the reference at ss,
against 0.028 and 116 ps at ff, where the edges drifted through the window.
The resized ring therefore needs an injector whose pull-down strength and
window both follow the ring stage (a longer pull-down device or a replica-timed
window), and it stays out of this build.

Windows lost the edge at the slow corner
----------------------------------------

The first injector timed its hold and pull-down with eight small inverters on
``vreg``, each slowed by 1 fF to about two thirds of a ring stage. Without the
band capacitors those cells kept their delay when the band changed, and at ss
they drifted from the ring's stage delay, so the pull-down window no longer
covered the edge that it should pull. The model bench fitted β = -0.20 at
280 MHz and 0.034 at 200 MHz. The replica-timed injector above times both
windows by ten ``ring_stage`` replicas on the ring's own band bits, each node
loaded like a ring node, so the hold ends after five stage delays and the
pull-down lasts five more in every band and corner.

Strength sized for β alone broke the pull-up bound
--------------------------------------------------

The first strengths added pull-down units of 4 minimum-length fins, so the
strongest setting had 16 fins. Even at 40 nm those would carry about 300 µA at
tt and 0.50 V, above the whole stage pull-up, enough to cut a pulse on the high
plateau of n0 and start a higher mode. Operating points of
one stage with its output held at half ``vreg`` give a pull-up of 225 µA at tt
and 0.50 V, and 104 to 188 µA at ss and ff with 0.42 V, against 19 µA (9 to
17 µA) for one pull-down fin at the stage's 40 nm length. The pull-down now has
2 fixed fins and a 1 and 2 fin trim in the replica-timed injector, so the
strongest setting (5 fins) stays under half the pull-up at every corner and supply. The hold device has 8 fins
at 40 nm, about a third of the stage's pull-down, for the same reason on the low
plateau.

Gate-only loads made the operating point singular
-------------------------------------------------

The replica nodes were first loaded by transistors with drain, source and bulk
on one rail, as a plain gate load. The operating point then stopped with a
singular matrix on those devices' internal nodes. Each load is now the first
inverter of a tap buffer with its own small output node.

Regulator settling read as an injection shift
---------------------------------------------

The regulator settles for about 10 ns after the operating point (``vreg`` rose
from 519 to 524.5 mV and fell back to 520.3 mV at tt), so a ring period taken
from the first cycles was about 1 % short of the later ones. Measured against
that period, edges that the injector cannot reach appeared delayed by up to
17 ps. Every case is now run twice from the same start, free and injected, and
the shift is the phase difference between the two runs.

Operating point of an odd ring
------------------------------

A standalone ``op`` ignores ``.ic``, and a 35-stage ring has no stable operating
point, so the ladder step could not be read from two operating points. That
bench takes it from the ladder's reference levels in its first transient instead.

Operating point under the preset ring
-------------------------------------

With the ring preset by ``.ic``, the operating point at tt in band 01 and code
64 failed through gmin stepping, source stepping and the transient operating
point when it was the first analysis of a deck. The same band and code had
converged after other runs in the same deck, so the outcome hangs on the
solver's starting point. A 1 GΩ shunt from every
node (``rshunt=1e9``, about 0.5 nA a node) lets it converge. The bench of the replica-timed
injector carries that option.

β follows the band and the corner
---------------------------------

With windows timed by replicas and a fixed fin ratio, β was expected to stay
the same in every band. At tt near 550 MHz it does not: band 01 at code 58
(558 MHz) gave β = 0.239, band 10 at code 127 (544 MHz) gave 0.171, while ss
gave 0.334 in band 00 at 560 MHz and 0.333 in band 01 at 400 MHz. The band that
needs the higher ``vreg`` for the same frequency corrects less. The pull-down
is an n-channel device against the stage's p-channel pull-up and the hold the
reverse, so their current ratios move in opposite directions with ``vreg``
(0.42 to 0.36 and 0.38 to 0.44 from 0.42 to 0.62 V at tt), but that alone does
not explain a factor of 1.4. Across corners the spread is wider still: with the
logic's reset strength the injection bench gave 0.219 at tt (band 01, 566 MHz)
and 0.490 at ff (band 10, 556 MHz), where the window for one setting is 0.268
to 0.357. The hold side is the stronger one at ff and -40 °C (an edge 97 ps
early was delayed by 29 ps). This is open.

Phase moved by edges outside both windows
-----------------------------------------

At tt in band 10, edges 200 ps outside either window moved by -8.2 ps (early
side) and +5.7 ps (late side), where they should not move at all. The replica
chain switches ten ring-stage loads twice per reference period on ``vreg``, and
the ring feels the supply step. This is far above the 2 ps that the spur budget
gives the injector's self-shift, and is open.

Lowest band misses 400 MHz at the fast corner
---------------------------------------------

At ff the slowest band at code 0 runs at 440 MHz, so the 200 MHz case of the
injection bench runs there instead of at 400 MHz. In that run every planned
edge, early or late, was delayed by 15 to 58 ps, and the fitted β of 0.088 is
not a measure of the injector. The ring's low end at ff is the ring and supply
design's open item, and the case must be repeated once the ring reaches
400 MHz there.

Inverter load on the marker
---------------------------

The half-size marker first carried ten gate fins of a dummy inverter, with its
own output node, in place of the part of stage 0's gates that q8 does not
give. With it the detector bench's operating point at tt, -40 °C failed gmin
stepping, source stepping and the transient start on every node (its second
section, trim code 4 with injection on), although the path bench converged at
every corner. A 0.7 fF capacitor, the gate charge of those fins at tt, takes
its place, and the operating points of both benches then converge at every
corner and both temperatures, at ss, 125 °C in band 11 through source
stepping.

Marker copy on the replica chain
--------------------------------

The marker as a half-size copy of the split stage hangs a quarter stage's gates
(``mring``) on q5, which gives up 0.75 fF of its node capacitor for them, and a
pass gate into eight gate fins on ``edge`` in place of the seventh copy's ten.
On the injector bench at tt, 125 °C and 280 MHz (band 00, code 50, 548.3 MHz)
beta moved from 0.269 to 0.267, the null offset from 6.35 to 6.64 ps and the
slope ratio from 1.057 to 1.097, with the window, linear range and self-shift
within 0.06 stage delays, 1.5 ps and 0.01 ps of their earlier figures (2,597
and 2,560 CPU s on a loaded host). ``mgate`` carries the whole 0.15 fF of a
gate node's wire where half would scale, and a lighter wire there, which
would speed ``edge``, was not tried. Beta and the null offset were outside
their windows at this corner before, and stay pending.

Too few points on one side of the null at tt, -40 C (open)
----------------------------------------------------------

In the clean-clone sign-off run the injector bench at tt, -40 C stopped at
its 280 MHz end with fewer than four points on one side of the measured
null, which the slope analysis needs. The planned offsets are placed about a
guessed null (the receiver delay plus 6.5 stage delays), and the measured
null lay far enough from that guess that one side kept three points. Planning
the offsets about a null taken from a first pass, or adding points on the
short side, would mend it. Neither has been run.
