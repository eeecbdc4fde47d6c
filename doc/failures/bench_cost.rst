Bench cost failures
===================

Injector bench over 240 CPU seconds a pair (open)
-------------------------------------------------

The injector bench took 727 to 913 CPU s a corner and temperature pair in the
clean-clone sign-off run, against 240 planned. Its control and injection runs
of 13 single injections, one a reference period, are most of it, and each run
is as long as the injections it holds. Three attempts were made.

1. Search runs from the settled supply. Every ring run now starts from the
   regulator's DC level at its code (ladder and regulator solved at DC first),
   the band comes from the two middle bands and at most one end band, the free
   runs read the ring after 0.5 ns instead of 1 ns, the first injection comes
   1.5 ns into the run instead of 2.5 ns, and the runs stop one ring period
   after the last injected fall with a fifth of a period to spare. The pass
   gate is no longer preset, so the retry of both runs from ``vreg`` alone
   went away. At tt, 125 °C the simulated time of a pair fell only from about
   295 ns to 283 ns, since the control and injection runs (48.5 and 67.9 ns
   at the two ends, each run twice) are 82 % of it.
2. ``chgtol`` 1e-16 in place of 1e-17, at the 3 ps step. At tt, 125 °C and the
   280 MHz end, with seven injections (0, ±0.9, ±2.6 and ±17.5 stage delays)
   from one start, no correction moved by more than 0.06 ps and no error by
   more than 0.31 ps inside the window (0.66 ps at the far point), while the
   runs took 30 % less CPU. The free ring ran 0.02 % slower. The bench takes
   1e-16 at tt only, since no run at ss or ff has shown the same. With both
   changes the bench took 3,294 CPU s at tt, 125 °C on a host busy with eight
   other simulations, where a control run at 1e-17 took about 1.3 times as long
   a nanosecond.
3. A 5 ps step at ``chgtol`` 1e-17 took 41 % less CPU on the free run but
   slowed the free ring by 0.17 % (3 ps a ring period), so it was not taken.

Fewer injections were not taken. Dropping the points at ±2.6 stage
delays leaves nine inside the window, and a null 0.46 stage delays late of the
guess (11.8 ps at ss, 125 °C) would then leave three on its late side, where
the analysis needs four.

Ring bench spends its steps on margins
--------------------------------------

Each point of the ring bench ran for a fixed time that covered four falls of
n0 at ss, 125 °C with 20 % to spare, at a 2 ps largest step. At ff, -40 °C a
point ran for about twice the time that it read. A point now stops once its
fourth fall is in, from the period of the falls it already has, and the
bottom-code points take 5 ps steps again, since only the top code needs
2 ps. At ff, -40 °C the bench took 332 CPU s against 1,032 for the fixed stops
at 2 ps, run side by side. The top-code figures did not move (1251.13 MHz in
band 00), and the bottom-code frequencies read 0.06 to 0.14 % low (354.505
against 354.719 MHz in band 11), which moved the least overlap from 99.8 to
100.1 %.

Free run too short at ss, -40 °C
--------------------------------

At ss, -40 °C the 200 MHz end picked band 01, whose bottom code runs near
240 MHz there, and its free run, sized for a ring no slower than 286 MHz,
held only two crossings of n0. A free run too short is now run again half as
long again, at most twice.

With that, the search at the 200 MHz end at ss, -40 °C ends in band 01 at
code 55, and its free run, which exited with an error in the clean-clone run
when it started from the pass gate of an unsettled ring run, runs at
401.3 MHz from the DC level of ``vreg`` alone. The control and injection runs
of that pair have not been run since.
