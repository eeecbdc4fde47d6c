Design review
=============

The plan was reviewed before any circuit was designed, and again by a second reading of the plan against the specification. Each fault below was shown with a failing case. The fix is carried in the design, and the last column names the run or test that covers it, or the part that will. A finding marked open has no covering run yet, and one marked partly has runs that cover only what they name.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The injection bandwidth grows with beta times the reference frequency. With beta free between 0.31 and 0.45 at every reference, the sampled loop gives 11.9 MHz at 200 MHz and 27.5 MHz at 280 MHz, so one bound is missed whatever the definition.
     - Blocks ``injection_bw_high`` or ``injection_bw_low``
     - The bandwidth is the -3 dB frequency of beta/(1-(1-beta)z^-1) at the reference rate. Beta is held to 0.268 to 0.357 for one setting. Injector fingers follow the band capacitance.
     - Partly. Model bench at tt in the clean-clone sign-off run (one finger unit, model fitted to that corner's transistor runs): beta 0.359 at 200 MHz and 0.262 at 280 MHz, injection bandwidth 13.7 to 14.4 MHz, both within 10 to 20 MHz. Injector bench at tt, 280 MHz: beta 0.270 with one unit and 0.427 with two. Open: the fingers do not follow the band, and ss and ff have no model (beta -0.200 at ss, the regulator's operating point at ff).
   * - R2
     - A 64-cycle count of ``ring_clk`` resolves 1.56 %, so calibration can end 1.56 % off, beyond what one injection pulse corrects, and the ``cal_fail`` decision at 0.5 % is set by quantisation.
     - Blocks ``lock_time``, ``lock``
     - The fractional ring phase from ``tap_sampler`` is added at both ends of each window, and each code step waits five ladder-filter time constants.
     - Partly. Logic bench on its behavioural core: every cold start at 200 and 280 MHz in both modes calibrates within 0.1 % and locks (7.7 to 13.8 us), a ring that reaches only to within 0.6 % sets ``cal_fail`` from the search with the output never released, and one within 0.4 % is accepted, slips and sets ``cal_fail`` after the lock timeout, since injection holds only about 0.21 % (logic failure notes). The model bench at tt runs the same logic from reset on the behavioural core set from that corner's block runs, and locks in 11.8 us at 200 MHz and 8.4 us at 280 MHz. No transistor run covers the search, and ss and ff have no model yet.
   * - R3
     - A ring that powers up in mode 7 makes ``ring_clk`` near 1.7 GHz, the watchdog trips during the bias wait, ``lor`` freezes the reference domain and the mode check never runs.
     - Blocks ``lock_time``, ``logic_bench``
     - Every ``ring_clk`` and ``sd_clk`` register, the watchdog included, is held in reset until the mode check passes. Before release a watchdog trip restarts the sequencer.
     - Logic bench: the ring preset in modes 3, 5 and 7 at 200 and 280 MHz locks under 20 us with no ``lor``, and a reference lost during the search restarts the sequencer when it returns. Behavioural core only.
   * - R4
     - An injector sized for beta under 0.45 cannot hold n0 against the stage that drives it, so ``ring_hold`` leaves n0 near 0.75 of ``vreg`` and a higher mode survives every restart.
     - Blocks ``lock_time`` from a higher mode
     - The stage driving n0 carries a gating device cut by ``ring_hold`` and a pull-down three times the stage drive. Every other stage carries the same devices, held on or off.
     - Ring hold bench at ss and ff, both temperatures, and at tt: n0 stays under 0.005 of vreg while held, and the ring restarts in the fundamental from modes 3, 5 and 7 (frequency ratio 0.9997 to 1.0000). Schematic.
   * - R5
     - Near threshold the tuning span of a band shrinks when hot, so bands sized at typical overlap by -4 to +1 % at 125 C.
     - Blocks ``band_overlap``
     - Spans and overlaps are sized at 125 C at both process corners.
     - Ring bench on the supply chain: least overlap 40.6 % at tt and 125 C, 41.1 % at ss and 125 C, 39.5 % at ff and 125 C. Schematic. The same bench shows the lowest frequency at ff above 400 MHz, which is open.
   * - R6
     - The ring runs at twice the reference, so the strobe meets a rising or a falling edge of ``tspc_div2`` depending on its start state. The detector sign is wrong in half the start-ups and after any one-period slip.
     - Blocks ``lock``, ``lock_time``, ``ref_spur``
     - The detector takes a second sample between the divider's edges and uses the exclusive OR of the two, so its decision does not depend on the divider's state.
     - Partly. Detector bench at tt, ss and ff: the sign is right at 20 ps early and 20 ps late from both divider start states. ``loop`` bench at tt (divider state of the operating point): ten transistor cycles locked with every decision outside the dead band of the right sign. The same ten cycles from the divider's other phase (``make loop-states``, reference one ring period later, divider high before every injected edge where the sign-off run had it low) also locked: phase error 30.0 ps falling to 15.5 ps, -0.6 ps after the step, settling at 5.5 ps, every decision late and of the right sign, spur -42.8 dBc. Open: both runs show the late sign only, since the 20 ps step left the edge inside the dead band.
   * - R7
     - Ring and tap buffers on ``vreg`` fed ``vdd`` blocks directly. At ff, -40 C, 0.735 V with ``vreg`` at 0.40 V, the divider's clocked PMOS never turns off.
     - Blocks ``mux_phase``, ``monitor_error``, ``lock`` at ff
     - A level shifter sized at ff with ``vreg`` at 0.40 V follows each combiner and feeds ``tspc_div2``, ``tap_sampler`` and ``sd_clk``.
     - Combiner bench at ff with vreg at 0.40 to 0.41 V: the x7 output runs at 4.04 GHz through its level shifter with 45.6 % duty. Divider bench at ff: the divider and prescaler divide at 4.5 GHz. Schematic.
   * - R8
     - A one-sided pull-down injector only advances late edges, so tracking parks the edge at the detector's zero, whose offset from the injection point moves by about 10 ps a stage over the reference range (-27 dBc at 25 ps).
     - Blocks ``ref_spur``, ``jitter``
     - The injector is two-sided: a bounded hold pulse keeps n0 high, then the pull-down follows. The detector is strobed from the injector's own pulse through a ``vreg`` replica.
     - Partly. Injector bench at tt, 280 MHz, one unit: a late edge is advanced by 12.0 ps and an edge just early of the null is delayed by 1.5 ps; with two units an edge 37 ps early is delayed by 15.3 ps and one 23 ps late is advanced by 9.4 ps. The null sits 131.5 ps after the reference in the ``loop`` bench's injection run at tt. The detector now samples n0's own tap through a strobe replica that passes a ring stage with the band capacitors, and in the ``loop`` bench at tt its decisions follow the error's sign outside 5 ps. Open: the zero against the null on the real-path bench, and 200 MHz.
   * - R9
     - A x7 period spans ten stage transitions and two buffer and slice paths, not five and one, so the worst of 20 seeds lands near 13.5 ps.
     - Blocks ``period_spread``, ``ref_spur``
     - Sigma per x7 period is budgeted at 1.7 ps (0.45 ps a transition, 0.6 ps a path). The spur row counts every multiple of the reference.
     - Open. The ``mismatch`` bench is not built yet.
   * - R10
     - A first-order sigma-delta clocked by the reference puts its lowest idle tone at f_ref/16, inside the injection bandwidth and above the ladder pole.
     - Jitter margin, the 3 ps stretch row
     - The sigma-delta runs on ``sd_clk`` from a ring tap, and the ladder step is at most 0.5 % of the ring frequency (7 bits).
     - Partly. The modulator is now second order with dither, and its largest tone below 25 MHz at a fraction near 1/32 lies 52.4 dB under one ladder step (sigma-delta tone test). The jitter estimate with the input swept over k/16 is not built.
   * - R11
     - The transistor loop holds about 1,460 BSIM-CMG devices, so the 0.6 us that tracking needs takes about an hour a corner. A short run from presets keeps the preset error as correction (0.1 % adds 3.6 ps). A fixed 256-cycle bias wait is shorter than bias and ``vreg`` settling.
     - Blocks ``ref_spur``, ``lock`` in CI, ``lock_time``
     - The ``loop`` bench runs about 30 reference cycles from the presets that the model settled to, within 0.02 %. The sequencer waits for ``vreg_ready``.
     - Partly. ``loop`` bench at tt: the ten transistor cycles took 2,301 CPU s (38.4 minutes) and the whole bench 62.5 CPU minutes, against 20 a corner planned, and the preset lay 0.002 % from 560 MHz. The run with the preset 0.1 % off (``make loop-offset``) failed its operating point at code 2087, so the spur's move is not measured (loop failure notes). The model bench's start-up run at tt shows ``vready`` rising 87.5 ns after the supply ramp starts, with ``vreg`` settled within 2 mV only from 362 ns, because the comparator follows ``vctl`` while the ladder charges. The mode check and the frequency meter's settling wait cover the gap at tt with little margin (supply failure notes). Open.

Cases from the second reading
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23
   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A band chosen once at 25 C with the code near one end runs out of range as the die heats. A band covering 400 to 600 MHz cold covers 468 to 600 MHz at 125 C, so a ring locked at 420 MHz on code 0 ends 11 % fast, far beyond what injection corrects.
     - Loses lock in use
     - The band search must choose the band whose code keeps margin for the whole temperature and supply range, and the band overlaps are sized for that margin. Model runs change the temperature after lock in both directions.
     - Partly. The band search keeps the band whose mid code lies nearest the target. Logic bench: with the behavioural core's temperature stepped by 1 % after lock in both directions, lock holds and the code follows (41.33 to 38.42 against 38.43 expected). No ngspice model run changes the temperature yet.
   * - S2
     - The calibration count reads pairs of ring cycles, and the taps give the phase only within one ring cycle. With a 280 MHz reference and the ring at 564.4 MHz, 64 reference cycles hold 129 ring cycles, and the count reads 128 in half the start phases, so a 0.78 % error passes as exact.
     - Blocks ``lock``, ``monitor_error`` indirectly
     - The calibration unwraps the tap phase every reference cycle once the count is within one, so no count at the window's ends needs resolving. The plan's fix, the ``tspc_div2`` state sampled with the taps, is not used.
     - The sequencer does not combine a count with the window ends. Once the ``ring_clk`` count is within one, it unwraps the tap phase at every reference cycle over the 64-cycle window, which resolves 0.056 % and leaves no count to resolve. Logic bench: every cold start ends within 0.1 % of twice the reference. Behavioural core only.
   * - S3
     - The injector held n0 high until the next reference edge. If the reference stops high, the hold never ends, the ring slows or stops, ``ring_clk`` stops and the watchdog never raises ``lor``.
     - Loses the free-running output on a lost reference
     - The hold is a pulse of five delay cells started by the reference edge, and the pull-down window follows it for three cells, so no reference level holds n0.
     - Injector bench at tt, strongest setting, injection enabled: with the reference stopped high and stopped low the ring period moved by 0.011 % and n0 kept toggling. Schematic.

Findings on the changed plan
----------------------------

The changes made while the blocks were first designed (the bounded hold pulse, the measured band span, the ladder ends on a divider of vdd, the combiner window chains, the sampler outside the core, the detector tap) were reviewed again against the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The pull-down now starts five delay cells (about 3.3 stage delays) after the reference edge, and the detector tap a32 leads n0 by three stages. The cells carry no band capacitors, so their delay against the ring stage moves with the band by about 0.57 stage delays (15 ps at 560 MHz, 20 ps at 400 MHz). One trim setting then leaves the detector zero 7 to 10 ps from the null, against 3 ps.
     - ``ref_spur``, detector zero target
     - Build the pulse chain from ring-stage replicas whose band capacitors follow the band, strobe from the hold pulse, and make the hold three replica stages to match a32.
     - Open. The detector zero has not yet been placed against the null on transistors.
   * - C2
     - The pull-down window is three cells, about two stage delays (51 to 71 ps). A ring left y off frequency sits at y T_ref / beta before each injection, so a late edge stays in the window only for y under beta/70: 0.38 % at beta 0.268, while calibration accepts 0.5 %. At 200 MHz, beta 0.268 and 0.45 % slow, the edge sits 84 ps late, past the window, and the ring slips.
     - ``lock_time``, ``model_agreement``
     - Widen the pull-down to at least 3.5 stage delays, search the fractional code bits with the sigma-delta running, and tighten the calibration acceptance. Give the model the finite capture window.
     - Open. The transistor loop starts from a model preset within 0.02 % and does not exercise this case.
   * - C3
     - With the ladder ends on a divider of vdd the vreg window moves with the supply: 0.42 V at the bottom at 0.735 V, 0.59 V at the top at 0.665 V. The ring then stays above 400 MHz at ff and tops out near 560 MHz at ss. The low end reaches 0.38 V, below the 0.40 V that the level shifters were sized for.
     - ``ring_fmin``, ``ring_fmax``
     - Take vhi and vlo from a reference that does not follow vdd, and size the shifters for the lowest vreg that remains.
     - Ring bench: fmin 416.5 and 445.5 MHz at ff, fmax 568.9 MHz at ss and 125 C. Open.
   * - C4
     - A span of 2.0 over 128 codes already averages 0.54 % a step, and the steepest step near 0.40 V is about 1 %, against the 0.5 % target. The integer code search can leave the ring about 0.5 % off, and one integrator gain gives a tracking bandwidth that changes about 3.3 times across the window.
     - ``dac_ladder`` step target, calibration, ``tracking_bw``
     - A 9-bit ladder, or non-uniform coarse segments, and the gain field in the register map with a safe reset value.
     - Open.
   * - C5
     - The x7 windows measure 4.0 to 4.8 stage delays against the three that the frequency plan allows, and the x5 windows 6.0 to 6.8 against five. At the wide end a slice lets go of the shared node 5 ps after its own edge, before the node has finished switching, so each edge finishes through another slice's path.
     - ``period_spread``
     - Take both window edges from ring nodes through the spare tap buffers (for x7 open on node k-2 and close on node k+1), so the window follows the stage delay in every band.
     - Open. The mismatch bench is not built.

Smaller points from the same reading: the filter pole from 30 kohm and 1.35 pF alone is 3.9 MHz and reaches 5.5 MHz at low resistance and capacitance unless the tap tree adds more than 2.2 kohm (the measured pole is 3.0 MHz at tt with the tree); the 0.2 ohm in series with the regulator's decoupling is there for the solver and sets no compensation; the lowest sigma-delta tone is sd_clk/32, 12.5 MHz at a 400 MHz ring rather than 25 MHz. The same reading found the mode-check thermometer test, the ring_hold restart and the stopped-reference behaviour sound.

Findings of the review of the first loop
----------------------------------------

The first landing was read as a design review, with a whole CI run and short runs of copies of its decks. Each finding's failing case is the one that review showed; the last column names the run or test of this design that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The detector sampled the divide-by-2 of tap a32, three stages ahead of n0, and was strobed through a replica of the same tap buffer, shifter and divider, so the divider path was compensated twice and the zero sat about 100 ps after the injector's null (tt, 280 MHz).
     - Blocks ``lock``
     - The detector samples the divide-by-2 of n0's own tap a0. The strobe starts from the first cell of the injector's chain and passes a ``ring_stage`` replica with the band capacitors, a tap buffer, the shifter and a divider, so the path is compensated once.
     - Partly. ``loop`` bench at tt (transistors, 280 MHz x14, band 01): over the last eight cycles the retimed decision had the sign of every phase error outside the 5 ps dead band and the integrator stepped the way each decision asked (the lock test), with the null at 131.5 ps. The real-path bench that prints the zero against the null (``detector_path``) is written but has no row and no recorded figures yet, and ss, ff, 200 MHz and the bands at each end of an overlap are open.
   * - L2
     - The regulator's pass device leaks more than the ring draws at 125 C, so ``vreg`` loses its low end hot.
     - Figures untrue, lock at ff hot
     - A pass device with low hot leakage, or a bleed mirrored from an off copy (R13, R19).
     - Open in this build. A two-fin sink from ``ibias`` at the regulator's gain-stage mirror input was designed, because the mirror chain multiplied the gain stage's 0.1 uA floor into the pass current. At 125 C and 0.1 mA on ``vreg`` it left ``vreg`` 3.1 mV (tt) and 4.4 mV (ff) above ``vctl``, against 282 and 302 mV. It is held back from this build because the transistor loop at tt lost lock with the resized ring (beta 0.719, the detector early in every cycle) (supply failure notes).
   * - L3
     - No device carries source and drain junction geometry, so every frequency is optimistic (a bare ring at ss fell from 550.9 to 451.5 MHz with it).
     - Figures untrue
     - Per-fin junction geometry on every device, derived once from the kit's layout rules.
     - Fixed. Every device carries source and drain junction geometry from the gate spacing and fin pitch, and each node capacitor lost the junctions on its node, so the loads stay those that the injector and detector were timed with. ``ring`` bench at every corner and both temperatures (runs outside CI): fmin at most 354.6 MHz, fmax at least 579.2 MHz, overlap at least 81.2 %. ``loop`` bench at tt: locked on the band test.
   * - L4
     - The ladder's ends follow ``vdd``, so the lowest frequency at ff stays above 400 MHz, and the steepest ladder step is about 1 %.
     - Misses ``ring_fmin``
     - Ladder ends from a reference that does not follow ``vdd``, resized bands, a step of at most 0.5 %, a band choice with code margin.
     - Open in this build. Ladder ends from the bias current and a threshold floor, shorter lower segments and resized bands met ``ring_fmin`` at ff (360.2 and 373.4 MHz) in the same sign-off run, and were held back from this build because the transistor loop at tt lost lock with the resized ring (beta 0.719, the detector early in every cycle). The logic's band search keeps the band whose mid code lies nearest the target, for the most code margin.
   * - L5
     - The injector's band ports were unused and the benches ran strength 0 and gain 1 against the logic's reset of strength 1 and gain 2, which gives 25.5 MHz.
     - Misses ``injection_bw_high`` at the reset setting
     - Windows timed by ``ring_stage`` replicas, beta set by a fixed fin ratio, the strength as a trim, benches at the reset values.
     - Open. A replica-timed injector with a fixed fin ratio and a trim was designed and not adopted (injector failure notes), and the benches still run one finger unit and gain 1.
   * - L6
     - The loop deck stopped with a timestep too small at 7.3 and 25.1 ns. ngspice's default ``chgtol`` never shortened the step, one 5 ps step crossed the whole second strobe, and kickback left Newton without a solution.
     - Blocks ``lock``
     - Every transistor deck of the loop bench runs at ``chgtol=1e-17`` and a 5 ps maximum step, the loop bench's ring and injection runs at the same control, and the second strobe is slowed through a weak inverter and 1.6 fF.
     - ``loop`` bench at tt in the clean-clone sign-off run: the ten-cycle deck reached its stop time in 2,301 CPU s with 14 output edges in every cycle. The check against a tighter step control (``make loop-tight``, ``chgtol=1e-18``) has not been run.
   * - L7
     - The model bench overwrote only tuning, ladder, pole and beta, so delays and the detector offset stayed placeholders at every corner, and figures were printed when the model had not locked.
     - Figures untrue
     - Every model parameter measured at the corner, placeholders in tests only, and the bench fails when the model does not lock, relock or replay.
     - Open in this build. A model rework that times the receiver and injector delays and the pulse width at the corner and stops when the model does not lock, relock or replay was written and tested, and held back with the resized ring (model failure notes).
   * - L8
     - Model and transistor recovery were measured differently.
     - ``model_agreement`` untrue
     - One definition for both.
     - Open in this build. One definition for both (a fit of e[k] = e_final + A r^k to the seven cycles after the step) gave 5.84 ns on transistors and 10.2 to 10.7 ns in the model on the recorded tt runs, so the gap lies in beta. It was held back with the model rework.
   * - L9
     - A deck that stopped early still wrote its record up to the stop and gave figures.
     - Figures untrue
     - Every run checks that its record reaches the stop time and holds the edges it expects.
     - Every transient of the model and loop benches is checked for its stop time and its edge counts. Unit tests: a record that stops early, one with no waveform, and an aborted ngspice run each fail.
   * - L10
     - Six of nine planted changes passed the whole suite (tracking bandwidth x2, the null's sign, filter pole x2, the power's sign, recovery error x2, ring frequency x2).
     - Tests untrue
     - A known-answer test for each measurement that a row reads.
     - Open in this build. Known-answer tests that catch each of the six planted changes were written with the held-back model rework.
   * - L11
     - The detector, divider and ring-hold benches print figures that no row holds.
     - A failure passes unseen
     - Rows for them in the project's configuration.
     - Open. The detector, divider and ring-hold benches still run on ideal ``vreg`` sources, so no row reads them yet (pending).
   * - L12
     - ``locked`` followed the enable bit.
     - Status untrue
     - A lock detector from a steady ``tap_sampler`` phase, or ``locked`` held at 0 and listed.
     - ``locked`` comes from the lock detector: the tap phase within one state for 128 reference cycles with tracking on. Logic bench (behavioural core): no lock is declared while a ring 1 % or 0.4 % off slips, and lock holds through register writes and a temperature step.
   * - L13
     - The first-order modulator's idle tone at a fraction of 1/32 lies at 12.5 to 17.5 MHz, inside the injection bandwidth.
     - Jitter
     - A modulator whose tones fall where the filter and loop reject them, with a test of the tone.
     - The modulator is a second-order MASH 1-1 with one LSB of fixed-seed dither, first order near the ladder's ends. Sigma-delta tone test: at a fraction near 1/32 and a 400 MHz ``sd_clk`` the largest tone below 25 MHz is 52.4 dB under one ladder step, where the first-order modulator gives 12.5 MHz at 24.1 dB and fails the same test.
   * - L14
     - CI took 52 minutes against 30, and the transistor loop at ``chgtol=1e-17`` costs about two CPU minutes a nanosecond.
     - CI time
     - Steps sized to each figure, one ladder sweep, the loop bench measuring only what it uses, independent runs side by side.
     - Partly. The ``loop`` bench measures only its preset, the 280 MHz injection and the ladder, runs the transistor cycles beside the injection and model runs, and keeps ngspice's truncation tolerance of 7 where XSPICE would cut it to 1. Its run at tt took 46 minutes (62.5 CPU minutes), the whole sign-off run 63 minutes on eight cores. The ring bench's steps, the ladder sweep and the dummy tap loads are open, next part.
   * - L15
     - Benches stood ideal ``vreg`` sources in for the supply chain, and the ring bench loaded its taps with lumped capacitors.
     - Figures untrue
     - Every figure that a row or the model reads comes from a bench on the real supply chain and loads.
     - Partly. The loop bench's ring and injection runs are on bias, ladder levels and regulator. A ring bench on the supply chain with the real slice and shifter inputs on the taps was written for the resized ring and held back with it. The ``mux``, ``combiner``, ``detector``, ``injector`` and ``ring_hold`` benches still use an ideal ``vreg``.
   * - L16
     - No pending row stood for the wire-load study, the crossing runs, the long settling run, the ``locked`` stand-in or the early ``sd_clk`` release.
     - Pending list incomplete
     - Each on the list until built.
     - The pending list carries the junction geometry, the supply chain, the wire-load study, the crossing runs, the long settling run, the real-path detector zero, the replica-timed injector, the model's placeholder delays and the detector, divider and ring-hold rows. The ``locked`` stand-in and the early ``sd_clk`` release are gone from the logic.
   * - L17
     - At ss the injector's window misses the edge (beta 0.034 at 200 MHz, -0.201 at 280 MHz).
     - Blocks ``lock`` at ss
     - Windows that follow the ring stage in every band and corner, and the capture range measured.
     - Open. The replica-timed injector pulls at ss (beta 0.332 at 280 MHz and 0.400 at 200 MHz) but reaches 0.490 at ff, and was not adopted (injector failure notes).
   * - L18
     - Four of the 128 ladder operating points fail at ff.
     - Blocks the model at ff
     - One ``.dc`` sweep that converges at every corner.
     - Open in this build. On the resized supply chain the ladder alone converged as one sweep at tt, ss and ff, and the ladder and regulator together stopped after a few codes cold.
   * - L19
     - ``locked`` counted edges and bounded the error, which injection alone satisfies for a dozen cycles whatever the tracking loop does.
     - Blocks an honest ``lock``
     - ``locked`` also requires that the detector's decision has the error's sign outside a 5 ps dead band, and that the integrator's code steps the way each decision asks. The integrator's total is brought out of the co-simulated logic for this.
     - Unit tests of the lock test with swapped decisions, a wrong-way and a doubled code step, 13 and 15 edges and a decision one cycle off (each gives 0), and the ``loop`` bench at tt (gives 1).

Faults of the plan found after the first loop
---------------------------------------------

Three findings of the review of the first loop were traced to the plan itself (R12 to R14), and a fresh reading of the changed plan found five more faults between its parts (R15 to R19). The plan carries each fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The detector sampled the divide-by-2 of a tap ahead of n0 and was strobed through a replica of the tap buffer, shifter and divider, so the divider path was compensated twice and the zero sat about 100 ps after the null at tt and 280 MHz.
     - Blocks ``lock``
     - The path is compensated once, with n0's own tap and a replica strobe.
     - Partly. The detector samples the divide-by-2 of n0's own tap a0, strobed through a ``ring_stage`` replica with the band capacitors, a tap buffer, the shifter and a divider, so the path is compensated once. The real-path bench that prints the zero against the null (``detector_path``) is written and no figure of it is recorded yet (pending ``detector_zero``).
   * - R13
     - The plan set the regulator's dropout but not its leakage, and a minimum-length pass device sized for dropout leaks more than the ring draws at 125 C.
     - Blocks ``ring_fmin``, ``lock`` hot
     - The pass device's hot leakage stays well under the ring's least current, or a bleed sinks it.
     - Open in this build. The regulator's gain stage sinking one bias branch at its mirror input (L2) fixed the hot floor and was held back with the resized ring.
   * - R14
     - The injector's pulse was timed by delay stages without the band capacitors, so its windows drift from the ring's stage delay by band and corner, and at ss the pull-down missed the edge.
     - Blocks ``lock`` at ss
     - Hold and pull-down windows timed by ``ring_stage`` replicas with the band capacitors, the pull-down at least 3.5 stage delays long.
     - Open. A replica-timed injector was designed and not adopted (pending ``injector_windows``, injector failure notes).
   * - R15
     - A tap three stages ahead of n0 is 107 ps ahead at 200 MHz and 76.5 ps at 280 MHz, while the divider and shifter keep their delay, so the zero moves about 13 ps over the reference range and 12 ps over corners.
     - Blocks ``ref_spur``
     - n0's own tap, and a replica strobe of the same path in the same supply domains.
     - Partly, as R12: n0's own tap and a replica strobe in the same supply domains are in the design, and the zero against the null at 200 and 280 MHz, in the bands at each end of an overlap and at every corner is not yet recorded.
   * - R16
     - The stage before n0 replaces the charge that the pull-down removes, so one injection corrects at most about beta times a stage delay. A code search that stops at 0.31 % slips, and a slipping ring balances early and late decisions.
     - Blocks ``lock_time``, ``lock``
     - The code search continues through the fractional bits to 0.1 %, lock is declared from a steady ``tap_sampler`` phase, and the lock range is measured on transistors.
     - Partly. The code search runs through all 12 bits and the lock detector needs a steady tap phase. Logic bench on its behavioural core (injection correcting at most beta times a stage delay): no lock while a ring 1 % or 0.4 % off slips, and the ring left 0.3 % off is pulled in by tracking. The lock range on transistors is measured only for the replica-timed injector that was not adopted (89 to 107 ps at tt).
   * - R17
     - With replica-timed windows beta is set by the fin ratio of pull-down to stage, so fingers that also follow the band scale beta by 1.8 across the bands.
     - Blocks ``injection_bw_low`` or ``injection_bw_high``
     - A fixed fin ratio, with the 2-bit strength as a trim.
     - Open. The replica-timed injector had a fixed fin ratio and a trim, and its beta still moved from 0.22 to 0.49 over the corners and by 1.4 between bands at tt.
   * - R18
     - With beta near 0.49 the pull-down nearly matches the stage's pull-up, and injection enabled on n0's high plateau cuts a pulse that starts mode 3.
     - Blocks ``lock_time``
     - Pull-down under half the stage's pull-up, injection enabled only near the null, and the mode check repeated before release.
     - Partly. The sequencer enables injection only with n0 within two tap states of the null and repeats the mode check before release. Logic bench: requests at thirteen tap states were enabled at states 5 to 9, with no higher mode started. The first injector's strongest setting is not yet held under half the stage's pull-up.
   * - R19
     - A resistor bleed sized for the hot leakage adds 0.23 mA at the slow corner, raising the dropout to about 52 mV and leaving the ring near 558 MHz.
     - Blocks ``ring_fmax`` at ss
     - The bleed is mirrored from an off copy of the pass device, so it follows the leakage. The leakage found was the gain stage's, multiplied by the mirror chain, and a sink of one bias branch at the gain stage's mirror input removes it with no bleed on ``vreg``.
     - Open in this build. The sink sits in the gain stage, not on ``vreg``, so it costs no dropout: 33.0 mV at tt and 30.5 mV at ff in operating points of the held-back chain. The slow corner's dropout is not measured.

Findings of the corners review
------------------------------

The logic and corners landings were read as a design review, with one whole CI run on a clean clone and operating points of single devices at three corners and three temperatures. Two of its findings were traced to the plan itself (R20 and R21). A finding marked lock stands between the loop and ``lock`` at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - Each side of the first injector was a current fighting the stage that holds n0, so the correction was a step reached within one transition: beta 0.27 and 0.43 for one and two units at tt, 0.22 to 0.49 over corners for the replica-timed attempt, early edges corrected about twice as much as late ones.
     - Blocks ``lock``, ``injection_bw_low``, ``injection_bw_high``
     - Phase-interpolating injection. The stage driving n0 is split into a ring branch and an injection branch of the same devices (5 of 16 n-channel and 8 of 24 p-channel fins, with two trim units), and the branch takes the reference edge for one window each period and the ring's previous edge, through a quarter-size replica of stage 33, otherwise. It is never tri-stated.
     - Partly. ``injector`` bench in the clean-clone sign-off run (schematic, real supply chain): beta at the null 0.264 to 0.300 at 280 MHz and 0.283 to 0.369 at 200 MHz against 0.29 to 0.33, with no figure at ss, -40 C (a free run exits with an error) or at 200 MHz at ff, 125 C (no null). The ``loop`` bench at tt locks on it (beta 0.278). Open (pending ``injector_*``, ``lock``).
   * - M2
     - The first injector's windows came from small cells whose delay followed process, supply and temperature on their own, so at ss and 280 MHz the window missed the edge (beta -0.20) and the null moved from 116 ps (ff) to 233 ps (ss) after the reference at 200 MHz.
     - Blocks ``lock`` at ss and ff
     - The select window and the injected edge come from a chain of ten quarter-size ``ring_stage`` copies with the band capacitors, so every delay in it is the ring's stage delay. The window runs from the first copy's fall to the tenth's rise, about nine stage delays around the edge at the sixth.
     - Partly. ``injector`` bench runs at tt and ss at 125 C and at ff, -40 C, before the clean-clone run: window 3.4 to 4.3 stage delays early and 4.5 to 4.9 late of the null, self-shift of edges outside it 0.24 to 0.84 ps. The null sits 5.6 to 11.8 ps from the receiver's delay plus 6.5 stage delays at 125 C, against 5 ps, because the select's pass gates add a delay that does not scale with the stage. Open (pending ``injector_null_280`` and ``injector_null_200``).
   * - M3
     - The first detector's strobe started four small cells ahead of the window and crossed three ``vdd`` stages, so its zero drifted an estimated 30 to 50 ps over the ``vreg`` range against 17 ps of trim, and with fast passives at ss the RC pulse never rose.
     - Blocks ``lock``, ``ref_spur``
     - The strobe starts at the injector's ``marker`` replica, which falls as n0 does at the null, and passes an exact copy of n0's path (tap buffer, shifter, divider). The strobe is the copy divider's own level, with no pulse width, so the detector decides on every second reference edge and holds the decision.
     - Partly. The marker is now a half-size copy of the split stage (P4). ``detector_path`` bench in the clean-clone sign-off run (schematic, real injector and supply chain): zero less null -2.93 to 2.11 ps wherever the injector has a null, at tt and ff in both settings and at ss in band 00. The band 11 setting at ss runs the ring at 157 to 166 MHz, where there is no null, and reads 72.5 to 116.7 ps (pending ``detector_zero``). ``detector`` bench: no sign error at any corner or temperature. Trim step 1.67 to 3.99 ps against 2 ps (pending ``detector_trim``). The ``loop`` bench at tt locks on it.
   * - M4
     - The regulator's gain stage leaked when hot and its two mirrors multiplied that by about 800 into the pass device, and the ladder's ends followed ``vdd``, so the lowest ring frequency at ff was 416.5 MHz at -40 C and 445.5 MHz at 125 C.
     - Blocks ``ring_fmin``, ``lock`` at ff
     - A 3-fin sink at the gain stage's mirror input takes its hot off current, ``vlo`` comes from an lvt diode carrying the bias current, and ``vhi`` from a copy of the bias current through a resistor string.
     - ``ring`` bench in the clean-clone sign-off run: lowest frequency 354.7 MHz at ff, -40 C and 333.1 MHz at ff, 125 C, highest 574.2 MHz at ss, 125 C. ``supply`` bench: ``vreg`` within 2.88 mV of ``vctl`` from 0.1 to 0.4 mA at every corner and both temperatures, dropout 39.2 mV at ss, 125 C.
   * - M5
     - The injection benches took beta from a two-point secant or from the convergence of one late start, with a control run whose reference never toggled, an ideal ``vreg`` and lumped tap loads, so a step-shaped transfer read anything from -0.2 to 1.3.
     - Blocks ``injection_bw_low``, ``injection_bw_high``
     - The ``injector`` bench places 13 single injections across the window on the real supply chain and tap loads, against a control run with the reference toggling and injection off, and prints both slopes, the linear range, the saturation, the null and the self-shift. The model bench fits beta and the null by one line through eleven points from both sides.
     - ``injector`` bench at tt, ss and ff (see M1). ``model`` bench at tt: beta 0.285 at 280 MHz and 0.293 at 200 MHz, injection bandwidth 11.1 to 15.1 MHz. Open at ss and ff in the model bench.
   * - M6
     - ``lock_typical`` was met on a netlist with no source and drain junction geometry, and the same loop lost lock with it.
     - Blocks ``lock``
     - Junction geometry on every device once the injector, detector and supply chain are repaired, with the ring and bands resized, and ``lock_typical`` and ``lock`` earned on that netlist.
     - Partly. With junction geometry on every device the loop locks at tt on the band test (``loop`` bench at tt, run outside CI), but the fitted lock test read unlocked there (rho 0.573 against 0.711), and ss and ff are not locked (pending ``lock``).
   * - M7
     - The clean-clone CI used about 310 core-minutes on eight cores with the ss and ff command benches stopping early, and about 570 with every corner running, against 200.
     - Blocks CI on a two-core machine
     - Block measurement of three short ring runs a band and one injection curve, ``save`` of the vectors that are read, the ring bench reading two settled periods a point, and the injection bench started from the settled supply.
     - Partly. The ring bench stops each point at its fourth fall of n0, with 5 ps steps at the bottom code, at 0.32 of its former CPU at ff, -40 C run side by side. The injector bench shares the model's helpers, starts every ring run from the regulator's DC level and takes ``chgtol=1e-16`` at tt, where it moved corrections by at most 0.06 ps, for about 26 % less CPU there. The injector bench is still over its 4 CPU minutes a pair (pending ``injector_bench``). The bench core-minutes of the clean-clone sign-off run are in the README.
   * - M8
     - After a gap of three to five reference edges ``lor`` rose once the reference was back and fell on the first toggle, and ``locked``, made as ``lock_ref && !lor``, went high for about 1.5 periods on the detector's old lock.
     - False ``locked`` after a short reference gap
     - ``locked`` is a ``ring_clk`` register cleared on the edge that raises ``lor``, set only by a lock that was qualified after the latest trip.
     - ``logic`` bench: 36 gap cases (1 to 9 missing edges, both phases of the watchdog's toggle, both divide-by-2 start states), no ``locked`` before requalification and never with ``lor``. Behavioural core. The same cases fail 10 times on the former logic.
   * - M9
     - The mux bench ran on an ideal ``vreg`` fixed for each corner.
     - Figures untrue for ``mux_phase``
     - ``vreg`` from bias, ladder and regulator at the code that puts the ring at 560 MHz, found within the bench.
     - Open. A version of the bench on bias, ladder, regulator and the real ring, with the band and code for 560 MHz found by short ring runs inside the deck, met ``mux_phase`` at every corner and both temperatures (44.9 % worst, tt, 125 C, ``signoff sim`` at each corner), but its search read the first half period 1 to 4 % slow and it cost about eight times the ideal bench, so the bench in CI stays on the ideal ``vreg`` (pending ``mux_supply``).

Faults of the plan found at the corners review
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - The plan's two-sided injector fought the stage that holds n0, so its correction was a step of a few picoseconds rather than a fraction of the error (M1).
     - Blocks ``lock``, ``injection_bw_low``, ``injection_bw_high``
     - Phase-interpolating injection, with beta the injection branch's fin share on both edges.
     - As M1.
   * - R21
     - The plan budgeted 20 core-minutes a corner for the loop bench and 8 for the model bench, but both measure every block again at each corner (M7).
     - Blocks CI on a two-core machine
     - Block measurement of at most 5 core-minutes a corner, ten transistor cycles of at most 25, the budget table carrying the measured figures.
     - As M7.

Faults found during the corner repairs
--------------------------------------

Two faults came to light while the corners review's findings were repaired.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The ready comparator's output could not fall below its input pair's tail, which rises with ``vctl``, so ``vready`` fell once ``vctl`` passed 0.54 to 0.58 V and the sequencer would restart at the upper codes.
     - Blocks ``lock_time`` at the upper codes
     - Both input currents are copied onto one node and the ``vreg`` side pulls it down through a 2:1 mirror, so the trip does not depend on the output's swing.
     - ``supply`` bench: no drop of ``vready`` over all 128 codes at every corner and both temperatures, trip 21 to 40 mV under ``vctl``.
   * - T2
     - The detector was first wired to the injector's ``edge``, which rises one stage before n0 falls, so its zero sat 17.7 ps early of the null and every decision came out late.
     - Blocks ``lock_typical``
     - A seventh replica, ``marker``, falls with n0 at the null and strobes the detector, with its node capacitor set so the zero meets the null at tt.
     - ``loop`` bench at tt: locked, every decision outside the dead band of the right sign.

Findings on the plan as built
-----------------------------

The plan as built (split stage, replica chain and marker, detector on every second edge, supply chain, registered ``locked``) was reviewed again against the specification alone, by arithmetic and without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Strength 00 gives fin shares of 5/16 (n) and 8/24 (p). If beta lies 1 to 15 % above the share, as a trial on ideal sources found, beta reaches 0.36 to 0.38 and the bandwidth at 280 MHz exceeds 20 MHz. Setting 01 adds only one p fin, so the reference bit hardly moves the early slope.
     - ``injection_bw_high`` at 280 MHz
     - Re-cut the shares so the strongest expected beta above 237 MHz stays under 0.357 and the weakest below it over 0.268, with the bit switching both polarities.
     - Open. On the transistors beta lies under the share: 0.275 to 0.288 at 280 MHz (``injector`` bench at tt, ss and ff) and 15.1 MHz at most (``model`` bench at tt), so the bound is not reached where measured. The bit's effect is not yet measured on its own.
   * - P2
     - The ladder's top stops near 0.608 V at ss, where the ring gains 0.05 to 0.18 % a millivolt, so the top of band 00 could fall short of 560 MHz.
     - ``ring_fmax``, ``lock`` at ss
     - Give the top current source compliance to 0.62 V at ss, or resize the bands.
     - ``ring`` bench at ss, 125 C in the clean-clone sign-off run: 574.2 MHz at the top code, met with 2.5 % of margin.
   * - P3
     - The ladder's bottom is 0.358 V, below the 0.40 V for which the level shifters were sized, and the wider window makes a ladder step up to 2.47 mV.
     - ``lock`` and ``monitor_error`` at ff, ladder step target
     - Size and bench the shifters down to 0.35 V at ff, both temperatures, and recheck the step against the span.
     - Open. No bench holds the shifters at 0.358 V.
   * - P4
     - The marker's node capacitor of 0.25 fF sets the detector's zero on the null at tt, and the part it removes scales with the stage delay and the band, so the zero can move 3 to 5 ps between 280 and 200 MHz and 4 ps more between bands.
     - Detector zero target, ``ref_spur``
     - A marker built as a copy of the split stage with its band capacitors and pass-gate loading, and a centred 4-bit trim.
     - Partly. ``spice/injector.sp``: the marker is a half-size copy of the split stage, its ring branch on a copy of n34 from q5 and its injection branch on ``edge`` through a held-on pass gate. On an ideal ``vreg`` it falls 0.94 to 1.46 ps after n0 at the null at tt, ss and ff at both temperatures. ``detector_path`` is within 3 ps wherever a null exists. Open: the band 11 setting at ss has no null, the detector's own aperture compensation leans -3.8 to +1.6 ps, and the trim is still the 3-bit one (pending ``detector_zero``, ``detector_trim``).
   * - P5
     - The replica ``r34`` adds a quarter-stage gate to n33 and drives the branch gates from a quarter-size node, so stages 32 and 34 run slow by an estimated 1.3 to 2.0 ps, a large part of the period-spread margin.
     - ``period_spread``
     - An equal dummy load on every node, or ``r34`` sized to its load, with the delay from ``r34`` to n34 measured at every corner and band.
     - Open. The mismatch bench is not built.
   * - P6
     - One line through eleven points across about 35 ps either side of the null reads a lower beta than the slope at the null wherever the correction flattens beyond 15 ps, which would slow the model's recovery by up to about 28 %.
     - ``model_agreement``
     - Fit beta within 15 ps of the null, with separate early and late slopes, and give the model the large-signal points as a table.
     - Open. The loop bench logs both slopes and the slope through the null beside the line's beta.
   * - P7
     - ``locked`` is set by the lock detector before the last mode check and the release, so it is high while ``clk_out`` is still off, and it is not cleared when a register write takes the loop out of lock.
     - Wrong lock status
     - Set ``locked`` only when released and qualified, and clear it on any loss of qualification, any sequencer state but released, and ``lor``.
     - ``logic`` bench, every case: ``locked`` never rises with the output off or the lock unqualified, and falls within four reference edges of a lost qualification or a held output. Case ``lock_status`` covers a phase jump, an ``inj_off`` write, injection on again and a disable. The lock-time runs of the ``model`` bench fail on a ``locked`` that rises before the release. Behavioural core.
   * - P8
     - The watchdog is held in reset until the mode check passes, so a reference missing from reset or lost during the supply wait or the mode check never raises ``lor``, and the sequencer waits.
     - ``loss_of_reference`` before release
     - A watchdog that runs before the mode check from a clock that is safe in any ring mode, with a logic bench case.
     - Partly. ``logic`` bench cases ``reference_missing_from_reset``, ``reference_lost_in_supply_wait`` (also with the ring in mode 7) and ``reference_lost_in_mode_check``: ``lor`` comes from the ``pclk`` watchdog in 100 to 120 ns at a 100 MHz ``pclk`` and lock follows within 8.8 us of the return. The preset-mode cases raise no ``lor``. The eight-period bound before the first mode check is missed (pending ``lor_before_check``).
   * - P9
     - The behavioural core of the logic bench and of the lock-time runs still decides on every reference edge, while the detector as built decides on every second and holds the decision.
     - ``lock_time``, ``logic_bench``
     - The same held decision in the behavioural core as in the model, with a bench case of a mispaired decision.
     - ``model/core_model.sv`` decides on the copy divider's rising edge and holds the decision. The core model test checks decisions on every second strobe, seen two and three strobes later, and one slip. ``logic`` bench cases ``decision_mispaired_0`` and ``decision_mispaired_1`` hold lock through four slips. ``model`` bench at tt: lock_time 12.30 us.

Findings on the changed logic and marker
----------------------------------------

The marker copied from the split stage, the ``pclk`` watchdog and the gated ``locked`` were reviewed against the specification alone, from the datasheet and without simulation. The reading of Q1 took the detector zero at ss from the datasheet's earlier measured table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - The marker's match to n0 was shown on an ideal ``vreg`` only, and it copies neither the divider's clock-to-output nor the sense amplifier's own delay. A zero 15 to 18 ps late at ss would decide late errors of 5 to 15 ps with the wrong sign, and no single trim code serves tt and ss together.
     - ``lock`` at ss, ``detector_zero``
     - Copy the divider and sense amplifier input delay into the strobe path, or compare a buffered n0 level, and run ``detector_path`` at every corner, the crossings and doubled wire loads.
     - Partly. ``detector_path`` on the real supply chain with the new marker reads -2.93 to 2.11 ps wherever a null exists, -2.93 to -0.38 ps at ss in band 00 (clean-clone sign-off run). The band 11 setting at ss has no null, and the crossings and doubled wire loads were not run (pending ``detector_zero``, ``crossings``, ``wire_loads``).
   * - Q2
     - Before the first mode check only the ``pclk`` watchdog flags a lost reference, and 10 ``pclk`` cycles with a synchroniser take 50 to 60 ns at 200 MHz and 200 to 240 ns at 50 MHz, against 28.6 ns (eight periods at 280 MHz).
     - ``loss_of_reference`` before the mode check
     - Clock the early watchdog from a small free-running oscillator in the core, or a reference-retriggered timer whose spread over corners fits between the longest tolerated gap and 28.6 ns.
     - Open (pending ``lor_before_check``).
   * - Q3
     - The ``ref_clk`` domain learns of a loss only by sampling ``lor`` after the reference returns, and ``lor`` falls about three ``ring_clk`` edges later, so a runt first edge or an unlucky phase can hide the loss from the lock detector, which then keeps or regains lock without a new qualification.
     - ``locked`` after a loss, ``logic_bench``
     - Carry the loss into ``ref_clk`` as an event held until acknowledged through the handshake, with bench cases that sweep the return phase and start with a runt.
     - Open. The logic bench covers both phases of the watchdog's toggle and both divider states, but no swept return phase or runt first edge.
   * - Q4
     - The integrator samples ``early`` on the same ``ref_clk`` edge that clocks the retiming flop, which holds only while the logic's clock arrives before the flop's clock-to-output. A clock tree after the flow can reverse that at ss, and nothing times the path.
     - ``lock`` at every corner
     - Take ``early`` on the edge after it has settled, or on the falling edge, and constrain the core-to-logic boundary in the flow.
     - Open. The OpenROAD flow is not built (pending ``logic_flow``).
   * - Q5
     - The plan does not say what clocks the copy divider that gates the strobe. A copy of the ring divider clocked from the ring can move its level inside the strobe in one start parity, making a runt strobe or a decision in the wrong cycle.
     - ``lock`` (strobe in every second cycle, never twice in one)
     - Derive the gate from the reference and state its set-up margin at slow and cold, with the dynamic divider shown to hold its state at fast, hot and low supply.
     - Partly. The ``detector`` and ``detector_path`` benches run both divider states at every corner and both temperatures, and the loop's lock test checks one strobe in every second cycle. No bench sweeps the gate's phase against the marker or runs at the crossings.
   * - Q6
     - The ``pclk`` watchdog is armed only from reset to the first toggle of the ``ring_clk`` watchdog, so a loss after a ``vready`` drop restarts the sequence is never flagged, and a stopped ``pclk`` can hold ``lor`` high and stall the start-up.
     - ``loss_of_reference``, start-up
     - Re-arm the early watchdog whenever the sequencer re-enters VREG or the ``ring_clk`` domain is reset, and clear its flag from the reference side.
     - Open.
   * - Q7
     - The detector decides on every second reference edge, at the injected n0 fall, so half the injections get no comparison and the compared edge has already been pulled by beta, while the specification has the divided ring compared with the reference before each injection.
     - Detection scheme of the specification
     - Decide before every injection with the strobe a set-up time ahead of the injected edge, and recheck Q4 for decisions every cycle.
     - Open. The model and the loop's lock test carry the held decision every second edge, and the tracking bandwidth is met at tt and ss with it.

Findings of the review of the corner repairs
--------------------------------------------

The three landings that built the phase-interpolating injector, the marker-strobed detector and the new supply chain were read against the specification, with one clean-clone sign-off run (SIGNOFF OPEN, 12 of the 24 rows met, 101 minutes), a free-ring run at tt and ring runs at ss with and without junction geometry.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - In the free ring at tt, band 01, stage 34 takes 28.8 and 30.9 ps against 24.1 and 26.6 ps for every other stage, 8.6 ps a ring cycle over the mean, because ``r34`` is a quarter-size replica driving 16 gate fins through the select's pass gates, and its gates load n33. The pattern repeats every ring cycle and gives a spur near -32 dBc.
     - ``ref_spur_stretch``, ``period_spread``
     - The branch's previous-edge driver is sized for its load, and n33 is loaded like every other node.
     - Open. The ``ring`` bench prints stage 34's rise plus fall delay less the mean of the other stages (row ``split_stage_delay``): 14.06 and 14.99 ps at tt, 18.30 and 19.40 ps at ss, 10.88 and 11.77 ps at ff at code 0 (ring bench at each corner, schematic). Three repairs read 6.47, 6.60 and 3.65 ps at tt at worst and move the null by about 17 ps, so none is in this build (ring failure notes, pending ``split_stage_delay``).
   * - N2
     - At ss, 125 C, 200 MHz, strength 1, the early and late slopes are 0.278 and 0.185, because trim unit 1 is a pull-up only and the late correction rides on an overloaded ``edge``.
     - ``injection_bw_low``, ``lock`` at ss
     - Each trim unit has both polarities in the fixed unit's 8:5 ratio, and the branch gates are driven by a stage sized for them.
     - Open. The trim units are not changed (pending ``injection_bw_low``, ``injector_*``).
   * - N3
     - With source and drain geometry on every ring, tap-buffer and replica device, the ring at ss, 125 C, band 00, top code runs at 524.6 MHz against 573.7 MHz without it, so ``ring_fmax`` fails.
     - ``ring_fmax``, every transistor row
     - Junction geometry on every device in the same change that resizes the node, band, replica and marker capacitors.
     - Fixed as to the geometry. Each node capacitor lost the junctions on its node (ring node 9 to 7.6 fF, replica node 2.25 to 0.6 fF, ``edge`` 2.25 to 0.45 fF, marker 4.2 to 3.45 fF, detector plates and trim units likewise), keeping each node's load, so ``ring_fmax`` holds 579.2 MHz at ss, 125 C, a margin of 3.4 % against the 5 % asked (``ring`` bench, runs outside CI; ring failure notes).
   * - N4
     - At ss, 125 C the ladder spans 0.359 to 0.606 V, below the shifters' 0.40 V, and at ff the whole core holds ``vreg`` 1 to 2 mV below the ring-only runs that set the preset, which is the ff walk.
     - ``lock`` at ff, ``detector_zero`` at ss
     - A threshold floor on the ladder's bottom, the preset on the core's own load (N7), and the detector and injector settings near 400 MHz at every corner.
     - Partly. No threshold floor is built. The detector and injector rows of the ``model`` bench run near 400 MHz at every corner, and ``detector_path`` now searches the band and code that put the ring near 400 MHz at each corner for its 200 MHz setting: without junctions every setting has a null and the zero lies within -2.93 to 2.12 ps but for -3.49 ps at ss, -40 C (pending ``detector_zero``).
   * - N5
     - The null moved 18 ps from tt to ss at 560 MHz, and the marker matches it only through hand-set capacitors whose time constants scale differently with ``vreg`` and temperature.
     - ``lock``, ``detector_zero``
     - The first replica takes a ``vreg``-level edge, and the marker copies ``gate0``'s pass-gate-to-load ratio and input skew.
     - Open. The first replica still takes the receiver's edge, and with junction geometry the marker's pass gate carries 0.14 fF of diffusion against about 0.23 fF in the branch's ratio; the zero reads 2.55 and 5.28 ps from the null at tt (``detector_path`` at tt, run outside CI; pending ``detector_zero``).
   * - N6
     - A ring with injection off, 0.01 % fast, passes the lock test under the bench's stimulus, and a loop with beta 0.3 started 54 ps late fails it, because the test checks an error band and decision signs but never that injection corrects anything.
     - Blocks ``lock``, ``lock_typical``
     - Lock is a first-order fit of the ten cycle errors whose pole matches one less the measured injection slope, whose fixed point lies within 6 ps of the null, and toward which every cycle far from it moves.
     - Open. The fitted lock test with its measurement tests, read ahead of each injection with the reference stepped 35 ps earlier, read locked at tt (rho 0.677 against 0.710) and ss (0.750 against 0.696) without junctions, but unlocked at tt with junction geometry (rho 0.573 against 0.711), so the build keeps the band test, which the review shows too weak (loop failure notes, three attempts, pending ``lock``).
   * - N7
     - At ff the error walks late from 20 to 81 ps, and at ss the reference was placed for a null of 183.8 ps where the corner's injection run found 201.9 ps.
     - Blocks ``lock`` at ss and ff
     - The preset and the start of ``vreg`` from a settled free run of the whole core on its own load, the injection run first, and the reference placed from the null it measured.
     - Open. The core's free-run preset and the placement on the measured null ran with the fitted test at tt and ss, where the preset moved the code by at most 3 and the drift stayed within 0.015 %, but at ff the core's free run found no operating point at five starts, and the flow leaves the build with the fitted test (loop failure notes).
   * - N8
     - The 20 ps late start and the 20 ps early step leave about 3 ps to recover at tt against about 2 ps of cycle noise, and the two sides use different estimators, so a perfect loop reads within 20 % only 43 % of the time.
     - ``model_agreement``
     - One estimator on both sides (tau = -T_ref / ln rho from the lock fit), the model driven with the transistor run's own stimulus and the corner's two-sided curve, a 30 to 40 ps step, and the spur read ahead of the step.
     - Open. The recovery from one fit with the model on the corner's early and late slopes read 20.2 % at tt and 7.6 % at ss without junctions and 41.8 % at tt with them, and is not in this build (pending ``model_agreement``).
   * - N9
     - The model's delays and detector offset come from placeholders, so its null sits near 76 ps against 184 to 202 ps measured, and beta is measured at strength 0 while the logic sets strength 1 below 237 MHz.
     - ``model_agreement``, ``injection_bw_low``
     - Every delay and the detector offset timed from that corner's runs, and beta measured at the logic's strength at each reference end.
     - Partly. The ``model`` bench measures beta at the strength the logic sets at each reference end (1 at 200 MHz, 0 at 280 MHz) and runs the model at those strengths, and each range takes its own end's beta. The delays and the detector offset are still placeholders: a run of the whole core that times them failed its operating point inside the model bench and costs 8 to 10 CPU minutes a bench and corner (model failure notes, pending ``model_delays``).
   * - N10
     - The README's injector rows named every corner but came from an earlier build, and the loop bench's preset error was the model's settled code, not the code the transistors ran.
     - Wrong figures in the documents
     - Each figure names the run of this build that made it, and a figure that no run of this build read is marked so or removed.
     - The README, datasheet and pending list name the run behind each figure, and figures that no run of this build read are marked so.
   * - N11
     - The last three clean-clone runs took 98 to 112 of CI's 120 minutes, and with the injector bench run to its end the sign-off run is about 930 core-minutes at the slow host speed.
     - Blocks every landing
     - Injection curves from one transient an end with no control run, the injector's second temperature in ``make crossings``, ``detector_path`` at a 5 ps step, a shorter supply transient, one ngspice process a bench.
     - Partly. The injector bench is out of the sign-off run (its rows read the ``model`` bench's curves at each corner's own temperature, its second temperature in ``make crossings``), the injection runs need no control run beside the free run, the supply transient stops after the bias window and the dropout shares the ss, 125 C run, and each command bench runs one ngspice process at a time. The detector bench left the sign-off run, since ``detector_sign`` reads the 20 ps probes of ``detector_path``. Reading the curve against the free periods either side missed by up to 21.1 ps, ``detector_path`` at 5 ps moved zeros by up to 1.43 ps, and ``chgtol`` 1e-16 moved a figure past its check in every bench tried, so these stay as they were (bench-cost failure notes, pending ``bench_cost``).
   * - N12
     - Locked at 250 MHz x14, one 100 ps runt on the reference sets ``monitor_error`` until ``enable`` is cleared, because the monitor judges fixed counts for each 256 reference edges.
     - Wrong ``monitor_error``
     - The monitor judges the ratio of its counts and drops a window whose reference count is off.
     - ``logic`` bench cases ``runt_while_locked_x14`` and ``runt_while_locked_x10``: ``monitor_error`` stays clear, and the dropped and doubled edge cases still set it. Behavioural core.
   * - N13
     - With the reference stopped at 280 MHz during the search, ``lor`` comes 8.3 to 12.9 reference periods after the last edge, because the watchdog counts ``ring_clk``, which runs at 0.72 to 1.57 of the reference there.
     - ``loss_of_reference`` during the search
     - Count on a clock known to be faster than the reference in every search state, with a limit scaled from the measured ring rate.
     - ``logic`` bench cases ``lost_in_*`` in each search state at 200 and 280 MHz: ``lor`` in 3.3 to 7.0 reference periods. Behavioural core. The ``sd_clk`` watchdog's limit follows the runs it measured in the band it watches (V4), and with band 11 slowed to 170 MHz ``lor`` came within 4.5 periods at 280 MHz and 6.2 at 200 MHz.
   * - N14
     - Lost at 280 MHz and returned at 200 MHz, the reference leaves the sequencer in RUN on frozen codes with the output released and the ring 40 % off.
     - Wrong output after a reference change
     - After a trip in RUN the output is held when ``lor`` clears, one meter reading is taken, and the loop aligns again within the calibration limit or searches from the start.
     - ``logic`` bench cases ``returned_280.0_to_200.0`` and ``returned_200.0_to_280.0`` (output held, fresh search, locked 10.6 and 8.1 us after the return) and ``returned_250.0_to_250.5`` and ``returned_250.0_to_249.5`` (aligned on the frozen codes). ``locked`` rises once, after the new release. Behavioural core.

Faults of the plan found at the review of the corner repairs
------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R22
     - The plan gave the injection branch a replica of the stage before for the ring's own edge without sizing it for the branch's gates, which makes stage 34 slow on every edge (N1).
     - ``ref_spur_stretch``, ``period_spread``
     - The previous-edge driver is sized for its load, n33 is loaded like every node, and each trim unit has both polarities (N2).
     - As N1 and N2.
   * - R23
     - The plan's budget of 200 core-minutes and 30 minutes on eight cores cannot hold at the host speed that CI has met in every recent run (N11).
     - Blocks every landing
     - A ceiling of 300 core-minutes and 45 minutes on eight cores in CI's own run, aiming at 30, with the cost cuts of N11 and a bench table in counts that do not depend on the host.
     - As N11.
   * - R24
     - The plan defined lock in the ten transistor cycles by an error band and decision signs, which a ring with no injection passes (N6), and compared the recovery on a step that the start transient cancels (N8).
     - Blocks ``lock``, ``model_agreement``
     - Lock and recovery from one first-order fit of the cycle errors on both sides.
     - As N6 and N8.

Findings on the changed injection benches and logic
---------------------------------------------------

The injection curves read against a free run, the injector rows on the model bench, the range-held beta, one ngspice process a bench and the logic's monitor, search watchdog and VERIFY state were reviewed against the specification alone, from the plan and a list of the changes, without simulation.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The injection plan holds one point a side within 15 ps of the null (0.4 stage delays is 10.2 ps at 560 MHz and 14.3 ps at 400 MHz), so beta and the linear range rest on a single point a side, and a 0.3 ps difference of edge timing between the two runs moves beta by about 0.03 against a 0.04 window. If errors were read from the plan, each earlier correction would also shift the later points.
     - Injector rows, injection bandwidth
     - Read each error from the run's own falls, and add at least four points a side within 15 ps at 2 to 3 ps spacing.
     - Partly. ``single_injections`` reads each error from the free fall plus the shift one ring period earlier, so earlier corrections are taken in (model tests on a synthetic ring). The grid near the null is not densified (pending ``injector_*``).
   * - V2
     - The strength is lowered by the TRIM bit "reference above 237 MHz", which software sets, so with the bit at its reset value the 280 MHz end runs at strength 1, where beta would be about 0.376 and the bandwidth 21.4 MHz, while the bench measures that end at strength 0.
     - ``injection_bw_high``, ``injection_bw_low``
     - State the strength selection for the integrator and measure both ends at the strength that the reset value gives, or measure beta at 237 MHz with both settings.
     - Fixed. The logic counts reference edges over 2.56 us of ``pclk`` and lowers the strength above 237 MHz, with ``TRIM`` bit 5 only forcing the high range. Logic bench cases ``strength_*``: the reset value gives strength 1 at 200 and 236 MHz and 0 at 238 and 280 MHz on every injected edge, and every case checks the strength of its range.
   * - V3
     - Two runs an end with one ngspice process at a time make the model bench about 88 core-minutes a corner, over the 45-minute budget.
     - CI time
     - Shorten the free run to the injection points and re-budget from accepted time points.
     - Partly. The clean-clone run took 71 minutes and 420 core-minutes, with the model bench at 35.5 to 50.7 CPU minutes a corner (README bench table, pending ``bench_cost``).
   * - V4
     - At ss in band 11 the ring can run near 170 MHz, so ``sd_clk`` is slower than a 280 MHz reference during the band search, and the starting limit of 10 quiet cycles takes about 15 reference periods.
     - ``loss_of_reference`` during the search
     - Set the limit from the ratio that the meter measured at the current band and code, with no blind starting limit.
     - Fixed. The limit follows the quiet runs that the watchdog has measured in the band it watches, with no blind starting limit, and the ``pclk`` watchdog stays armed until it has seen two runs. Logic bench cases ``slow_band_*`` with band 11 at 170 MHz: ``lor`` within 4.5 periods at 280 MHz and 6.2 at 200 MHz.
   * - V5
     - VERIFY accepts a returned reference within the 0.5 % calibration limit, where injection must hold a steady error of about 60 ps at 280 MHz until tracking has caught up, outside the linear range.
     - ``ref_spur``, lock after a returned reference
     - Step the code to within 0.1 % before ALIGN enables injection.
     - Fixed. VERIFY goes straight to ALIGN only on a reading of 0 and otherwise searches the code near the frozen one. Logic bench cases ``return_error_*``: returns 0.2 % and 0.4 % off met injection with the ring within 0.021 % and a mean phase error of -7.5 to 1.6 ps. A code that reads one tap state off is within 0.11 %, slightly over the 0.1 % asked (logic failure notes).
   * - V6
     - A window of the monitor in VERIFY, before release or across a x5 to x7 switch would compare an output count of 0 or 384 against 256 ring counts.
     - ``monitor_error``
     - Judge only windows that lie wholly in RUN with one mode.
     - As built, the monitor runs only while the output is released and drops a window that saw a loss or a change of mode (``rtl/monitor.sv``). Logic bench case ``mode_switch`` switches from x10 to x14 and back inside one window and across window ends, and ``monitor_error`` stays clear.
   * - V7
     - The band test of the lock criterion passes a ring with injection held off at a 0.02 % preset error, and nothing else checks the model against the transistors' recovery.
     - ``lock``, ``model_agreement``
     - Require each cycle beyond 10 ps to shrink by one less the measured beta, within 0.1, and keep the agreement row pending until the fit exists.
     - As N6 and N8 (pending ``lock``, ``model_agreement``).
   * - V8
     - The preset comes from ring-only runs, while the core's other blocks load ``vreg`` too, and 1 mV of ``vreg`` moves the ring by about 0.3 %, a drift of about 11 ps a period.
     - ``lock``, ``ref_spur``
     - Take the preset and the start of ``vreg`` from a settled free run of the whole core.
     - As N4 and N7 (pending ``lock``).

Regulator loop
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Uncompensated regulator: phase margin -26.1 to 6.3 degrees at tt, ``vreg`` oscillating near 2 mV peak to peak when cold.
     - Blocks the regulated supply
     - Pass ratio 32, lag compensation at the amplifier output.
     - Row ``regulator_phase_margin``, ``supply`` bench.

Findings on the changed regulator
---------------------------------

The compensated regulator and its loop-gain measurement were reviewed against the specification and the changed block description alone, with the reviewer's own ngspice decks of the regulator on an ideal bias current and ideal passives. The ready comparator's circuit was not in that description.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - Dropout at 3 mA, ss, 0.665 V, 125 C, is 54.3 mV with an ideal 11.6 uA into the 4-fin tail, and 57.1 mV with that current 30 % low, because the amplifier output cannot fall below its tail and the gate drive runs out of current first.
     - ``regulator_dropout``
     - A gate drive that swings close to the rails, and dropout read at both temperature ends.
     - Partly. ``supply`` bench on the real bias cell: 40.3 mV at ss, 125 C, within the row. The dependence on the bias current is open.
   * - W2
     - A comparator of ``vsense`` against ``vctl`` with no designed offset is decided by mismatch once the loop settles, so ``vready`` may never rise or may chatter.
     - ``lock_time``
     - Trip at least five offset sigmas below ``vctl``, with hysteresis, checked over mismatch seeds.
     - Partly. The comparator's inputs are skewed one fin to four and its copies two to one, which puts the trip 21 to 40 mV below ``vctl`` (supply failure notes), and ``ready_drops`` is 0 at every corner in the ``supply`` bench. Its 1-fin slvt input alone has a 15 mV threshold sigma, and no mismatch run covers it (open).
   * - W3
     - The regulation and phase-margin rows stop at 0.4 mA, the ring's current, while every block on ``vreg`` loads it. At ff, 0.665 V, -40 C with resistors 20 % high and capacitors 10 % high the margin falls to 42.3 degrees at 2 mA.
     - ``regulator_phase_margin``, ``vreg_error``
     - Budget the whole ``vreg`` current at each corner and hold both rows at it.
     - Partly. Loop-gain decks outside the bench at every corner at -40 and 125 C, codes 0 and 127, 0.6 and 1 mA: at least 67.2 degrees. The whole core's ``vreg`` current at each corner is not yet budgeted (open).
   * - W4
     - The amplifier's input offset sigma is about 6.4 mV (15 mV over the root of 16 on each input, and the loads), so about 43 % of seeds would miss 5 mV, and the ``vreg`` window moves by up to 19 mV at three sigma.
     - ``vreg_error`` with mismatch, ``band_overlap``
     - State the 5 mV row for nominal devices and carry the offset in the ring range.
     - Open. ``vreg_error`` is run without mismatch, as the specification holds mismatch to the period-spread bench, and the frequency loop takes up the offset. No ring run moves ``vreg`` by 19 mV.
