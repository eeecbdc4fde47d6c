Control logic failures
======================

Tracking limit cycle with whole-LSB steps
-----------------------------------------

With a step of one fractional LSB for every detector decision, the closed loop
in the logic testbench swung over 22 fractional LSBs peak to peak around its
target (1989 to 2011 for a target of 2000). The testbench ring removes 30 % of
the phase error at every injection, and the loop still carries about ten
reference cycles of delay through the detector retiming, the code handshake and
the phase settling. A bang-bang integrator overshoots by one step for every
cycle of delay, and the ladder filter in the real loop adds more.

The integrator now holds three bits below the 12-bit code, and the TRIM gain
field counts in eighths of a fractional LSB. At the reset gain of 2 the same
testbench swings over 9 LSBs (1996 to 2005) and settles within 0.02 LSB of the
target on average. The gain for the transistor loop must be chosen from the
model, once the ladder filter delay is known.

Preset lost at the start of a co-simulation
-------------------------------------------

Verilator does not see an edge on a reset input that is already low at its
first evaluation, so an asynchronous reset held from time zero left every flop
of the co-simulation model at zero until the first clock edge. The model is now
built with ``--x-initial-edge`` and the deck must hold ``preset`` high at time
zero. The preset band and code then appear one ``d_cosim`` delay after the start
(40 ps in the scratch deck). Before that, every output of ``d_cosim`` is low,
because the code model only evaluates the library after its first time step.

Plusargs do not reach the co-simulation model
---------------------------------------------

The shim that ``ngspice vlnggen`` links into the library creates its Verilator
context without arguments and ignores ``sim_args``, so ``$value$plusargs`` in
the wrapper would never find a value. The preset is therefore given as
parameters (``-GBAND``, ``-GCODE``, ``-GSD_STATE``, ``-GGAIN``) when the library
is built, and a new preset needs a new build of about 15 s.

Library named after a .v file
-----------------------------

``vlnggen`` takes the name of the library from the first argument that ends
in ``.v``. With only ``.sv`` sources it wrote ``.so`` into ``_obj_dir``. The
make rule links the wrapper into its build folder as ``loop_logic.v``, and
Verilator still reads it as SystemVerilog.

Calibration rejected a ring 0.4 % fast at the bottom of the slowest band
------------------------------------------------------------------------

In the logic testbench case ``calibration_fast_0.4_percent`` (200 MHz
reference, band 3 at code 0 running 0.4 % above twice the reference) the
code search ended at code 0x001 with a tap-phase error of 9 states and set
``cal_fail`` at 13.09 us without enabling injection. The second-order
modulator with its one-LSB dither swings from one code below its input to two
above, and at the bottom of the ladder the negative swings were clipped to
code 0. The mean ladder code for an input of 0x001 was 0.31 rather than 0.03,
so the ring could not get closer than 0.52 %. Within two steps of either end
of the ladder the modulator now runs first order without dither, its mean
follows its input there, and the search accepts the code. The acceptance
limit was also raised from 8 states over the 64-cycle window (0.446 %) to 9,
so every code within 0.5 % (8.96 states) is accepted and none beyond 0.56 %.

A ring 0.4 % off at the end of its range cannot lock
----------------------------------------------------

The calibration accepts a code within 0.5 % of the target, but the injection
removes at most beta times one stage delay a reference period, which holds a
frequency error of only about 0.21 %. A ring whose band ends 0.4 % short of
the target therefore slips with injection on, and tracking cannot help at the
ladder's rail. The logic sets ``cal_fail`` when no lock comes within its
timeout after injection starts (17.25 us in the case
``calibration_slow_0.4_percent``). The testbench asks at 0.4 % only that the
search accepts the code and that no lock is declared while the ring slips,
and at 0.6 % that ``cal_fail`` comes from the search alone with the output
never released.

A ring on frequency never reaches a tap state
---------------------------------------------

A ring placed exactly on twice the reference shows the same tap state at
every strobe, so a wait for the ring to drift to the injection null never
ends. The core model test hung this way before its waits were bounded. The
sequencer nudges the code up by a few fractional LSBs when the null does not
come within its wait, which covers the same case in the logic.

Watchdog tripped by a slow ring during the search
-------------------------------------------------

The first watchdog synchronised a toggle that moved on every reference edge
into ``ring_clk``. During the band search ``ring_clk`` can run at about half
the reference (band 3 against a 280 MHz reference), and the sampled toggle
then aliased into quiet runs longer than the limit. A behavioural run at a
373 MHz reference restarted the sequencer from every band search and never
calibrated. The toggle now moves on every second reference edge, and until
the output is released the quiet limit is seven ``ring_clk`` cycles instead
of four, which covers ``ring_clk`` from 0.3 to 3.5 times the reference.

False loss of reference as the ring domain left reset
-----------------------------------------------------

At a 163 MHz reference the watchdog raised ``lor`` for one cycle just after
the first mode check. The toggle had sat still for two reference periods
while the domain left reset, and the synchroniser added two more cycles, so
the quiet count reached its limit before the first move was seen. Counting
now starts at the first move after reset.

Clock released while the ring slipped
-------------------------------------

With the band's reach 0.4 % short of the target, the search accepted the code
(inside the 0.5 % limit), injection could not hold the ring, and the first
sequencer still released the output after a fixed tracking time. The output
then ran unlocked with ``monitor_error`` set. The sequencer now releases only
after the lock detector has seen a steady tap phase, and sets ``cal_fail``
when no lock comes within ``LOCK_TIMEOUT`` reference cycles.

Lock reported again after a short gap in the reference
------------------------------------------------------

``locked`` was first made as ``lock_ref && !lor``, an AND of the lock
detector's output in the ``ref_clk`` domain and the watchdog flag in the
``ring_clk`` domain. After a gap of three to five reference edges, ``lor``
rose once the reference was already back and fell on the first toggle that
the ring domain saw. The lock detector only learns of the loss through the
synchronised flag and trip toggle, three reference edges after ``lor`` rises,
so its old lock was still high when ``lor`` fell, and ``locked`` came back
for about 1.5 reference periods before it dropped and the loop locked again.
The logic bench cases ``gap_3`` to ``gap_5`` showed it in 10 of their 12 runs
over both toggle phases and both divider start states.

``locked`` is now a ``ring_clk`` register in the watchdog. It is cleared on
the edge that raises ``lor``. The lock detector's output crosses to it
through a toggle handshake together with the trip toggle as the reference
domain last saw it, and the lock counts only when that copy matches the
watchdog's own toggle. The detector drops its lock on the same edge that takes
in a trip, so a lock that arrives with a matching copy has been qualified
after the loss. ``STATUS.locked`` reads ``locked`` through a synchroniser
rather than the detector's output. Every gap of one to nine edges now passes
in the logic bench.

Lock reported before the release
--------------------------------

The lock detector qualifies lock in ``TRACK``, and its output crossed to
``locked`` whatever the sequencer did next. ``locked`` therefore rose during
the last mode check, eight or more reference cycles before ``mux_sel`` left
00, and it would have stayed high on a failed recheck until the ring_clk
domain was reset. A drop of the detector's lock also came through the toggle
handshake, which passes a change only after its acknowledge returns, so
``locked`` could lag a loss of qualification by up to ten ``ring_clk`` cycles.

The sequencer now has a ``running`` register that is high exactly in
``RUN``, together with ``mux_sel``. The level that crosses to the watchdog is
the detector's lock AND ``running``, through the handshake as before and also
through a plain two-flop synchroniser. ``locked`` needs both copies high, so it
rises only after the release and falls within three ``ring_clk`` edges of a
lost qualification, of any state but ``RUN`` and of ``lor``. The logic bench
checks in every case that ``locked`` never rises with the output off or the
lock unqualified and that it follows a loss within four reference edges, and
the case ``lock_status`` takes the loop out of lock by a phase jump, by
``CTRL.inj_off`` with the output still running, by injection turned on again
(through alignment, tracking and the mode check) and by a disable.

No loss of reference before the first mode check
------------------------------------------------

The watchdog shared the ring_clk domain's reset, which waits for a passing
mode check because a ring in a higher mode clocks that domain several times
too fast. A reference that was missing from reset, or stopped during the
supply wait or the mode check, therefore never raised ``lor``. Counting
``ring_clk`` from reset cannot serve. At the reset band and code ``ring_clk``
runs at 0.7 to 1.7 times the reference in the fundamental and up to about 12
times in mode 7, so a limit that a ring in mode 7 never reaches (25 quiet
cycles) takes up to 40 reference periods in the fundamental.

A second watchdog now runs on ``pclk``, which no ring mode can speed up. A
toggle moves on the first reference edge after reset and then on every
eighth, and ten quiet ``pclk`` cycles raise ``lor``, counted from reset so
that a reference that never starts is flagged too. This covers a ``pclk`` of
50 to 200 MHz. The ``pclk`` flag stands down once the ``ring_clk`` watchdog
has seen its first toggle, so after the first passing mode check the loss
delay is the one measured before (7.0 periods at most). Before that it is
up to 13 ``pclk`` cycles. In the cases ``reference_missing_from_reset`` and
``reference_lost_in_*`` it came 98 to 130 ns after the last edge over the
logic bench runs with a 100 MHz ``pclk`` (24.5 to 32.5 reference periods at
250 MHz), as the phase of ``pclk`` moved from run to run, which misses the
specification's eight periods.
No available clock is both fast enough for that and safe in every ring mode.

Behavioural core decided on every reference edge
------------------------------------------------

The detector in ``core_model`` made a fresh decision at every reference
edge and passed it to the logic one edge later. The detector as built is
strobed by its copy divider, so it decides on every second injected edge,
holds that decision, and its retiming flop passes each one twice. The core
now keeps the copy divider's state (``decision_start`` sets it at power-up),
decides on its rising edge only and retimes the held decision on every edge,
so a decision reaches the logic on the second and third edges after the one
it was made on, as in the transistor loop. ``slip_decision`` makes the copy
divider miss one edge, which holds one decision for three edges and moves the
pairing. With this and the later rise of ``locked``, lock from reset in the
logic bench moved by -0.26 to +0.04 us over the cold starts and preset modes
(11.206 us at most, 200 MHz x14). The cases ``decision_mispaired_0`` and
``decision_mispaired_1`` hold lock through four slips with the mean code
within 0.01 of a ladder code of its value before them.

Loss of reference flagged late during the search
------------------------------------------------

With the reference stopped in the band search, the code search, alignment,
tracking or the recheck, ``lor`` came 8.37 to 9.71 reference periods after
the last edge in 9 of the 10 cases ``lost_in_*`` (each state at 200 and
280 MHz, 5.75 periods in the band search at 200 MHz). Until the release the
watchdog counted seven quiet ``ring_clk`` cycles, and ``ring_clk`` runs at
0.7 to 1.6 times the reference during the search, while the strict limit of
four cycles waited for the release.

A second watchdog now counts ``sd_clk``, which runs at twice ``ring_clk`` and
so above the reference in every band, while the ring is measured. Its limit
follows the ring rate that it measures itself, the longest quiet run between
two moves of the reference toggle since the search began plus three cycles,
so the jump to the chosen band after the band search cannot trip it. A trip
restarts the sequencer as the ``ring_clk`` trip does. The ``ring_clk``
watchdog goes to its strict limit when the code search ends rather than at
the release, since the ring is then within 0.5 % of its target. The same
cases now give 3.33 to 7.00 periods (the recheck at 280 MHz is the worst, on
the strict ``ring_clk`` limit), and every case locks again after the return.
Over the whole logic bench the quiet run at a move came at most two cycles
short of the ``sd_clk`` limit.

Injection counted at the start of a case
----------------------------------------

The logic bench powered the behavioural core up in the same instant as it
asserted the reset. Where a reference edge fell in that instant, the core
could take it before the logic's reset reached ``inj_en`` and count one
injection of the case before. Thirteen cases started with one injection
counted, and ``reference_lost_in_mode_check`` failed its check that no
injection came while the reference was gone. The core now powers up a
picosecond after the reset.

Reference returned at another frequency never acquired
------------------------------------------------------

Locked at 280 MHz, the reference stopped and returned at 200 MHz. ``lor``
cleared, but the sequencer stayed in ``RUN`` on the frozen codes with the
output released and the ring 40 % from twice the new reference, and only a
disable brought it back. ``locked`` stayed low. The sequencer restarted on a
trip only in the search states, and ``RUN`` never measured the ring again.
The cases ``returned_280_to_200`` and ``returned_200_to_280`` failed this
way, with the ring 40.0 % and -28.6 % off.

A trip in ``RUN`` now holds the output, stops injection and tracking, keeps
the integrator's code and takes one meter reading on the frozen band and code
(state ``VERIFY``, 11). A reading within the calibration limit goes on to
alignment, tracking and the recheck, and any other reading starts over from
the mode check. In both cases the output is held two reference periods after
the return, ``locked`` rises once, with the new release, 10.64 us (to
200 MHz) and 8.12 us (to 280 MHz) after the return, and the ring settles
within 0.03 % of twice the new reference. A return at 250.5 or 249.5 MHz
after a lock at 250 MHz reads within the limit, aligns again on the frozen
codes and is released 2.96 or 1.16 us after the return, with the ring within
0.04 % of its new target. A reference that returns at its own frequency now
also holds the output, and the loop locks again on the
frozen band without a search, 1.16 to 1.48 us after the return in the cases
``lost_reference_*`` (0.76 to 0.85 us before) and within 1.35 us in the cases
``gap_*``.

Injection strength set by software alone
----------------------------------------

The strength was lowered by one step only when software set the TRIM bit for
a reference above 237 MHz. With TRIM at its reset value the logic bench cases
``strength_238_trim_008c`` and ``strength_280_trim_008c`` injected at strength 1
on every edge (407 and 449 edges), while the model bench measures beta at the
280 MHz end at strength 0.

The band and code that the search finds cannot place 237 MHz, because the ring
in one band and at one ``vreg`` runs 22 to 26 % slower at ss than at tt (band
00 from 0.40 to 0.48 V in the model bench's tuning). The logic now counts
reference edges over 256 ``pclk`` cycles, whose frequency is the parameter
``PCLK_KHZ`` (100 MHz by default), and takes the high range at 607 edges or
more. A window that saw ``lor`` is dropped, and the range is held while
injection is on, so a reference that sits at the split cannot move the
strength under a running loop. Alignment waits for the first reading, about
5.2 us after reset. The search outlasts it in every logic bench case and in
the lock-time runs on the tt, ss and ff tuning, and with both overrides set
alignment waits for it. TRIM bit 5 still forces the high range, and bit 10
takes the range from bit 5 alone. With TRIM at its reset value the cases at
200, 236, 238 and 280 MHz injected at strengths 1, 1, 0 and 0 on every edge,
and every other case of the logic bench injects at the strength of its own
reference.

Injection enabled up to 0.5 % off after a returned reference
------------------------------------------------------------

After a trip in ``RUN``, ``VERIFY`` accepted any reading within the calibration
limit and aligned on the frozen code. Locked at 280 MHz and returned at 279.44,
278.88 and 251.0 MHz (from 250 MHz), the ring stood 0.188, 0.456 and -0.337 %
off at the code that injection started on. At 0.188 % injection held a mean
phase error of 14.33 ps, and at the other two the ring slipped (mean errors of
540.9 and -344.3 ps over 64 edges). These runs left TRIM at its reset value,
so the 280 MHz cases injected at strength 1.

A reading that is not 0 now starts a binary search of the code on the frozen
band, over at least eight fractional LSBs for each tap state of the reading on
either side of the frozen code. A tap state is 1.4 to 4.6 fractional LSBs on
the ladder slopes of the ring at tt, ss and ff. The search ends at a reading
of 0 or at the last bit, and injection starts on the best code. In the cases
``return_error_*`` the ring was -0.001, 0.019 and 0.021 % off as injection
started, the mean phase error was -7.48, -5.63 and 1.58 ps against 14.0 to
15.6 ps for 0.1 %, and the loop locked 2.78, 2.83 and 3.61 us after the
return. The cases ``gap_*`` still lock within
1.9 us of the return.

Slow band flagged late during the band search
---------------------------------------------

The ``sd_clk`` watchdog's limit was the longest quiet run since the search
began, plus three. The band search measured every band, fastest first, so a
slow band was watched on the limit of the fastest. With band 11 slowed to
170 MHz at mid code (the ring at ss), a reference stopped in band 11 raised
``lor`` 16.02 periods after the last edge at 280 MHz and 12.65 periods at
200 MHz. Until two runs were in, a fixed limit of 10 quiet cycles applied,
which waits too long on a slow ring and trips on a ring above five times the
reference (band 00 at ff and -40 C against 200 MHz), where a trip restarts
the search.

The band search now ends at the first band below the target, since every
slower band is further off. The watchdog keeps the longest run of the band in
hand and of the band before, and in the band search it watches each band on
its own runs once two are in. The chosen band is one of the last two searched,
so from the code search on the limit covers both. No loss is flagged before
two runs are in, and the ``pclk`` watchdog stays up until then. In the cases
``slow_band_*`` the band search ends at band 01 against 280 MHz, where ``lor``
came 4.50 periods after the last edge, and against 200 MHz a reference lost in
band 11 raised it after 6.22 periods. In the case
``reference_lost_at_search_start`` (250 MHz) ``lor`` came 7.50 periods after
the last edge. The same bench with the reference stopped one edge later, at
200 and 280 MHz, gave 25.3 and 30.8 periods, from the ``pclk`` watchdog.

Loss missed at the end of the search
------------------------------------

With the reference stopped on the edge that entered alignment at 280 MHz,
``lor`` came 8.64 periods after the last edge. The ``sd_clk`` watchdog stood
down as the search ended, and the ``ring_clk`` watchdog still counted to its
loose limit because ``search_done`` had not yet crossed into its domain. The
``sd_clk`` watchdog now stays armed for four reference cycles after a search,
which freeze with the reference, and the same case gives 3.90 periods.
