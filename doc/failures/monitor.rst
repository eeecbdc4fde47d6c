Monitor bench failures
======================

Two monitor benches were written for the resized ring, and neither is in this build. The first section covers the lighter one, and the notes after it were met with the first, a deck of the whole core (bias, ladder, regulator, ring, combiners, multiplexer, output buffer with 20 fF and the transistor prescaler).

Lighter bench on the resized ring
---------------------------------

A second monitor bench runs the supply chain, the ring with its tap loads,
both combiners, the shifters, ``mode_mux``, ``out_buffer`` into 20 fF, the
prescaler and the ``ring_clk`` divider, one run a band with x10 and then x14.
It counts both edges of ``mon_clk`` and ``ring_clk`` over four ring cycles in
each mode and replays those trains through ``monitor`` and ``gray_count`` in
Icarus for the 256-cycle reading. Its operating point is built in three runs
(supply chain and ring with n0 held, 0.3 ns of the whole path, then the
count), since the whole path's own operating point did not converge. On the
resized ring it read 0.3125 % at ss, and 100.2 % at tt and ff. In band 00 at
its lowest code (``vreg`` 0.407 V at tt, and 690.6 MHz at ff) the x7 combiner
stops after about 1.2 ns, because its slice windows of about 58 ps pull the
shared node only to 0.25 V, so ``mode_mux`` never enables x7 and ``clk_out``
stays low in x14. Every other band and mode counted exactly. The bench took
18 to 23 CPU minutes a corner against about 6, and it waits with the resized
ring, since its codes were chosen for that ring.

Run time far over the monitor's allocation
------------------------------------------

The first monitor deck ran band 00 of the whole core for 12 ns at tt in
786 CPU seconds, of which about 130 went to the operating point. The step
stayed near 2 ps on average with a 40 ps or a 5 ps maximum, since
``chgtol=1e-17`` shortens it at every ring, combiner and divider edge, so
the transient costs about 55 CPU seconds a nanosecond and 50 steps a ring
cycle cannot be reached. Two windows of eight ring cycles in each of the
four bands need close to 20 ring cycles a band, about 3 CPU hours a corner
against the 6 minutes that the CPU budget gives the monitor. The schedule
was cut to one settling cycle and one eight-cycle window in each mode, with
the mode switch inside the same run, so each band pays for one operating
point. The cost is still open.

Operating point with the regulator's bleed device
-------------------------------------------------

With the reference held low, direct Newton, dynamic gmin stepping and true
gmin stepping all fail at tt, reporting a singular matrix at the idle
detector's devices (``xcore.xbbpd``), and source stepping converges after
about 3,200 iterations (130 CPU seconds). After the bleed device was added
to the regulator's pass mirror, source stepping and the transient operating
point fail as well, with a timestep too small, in band 00 at tt. The same
deck with the regulator before that change converges. ``rshunt=1e12``,
``itl1=500``, a ``.nodeset`` of the bias and regulator nodes and an ``.ic``
on ``vreg`` and its decoupling node did not bring it back, and a flattened
core with a current standing in for the ring on ``vreg`` failed source
stepping even with the earlier regulator. The fix belongs to the regulator,
and the bench keeps the core as one instance.

Regulated supply drifting through the count
-------------------------------------------

The ring preset by ``.ic`` draws no current at the operating point, so
``vreg`` starts about 40 mV above its running value and the 200 pF
decoupling brings it down over tens of nanoseconds, slowing the ring by a
few percent through the run. The count does not depend on the drift, since
every window is laid between ring edges and shifted clear of the counted
edges at both ends. The printed ring frequency is the mean over the counted
windows, not the settled value.

Record name taken as a variable
-------------------------------

``wrdata monitor_band$band.txt`` wrote a file named ``monitor_band``,
because ngspice read ``$band.txt`` as one variable name. The name is now
built with ``{$band}``.

Codes chosen on a changing ring
-------------------------------

The band capacitors of ``ring_stage`` changed twice while the codes were
chosen (a 9 fF, a 4.5 fF and a 4 fF node capacitor). The tt codes come from
ring-only tuning runs with the 4 fF stage at codes 32 and 96. The ss and ff
codes are scaled from tuning runs of the 9 fF stage and are estimates until
the bench prints each band's frequency at those corners.

Combiner fault flagged after a runt on the reference
----------------------------------------------------

With the loop locked at 250 MHz in x14, one 100 ps runt on the reference set
``monitor_error``, and it stayed set until ``enable`` was cleared, though
``lor`` never rose. The monitor judged each count against fixed values (448
or 320, and 256 within one count) over 256 reference edges. The runt's extra
edge made the window one period short, so the ring counted 255 and the output
about 446, two below its fixed value. The logic bench case
``runt_while_locked_x14`` failed this way with that monitor.

The monitor now judges the ratio of its two counts. It flags a window where
4 times the output count differs from 7 (x14) or 5 (x10) times the ring count
by more than 11 or 9, which is one count of each at the window's ends, while a
dropped or doubled combiner edge moves it by 256. A window whose ring count is
more than one from 256 saw a runt or a gap in the reference and is dropped.
In the cases ``runt_while_locked_x14`` and ``runt_while_locked_x10``
``monitor_error`` now stays clear and the last windows read 448 and 256 (320
and 256), and the cases ``combiner_dropped_x10`` and ``combiner_doubled_x14``
still set it.
