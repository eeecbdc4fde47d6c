Bench cost failures
===================

Injection curve without a control run
-------------------------------------

Each injection curve took a free run that placed the reference edges, an
injection run and a control run (the same reference with injection off), the
last two as long as the 13 injections they hold. The control run is gone. The
comparison ran once at tt, 125 °C and the 280 MHz end (ring at 561.32 MHz,
25.45 ps a stage delay), on the injection and control runs of the injector
bench, with each method read from the same injection run. Errors and
corrections are in picoseconds, and the plan is in stage delays.

1. Correction as the injected ring period less the mean of the two periods
   either side. This failed by up to 21.1 ps, since part of every correction
   lands on the fall after the injected one, so neither neighbouring period
   runs free. Beta read 0.222 against 0.278 and the slope ratio 1.72 against
   1.12. The first injection, with one fall before it, could not be read.
2. Shift against a free run without the reference, read as before from one
   ring period ahead of the injected fall to one after it. Every correction
   was within 0.44 ps, and three of 13 differed by more than 0.3 ps (0.435,
   0.321 and 0.332 ps), because the reference's own disturbance through the
   receiver, about 2 ps over the run, is then taken for part of the
   injection. Beta read 0.284 and the self-shift 0.59 ps against 0.26 ps.
3. The same against a free run that takes the reference with injection off,
   its edges where the schedule planned them before they were placed on the
   free run's falls (0.8 to 10.9 ps from the injection run's edges here).
   Every correction was within 0.022 ps and every error within 0.026 ps of the
   control-run method, beta 0.2778 against 0.2780 and the null unmoved
   at 190.6 ps. This is the method the model and injector benches now use.
   The free run both places the edges and serves as the baseline, so each
   curve takes two runs in place of three.

+-------+--------------------+--------------------+--------------------+--------------------+
| Plan  | Control run        | Attempt 1          | Attempt 2          | Attempt 3          |
|       +----------+---------+----------+---------+----------+---------+----------+---------+
|       | error    | corr.   | error    | corr.   | error    | corr.   | error    | corr.   |
+=======+==========+=========+==========+=========+==========+=========+==========+=========+
| 0.0   | 175.31   | 5.16    | (none)   | (none)  | 175.36   | 5.29    | 175.32   | 5.17    |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 0.4   | 190.62   | -0.30   | 192.65   | -2.36   | 190.82   | -0.47   | 190.62   | -0.29   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -0.4  | 169.27   | 5.81    | 170.19   | 3.75    | 169.13   | 6.24    | 169.29   | 5.79    |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 0.9   | 211.16   | -5.72   | 210.98   | -5.32   | 211.24   | -5.85   | 211.15   | -5.70   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -0.9  | 159.51   | 8.66    | 161.04   | 5.12    | 159.46   | 8.98    | 159.52   | 8.64    |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 1.6   | 233.45   | -11.05  | 234.08   | -11.56  | 233.37   | -10.92  | 233.45   | -11.04  |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -1.6  | 142.13   | 14.16   | 144.68   | 7.10    | 142.17   | 14.27   | 142.13   | 14.16   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 2.6   | 264.27   | -16.20  | 266.66   | -18.81  | 264.18   | -15.91  | 264.27   | -16.19  |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -2.6  | 117.24   | 21.03   | 122.67   | 5.30    | 117.27   | 21.08   | 117.23   | 21.03   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 4.0   | 307.23   | -19.13  | 312.94   | -25.58  | 307.21   | -18.85  | 307.23   | -19.14  |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -4.0  | 86.02    | 24.46   | 93.37    | 3.37    | 86.01    | 24.52   | 86.02    | 24.47   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| 17.5  | 658.63   | 0.26    | 665.79   | -7.12   | 658.60   | 0.59    | 658.63   | 0.26    |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+
| -17.5 | 1551.22  | -0.00   | 1551.20  | 0.02    | 1551.21  | 0.14    | 1551.22  | -0.00   |
+-------+----------+---------+----------+---------+----------+---------+----------+---------+

The injector rows now read the model bench's curves at each corner's own
temperature, at strength 0 at 280 MHz and strength 1 at 200 MHz as the logic
sets them, with the 13-point plan of the injector bench and its analysis. The
injector bench runs only in ``make crossings``, at tt, -40 and 125 °C, ss,
-40 °C and ff, 125 °C (and at ff, 125 °C, 0.665 V).

Injector bench over 240 CPU seconds a pair
------------------------------------------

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

The bench has left the sign-off run. The model bench now gives the injector
rows from its own two injection runs at each end, and the injector bench runs
in ``make crossings`` at the other temperatures, where its free run with the
reference takes the control run's place.

Model bench with the injector rows
----------------------------------

At tt the model bench took 47.3 CPU minutes on this host, busy with three
other benches, of which 2,740 CPU s were block measurements. The injection
runs took 559 and 605 CPU s at 200 MHz (29 falls of a 400 MHz ring) and 451
and 454 CPU s at 280 MHz. The bench met ``lock_time`` (12.30 us),
``injection_bw_low`` and ``injection_bw_high`` (11.46 and 13.59 MHz) and
``tracking_bw`` (0.253 MHz). The 200 MHz end at strength 1 met every injector
row: beta 0.300, slope ratio 1.13, linear ranges 68.1 and 62.5 ps, windows 3.85
and 4.82 stage delays, no reversal, a self-shift of 1.71 ps and the null
-4.4 ps from the receiver and 6.5 stage delays.

The 280 MHz end at strength 0, at 25 °C, missed four rows. Its corrections
(error:correction in ps) were 81.8:+28.97, 111.0:+24.46, 135.5:+16.35,
156.3:+8.56, 172.0:+3.64, 183.3:+1.56, 195.0:-2.67, 208.7:-6.60, 228.4:-11.51,
258.7:-15.48 and 303.3:-18.06, with 0.59 and 0.19 ps at the self-shift points.
The correction falls by 4.2 ps between the two points nearest the null, so the
two-slope fit puts the null on the first late point (195.0 ps, 11.7 ps from the
receiver and 6.5 stage delays), the early slope near the null reads 0.153
against 0.364 late (ratio 2.38, beta 0.258), and the late side holds no point on
its own line (linear range 0). The same analysis on the injector bench's deck
at 125 °C read beta 0.278 and a ratio of 1.12, so the step near the null at
25 °C has not been run on the injector bench.

Supply transient past its rows
------------------------------

The supply bench's transient ran to 3.5 us, while its rows read the bias
settling within the first 1.2 us, and its dropout took a seventh run at ss.
The transient now stops at 1.2 us, which drops the code step, the dither and
the pulsed load that no row reads, and the dropout row reads the ss run at
125 °C. At tt, 125 °C the run took 86.3 s elapsed against 302.4 s. The
dropout read 35.53 mV in both, the bias settling 0.1948 against 0.1949 us, and
``vreg_error_mv`` 1.510 against 1.480 mV, since the pulsed load's idle switch no
longer hangs on vreg. The transient took 12,011 accepted time points. Whether the sign-off
run now shares the ss, 125 °C run between the dropout and the other rows has
not been seen in a run.

Detector path at a 5 ps step
----------------------------

The loop deck runs the same strobes at a 5 ps largest step, so the
``detector_path`` bench was run at 5 ps against its 2 ps at tt, 125 °C. The
zeros moved by far more than the 0.3 ps allowed, so the bench keeps 2 ps.

+------------------------------+---------+---------+
| Figure                       | 2 ps    | 5 ps    |
+==============================+=========+=========+
| zero, band 00, state 0 (ps)  | 0.594   | 2.024   |
+------------------------------+---------+---------+
| zero, band 00, state 1 (ps)  | 2.109   | 2.499   |
+------------------------------+---------+---------+
| zero, band 11, state 0 (ps)  | -0.339  | -1.144  |
+------------------------------+---------+---------+
| zero, band 11, state 1 (ps)  | 0.041   | 1.166   |
+------------------------------+---------+---------+
| zero less the null (ps)      | 2.109   | 2.499   |
+------------------------------+---------+---------+
| elapsed time (s)             | 735.6   | 581.6   |
+------------------------------+---------+---------+
| accepted time points         | 29,038  | 15,301  |
+------------------------------+---------+---------+
| rejected time points         | 1,245   | 3,165   |
+------------------------------+---------+---------+

The 5 ps run rejected 2.5 times as many points, so it saved only 21 % of the
time. Its ±20 ps probes read no sign error at this pair, as at 2 ps.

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

chgtol 1e-16 in the model bench's block runs
--------------------------------------------

The model bench took 33.2 CPU minutes at tt on this host with every ring and
injection run at a 5 ps step and ``chgtol`` 1e-17, of which 1,394 CPU s were
the four injection runs and 414 CPU s the twelve tuning runs. Each change
below was run as a whole model bench at tt and read against that run. A
change is taken only where no frequency moves by more than 0.02 % and no
injection correction or null by more than 0.3 ps. Three attempts were made,
and none is in this build.

1. ``chgtol`` 1e-16 on every ring and injection run of the bench. The
   tuning runs took 291 CPU s against 414 (20,010 accepted time points
   against 29,252), but the ring ran slower at 1e-16, by up to 0.25 % at the
   top code and by 0.01 % at the bottom code (table below). The fit then
   put the 400 MHz point at code 1847 against 1844 and the lock time at
   10.99 against 12.30 us.
2. ``chgtol`` 1e-16 on the injection runs only, the ring runs kept at
   1e-17, so both runs met the same codes (band 11 at 1844 and band 01 at
   2155). The four injection runs took 951 CPU s against 1,394 (56,410
   accepted time points against 83,032) and the bench 25.9 CPU minutes.
   At 200 MHz no correction moved by more than 0.13 ps, but the ring in the
   injection runs ran 0.046 % slower (399.883 against 400.067 MHz). At
   280 MHz the ring ran 0.14 % slower (560.236 against 561.027 MHz), the
   null moved from 187.9 to 188.5 ps, the slope ratio from 1.365 to 1.385
   and the correction at the self-shift point 17.5 stage delays late from
   -0.59 to -0.26 ps.
3. Tuning runs stopped on their third fall of n0, at ``chgtol`` 1e-17. The
   top point of band 00, which ran 7 ns, took 21.7 CPU s against 57.8 when
   stopped at 2.5 ns, but read 863.93 against 864.42 MHz (0.057 % slow),
   because ``vreg`` starts from the regulator's DC level at the ring's mean
   load and still settles over the first periods. Every other tuning run is
   already sized to its last fall from the point above it, so nothing is
   left to cut there.

A smaller largest step was not tried with 1e-16. The injection runs at 1e-16
averaged 4.5 ps a time point against 3.3 ps at 1e-17, so they already ride
the 5 ps cap, and a 3 ps cap would take back more points than 1e-16 saves.

+-----------------+--------------------+--------------------+----------+
| Band and code   | 1e-17 (MHz)        | 1e-16 (MHz)        | Change   |
+=================+====================+====================+==========+
| 00, 127         | 864.42             | 862.24             | -0.25 %  |
+-----------------+--------------------+--------------------+----------+
| 00, 64          | 645.60             | 644.26             | -0.21 %  |
+-----------------+--------------------+--------------------+----------+
| 00, 0           | 381.02             | 380.98             | -0.01 %  |
+-----------------+--------------------+--------------------+----------+
| 01, 127         | 744.22             | 742.96             | -0.17 %  |
+-----------------+--------------------+--------------------+----------+
| 01, 64          | 548.97             | 548.17             | -0.15 %  |
+-----------------+--------------------+--------------------+----------+
| 10, 127         | 645.09             | 644.18             | -0.14 %  |
+-----------------+--------------------+--------------------+----------+
| 11, 127         | 571.49             | 570.69             | -0.14 %  |
+-----------------+--------------------+--------------------+----------+
| 11, 64          | 416.77             | 416.55             | -0.05 %  |
+-----------------+--------------------+--------------------+----------+

The injection runs start at the ring's own start, and the first reference
edge comes after 6.7 % of each run (4.76 of 71.49 ns at 200 MHz, 3.43 of
51.05 ns at 280 MHz). The fall before the first injected one is read as its
baseline, so at most one ring period of that start could go.

Detector path at chgtol 1e-16
-----------------------------

The ``detector_path`` bench was run at tt, 125 °C with ``chgtol`` 1e-17 and
1e-16, both with the 200 MHz setting that searches for a ring near 400 MHz
(band 10, code 62 there). No zero moved by more than 0.1 ps there, but the
run at 1e-16 took only 9 % less time, since at 1e-17 the 2 ps step already
set most time points. At ss, -40 °C the band 00 zeros then read -1.84 and
-0.47 ps at 1e-16 against -2.93 and -0.91 ps at 1e-17, a move of 1.09 ps, so
the bench keeps 1e-17.

+------------------------------+----------+----------+----------+----------+
| Figure                       | tt, 125 °C          | ss, -40 °C          |
|                              +----------+----------+----------+----------+
|                              | 1e-17    | 1e-16    | 1e-17    | 1e-16    |
+==============================+==========+==========+==========+==========+
| zero, band 00, state 0 (ps)  | 0.594    | 0.548    | -2.934   | -1.845   |
+------------------------------+----------+----------+----------+----------+
| zero, band 00, state 1 (ps)  | 2.109    | 2.198    | -0.909   | -0.475   |
+------------------------------+----------+----------+----------+----------+
| zero, 400 MHz, state 0 (ps)  | -0.603   | -0.670   | -3.495   | -3.491   |
+------------------------------+----------+----------+----------+----------+
| zero, 400 MHz, state 1 (ps)  | -0.338   | -0.245   | -1.955   | -1.866   |
+------------------------------+----------+----------+----------+----------+
| null, band 00 (ps)           | -7.574   | -7.588   | -6.861   | -6.840   |
+------------------------------+----------+----------+----------+----------+
| null, 400 MHz (ps)           | -9.502   | -9.525   | -8.630   | -8.669   |
+------------------------------+----------+----------+----------+----------+
| ring, 400 MHz setting (MHz)  | 400.41   | 400.42   | 399.04   | 399.03   |
+------------------------------+----------+----------+----------+----------+
| sign errors                  | 0        | 0        | 0        | 0        |
+------------------------------+----------+----------+----------+----------+
| elapsed time (s)             | 598.0    | 543.7    | 690.9    | 645.2    |
+------------------------------+----------+----------+----------+----------+
| accepted time points         | 30,543   | 29,296   | 30,950   | 29,326   |
+------------------------------+----------+----------+----------+----------+
| rejected time points         | 1,666    | 89       | 2,211    | 76       |
+------------------------------+----------+----------+----------+----------+

The ``detector_sign`` row now reads the ±20 ps probes of ``detector_path``,
which run at trim code 4 in both divider states, as the detector bench's
decisions did. The detector bench has left the sign-off run. It runs in
``make crossings`` and at tt, ss and ff in ``make detector-bench``, which is
where its trim step and range are read.

The ring bench already stops each point on its fourth fall of n0, and the
mux deck reads its x5 period up to 7.3 ns of its 7.5 ns, so neither has time
to give back. Neither deck sets ``chgtol``, so both run at ngspice's default,
and 1e-16 would only add points.

Loop transistor run at chgtol 1e-16
-----------------------------------

The ten transistor cycles run at ``chgtol=1e-17``, the setting that let the
loop deck pass the detector's strobes. The same run at ``chgtol=1e-16`` was
repeated from the preset of a sign-off run of this build at tt (band 01,
code 2151, its operating point again found on the second start), to be held
within 0.5 ps of that run's errors in every cycle. It stopped with a
timestep too small at 5.92 ns after 157.8 CPU s, so no error could be
compared, and the loop deck keeps ``chgtol=1e-17``.

Loop bench with the core's free run
-----------------------------------

The loop bench now adds a 16 ns free run of the whole core ahead of the
transistor loop and runs one ngspice process at a time. At tt it took
49.4 CPU minutes on this host (ring points 207 s, injection curve 738 s,
core free run 663 s of which 160 s were two failed operating points, model
about 30 s, transistor loop 1,288 s), and at ss 39.6 (289, 603, 402, 25 and
1,019 s), against 44.6 and 39.0 in the last sign-off run. The transistor
loop ran 14 % and 16 % below that run's 1,499 and 1,211 s, now that no model
run goes beside it, but the free run more than takes that up. No ring run
can be dropped, since the ring points set the preset that the free run
starts from and the injection curve needs its own control run, so the bench
stays over the 30 CPU minutes asked of it.
