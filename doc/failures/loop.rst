Loop and model bench failures
=============================

Tuning points taken before vreg settled
---------------------------------------

The first tuning runs started vreg at the control voltage and averaged it over
a fixed window. The regulator took about 6 ns to settle under the ring's
pulsed current (from 521.8 mV to 520.5 mV at band 01, tt), so the frequency
and the vreg of a point came from different moments, and a preset computed
from them missed 560 MHz by 0.3 %. Each point now starts vreg at the
regulator's DC level for a 0.24 mA load, and pairs the frequency of the last
two periods with the mean vreg over the same two periods. The shift that the
ring's current leaves on vreg at the end of the runs is carried into the
ladder table.

Refinement moving away from the target
--------------------------------------

The points near each ring target were entered at the vreg measured in their
run, while the model maps a code to vreg through the ladder table. The two
differ by about 1 mV, so the refit moved the next code the wrong way (399.09
and then 399.02 MHz for a 400 MHz target). The near points are now entered at
the ladder table's vreg for their code, so the model's code to frequency map
passes through them.

Beta fitted at the fixed point
------------------------------

At 280 MHz the injection run started 0.3 % slow, and the first injected edge
already sat at the fixed point that the drift sets (166.8 ps, then 168.2 to
166.2 ps). The errors hardly moved, and the line through them gave a beta of
0.162, which is not a measurement of the injector. The run must start well
away from its fixed point; the start error is now 30 ps from a null guess of
125 ps, and the preset is refined before the run.

Whole core stops at the start
-----------------------------

The transistor loop and a free-running run of the whole core (clkmul_core with
injection off) both stopped with a timestep too small between 0.1 and 0.9 ns,
while the ring with its supply chain and tap loads ran without fault. Solver
settings did not help (trap and gear, tighter and looser tolerances, more
iterations a time point). Adding the blocks one at a time to the ring showed
the cause: a level shifter whose output net carried no capacitance at all
stopped the run, and the same shifter with 1 fF on its output ran. In
clkmul_core the 58 tap buffer outputs that feed no combiner had no wire load,
so those nets carried only device diffusion. Every tap net now carries its
0.15 fF stub, and the whole core runs.

Loop with the logic stops with a timestep too small
----------------------------------------------------

With every tap net loaded, the whole core runs free, and the transistor loop
with the logic co-simulated through d_cosim ran for 7.3 ns at tt, and to
25.1 ns with the preset of the sign-off run (band 01, code 2093), before it
stopped with a timestep too small near a rising reference edge. With the
logic's outputs held static it still stopped, exactly as the detector's
second strobe fired, and a free-running core with no XSPICE at all stopped at
0.28 ns at the same strobe.

The cause is the solver's step control. ngspice's default ``chgtol`` (1e-14 C)
is about a hundred times the charge that a 0.15 fF node swings, so the
truncation-error check never shortened the step, and one 5 ps step crossed
the whole strobe edge (``strobe2`` rose in about 5 ps behind a two-stage
buffer). Kickback through the precharge devices then drove the sense
amplifier's internal nodes 30 to 45 mV above ``vdd``, and Newton could not take
another step of any size. Every transistor deck of the loop bench now runs
with ``chgtol=1e-17`` at a 5 ps maximum step, and a 4 ns free-running core at
that setting reached its stop time in a scratch run (275 CPU s, 2,448 accepted
time points).
The second strobe's edge was slowed as well, so that the sense amplifier is
not kicked harder than its sampling needs.

Step control moves the preset code
----------------------------------

At ``chgtol=1e-17`` band 01 needs code 2081 for 560.01 MHz at tt, while the
model bench at ngspice's default step control found 2092 for 560.06 MHz. The
two settings put a ring point 0.16 % apart, eight times the 0.02 % within
which the transistor loop must start. The loop bench therefore finds its
preset with ring runs on the supply chain at the transistor deck's own step
control (the ``loop`` bench's ring points at tt).

Divider state cannot be set by an initial condition
---------------------------------------------------

The whole core's operating point converges only through dynamic gmin
stepping, and any ``.ic`` or ``.nodeset`` on the nodes of the detector's
``tspc_div2`` left it without a solution (NaN and a timestep too small), even
at the operating point's own values. The transistor run therefore keeps the
divider state of the operating point and moves the reference one ring period
later for the other state, so that the injected edges meet the divider in its
other phase. The divider's level half a ring period before each injected edge
is logged with each run.

Beta depends on the range of the error fitted
---------------------------------------------

The 280 MHz injection run of the loop bench starts about 45 ps from the null,
and the line through its edges gives beta 0.265 over 12 cycles, 0.251 over the
first 8 and 0.234 over the first 6. The correction is not linear over that
range. This is open. Beta should be measured over the range that the loop
sees (within 25 ps of the null).

Loop bench over CI's time
-------------------------

Measuring every block afresh (about 30 CPU minutes) and then running the
transistor core for 12 cycles at ``chgtol=1e-17`` (5,800 CPU s) would pass
CI's 120 minutes on its own. The bench now measures only what its figures
use (one ring point a band, a bracket and refinement near 560 MHz, the 280 MHz
injection run, the ladder and the filter), runs the independent ring points
side by side, and starts the ten transistor cycles as soon as the preset is
found. The injection run and the model run beside the transistor run, and the
reference is placed for a null guessed at 125 ps, so the first edge's error
is set by the measured null rather than chosen exactly. A failed injection or
model run ends the transistor run at once.

Whole-core operating point depends on the preset
------------------------------------------------

With the detector's replica stage and its divider in the core, the operating
point of the transistor loop deck failed gmin stepping, source stepping and
the transient operating point at tt (band 01, code 2081). A first guess
(``.nodeset``) of the replica stage's output low and the divider clock high
let dynamic gmin stepping complete, and the loop bench's deck now carries it.
The same deck with the code moved 0.1 % fast (code 2087, the rerun for the
preset offset) still failed its operating point, so the operating point is
not yet robust to the preset. This is open. The run with the preset 0.1 % off
has no figures, and the next step is an operating point that does not hinge
on a guess, for example a defined state for every dynamic node of the
detector's dividers.

Preset search on the resized ring
---------------------------------

On the resized ring and supply chain the loop bench's code search at tt did
not converge in three runs. Each refinement point started ``vreg`` from the
shift that the latest point ended with, and since ``vreg`` had not settled
within the 7 ns ring runs, neighbouring codes landed up to 1 mV apart (codes
2242 and 2248 gave 559.757 and 561.982 MHz). Starting every code point from
the band point's shift made the frequency smooth in the code, and each of the
three runs then found its preset in one refinement (560.028 to 560.046 MHz).
That change belongs with the resized ring and is not in this build. In two of
those three runs (codes 2222 and 2369, which differ from the third only in
the injector's finger sizes) the whole-core operating point then failed
("Transient solution failed"), so the operating point above is still open.

XSPICE devices halve the loop's step
------------------------------------

ngspice cuts the truncation tolerance from 7 to 1 wherever an XSPICE device
is present, so the loop deck, with the logic's bridges, ran at about twice
the time points of the same core without them (about 180 CPU s a nanosecond
in a 2 ns scratch run, against about 75 in a 6 ns scratch run with the
tolerance kept at 7), and under a
step control other than that of the ring runs which set its preset. The deck
now sets ``xtrtol`` to 7, the tolerance of the ring and injection runs, and
its ten cycles took 2,301 CPU s at tt.

Detector strobed one stage ahead of n0
--------------------------------------

The detector's copy of n0's path expects a node that falls with n0, and its
copy divider toggles on that fall. The injector's port ``edge`` is the gate of
the injection branch instead, which rises one stage delay before n0 falls and
falls half a reference period later. With ``edge`` wired to the detector, the
copy divider toggled one ring period after the injected edge and the detector
compared the next fall of n0 with it. In the 280 MHz injection run at tt
(band 01, code 2151, schematic) that comparison put the zero at 171 ps after
the reference, against a null of 188.7 ps. In the first transistor loop on
these blocks (tt, schematic) every decision after the first was late, and the
integrator rose on every edge. The injector now brings out its seventh
replica as port ``marker``, which falls one stage delay after ``edge`` rises,
as n0 does at the null, and the detector takes it. The detector's copy tap
buffer stands in for that replica's quarter tap load.

Marker later than n0 at the null
--------------------------------

With ``marker`` a plain quarter copy of a ring stage, it fell 193.5 ps after
the reference, while the line through the injection curve put the null at
183.9 to 184.6 ps (two loop bench runs at tt, schematic), and the tap buffers
after n0 and after ``marker`` differ by under 1.5 ps. The detector's zero
therefore lay about 9 ps late of the null. In both transistor runs the
decision on an edge 7.5 ps late of the null was early, so ``locked`` was 0.
Two parts add up. The replica of stage 33 that feeds the branch outside the
window rises about 5 ps after n34, which moves the null that much later than
``edge`` meeting n34, and the seventh replica, which drives the detector's
full tap buffer and the eighth replica, is about 5 ps slower than the stage
that drives n0. A scratch run of the injection deck gave the fall of
``marker`` at 193.4, 187.7 and 185.8 ps after the reference with a node
capacitor of 2.25, 0.9 and 0.5 fF. The capacitor is now 0.25 fF. The
injector's window, which the eighth to tenth replicas time after ``marker``,
closes correspondingly earlier.

Injection curve from one run
----------------------------

The injection run measured each correction against the free frequency of a
separate ring run. The regulator drifts over the 40 ns of the run, so the two
blocks of injections disagreed on the null by about 10 ps (177.2 ps read
between the points either side, where the late block alone pointed to about
188 ps), with early and late slopes of 0.348 and 0.159. A control run with
the same reference and injection off now goes beside the injection run, and
each correction is the change of n0's shift between the runs across the
injection. The same setting then gave slopes of 0.364 and 0.213 and beta
0.267 through both sides.

Null read between two points
----------------------------

Without an injection, n0's shift between the injection and control runs
still moves by up to 2 ps from one ring period to the next, which is the
injector's own disturbance. Read between the two points either side of the
zero crossing, the null of one circuit came out as 186.2 ps in one run and
172.1 ps in the next, which added blocks near the null. The null and beta
now come from one line through all eleven points, which gave 184.6 and
183.9 ps for the same two runs, with residuals of 1.1 and 1.4 ps rms.

Operating point retries ran the ring fast
-----------------------------------------

With the guesses on both dividers' ``d``, the whole core's operating point
failed gmin stepping at the first start and converged by source stepping on
the second (first run) or the third (the next two). Each retry started
``vreg`` 0.2 mV higher, which the decoupling holds for most of the run, and
the ring ran about 0.06 % fast a retry. After the reference step the phase
error then settled near -11 ps of the null instead of near it. A 1 GΩ shunt on
every node (``rshunt=1e9``), as on the injector bench, let the same deck
converge through dynamic gmin stepping at its first start (scratch run of the
operating point, tt), and the loop deck now carries it.

Early and late slopes apart in the loop bench
---------------------------------------------

The injection runs of the loop bench at tt gave early and late slopes of
0.364 and 0.213, 0.366 and 0.224, and 0.242 and 0.201 (ratios 1.71, 1.63 and
1.21 against 1.25), on the first two with blocks from 35 ps either side only.
The single corrections carry about 2 ps of noise, so the slope of one side
from five or six points is uncertain by about 0.05. This is open, with the
injector's own slope ratio.

Regulator drift carried the 200 MHz injections late
---------------------------------------------------

The injection runs placed their edges from the frequency of a short ring run
at the same code. At 200 MHz (band 11, code 1844, 400.9 MHz, ``model`` bench
at tt) the injection run's free ring then lagged the plan by about 12 ps a
reference period, so every block drifted to the late side. Ten of the eleven
points lay late of the null (243 ps), and the bench stopped with fewer than
two points on each side. At 280 MHz the lag was about 4 ps a period. A free
run of the injection deck without a reference now goes first, and each edge
is placed on the fall of that run which it is meant to meet.

Recovery after the step lost in the start
-----------------------------------------

In every transistor run on these blocks the first injected edge came about
16 ps later than the ring run that set the preset predicted (35.4 ps against
a planned 19.5 ps in the last run at tt). The error was therefore still 14 ps
late when the 20 ps reference step arrived, and the step left it only 3 ps
from its fixed point (-3.0 ps), against about 2 ps of noise a cycle. The
recovery constant read from that excursion was 25.8 ns in one run and 59.9 ns
in the next, against 10.6 to 11.0 ns in the model, so ``model_agreement`` is
missed and the figure is not a measure of the loop. This is open. The start
lag of the whole core against the ring run, or a step placed after the start
error has decayed, must be dealt with before the figure means anything.

Reference spur with the phase-interpolating injector
----------------------------------------------------

The spur at tt rose from -43.9 dBc on the first injector to -31.2 and
-31.9 dBc in the last two transistor runs (schematic), still within -30 dBc
but over the -35 dBc stretch. The phase error wanders by about 2 ps from
cycle to cycle in lock, which matches the noise of single corrections in the
injection runs. The injector's replica chain switches ten quarter stages on
``vreg`` at each reference edge. The cause has not been measured and this is
open.

No band for the model at ff
---------------------------

At ff the loop bench's transistor run finished, but the model fitted to the
preset's ring points stopped with no band reaching 560 MHz. Those points are
the band point at mid-ladder and the refinement points near the target (band
11 at ff: codes 2048, 1375, 1425 and 1418, from 638.4 to 554.1 MHz), all
within 0.04 V of vreg. A cubic through them turned over within the ladder's
0.40 to 0.66 V, and the search for the target setting skips a band whose
curve does not rise over the whole ladder. The fit now drops its degree, down
to a line, until the curve rises over the whole ladder, and a least-squares
line through points that rise with vreg always rises. The same points then
gave a quadratic and the model's target code 1418, the code that the ring
points found. Every band whose cubic already rose keeps it, so the typical
corner's fits are unchanged.

Whole core slower than its preset at ff
---------------------------------------

With the model fitted, the loop bench at ff gives its figures, and the loop
does not hold lock (``locked`` 0, spur -20.6 dBc, recovery constant 14.7 ns
against 10.2 ns in the model). The phase error walks late from 20.9 ps to
81.8 ps over the ten cycles toward a fixed point near 97 ps, with 14 output
edges in every cycle. The ring in the whole core runs at 558.6 MHz, 0.24 %
below the 559.934 MHz of the preset's ring run (band 11, code 1418). In that
ring run vreg rose from its 0.4915 V start to 0.4938 V within 3 ns and fell
back to 0.4920 V by its 6 ns end, so the frequency, read over the last three
falls, came from vreg about 2 mV above the 0.4905 to 0.4934 V that the core
holds. The integrator, at an eighth of an LSB (0.024 % at ff) a cycle, cannot
take up 0.24 % within ten cycles. This is open. The preset's ring runs must
read the frequency where vreg has settled, or on the core's own load of vreg.

The same sign-off run's files show how far the preset is off once vreg has
settled. The loop's injection run starts with a free run of about 46 ns at the
preset, with the reference toggling and injection off. Over the second half
of its falls the median period gives 556.6 MHz at ff, 0.6 % below the
preset's 559.934 MHz, against 560.27 MHz at tt (+0.04 %) and 559.89 MHz at ss
(-0.02 %), read from their records after the run and not by any bench. A
repair moves the preset code by that distance over the code gain of the two
ring points nearest the target (about 25 codes at ff, -2 at tt), so the
transistor run waits for the injection run instead of running beside it. It
was written and started at tt, ss and ff on the slow host, but no run reached
its end, so it is not in this build.

Reference placed for the typical null at ss (open)
--------------------------------------------------

In the clean-clone sign-off run the loop at ss kept 14 output edges in every
cycle, every decision outside the dead band had its sign, and the error
settled near 2 ps, but the lock test failed: the error at the first cycle of
its eight-cycle window was 26.4 ps against the 25 ps bound. The preset placed
the reference for a null at 183.8 ps at every corner, while the loop's own
injection run at ss found the null at 201.9 ps (184.7 ps at tt), so the run
started 18 ps further from the null than planned. The fix is to place the
reference from the null that the injection run measures at that corner, with
the transistor run started after the injection run. It is the same repair as
the settled preset above, and like it no run of it reached its end, so it is
not in this build.

Fitted lock test at tt
----------------------

A lock test that asks the injection to correct fits every one of the ten
cycles to e[k+1] + s [k+1 = step] = rho e[k] + c and calls the loop locked
when every cycle holds 14 output edges, rho lies within 0.08 of one less the
slope of the corner's injection curve over the span of errors that the run
covers, the fixed point c / (1 - rho) lies within 6 ps of the null, every
cycle more than 6 ps from the fixed point moves toward it, every error lies
inside the curve's right-sign window, the drift c / T_ref stays within
0.02 %, and the decision and integrator checks hold. Its tests read a ring
without injection as unlocked (rho 1.0), a loop with beta 0.3 started 54 ps
late as locked, and a preset 0.1 % off as unlocked in both directions.

The first attempt read each error on the injected fall of n0, after that
edge's own correction, and took the step in as rho s. It took its preset
from a 16 ns free run of the whole core with ``inj_en`` held low (560.024 MHz
at code 2151 at tt, +0.0043 %, so the code stayed), started both ``vreg``
nodes at that run's second-half means, placed the first reference edge on
the free run's fall that the first injection meets less the measured null,
and stepped the reference 30 ps later at cycle 5. The errors were 0.3, 1.8,
3.6, 1.6 and 1.4 ps, then -19.7, -15.8, -11.3, -6.0, -7.5 and -4.8 ps after
the step, with 14 output edges in every cycle and every decision and
integrator step right. The fit gave rho 0.735, a fixed point of 1.22 ps and
a drift of 0.0123 %, and the test read unlocked on two checks. The curve's
slope over the run's span was 0.349, so rho missed 0.651 by 0.084 against
0.08, and the cycle 7.2 ps from the fixed point moved 1.5 ps away, inside the
2 ps that a single correction carries. Each run took 61 to 67 CPU minutes.

Two causes were found in the records of a sign-off run of this build at tt
(band 01, code 2151, 20 ps step at cycle 4), read again after the run. The
injection curve takes its error where the ring would have fallen without
the injection (the fall ahead plus one ring period) and its correction from
the fall ahead to the fall after, while the injected fall carries only part
of the correction (-10.7, -5.9 and -3.2 ps against errors of 33.0, 23.2 and
14.5 ps ahead of it). Read ahead of each injection, the cycles after
the first gave rho 0.736 against 0.702 from the curve over their span, and
read on the injected fall 0.764. The second cause is the side of the step.
An early ring meets the curve's early side, whose linear range ends at
17.6 ps at ss, and the early and late slopes differ by a ratio of 1.35 to
1.55.

The second attempt reads each error ahead of the injection, as the curve
does, with the ring period that the core's free run had on its nearest fall
(its start transient included) or the mean of its second half past its end,
and fits the form above with the step at full size. The reference steps
35 ps earlier at cycle 5, so the ring falls late of the null, where the
curve stays linear to 40.5 ps at tt and 71.3 ps at ss. The model runs ahead
of the transistor run, so the bench runs one ngspice process at a time. In
the loop bench at tt (run 1288 CPU s of 49.4 CPU minutes for the bench) the
errors ahead of each injection were -0.0, 0.2, 0.5, 1.6 and 1.6 ps, then
33.7, 22.6, 18.4, 9.4, 5.2 and 5.2 ps, with 14 output edges in every cycle.
The fit gave rho 0.677 against 0.710, a fixed point of 0.11 ps, a drift of
+0.0010 % and a residual of 1.76 ps rms, and the test read locked. At ss
(1019 CPU s of 39.6) the errors were -0.6 to -2.8 ps, then 33.8, 24.9, 17.9,
13.0, 9.4 and 6.9 ps, and the fit gave rho 0.750 against 0.696, a fixed point
of -2.01 ps, a drift of -0.0141 % and a residual of 0.64 ps rms, also locked.
The core's free run moved the ss code from 3849 to 3852 (559.794 MHz,
-0.037 %, at the preset), and the transistor run then drifted by 0.014 %.

Recovery constant on both sides (open)
--------------------------------------

The recovery constant comes from the same fit on both sides,
tau = -T_ref / ln rho. The model takes the transistor run's first error
(read on the injected edge, as the model reads its own) and the same step at
the same cycle, and its fit takes the step in as rho s, since its correction
lands on the injected edge. In the bench runs above the model took one slope,
the curve's over the run's span (0.290 at tt, 0.304 at ss), which the curve
reads from the four points nearest the span's middle when fewer lie inside
it, one of them on the early side. It gave 12.89 ns against 9.15 ns on
transistors at tt (29.0 %) and 11.94 against 12.41 ns at ss (3.9 %).

The model's ring now takes an early and a late slope, and the bench gives it
the injection run's two (0.247 and 0.334 at tt, 0.414 and 0.268 at ss). The
model alone was run again on the saved preset and transistor errors of those
two bench runs, and gave 11.47 ns at tt and 13.43 ns at ss, so the
transistor constant differs from it by 20.2 % at tt and 7.6 % at ss. The tt
figure is over the 20 % row. The transistor fit at tt carries 1.76 ps rms of
residual, so its rho is uncertain by about 0.05, which alone moves the
constant by about 19 %, and the model still runs on placeholder delays.

Core's free run without an operating point at ff (open)
-------------------------------------------------------

The loop bench at ff found its preset (band 11, code 1418, 559.934 MHz) and
the injection curve (null 174.9 ps, early and late slopes 0.323 and 0.242),
but the whole core's free run failed its operating point at all five starts
("Transient solution failed", 88 to 103 CPU s each, ``vreg`` from 0.49149 V
up in steps of 0.02 mV), so the bench ended without figures. At tt the same
run needed three starts and at ss one. The free run holds ``inj_en`` low
with the logic's output cut off, where the transistor loop has the logic
drive it. The same ff deck with ``inj_en`` held high converged by source
stepping at its first start (operating point and 50 ps, outside the bench),
so the injector's state with injection off is the likely cause. A start
with ``inj_en`` high that falls before the first reference edge, so that no
edge is injected, was not run through the bench, and the fitted test has no
figure at ff.

Because ``lock_typical`` is met by the band test of the lock criterion and
the fitted test read unlocked at tt, the fitted test, the core's free-run
preset, the placement on the measured null and the recovery from the fit are
not in this build. The loop corrects less on the early side than the
injection run measured there, and a 30 ps step leaves only about two cycles
far enough from the fixed point for the noise not to swamp them. A longer
run or a larger step on the late side may separate the two.

Null and spur with junction geometry
------------------------------------

With junction geometry on every device and the node capacitors resized for
it (``r34`` at 0.6 fF, ``edge`` at 0.45 fF), the loop bench at tt kept its
preset (band 1, code 2136, 559.978 MHz) and locked on the band test. The
errors ran 28.7, 22.5, 19.4 and 10.6 ps, then -5.3 to -8.9 ps after the
step, against 31.4, 22.3, 17.3, 11.3 and -9.4 to -4.2 ps before. The
injection run found the null at 189.4 ps against 183.8 ps, with beta 0.287
and slopes 0.241 and 0.333 (ratio 1.380). The reference is still placed for
a null at 183.8 ps, so the loop settles 5.6 ps off the null and each cycle
carries a larger correction. The spur read -29.2 dBc against -31.9 dBc, over
the -30 dBc limit. The recovery constant could not be read, since the errors
alternate in sign after the step (ratio -1.022 a cycle). The transistor run
took 1,165 CPU s and the bench 37.4 CPU minutes.

A second run put ``edge`` back to 1.35 fF, its old load less its own
junctions, to move the null earlier. The null moved the other way, to
193.4 ps (beta 0.284, slopes 0.259 and 0.308, ratio 1.191). The detector
then read late in every cycle after the step, the integrator climbed by one
code a cycle, and the run read unlocked (errors 26.3, 21.2, 19.0, 10.7, then
-5.2 to -8.5 ps, spur -29.2 dBc; 1,183 CPU s for the transistor run). The
build keeps ``edge`` at 0.45 fF. The reference placement has to follow the
measured null before the spur can come back under -30 dBc.

Fitted lock test on the netlist with junction geometry (not in this build)
---------------------------------------------------------------------------

The fitted lock test, read ahead of each injection with the reference stepped 35 ps earlier at cycle 5, the preset from the core's free run and the placement on the measured null read locked at tt and ss on the netlist without junction geometry. With junction geometry on every device it read unlocked at tt (loop bench at tt, run outside CI): the core's free run gave 559.889 MHz at code 2136 after one failed operating point, the injection run a null of 189.4 ps and beta 0.287 (slopes 0.241 and 0.333), and the fit gave rho 0.573 against 0.711 from the curve, outside the 0.08 allowed, with a fixed point of -0.86 ps and a drift of -0.0102 %. The spur read -29.5 dBc and the recovery constant 6.41 ns on transistors against 11.0 ns in the model (41.8 %). The loop on the junction netlist corrects more than the ring-and-injector deck's curve says, the opposite of the earlier netlist, so the curve that the test holds the loop to must come from the core itself. Because ``lock_typical`` would fail, the build keeps the band test with junction geometry, on which the loop locks at tt, and the fitted test, the core's free-run preset and the placement on the measured null are out of it.

Whole-core operating point at ff with the compensated regulator
---------------------------------------------------------------

With the compensated regulator and the model's block runs started loaded,
the loop bench at ff failed its whole-core operating point at all five
starts (``vreg`` held at 0.49281 to 0.49289 V against a ``vctl`` of
0.49328 V), and the bench stopped. Held that little under the regulator's
own level, the regulator's loop drives the pass device to its limit at the
operating point. Of seven starts of that deck from 0.49269 to 0.49329 V with
only ``vreg`` held, one converged, and four of eight from 0.49279 to
0.49319 V converged with the regulator's gate, gate-diode source, amplifier
output, lag node and mirror input held at their dc levels under the ring's
mean load as well. The repeats now hold
those five nodes, from a dc run of bias and regulator at the preset's
``vctl``, and the first start is unchanged. The bench at ff then converged
at the first repeat and locked (loop bench at ff, outside CI: errors 9.2,
13.3, 15.7, 16.6, then 1.9 to 8.7 ps after the step, spur -35.0 dBc).
