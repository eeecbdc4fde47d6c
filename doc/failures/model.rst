Behavioural loop model failures
===============================

Each note records a failure met while the behavioural loop model was brought up at 280 MHz x14 with the placeholder parameters in ``model/placeholder.json``. Figures come from ``python3 model/loop.py`` (model, placeholder parameters) unless another run is named.

Tracking loop lost lock with a whole-LSB integrator step
--------------------------------------------------------

What failed
   With the first tracking integrator, which stepped the 12-bit code by ``GAIN`` = 2 whole LSBs a reference cycle, the model locked for about 0.3 µs and then slipped cycles. The ring phase ran away and ``vreg`` fell by about 35 mV.

Cause
   A bang-bang loop overshoots by one step for every cycle of delay around it. The ladder pole (3 MHz, about 15 reference cycles), the toggle handshake and the retiming flop add up to roughly 20 cycles. With the placeholder tuning gain of 1.5 % per mV and a 1.7 mV ladder step, one 12-bit LSB moves the ring by 0.08 %, so the limit cycle reached a few percent of the ring frequency. The phase error before injection is about 2δ/β ring cycles for a fractional frequency error δ, and this went beyond the range that the injection can hold.

Fix
   The integrator carries three bits below the code LSB, so ``GAIN`` counts eighths of an LSB. The model runs with ``GAIN`` = 1 by default (``--gain``).

Limit cycle of the bang-bang loop exceeds the lock bound at GAIN = 2
---------------------------------------------------------------------

What failed
   With ``GAIN`` = 2 (a quarter LSB a cycle, the wrapper's default) the model stays locked, but the phase error at injection swings by 27 ps peak over the last 64 cycles. It crosses the 25 ps lock bound, so the lock time reads 1.8 µs and the error never settles within 10 % of a 50 ps phase step (``python3 model/loop.py --gain 2``).

Cause
   The limit cycle amplitude is proportional to the step. Note that the placeholder ladder step is 2.55 % of the ring frequency, five times the 0.5 % that the architecture allows, and the limit cycle shrinks in proportion with a ladder that meets it.

Fix
   ``GAIN`` = 1 gives a 13 ps peak. The final gain must be chosen with the measured tuning gain and ladder step.

Preset code misses 0.02 % when the ring is 25 % off
---------------------------------------------------

What failed
   With every tuning point scaled by 0.8 or 1.25 (``--quick`` runs on the scaled placeholder files), the settled 12-bit code puts the free-running ring 0.024 % and 0.035 % from 560 MHz. The transistor loop needs its preset within 0.02 %.

Cause
   One 12-bit LSB is 0.08 % with the placeholder ladder, so rounding the settled code can leave up to 0.04 %.

Fix
   None in the model. A ladder step of at most 0.5 % makes the LSB 0.016 % and the rounding error at most 0.008 %. The run prints ``code_lsb_pct`` so that this can be checked at each corner.

Ring phase moved backwards during an injection pulse
----------------------------------------------------

What failed
   The ring edge extraction, which inverts the phase record, found the phase decreasing at a few points near the start of the lock run and stopped.

Cause
   The injection pull is ``-ln(1 - beta) / pulse_width`` times ``sin(2 pi phase) / 2 pi``. With beta 0.3 and a 51 ps pulse its peak is about twice the ring frequency, so at a phase error near a quarter cycle the pulse holds the phase back for a moment. A pulse that holds node n0 is expected to do this.

Fix
   The edge of each ring cycle is taken at the first time the phase passes the whole cycle (a running maximum of the phase is inverted).

Logic model built by two runs at once
-------------------------------------

What failed
   A build of the Verilator logic model failed with a missing ``loop_logic.so`` while another build of the same make target was running in ``build/logic``.

Cause
   Both builds shared the work folder, which the recipe removes first.

Fix
   The model builds each preset into a folder of its own, ``build/model/logic/<preset>/``, through the ``LOGIC_SO`` variable of ``mk/logic.mk``.

Open: replay of the logic state
-------------------------------

The wrapper brings out only the dithered 7-bit ladder code, so the 12-bit code and the ΣΔ state are rebuilt in Python from the recorded decisions and checked against that code at every ``sd_clk`` edge (``replay_match``). The match is 1.0 in the nominal lock run and 0.98 in a run started 1 % fast with the ÷2 started high, where a carry now and then lands one ``sd_clk`` cycle away from the replay. The cause has not been found, so the ΣΔ state preset can be off by that much.

Model changes held back
-----------------------

What failed
   A rework of the model bench was written and tested: one recovery constant for the model and the transistors (a least-squares fit of e[k] = e_final + A r^k to the seven cycles after the step, tau = -T_ref / ln r), the ladder as one ``.dc`` sweep of the code and the regulator as one sweep of ``vctl``, the receiver and injector delays and the pulse width timed in the 280 MHz injection run, a bench that stops when the model does not lock, relock or replay, and known-answer tests that catch each of the six planted changes of the review of the first loop. On the recorded tt runs the one definition gave 5.84 ns on transistors against 10.2 to 10.7 ns in the model.

Cause
   The sweeps give the preset search another ladder table, so the transistor loop at tt would start from another code, and a code 0.1 % from the last lock had already failed its operating point. The gap in the recovery constants lies in beta: the 280 MHz injection run fits 0.266 over errors from 45 ps down to 1 ps, while the transistor loop decays as a beta of 0.38 to 0.46 would.

Fix
   Held back from this build, so that the transistor loop at tt runs from the preset of its last lock. It comes in with the resized ring, once the loop locks there.

Single injections read one ring cycle after the injected edge
-------------------------------------------------------------

What failed
   A first injection curve for the ``model`` bench injected on every second ring cycle with the reference stepped between injections, and read each correction from the n0 fall one ring cycle after the injected one. At tt and 200 MHz it put the null at 151.8 ps, where the converging injection run of the same bench gave 140.1 ps.

Cause
   An injection keeps moving the ring for more than one cycle. After an edge met 57 ps early, the next uninjected fall came a further 13 ps late, so a correction read one cycle on is not the lasting one, and the next injection starts from a ring that is still moving.

Fix
   The injection run converges on the null in two blocks of injections, one from each side, with every injection reading the error of the next injected fall (``model`` bench, tt: null 133.1 ps at 280 MHz and 139.8 ps at 200 MHz, against 133.1 and 140.1 ps from the single converging run that the bench made before).

Injection curve pulled to one side of the null
----------------------------------------------

What failed
   At 200 MHz the ring run near 400 MHz gave 399.545 MHz, and the injection run found only one point on the early side of the null, so the bench stopped (``model`` bench, tt).

Cause
   With the reference at its own period, a ring 0.11 % slow falls 5.7 ps behind every reference period. Both blocks then converge on the point where the correction cancels that drift, about 15 ps from the null.

Fix
   The injection run's reference edges come every two periods of the free ring as measured in its ring run, so the blocks converge on the null itself.

Tuning fit tilted by the table's vreg offset
--------------------------------------------

What failed
   With three tuning points a band, the model's code step at the preset fell from 0.0158 % to 0.0139 % of the ring frequency, and the tracking bandwidth from 0.23 to 0.15 MHz (``model`` bench, tt).

Cause
   The tuning points were entered at the ring's measured vreg and the points near the targets at the ladder table's vreg, which differ by about 0.4 mV. The middle tuning point of band 01 lay 0.8 % from 560 MHz, near enough to weigh in the fit, so the offset tilted the slope between it and the near points.

Fix
   Every point is entered at the table's vreg for its vctl (the regulator's level plus the shift under the ring), and the code step returned to 0.0159 %.

Model detector decided on every edge
------------------------------------

What failed
   The detector in the core is strobed from its copy divider, so it decides on every second injected edge and holds each decision for two reference periods, while the model's detector decided on every edge. The integrator of the model therefore took half as many independent steps as the circuit's takes whole.

Cause
   The model's samplers were clocked on every injection, as the first detector was.

Fix
   The decision passes a hold flop clocked on every second mid-period strobe, after the XOR has settled, before the retiming flop. The recovery constant at tt moved from 12.73 to 12.68 ns on the same parameters (scratch run of the loop bench's model part), and the replay of the integrator and sigma-delta still matched the recorded codes.

Ring and injection runs stopped at their operating point
--------------------------------------------------------

What failed
   At ss the tuning runs at the bottom code (vctl 0.359 V) stopped in every band with a timestep too small at the transient's initial point, naming a tap buffer node (``model`` bench, ss). At ff the free run of the 280 MHz injection curve (band 11, code 1439) stopped the same way on ``vhi`` after gmin and source stepping had failed (``model`` bench, ff).

Cause
   The operating point under the ring's ``.ic`` is marginal. Without the ladder the bias's ``vhi`` is a mirrored current into its decoupling capacitor alone, and at ss the ring's lowest vreg (0.359 V) leaves the tap buffers barely on. A 1 GΩ shunt on every node fixed the ss runs but not the ff run. A guess of ``vhi`` at ``vdd`` fixed both, as did starting vreg 0.02 mV higher at ff.

Fix
   A ring or injection run whose transient fails at its initial point is repeated with ``.nodeset v(vhi)={vdd}`` and then with ``rshunt=1e9``. A failure later in the run still fails the bench. In the repeated ss runs the bottom points gave 168 to 273 MHz. Scratch runs of the ss band 00 point, one with the shunt and one with more gmin steps, put n0's falls within 0.1 ps of each other (272.55 and 272.54 MHz).

Lock run still slewing at ss
----------------------------

What failed
   With the blocks measured at ss, the frequency step never brought the free-running frequency to 63 % of the step, so the bench stopped without a tracking bandwidth (``model`` bench, ss).

Cause
   At ss the loop runs in band 00 at code 3839, near the top of the ladder, where one 12-bit LSB is 0.011 % of the ring frequency against 0.016 % at tt. At an eighth of an LSB a reference cycle the integrator slews 2.2 MHz a microsecond, so the lock run, started 1 % low, needed about 2.6 µs and was still slewing when it ended at 2 µs. The baseline and the stepped runs started from that unsettled preset and slewed side by side, and the stepped run parted from the baseline only when the baseline stopped slewing, 1 µs after the step.

Fix
   The lock run is repeated twice as long, up to 8 µs, while the mean code over its last 128 reference cycles differs from that over the 128 before by more than 2 LSB. At ss the 4 µs run settled, and the tracking bandwidth read 0.159 MHz (t63 1.0 µs) on the same block parameters (scratch run of the model part). At tt the 2 µs run had not settled either and is now 4 µs long, and the figures moved little (tracking bandwidth 0.258 MHz, recovery constant 10.44 ns).

Injection bandwidth under 10 MHz at ss
--------------------------------------

What failed
   At ss the least injection bandwidth is 9.61 MHz, against at least 10 MHz, at 200 MHz (``model`` bench, ss, with the model part rerun on the same block parameters). beta at 200 MHz is 0.259, where 10 MHz needs 0.268. At 280 MHz beta is 0.289 and the bandwidth 15.4 MHz.

Cause
   The 200 MHz injection curve at ss (band 11, code 1613, null 262.0 ps) has an early slope of 0.278 and a late slope of 0.185, a ratio of 1.51, and the line through both sides gives 0.259. The slope through the two points either side of the null is 0.276. At tt the same curve has both slopes at 0.282 and beta 0.293.

Fix
   Open. The late side of the injector is weak at ss at the 200 MHz end, which is a matter of the injector itself.

Delays timed from a run of the whole core (not in this build)
-------------------------------------------------------------

What failed
   A run of the whole core on its own bias, ladder, regulator and loads, injection off, the reference through 100 ohm with 20 ps edges, was written to time the model's receiver, tap path, divider, retiming, level-shift and output delays and the detector's zero by bisection in both divider states. Run on its own it gave at tt (band 1, code 67) receiver 20.4, tap path 73.9, divider 24.2, retiming 24.4, level shift 475.7 and output 226.9 ps, with the zero at 180.3 ps against an injection null of 187.9 ps, and at ss (band 0, code 122) a zero of 196.3 ps. Each run took 8 to 10 CPU minutes, against about 3 planned, and six probes placed the zero within about 0.5 ps only when the edges landed where they were aimed; a repeat at tt with ``vreg`` 0.18 mV higher had brackets 9 to 11 ps wide. In the model bench at tt the run failed its operating point with ``vreg`` starting at 0.517984 V, and the control section retried at every ``resume`` for 16 CPU minutes.

Cause
   The whole core's operating point under the ``.ic`` is marginal, as in the transistor loop, and six probes are too few when the placement misses.

Fix
   Open. A quit on a failed operating point with a repeat from a higher ``vreg`` passed its operating point outside sign-off, but no model or loop bench has run through to its figures with measured delays, and the run would add about 10 CPU minutes to each of them at every corner, which the sign-off run's budget cannot hold. The delays stay placeholders in this build (pending ``model_delays``).

Block runs read the ring while the supply sagged
------------------------------------------------

What failed
   With the compensated regulator the model bench's injection bandwidth at ff fell to 9.73 MHz, under its 10 MHz row, from 10.35 MHz before (model bench at ff, outside CI). The run near 400 MHz read 390.7 MHz at a ``vreg`` 3.0 mV under ``vctl``, and the injection runs' ``vreg`` dipped by 3.7 mV in the first 5 ns and took about 40 ns to recover.

Cause
   Every tuning and injection run starts from an operating point with the ring held still by its .ic and ``vreg`` held at the regulator's dc level, so the regulator starts unloaded. At t = 0 the ring draws its current at once. The former regulator crossed over at 100 to 400 MHz and took this up within a few nanoseconds, while the compensated loop crosses over at 19 to 142 MHz and its lag compensation settles over tens of nanoseconds, which these 9 to 75 ns runs cannot wait for.

Fix
   A current source at the ring's mean load (0.24 mA) draws from ``vreg`` during the operating point alone and is off from the first picosecond, and ``vreg`` is no longer held by the .ic, which would carry that load in the regulator's place. The run near 400 MHz at ff then read 398.4 MHz at ``vreg`` 0.5 mV over ``vctl``, beta at 200 MHz came back from 0.262 to 0.273 (0.276 with the former regulator), and the injection bandwidth from 9.73 MHz to 10.21 MHz (model bench at ff, outside CI). The transistor loop's start is unchanged.
