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

Window follows vdd (open)
-------------------------

``vhi`` and ``vlo`` are taken from a resistor divider on ``vdd``, so the
window scales with the supply. At ss (0.665 V) the ladder spans 0.380 to
0.589 V and at ff (0.735 V) 0.420 to 0.651 V, against 0.40 to 0.62 V at tt.
The top of the window is lost at the corner where the ring is slowest. A
supply-independent reference with a buffered ladder, or bands sized for the
lower window at ss, would remove this.

Step against the measured ring gain (open)
------------------------------------------

The ladder is linear in ``vreg``. The ring now spans about 2.0 from 0.40 V to
0.62 V, with a gain near 5.2 /V at 0.40 V, so a 1.73 mV step moves it by about
0.9 % there, above the 0.5 % limit. Even a ladder with equal frequency ratios
per step would give 0.55 % over a span of 2.0 with 127 steps. Meeting 0.5 %
needs a span per band under about 1.89 over the window, or an eighth bit.

Operating point fails at one code (open)
----------------------------------------

In the code sweep of the supply testbench the operating point at one code
(101 at tt, one near 96 at ff) fails gmin and source stepping and returns a
false solution, which spoils ``step_max_mv`` and ``step_min_mv`` at those
corners. The same code solves when it is run alone. A fresh circuit for every
code and a nodeset on ``ibias``, ``vreg`` and ``vctl`` did not cure it. Until
it is fixed, the step figures of those corners are not valid.

Resized supply chain not in this build
======================================

The notes below were met on the resized supply chain (a bias-branch sink at the regulator's gain stage, ladder ends from the bias current and a threshold floor, shorter lower ladder segments). The build keeps the previous supply chain for the reason given in the ring failures, so the circuits that these notes call current are those of the resized chain.

Regulator floor from the gain stage when hot
--------------------------------------------

With the ring's own current (0.1 to 0.4 mA) on ``vreg``, the operating point
at 125 °C put ``vreg`` at 0.682 V (tt) and 0.722 V (ff) for a ``vctl`` of
0.40 V and 0.42 V at 0.1 mA. The pass device itself leaks only about 6 nA a
fin (9 µA in all, tt, gate at ``vdd``), but the amplifier output cannot rise
above about 50 mV under ``vdd``, and the 32-fin gain stage still passes about
0.1 µA there. The current mirrors multiply that by 800 into the pass device.
An rvt, 40 nm gain stage and mirror cut the error to 15 mV (tt) and 21 mV
(ff). A two-fin sink from ``ibias`` on the mirror input now takes one bias
branch off the gain-stage current before it reaches the mirror, so the floor
never reaches the pass gate. The error at 0.1 mA and 125 °C fell to 3.1 mV (tt)
and 4.4 mV (ff) in the same operating points, 0.5 mV when cold. The sink
costs nothing at the dropout limit, where the gain stage carries far more.

Ladder ends from the bias current
---------------------------------

``vlo`` now sits on a diode-connected 40-fin rvt device in series with 680 Ω,
and ``vhi`` is fed by a 30-fin copy of the beta-multiplier current through the
ladder string. The diode's gate voltage falls with temperature and the drop
across the resistor rises, so ``vlo`` stays within 0.395 to 0.411 V over the
corners and both temperature ends, at any ``vdd``. The span is set by the
beta-multiplier current times a resistor ratio, so it does not follow the
resistor corner, and it grows with temperature: 0.10 V at -40 °C and 0.135 to
0.162 V at 125 °C. The ring's gain per volt at 0.40 V falls by about the same
factor when hot, so the step in frequency stays near 0.37 % at the bottom of
every corner (estimated from scratch runs of a seven-stage copy of the ring).
The lower coarse segments are 160 Ω and 180 Ω against 230 Ω at the top for the
same reason.

The current source that feeds ``vhi`` has under 0.14 V of headroom at ss,
0.665 V, so the window top cannot reach the old 0.62 V without leaving
saturation. The ring's node capacitor was made smaller instead, so band 00
reaches 560 MHz at ss, 125 °C with ``vhi`` near 0.53 V.

Ladder top stops trap
---------------------

With the current-source top, ``vhi`` had only its wire load and diffusion,
and the ring bench stopped with a timestep too small on ``vhi`` in the first
nanosecond at ff, -40 °C. A 1 pF capacitor now sits on each ladder end in
``bias``.

Code sweep fails (open)
-----------------------

The 128 separate operating points are now one ``.dc`` sweep of a source whose
value is the code. At ff, -40 °C, with 0.24 mA drawn from ``vreg``, every
point needed gmin stepping and the sweep stopped at code 32 ("transient op
failed"). ``rshunt=1e12`` and ``rshunt=1e9`` moved the stop to codes 33 and
57. Without the dropout copy of the regulator it stopped at code 4. Code bits
that ramp over a quarter code, swept in quarter-code steps, stopped near code
6, and ``itl1=500 itl2=500`` still needed gmin stepping at each point. The
ladder and bias alone complete the sweep, but with gmin stepping at every
point. The sweep stopped at code 7 at tt as well, naming a code input node,
while a sweep over values that change no bit needed no gmin stepping. So a
change of code gives Newton no path to the next point in this circuit. This
is open. The supply bench is back to one operating point a code, with a 1 GΩ
shunt on every node. At ff, -40 °C each point still needs gmin stepping and
one code returns a false solution (``step_max_mv`` of 599 mV), so the step
figures at ff are not valid.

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
