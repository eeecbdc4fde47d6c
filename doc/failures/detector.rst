Detector, divider and receiver failures
=======================================

Divider operating point with floating nodes
-------------------------------------------

The first ``tspc_div2`` was the plain nine-transistor divider. With the clock
held high at the operating point, nodes ``a``, ``b`` and ``d`` were left to
leakage, and ngspice failed gmin stepping, source stepping and the transient
operating point at tt and ff (scratch deck, one divider on a DC clock). Each
dynamic node now carries a long rvt keeper. The keeper on ``a`` is fed through
the data pull-up and the low keeper on ``b`` returns through the clocked
evaluate device, so neither fights a latch stage and no static current flows.
The operating point then converges with the clock at either level at all three
corners, and the divider still works at 4.5 GHz at ss.

Decks with several dividers at ff still fail the operating point
-----------------------------------------------------------------

The divider bench (two dividers and the prescaler) failed its operating point
at ff, -40 °C, with every node at NaN, although each divider converged on its
own. ``itl1=500`` in the bench fixes it. Any deck that holds several of these
blocks at ff should expect the same and set ``itl1`` or ``uic``.

Operating point with a strobe high
----------------------------------

The strobe is the copy divider's own output, so a divider that the operating
point leaves high holds a sense amplifier in evaluation, and the operating
point then failed gmin stepping, source stepping and the transient start at
tt, with either divider state free (path bench, scratch copies with parts of
the detector removed; without the sense amplifiers it converged). The detector
benches preset ``d`` of both dividers high, which puts ``q`` and both strobes
low. A deck with the whole core needs the same preset on
``xbbpd.xcopy_divider.d`` and on the ring divider's ``d``.

Divider rise and fall delays moved the detector zero
----------------------------------------------------

The detector meets a rising ``div`` edge in one divider start state and a
falling one in the other, so any difference between the clock-to-``q`` rise
and fall delays of ``tspc_div2`` moves the zero by that amount between the two
states. The first sizing gave 20.5 ps for ``q`` rising and 32.1 ps for ``q``
falling (tt, 560 MHz clock, 1 fF load), an 11.6 ps shift. The evaluate stack,
the ``d`` pull-up and the output pull-down were widened. The two delays now
differ by 0.6 ps at tt, 1.0 ps at ss and 0.7 ps at ff with the same load. In
the path bench at ss and 125 °C the ring divider's ``q`` still falls 1.3 ps
later than it rises.

Trim capacitors on bottom-plate switches
----------------------------------------

The strobe trim first had its capacitors on the trim node with the switches
between the bottom plates and ground. An open switch left its bottom plate
floating, and each falling edge pushed that plate below ground, which turned
the open switch on. The load of an unselected capacitor then depended on the
codes that came before, and the strobe delay at code 0 moved by 5.5 ps after a
pass through codes 1 to 7 (scratch copy of the detector bench, tt). The
switches now sit between the trim node and the top plates, and each plate has
a 10 MΩ bleeder so that the operating point converges.

Divider path compensated twice
------------------------------

The detector sampled the divide-by-2 of tap a32, three stages ahead of n0,
and its strobe came from ``mark`` through a replica of the same tap buffer,
level shifter and divider. Both compensated the divider path, so the zero
fell near ref + 231 to 238 ps at tt and 280 MHz, about 100 ps after the
injector's null at 127 to 133 ps, past the pull-down window. The detector
then sampled the divide-by-2 of n0's own tap a0.

Strobe timed from cells ahead of the window
-------------------------------------------

``mark`` started at the first cell of the injector's delay chain, four small
cells ahead of the window, and the strobe then passed a ``ring_stage``
replica, an exclusive OR, a 1-fin trim inverter into 0.4 to 2.8 fF and the
strobe driver, the last three on ``vdd``. Four cells on ``vreg`` had to equal
one band-dependent ring stage plus a fixed ``vdd`` delay. Over the 0.40 to
0.62 V of ``vreg`` the cells roughly double while the ``vdd`` part does not,
an estimated 30 to 50 ps of drift against 17 ps of trim. The strobe now starts
at the node whose transition is the injected edge (port ``edge``), with no
lead, and passes a copy of n0's own path: a tap buffer on ``vreg`` loaded as
a0 is, the level shifter, the divider-clock inverter and a ``tspc_div2``. The
data side passes the same stages from n0, so the path is compensated once.

Pulse width from an RC
----------------------

The strobe pulse was cut from the replica divider's edge by a 20 kΩ, 3 fF RC,
which shrinks with fast passives, and at ss with fast passives (0.665 V,
125 °C, resistors 0.8, capacitors 0.9) the strobe never rose (crossing run of
the detector bench). The pulse also alternated by 3.8 to 4.8 ps between
reference cycles, because its edge detector took its timing from ``q`` on one
edge and from ``qb`` on the other. The strobe is now the copy divider's output
itself. It rises on every other injected edge and stays high for a whole
reference period, so there is no pulse width to lose and only the rising edge
of one device chain times the decision. The decision is therefore renewed
every second reference period, and the retiming flop passes each one twice.

Slow divider clock
------------------

With the trim capacitors moved onto the divider-clock inverter (so that the
trim stage always times a rising edge), the 1-fin inverter drove the
divider's clock gates directly, and the divider's ``q`` then rose and fell so
unequally that the zero in one divider state sat 30 ps from the other (path
bench, tt). Two inverters now restore the clock edge after the trim node on
both sides.

Lag between the sampler inputs
------------------------------

The sampler compared ``div`` with its own complement, made by an inverter and
a stand-in pass gate, and the zero moved 3.8 ps between the divider states at
tt. Taking the two sampler inputs from the divider's ``q`` and ``qb`` through
equal buffers still left 4 to 6.6 ps: ``qb`` lags ``q`` by the divider's
output inverter (9 ps at ss, 125 °C), so the inputs' common mode rises during
the crossing in one state and falls in the other, and the sense amplifier's
n-channel pair weighs the two differently. A capacitor that delays ``q``'s
side by the lag evened the states at tt but overcorrected at ss (4.1 ps the
other way) and undercorrected at ff, since an RC on a 1-fin inverter scales
more steeply over corners than the divider's inverter does. A weak
cross-coupled pair between the two first buffer outputs now makes them switch
together (9 ps of lag in, 2.3 ps out at ss, 125 °C, scratch copy of the path
bench). Two fins on the pull-down after a rising ``div`` take up the divider's
own rise and fall difference. The states then differ by at most 1.9 ps at any
corner and temperature (path bench, schematic).

Sense amplifier aperture
------------------------

The decision falls several picoseconds after the strobe crosses half supply,
because the StrongARM integrates its input while it regenerates. Without
compensation the zero sat 5.2 to 9.3 ps after the injected edge at ff, -40 °C,
tt, -40 °C and ss, 125 °C (path bench), nearly the same in picoseconds at each
corner. Delaying both sampler inputs by an RC-loaded 1-fin inverter instead
made the zero depend on the corner (-2 ps at ff, -5.6 ps at tt, -10 ps at ss),
for the reason given above. The data side's divider clock now carries
0.46 fF beyond the trim's code-4 load. That delay scales over corners more
steeply than the aperture does, so the zero still leans from -3.0 ps at ss to
+2.7 ps at ff (path bench, schematic), and the trim, whose step also scales
(1.7 ps at ff, -40 °C to 4.1 ps at ss, 125 °C), cannot take the lean out. A
delay that stays fixed over corners would.

Second strobe through RC sections
---------------------------------

The second strobe first came from the copy divider's complement through three
60 kΩ, 5 fF sections. The path bench places a spare reference edge 0.45 ns
after each probe, so the copy divider's high phase there is short, and the RC
sections swallowed it: the second sampler never fired, its latch kept a stale
sample, and the decision in one divider state was inverted at ±20 ps. The
second strobe now passes thirteen slow rvt inverters, which keep a short phase
and place the second sample 280 ps (ff, -40 °C) to 770 ps (ss, 125 °C) after
the first. An edge at 20 ps late is still inside that span at every corner.

Fast second strobe kicked the sense amplifier
---------------------------------------------

``strobe2`` rose in about 5 ps behind a two-stage buffer, four times faster
than the main strobe, and its kickback through the precharge devices drove
the sense amplifier's internal nodes 30 to 45 mV above ``vdd``. That edge was
where the transistor loop stopped with a timestep too small. The second strobe
passes a weak inverter with 1.4 fF, so its edge is no faster than the
sampling needs.

Reference edges placed during the run
-------------------------------------

The path bench moves each reference edge with ``alter`` while the transient is
stopped. With a 20 ps largest step, the run stopped with a timestep too small
at the first moved edge, naming a node of the bias or the ladder, although
the same edge written into the source ran through. A 2 ps largest step runs
every corner.

Strobe on the reference's falling edge
--------------------------------------

The copy path was first built on a stand-in for ``edge``, a quarter-size ring
stage fed from the receiver, whose fall came with n0's at the null. The
phase-interpolating injector's ``edge`` is the node that its injection branch
takes in place of n34, so it rises at the injection and falls only when the
reference falls. The copy divider, which counts falling edges of ``edge``,
then strobed on the reference's falling edge: 363 ps after the rise of
``edge`` and 90 ps after its fall (scratch copy of the path bench, tt,
-40 °C, band 00, code 127). The copy now starts with a quarter-size ring
stage on the band bits, driven from ``edge``, so it inverts and adds the delay
from n34 to n0 in every band. ``bbpd`` takes ``band0`` and ``band1`` for it.
The quarter stage drives the whole tap buffer that a0 has, so it carries half
of a quarter stage's gates in place of the next stage. Its delay came 0.7 ps
(band 00) to 4.6 ps (band 11) under that of the stage driving n0 (path bench,
schematic).

Zero behind the injector's null
-------------------------------

The path bench runs the injector, the split stage that drives n0 and the
detector together, with injection on as in the core, so the zero is read as
the ring's phase that the tracking loop would hold. Each probe gives the
ring's phase as n34's rise less the rise of ``edge``, the detector's decision,
and the injector's correction (n0's fall after n34 less the stage's own
delay, taken with injection off before and after the search). The null is
where a straight line through the corrections within 25 ps of the zero
crosses zero. The zero lies late of the null in every case that has a null
(path bench, schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Setting
     - Null, n34 after ``edge``
     - Beta
     - Zero less null, states 0 / 1
   * - tt, -40 °C
     - band 00, code 127
     - -5.6 ps
     - 0.25
     - 7.1 / 9.1 ps
   * - tt, -40 °C
     - band 11, code 0
     - -8.0 ps
     - 0.28
     - 15.8 / 18.4 ps
   * - tt, 125 °C
     - band 00, code 127
     - -7.8 ps
     - 0.25
     - 11.8 / 12.5 ps
   * - tt, 125 °C
     - band 11, code 0
     - -15.8 ps
     - 0.25
     - 24.3 / 24.9 ps
   * - ss, -40 °C
     - band 00, code 127
     - -6.9 ps
     - 0.26
     - 7.4 / 10.7 ps
   * - ss, -40 °C
     - band 11, code 0
     - none
     - 0.01
     - no null
   * - ss, 125 °C
     - band 00, code 127
     - -9.6 ps
     - 0.26
     - 13.3 / 14.4 ps
   * - ss, 125 °C
     - band 11, code 0
     - none
     - 0.01
     - no null
   * - ff, -40 °C
     - band 00, code 127
     - -4.7 ps
     - 0.24
     - 6.4 / 8.3 ps
   * - ff, -40 °C
     - band 11, code 0
     - -6.2 ps
     - 0.29
     - 12.4 / 14.1 ps
   * - ff, 125 °C
     - band 00, code 127
     - -6.5 ps
     - 0.24
     - 10.7 / 11.2 ps
   * - ff, 125 °C
     - band 11, code 0
     - -9.5 ps
     - 0.27
     - 17.5 / 18.8 ps

Four parts add up. At the null, ``edge`` comes 4.7 to 15.8 ps after n34,
because the branch's gates follow the quarter replica of stage 33 through the
select's pass gates, and they lag n34. The copy stage, timed from ``edge``,
therefore places its edge after n0's free fall at the null by that lag less
the 0.7 to 4.6 ps by which the copy stage is faster. At the zero, n0 then
falls 0.6 to 2.7 ps (band 00) and 6.1 to 7.7 ps (band 11) after the copy's
edge, taking the copy stage's delay with injection off. Where the injector
gave no correction (ss, band 11) that part was under 1 ps, so most of it
comes with the injection itself. In the window the select hangs the branch's
gates on ``edge``, which slows its rise (20 to 80 %) from 73.6 to 88.6 ps and
lengthens the copy stage's delay from 65.1 to 69.9 ps (scratch copy of the
path bench, tt, 125 °C, band 11, code 0, one edge with injection off and one
on). Last, the injection takes about a quarter of n0's error away before the
detector sees it, so the ring's phase must move by 1/(1 - beta) of
the detector's offset to balance it. The zero can meet its ±3 ps only if the
copy starts where the branch's gates see n34, or if the branch's gates follow
n34. This is open. A run takes 101 to 128 s of one thread a corner and
temperature.

In the slower setting at ss (``vreg`` 0.388 V at -40 °C and 0.359 V at
125 °C, a ring of 166 and 157 MHz) the injector moved n0 by -1.4 to -2.6 ps
whatever the phase, so there is no null, and the line through the
corrections reads a null 171 and 191 ps early. That setting lies below the
regulator's 0.40 V floor and far below 400 MHz, so it is not a lock point.
Both settings run the supply chain at the ends of the ladder (ring 157 to
1127 MHz), where the injector's replica stages are 13 to 98 ps, outside the
25.5 to 35.7 ps of lock.

Marker delay cut at the typical corner
--------------------------------------

The first marker was the injector's seventh replica, a quarter-size
``ring_stage`` copy driven from ``edge``, with its node capacitor cut from
2.25 to 0.25 fF so that it fell as n0 does at the null at tt. n0 falls sooner
after ``edge`` at the null than a plain copy does, because the ring branch of
the split stage sees n34, which leads the branch's gates, while the branch's
gates reach the stage through the select's pass gates. The cut capacitor took
a fixed share out of the marker's delay, and the lead that it stood for
depends on the pass gates, the replica ``r34`` and the band, so the zero
moved with the corner. In the band 00 setting the zero less the null was
-7.8 / -7.3 ps at ss, -40 °C and -7.1 / -5.0 ps at ss, 125 °C (states 0 / 1,
path bench, schematic), and the row read -4.4 ps at tt, -40 °C, -1.8 ps at
tt, 125 °C, -1.9 ps at ff, -40 °C and 4.1 ps at ff, 125 °C. Its figures at ss
(14.7 and 17.7 ps) came from the band 11 setting, which has no null (see
below).

Marker as a copy of the split stage
-----------------------------------

The marker is now a half-size copy of the stage that drives n0, with its band
capacitors, its header and hold devices and half of n0's load. Its ring
branch takes ``mring``, a quarter-size copy of stage 33 that q5 drives as n33
drives n34, and its injection branch takes ``edge`` through a pass gate held
on, onto a node loaded as the branch's gates are. At the null the branch's
gates move as the replica would move them, so the copy's two inputs keep the
spacing that n34 and the branch's gates have, and the marker falls with n0
whatever the corner, supply, temperature and band. At the null 6 of the 16
n-channel and 10 of the 24 p-channel fins of the split stage move with the
branch's gates (the unselected trim units follow ``r34``), and half size is
the smallest copy with those shares in whole fins. ``mring``'s gates replace
0.75 fF of q5's node capacitor, so the chain keeps its stage delay.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band 00, code 127, states 0 / 1
     - Band 11, code 0, states 0 / 1
     - Null, band 00 / 11
   * - tt, -40 °C
     - 0.06 / 0.04 ps
     - -1.33 / -1.48 ps
     - -5.5 / -11.2 ps
   * - tt, 125 °C
     - 2.54 / 2.89 ps
     - -0.33 / 0.03 ps
     - -7.6 / -12.4 ps
   * - ss, -40 °C
     - -2.99 / -0.99 ps
     - no null
     - -6.9 ps / none
   * - ss, 125 °C
     - -1.46 / -0.36 ps
     - no null
     - -9.6 ps / none
   * - ff, -40 °C
     - 0.34 / 1.09 ps
     - -0.64 / -0.76 ps
     - -4.0 / -8.0 ps
   * - ff, 125 °C
     - 2.54 / 3.60 ps
     - 1.07 / 2.54 ps
     - -6.0 / -10.6 ps

The zero less the null now spans -3.0 to 3.6 ps, against -7.8 to 4.1 ps
before, and the ff, 125 °C case misses by 0.6 ps. These runs had the
marker's extra gate load as an inverter, which the 0.7 fF capacitor of the
injector's note has since replaced. With the capacitor the path bench gave
0.59 / 2.11 and -0.34 / 0.04 ps at tt, 125 °C, 0.62 / 1.72 and -0.55 /
0.15 ps at ff, 125 °C, and -2.93 / -0.91 ps in band 00 at ss, -40 °C, so every
case with a null is now within ±3 ps. The two loads differ by under 0.1 fF of
charge, and a shift of up to 1.9 ps is more than that moves the marker, so
the bench's repeatability at that level is not known, and the other three
cases were not run again. A run of the path bench took 546 to 1,120 s on a
loaded host. With the zero near the null at ss the detector
bench makes no wrong decision at 20 ps either side of ``edge`` at any corner
and temperature (trim code 4), where it made one at ss at both temperatures
before. The trim is unchanged, 1.67 ps a step at ff, -40 °C to 3.99 ps at ss,
125 °C.

To split the zero, a scratch bench ran the injector, the split stage and the
marker with its copy tap buffer on an ideal ``vreg`` (band 00, 280 MHz edges,
seven injections 3 ps apart) and read the marker's fall less n0's at the
null. The marker falls 0.94 ps (tt, -40 °C), 1.46 ps (tt, 125 °C), 1.34 ps
(ss, -40 °C) and 1.12 ps (ff, 125 °C) after n0, so it now follows the null
within 0.5 ps over corners and temperatures. Taken through 1/(1 - beta), that
is 1.3 to 2.0 ps of the zero, and the rest, from -3.8 ps at ss, -40 °C to
+1.6 ps at ff, 125 °C, is the detector's own. It leans as the aperture
compensation was seen to lean (see above): late when hot, early when slow and
cold. Moving the marker cannot take out a lean of that shape, since the
extreme cases lie on opposite sides. The compensation of the sense
amplifier's aperture needs a delay that follows the aperture over process and
temperature, and this is open.

In the band 11 setting at ss the ring runs at 166 MHz (-40 °C) and 157 MHz
(125 °C) on ``vreg`` of 0.388 and 0.359 V, below the regulator's 0.40 V floor.
The injector there moves n0 by -1.4 to -2.9 ps wherever n34 lies between 28 ps
early and 21 ps late of ``edge``, so there is no null, and the line through
the corrections reads one 85 to 92 ps early. The row then reads 71 to 79 ps,
which says nothing about the detector. The path bench needs a setting at a
lock point at ss (a band and code near 400 MHz) before the row can be met
there.

Slow setting near 400 MHz
-------------------------

The path bench's 200 MHz setting ran band 11 at code 0, which put the ring
at 157 to 166 MHz at ss, where the injector has no null, and read the zero
116.7 and 74.1 ps against a null that the line through the corrections only
extrapolated. The
logic puts the ring near 400 MHz for a 200 MHz reference, in the band whose
code lies nearest mid-ladder. The bench now does the same before that
setting's run. It reads the ring's frequency from the delays of stages 33 and
34 at code 64 in band 11, then in each faster band until one reaches
400 MHz, takes whichever of the last two lies nearer 400 MHz in ln f, and
moves the code by secant steps in ln f until the ring is within 1 %. Each
step is a transient of 2.2 ring periods, and the search takes two to five of
them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Band and code
     - Ring
     - Null
     - Zero less null, states 0 / 1
   * - tt, -40 °C
     - 11, 55
     - 396.2 MHz
     - -7.1 ps
     - -2.77 / -1.81 ps
   * - tt, 125 °C
     - 10, 62
     - 400.4 MHz
     - -9.5 ps
     - -0.60 / -0.34 ps
   * - ss, -40 °C
     - 01, 67
     - 399.0 MHz
     - -8.6 ps
     - -3.49 / -1.95 ps
   * - ss, 125 °C
     - 00, 67
     - 398.9 MHz
     - -12.0 ps
     - -0.33 / -0.07 ps
   * - ff, -40 °C
     - 11, 17
     - 403.2 MHz
     - -7.1 ps
     - -2.46 / -0.27 ps
   * - ff, 125 °C
     - 11, 30
     - 403.2 MHz
     - -8.7 ps
     - -0.83 / 2.12 ps

Every setting now has a null, with beta 0.20 to 0.26, and the detector makes
no wrong decision at 20 ps either side. The zero lies within ±3 ps except at
ss, -40 °C, where it reads -3.49 ps in state 0, the detector's own lean when
slow and cold (see above). The band 00 setting read -2.93 to 2.11 ps, as
before. Each run took 598 to 797 s of one thread.
