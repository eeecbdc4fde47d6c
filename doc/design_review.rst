Design review
=============

The plan was reviewed before any circuit was designed, and again by a second reading of the plan against the specification. Each fault below was shown with a failing case. The fix is carried in the design, and the last column names the run or test that covers it, or the part that will. A row marked *open* has no covering run yet.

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
     - RUN-R1
   * - R2
     - A 64-cycle count of ``ring_clk`` resolves 1.56 %, so calibration can end 1.56 % off, beyond what one injection pulse corrects, and the ``cal_fail`` decision at 0.5 % is set by quantisation.
     - Blocks ``lock_time``, ``lock``
     - The fractional ring phase from ``tap_sampler`` is added at both ends of each window, and each code step waits five ladder-filter time constants.
     - Open. The calibration is not built yet. Logic bench cases at 0.3, 0.7 and 1.4 % and ``cal_fail`` at 0.4 and 0.6 % will cover it.
   * - R3
     - A ring that powers up in mode 7 makes ``ring_clk`` near 1.7 GHz, the watchdog trips during the bias wait, ``lor`` freezes the reference domain and the mode check never runs.
     - Blocks ``lock_time``, ``logic_bench``
     - Every ``ring_clk`` and ``sd_clk`` register, the watchdog included, is held in reset until the mode check passes. Before release a watchdog trip restarts the sequencer.
     - Open. The sequencer and watchdog are not built yet. Logic bench cases in modes 3, 5 and 7 at 200 and 280 MHz will cover it.
   * - R4
     - An injector sized for beta under 0.45 cannot hold n0 against the stage that drives it, so ``ring_hold`` leaves n0 near 0.75 of ``vreg`` and a higher mode survives every restart.
     - Blocks ``lock_time`` from a higher mode
     - The stage driving n0 carries a gating device cut by ``ring_hold`` and a pull-down three times the stage drive. Every other stage carries the same devices, held on or off.
     - RUN-R4
   * - R5
     - Near threshold the tuning span of a band shrinks when hot, so bands sized at typical overlap by -4 to +1 % at 125 C.
     - Blocks ``band_overlap``
     - Spans and overlaps are sized at 125 C at both process corners.
     - RUN-R5
   * - R6
     - The ring runs at twice the reference, so the strobe meets a rising or a falling edge of ``tspc_div2`` depending on its start state. The detector sign is wrong in half the start-ups and after any one-period slip.
     - Blocks ``lock``, ``lock_time``, ``ref_spur``
     - The detector takes a second sample between the divider's edges and uses the exclusive OR of the two, so its decision does not depend on the divider's state.
     - RUN-R6
   * - R7
     - Ring and tap buffers on ``vreg`` fed ``vdd`` blocks directly. At ff, -40 C, 0.735 V with ``vreg`` at 0.40 V, the divider's clocked PMOS never turns off.
     - Blocks ``mux_phase``, ``monitor_error``, ``lock`` at ff
     - A level shifter sized at ff with ``vreg`` at 0.40 V follows each combiner and feeds ``tspc_div2``, ``tap_sampler`` and ``sd_clk``.
     - RUN-R7
   * - R8
     - A one-sided pull-down injector only advances late edges, so tracking parks the edge at the detector's zero, whose offset from the injection point moves by about 10 ps a stage over the reference range (-27 dBc at 25 ps).
     - Blocks ``ref_spur``, ``jitter``
     - The injector is two-sided: a bounded hold pulse keeps n0 high, then the pull-down follows. The detector is strobed from the injector's own pulse through a ``vreg`` replica.
     - RUN-R8
   * - R9
     - A x7 period spans ten stage transitions and two buffer and slice paths, not five and one, so the worst of 20 seeds lands near 13.5 ps.
     - Blocks ``period_spread``, ``ref_spur``
     - Sigma per x7 period is budgeted at 1.7 ps (0.45 ps a transition, 0.6 ps a path). The spur row counts every multiple of the reference.
     - Open. The ``mismatch`` bench is not built yet.
   * - R10
     - A first-order sigma-delta clocked by the reference puts its lowest idle tone at f_ref/16, inside the injection bandwidth and above the ladder pole.
     - Jitter margin, the 3 ps stretch row
     - The sigma-delta runs on ``sd_clk`` from a ring tap, and the ladder step is at most 0.5 % of the ring frequency (7 bits).
     - Open. The jitter estimate with the sigma-delta input swept over k/16 is not built yet.
   * - R11
     - The transistor loop holds about 1,460 BSIM-CMG devices, so the 0.6 us that tracking needs takes about an hour a corner. A short run from presets keeps the preset error as correction (0.1 % adds 3.6 ps). A fixed 256-cycle bias wait is shorter than bias and ``vreg`` settling.
     - Blocks ``ref_spur``, ``lock`` in CI, ``lock_time``
     - The ``loop`` bench runs about 30 reference cycles from the presets that the model settled to, within 0.02 %. The sequencer waits for ``vreg_ready``.
     - RUN-R11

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
     - Open. The band search is not built yet.
   * - S2
     - The calibration count reads pairs of ring cycles, and the taps give the phase only within one ring cycle. With a 280 MHz reference and the ring at 564.4 MHz, 64 reference cycles hold 129 ring cycles, and the count reads 128 in half the start phases, so a 0.78 % error passes as exact.
     - Blocks ``lock``, ``monitor_error`` indirectly
     - The ``tspc_div2`` state is sampled on the same strobe as the taps, so each window end has a two-cycle phase and the count is resolved.
     - Open. The calibration is not built yet.
   * - S3
     - The injector held n0 high until the next reference edge. If the reference stops high, the hold never ends, the ring slows or stops, ``ring_clk`` stops and the watchdog never raises ``lor``.
     - Loses the free-running output on a lost reference
     - The hold is a pulse of bounded width started by the reference edge, and the pull-down is delayed to follow it, so no reference level holds n0.
     - RUN-S3
