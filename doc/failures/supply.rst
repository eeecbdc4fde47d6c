Supply chain failures
=====================

Ladder steps too large at segment boundaries
--------------------------------------------

With 32-fin coarse switches and 680 Ω end resistors on the fine string, the
step between the top of one coarse segment and the bottom of the next was
2.16 mV at tt and 2.32 mV at ss (DC sweep of the ladder over all 128 codes,
schematic), against a 1.73 mV mean step. Three series switches added about
300 Ω more than the half-unit allowance at each end of the fine string. The
coarse switches were widened to 64 fins, their PMOS devices changed to lvt to
cut the leakage of off switches near ``vdd``, and the end resistors set to
810 Ω.

Coarse string loaded by the fine string
---------------------------------------

At ss the fine string current (0.55 µA) moved between coarse segments when the
segment changed, which shifted the coarse nodes by 0.26 mV and left a 1.9 to
2.1 mV boundary step. The coarse string was cut from 400 Ω to 200 Ω a segment,
so the fine string now loads its segment by 0.5 %. The largest step in the DC
sweep is now 1.81 mV at tt, 1.90 mV at ss and 1.83 mV at ff. This doubles the
reference current to about 140 µA.

Bias start-up stalls when cold
------------------------------

At ff, -40 °C the first bias cell aborted during the supply ramp with a
timestep too small on ``ibias``. The bias lines had only gate capacitance. A
100 fF capacitor on ``ibias`` and on the PMOS gate line fixed it, and the
bias then settles within 180 ns of the end of a 200 ns ramp at every corner.

Regulator could not pull the pass gate low
------------------------------------------

The first regulator used resistor loads and a gain stage from ``vdd``. With
``vctl`` at 0.62 V it gave 0.583 V at tt, and 122 mV of dropout at 3 mA. The
amplifier output cannot fall below its tail, which sits one input gate-source
voltage under ``vctl``, so the gain stage never turned fully on. The input pair
is now lvt (a lower tail), the loads are wide lvt devices in weak inversion,
the gain stage copies the load current at balance, and a 400 kΩ resistor
across the mirror sets the first-stage gain.

Leakage floor at the slow corner
--------------------------------

With a 64-fin slvt gain stage, its 27 nA a fin of leakage at 125 °C reached
the pass device through the 400:1 mirror, and ``vreg`` sat 29 mV above
``vctl`` = 0.40 V at ss. The gain stage and its loads are now lvt
(4.8 nA a fin), which leaves a floor of about 0.1 mA.

Dropout over 45 mV at the slow corner
-------------------------------------

With 800 pass fins the regulator gave 66 mV of dropout at 3 mA, ss, 125 °C.
The pass device now has 1600 fins and the gate diode 4 fins, with a 2:1
mirror, so the balance current and the gate pole stay where they were.
Dropout is 34.5 mV at ss with the amplifier driven to its limit.

Timestep failure while c0 toggles
---------------------------------

With a 1 ns maximum step the supply testbench aborted with a timestep too
small on node ``c0`` a few nanoseconds after the 560 MHz toggling began, under
trap and gear alike and with 2 fF added on the node. A 0.1 ns maximum step
runs through with trap integration.

Window follows vdd
------------------

``vhi`` and ``vlo`` were taken from a resistor divider on ``vdd``, so the
window scaled with the supply. At ff (0.735 V) code 0 gave 0.420 V, and the
lowest ring frequency was 416.5 MHz at -40 °C and 445.5 MHz at 125 °C. The
ladder ends now come from the bias current (see the ladder ends below), and
``vlo`` no longer depends on ``vdd``.

Step against the measured ring gain (open)
------------------------------------------

The ladder is linear in ``vreg``. The ring now spans about 2.0 from 0.40 V to
0.62 V, with a gain near 5.2 /V at 0.40 V, so a 1.73 mV step moves it by about
0.9 % there, above the 0.5 % limit. Even a ladder with equal frequency ratios
per step would give 0.55 % over a span of 2.0 with 127 steps. Meeting 0.5 %
needs a span per band under about 1.89 over the window, or an eighth bit.
With the ladder ends on the bias current the step is 1.8 to 2.5 mV (supply
bench), larger than before.

Regulator floor from the gain stage when hot
--------------------------------------------

With the ring's own current (0.1 to 0.4 mA) on ``vreg``, the operating point
at 125 °C put ``vreg`` at 0.682 V (tt) and 0.722 V (ff) for a ``vctl`` of
0.40 V and 0.42 V at 0.1 mA. The pass device itself leaks only about 6 nA a
fin, but the amplifier output cannot rise above about 50 mV under ``vdd``, and
the 32-fin gain stage still passes about 0.1 µA there. The two mirrors
multiply that by 800, which gave 0.54 to 0.97 mA into ``vreg`` at 125 °C. A
sink from ``ibias`` on the mirror input (``Nbleed``) now takes that current
before it reaches the mirror. With a 2-fin sink (one bias branch) the error
at 0.1 mA and code 0 was 2.9 mV at tt and 4.3 mV at ff, 125 °C, because the
gain stage works at a larger drain voltage than the load diode that it copies
and so carries more than one branch at balance. The sink has 3 fins, which
gave 0.9 mV and 2.1 mV in the same operating points. With 4 fins the error
changed sign and reached 2.4 mV at 0.4 mA (tt, 125 °C).

Ladder ends from the bias current
---------------------------------

``vlo`` sits on a diode-connected 80-fin lvt device in series with 600 Ω, and
``vhi`` is fed by a 100-fin copy of the beta-multiplier current (fifty bias
branches) through the 1.6 kΩ string. The span is the bias current times a
resistor ratio, so it does not follow the resistor corner. An rvt floor
diode put ``vlo`` at 0.415 V at ff, -40 °C, above the 0.41 V that the lowest
band can take there.

The beta-multiplier current rises by only about 20 % from -40 °C to 125 °C,
too little to cancel the fall of the diode voltage, so ``vlo`` falls by about
30 mV when hot (0.358 V at ss, 125 °C). That only lowers the bottom of the
range. At ss the top current source runs out of headroom, which caps ``vhi``
near 0.61 V at both temperatures and gives band 00 568 MHz at ss, 125 °C.

Ladder top stops trap
---------------------

With the current-source top, ``vhi`` had only its wire load and diffusion,
and the ring bench stopped with a timestep too small on ``vhi`` in the first
nanosecond at ff, -40 °C. A 1 pF capacitor sits on each ladder end in
``bias``.

Code sweep stops when cold
--------------------------

The 128 levels of the supply bench were one ``.dc`` sweep of a source whose
value is the code. With bits that jump at each code, the sweep stopped at
code 24 at ff, -40 °C, naming ``c0``, and the ladder with its bias alone
stopped at code 78. With each bit ramped over the half code above its
integer code, the sweep in twentieths of a code, ``abstol=1e-10`` and a
1 TΩ shunt on every node, it reached code 127 except at ss, -40 °C, where
it stopped at code 28.25 (42.2 with a changed ready comparator, 18.2 with
``itl2=500``, 8.2 with a resistor in place of the current load). A second
bias and ladder swept alone while the rest of the bench was unpowered
reached code 127 there with one ready comparator and stopped at 117.3 with
another. Each stop named a code input while some bit crossed the threshold
of its buffer, and most points of every sweep needed gmin stepping.

The bench now solves the table on a second bias and ladder in the same
deck, on its own supply, as one operating point a code with the bits set
to full levels, while the main supply and the ring load are set to zero.
The load sweeps and the transient then run with the copy unpowered. A node
set puts both bias cells at their running levels (``ibias`` 0.33 V, the
PMOS gate 0.37 V under ``vdd``) for the first operating point of each
analysis, because at ss, -40 °C a zero start failed gmin and source
stepping, and separate operating points of the whole chain settled at
-0.28 V on ``vreg`` at two codes. The bench prints ``codes_solved``, the
number of levels between the ladder ends.

The main chain keeps its ramped bits for the load sweeps at codes 0 and 127.
Bits taken straight from ``floor`` of the code made the runs at ss, -40 °C
and ff, 125 °C fail (at ff in the load sweep at code 127), most likely
because Newton leaves the code node slightly off the integer.

Load operating points at ff, -40 °C
-----------------------------------

At ff, -40 °C the operating point at 0.4 mA and code 0 failed gmin and source
stepping and returned ``vreg`` 357 mV from ``vctl``. The bench now sweeps the
load from 0.1 mA to 0.4 mA at codes 0 and 127, each sweep starting from the
solved point at 0.1 mA.

Operating points at middle codes when cold
------------------------------------------

The mux bench was moved onto bias, ladder, regulator and the ring, with the
code for 560 MHz in band 00 found by ring runs at codes 64 and 127 and a
third at the interpolated code. At 125 °C it ran at ss (code 123,
561.4 MHz, ``vreg`` 0.598 V, ``mux_phase`` 45.5 %) and tt (code 55,
560.6 MHz, 0.483 V, 45.3 %). At -40 °C the first operating point (code 64)
failed gmin stepping, source stepping and the transient operating point at
every corner, with NaN on the bias and mirror nodes. A 1 TΩ shunt with
``abstol=1e-10``, node sets on the code buffers and on the ring, and held
states on the combiner, shifter and mode multiplexer latches did not help.
The ring bench solves its operating points at codes 0 and 127 only, where
every switch of the ladder is set the same way. At ff, 125 °C the search run
at code 0 stopped with a timestep too small on ``vhi``. The mux bench stays
on its ideal ``vreg`` until the ladder solves at middle codes when cold.

Three more starts were tried at ff, -40 °C with the search at codes 0 and
127. Node sets on the bias, ladder ends, ``vctl`` and ``vreg`` left the
operating point failing at code 0. Starting without an operating point from
set levels on those nodes stopped with a timestep too small on the PMOS
gate line of the bias at 34 ps. Powering up from zero with the ring held
until the ladder filter settled, under a 100 ps step cap, stopped with a
timestep too small on ``vhi`` during the supply ramp (at 41 ns of a 100 ns
ramp and at 189 ns of a 200 ns ramp), although the supply bench powers up
the same chain alone from zero. Gear stopped at the same instant, naming the
PMOS gate line of the bias, with ``vdd`` at 0.696 V and ``vreg`` at 0.26 V,
so an event in the circuits on ``vreg`` is more likely than the
integration method. These runs kept the mux bench on its ideal ``vreg``.

Mux bench on the supply chain
-----------------------------

A second version of the mux bench ran on bias, ladder, regulator and the
ring, with every tap loaded as in the core. The start that the injector bench uses was taken
over: a 1 GΩ shunt, ``chgtol=1e-17``, one travelling edge set on every ring
node, and a current source that stands in for the running ring at the
operating point. Four more faults stood in the way, three of them at ff,
-40 °C.

With the mode multiplexer powered, the whole deck's operating point failed
at band 01, code 64, with NaN on every node, the source nodes included.
The same deck without the multiplexer solved, and so did the multiplexer
alone on ideal inputs. Held states on all eight of its flops and
``itl1=500`` did not help. The multiplexer's own supply now rises over the
first 0.1 ns, which is long before the first select change at 0.3 ns and
the first phase read at 1.8 ns.

The operating point then still failed at band 10, code 64. The x5 and x7
level shifters' latches are now held at the operating point in the state
that their inputs set (``x`` low, ``y`` at ``vdd``), because both combiner
outputs sit high at the start. After that every band at code 64 and band 11
at codes 0 and 127 solved at ff, -40 °C.

With the default ``chgtol`` and with ``1e-16``, trap stopped with a
timestep too small on ``vhi`` at 0.31 ns. ``1e-17`` runs through, at about
1.2 ps a step on average.

At ss, -40 °C the operating point at band 00, code 127 failed gmin and
source stepping. The node set on the bias cells that the supply bench uses
(``ibias`` at 0.33 V, the PMOS gate line 0.37 V under ``vdd``) solves it.

Code search off target (open)
-----------------------------

The deck finds the band as the logic does, from mid-code runs, and the code
by two secant steps, reading each frequency from the first half period of
``n1``. Those readings lie 1 to 4 % under what the switch run then measures
over two full periods at the chosen code. At tt, 125 °C the search read
555.1 MHz at code 56 and the switch run 581.1 MHz at code 57, so the ring
ran at 561.5 to 581.1 MHz over the six pairs rather than within half a code
step of 560 MHz.

The first half period after the start is not yet the running ring. At tt,
125 °C, band 00, code 57, with the ring levels set at 0.49 V instead of
0.4 V, the first half period read 540.2 MHz and the second 571.3 MHz,
against 581.1 MHz over the two periods that the switch run reads from
1.8 ns. ``vreg`` also settles slowly after the operating point. At ff,
-40 °C, band 01, code 64, it rose from 0.530 V to 0.538 V within 4 ns and
the pass gate from 0.40 V to 0.51 V, although the running ring drew 0.37 mA
against a 0.25 mA stand-in, so the set ring levels also load the operating
point. The fix is to read the search frequency from a later period and to
start the supply at its settled levels, as the injector bench does with
``vreg``, its decoupling node and the pass gate. Neither was run on every
pair. The stand-in draws the load current that the last search run
measured.

This version costs more than the 4 CPU minutes for six pairs that the
bench-time budget gives it, so CI keeps the bench on its ideal ``vreg``
until the search and the start are mended. Each step is about 1.2 ps at ``chgtol=1e-17``,
and ff, -40 °C takes four mid-code runs for the band, two for the code and
the 7.5 ns switch run. The six pairs took 311 to 559 CPU s each on a loaded
host where the bench on an ideal ``vreg`` took 58 CPU s a pair, about eight
times as much.

Ready comparator falls at the top of the window
-----------------------------------------------

The comparator had slvt inputs under slvt diode loads, with an inverter on
the pair output. That output cannot fall below the pair's tail, which rises
with ``vctl``, so once ``vctl`` passed 0.54 V (ss, 125 °C) to 0.58 V
(ff, -40 °C) it no longer reached the inverter threshold and ``vready`` fell
at the upper codes. The sequencer restarts whenever it sees ``vreg_ok``
fall. Rvt inputs with 8-fin slvt loads held it up to 0.64 V at ss, 125 °C,
but the operating points of the mux bench and of the code sweep then failed
at ff and ss.

Two output stages that compare the pair against a fixed level were tried.
A PMOS stage matched to the diode load, held against one bias branch, rose
at 102 ns during the 200 ns supply ramp and fell again at 126 ns
(tt, 125 °C). A copy of the ``vctl`` side current held against half the
tail kept ``vready`` high over the window and never dropped (``ready_drops``
of 0 at every corner and both temperatures), but it rose 95 to 119 ns after
the ramp began, against 237 ns for the first comparator at ss, -40 °C. In
both, a pair starved by inputs still below threshold read as ready, even
with ``vreg`` 140 mV under ``vctl``.

The comparator now copies both pair currents with PMOS devices matched to
their diode loads and compares them at one node, where the ``vreg`` side
copy pulls down through a 2:1 NMOS mirror. ``vready`` is high while the
``vreg`` side carries more than twice the ``vctl`` side current, so the trip
no longer depends on the output swing, and a starved pair leaves the node
high because the pull-down mirrors only half of the leakage. Scratch DC
sweeps of ``vctl`` from 0.30 to 0.72 V with the regulator following kept
``vready`` above 0.62 V at every corner and both temperatures, the lowest
being 0.627 V at ss, -40 °C (``vdd`` 0.665 V). With ``vreg`` forced and
``vctl`` from 0.36 to 0.62 V, the trip lies 21 to 24 mV below ``vctl`` at
-40 °C and 35 to 40 mV below it at 125 °C. At 0.67 V, above the ladder top
of the slow corner, it lies 9.7 mV below ``vctl`` at ss, -40 °C. In the
supply bench ``vready`` rose 115 to 258 ns after the start of the 200 ns
supply ramp and never fell (``ready_drops`` of 0) at every corner and both
temperatures (schematic).

Ready flag ahead of the regulated supply (open)
-----------------------------------------------

The model bench times the start-up of bias, ladder and regulator from a
100 ns supply ramp, with the ladder at the logic's reset code and a resistor
drawing the ring's 0.24 mA. With a 1 ns step the run stopped with a timestep
too small on ``vhi`` during the ramp, so the run now takes 0.1 ns steps. At tt
``vready`` rose 87.6 ns after the ramp began, while ``vreg`` stayed more than
2 mV from its final 0.520 V until 362 ns. The ready comparator compares
``vreg`` with ``vctl``, which is still charging with the ladder, so it trips
long before the supply has settled. The mode check and the frequency meter's
75-cycle settling wait (268 ns at 280 MHz, 375 ns at 200 MHz) come before the
first band reading, and they cover the rest at tt with little margin, but the
mode check itself samples a ring on an unsettled supply. A comparator against the ladder's settled level, or a longer
wait, is the fix, and the model bench reports the margin at each corner
where it runs.

Those figures are from the first comparator. The present one trips 21 to
40 mV below ``vctl`` instead of about 45 mV, and a starved pair reads as not
ready, but it still follows ``vctl`` while the ladder filter charges, so the
flag can still rise before ``vreg`` has settled. The model bench has not
been rerun with it.

Regulator loop unstable at tt and when cold
-------------------------------------------

The regulator oscillated at the typical corner and at every corner at
-40 °C, with 1.9 to 2.7 mV peak to peak on ``vreg`` at 110 to 164 MHz from
the operating point on. The supply bench read only operating points, dc
sweeps and a settling band of 2 mV, so nothing showed it. Its loop gain,
broken at the feedback input, gave phase margins of -26.1 to 6.3 degrees at
tt (supply bench), 0.5 degrees at ss and 12.8 degrees at ff at 125 °C, and
the bench's operating point at code 64 failed at ss and ff at -40 °C, where
loop-gain decks of the same break outside the bench read -24.6 and
-26.6 degrees. The loop had no compensation. The bleed took all but about
0.2 uA of the 8.5 uA gain-stage current, so the mirror input multiplied the
gain by about 40 and the dc loop gain reached 1,000 to 2,800 when cold. The
crossover landed at 100 to 400 MHz, above the pass-gate pole (a 4-fin diode
against 1,600 pass fins, near 70 MHz at 0.2 mA) and the amplifier's output
pole.

The pass ratio is now 32 (a 50-fin gate diode), so the gate pole follows the
load current and sits near 300 MHz at 0.1 mA (tt, 25 °C and ff, -40 °C). A series 13 kohm and
1.2 pF from the amplifier output to ``vdd`` cut the amplifier's gain above
about 10 MHz to its gm times 13 kohm, and the 200 pF output stays the
dominant pole. The amplifier and the gain stage are at l = 40 nm for dc gain.
The supply bench then read 59.2 to 72.3 degrees at every corner at -40 and
125 °C, crossovers of 19 to 142 MHz and at least 26.4 dB of gain margin, with
``vreg`` within 2.38 mV of ``vctl`` and 40.3 mV of dropout at ss, 125 °C.
A free ring at tt, band 01, code 67 (562 MHz) on bias, ladder and regulator,
read from 40 to 170 ns in a deck outside the bench, had 9.53 ps of period
spread peak to peak with 2.10 mV on ``vreg`` before, and 0.14 ps with
0.07 mV after. A load step from 0.1 to 0.4 mA in 1 ns left ``vreg`` within
1 nV peak to peak a microsecond later at codes 0 and 127 at every corner at
-40 and 125 °C (transient decks outside the bench), where the former loop
kept 1.8 to 4.4 mV peak to peak at code 0 at every corner at -40 °C.

Three sizings failed on the way, each in loop-gain and dc decks outside the
bench. A 48-fin gain stage left a systematic offset of 6.4 mV at ff, 125 °C,
code 127, 0.1 mA, because the bleed sits at a lower drain voltage than the
tail it copies. With the 50-fin gate diode straight to ``vdd`` the dropout
rose to 84.6 mV at ss, 125 °C, because the mirror could not pull the gate
below 0.36 V against the diode's current, so the diode now has 2 kohm in its
source. A resistor from the gate to ``vdd`` in place of the diode, with no
bleed, held the gate pole but left 9.1 mV of error at ff, 125 °C, because
the gate branch current then followed the pass device's gate voltage over a
range of 3.5.
