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

Loop with the logic stops at 7.3 ns
-----------------------------------

With every tap net loaded, the whole core runs free, and the transistor loop
with the logic co-simulated through d_cosim runs for 7.3 ns at tt: the ring,
the x7 output (about 28 cycles), the injector's mark, sd_clk and the ladder
code all switch as expected. It then stops with a timestep too small and no
trouble node named, near a falling edge of the reference. With 0.01 fF from
every node to ground the same deck stopped at 4.6 ns instead. The cause is
open. The next runs to make are the loop with the logic's outputs held static
(to separate the event-driven bridges from the circuit) and with larger bridge
delays.

In the sign-off run at tt, with the preset the model bench settled to (band 01,
code 2093), the same loop deck ran to 25.1 ns before it stopped the same way.
