Eggwin datasheet
================

Eggwin multiplies a 200 to 280 MHz reference by 10 or 14 for the clock tree of an ASAP7 system on chip. The ring runs at twice the reference on ``vreg``, the combiners make five or seven output edges a ring cycle, and one injection every reference period pulls node n0 to the reference. All figures are from schematic simulation on the kit's predictive models with estimated wire loads. Nothing is drawn.

Every device carries source and drain junction geometry taken from the kit's layout rules: each source or drain is nfin x 27 nm wide (fin pitch) and 34 nm long (gate spacing), so its area is nfin x 27 nm x 34 nm and its perimeter nfin x 27 nm + 68 nm, the gate edge left out. Each node's capacitor was reduced by the junction capacitance that its devices add, so the ring, injector and detector keep the loads they were timed with.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Reference
     - 200 to 280 MHz
   * - Output
     - 2.0 to 2.8 GHz (x10), 2.8 to 3.92 GHz (x14), into 20 fF
   * - Supply
     - 0.665 to 0.735 V
   * - Temperature
     - -40 to 125 C
   * - Corners simulated
     - tt 0.70 V 25 C, ss 0.665 V 125 C, ff 0.735 V -40 C, with resistors at 1.0, 1.2, 0.8 and capacitors at 1.0, 1.1, 0.9 of nominal

Analog core ports
-----------------

``clkmul_core`` holds every analog block but the tap sampler, whose flops sit with the logic.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``ref_in``
     - in
     - reference
   * - ``clk_out``
     - out
     - output clock into 20 fF
   * - ``band0``, ``band1``
     - in
     - band select, 00 fastest
   * - ``c0`` to ``c6``
     - in
     - ladder code from the sigma-delta, ``c0`` the LSB
   * - ``inj_en``, ``s0``, ``s1``
     - in
     - injection enable and strength (fin share of the injection branch, 00 to 11)
   * - ``ring_hold``
     - in
     - holds n0 low to restart the ring in its fundamental mode
   * - ``sel0``, ``sel1``
     - in
     - output select: 01 x5, 10 x7, 00 and 11 off with the output low
   * - ``trim0`` to ``trim2``
     - in
     - detector strobe trim
   * - ``early``
     - out
     - detector decision retimed on ``ref_clk``, 1 when the ring edge is early, renewed on every second reference edge
   * - ``t0`` to ``t6``
     - out
     - level-shifted x7 taps for the tap sampler
   * - ``vready``
     - out
     - regulator ready
   * - ``ref_clk``, ``ring_clk``, ``sd_clk``, ``mon_clk``
     - out
     - clocks to the logic: squared reference, ring divided by 2, ring tap, output divided by 8
   * - ``vdd``, ``vss``
     - supply
     -

Regulated supply
----------------

The ring and every block on ``vreg`` run from a PMOS pass regulator that follows ``vctl``, the filtered output of the 7-bit resistor ladder. Its error amplifier drives a gain stage whose current, less one bias branch, is mirrored into a diode that sets the gate of the 1,600-fin pass device at a ratio of 32, so the gate pole follows the load current and stays far above the crossover. The 200 pF of decoupling on ``vreg`` is the dominant pole, and a series resistor and capacitor at the amplifier output cut its gain above about 10 MHz, which places the crossover between 19 and 142 MHz with at least 59 degrees of phase margin over codes, loads from 0.1 to 0.4 mA, corners and temperature (supply bench, schematic). The feedback input ``vsense`` is a separate port of the regulator, tied to ``vreg`` at the ring's rail, so a testbench can break the loop there. The pass device's gate diode has 2 kohm in its source, which caps the diode's current when the amplifier drives the gate down near dropout.

Injection and detection
-----------------------

The stage that drives n0 is split into a ring branch (10 n and 14 p fins) and an injection branch of the same devices (a fixed unit of 5 n and 8 p fins and two trim units set by ``s0`` and ``s1``). Outside the injection window the branch takes the ring's own previous edge from a quarter-size replica of stage 33. Inside it the branch takes ``edge``, the reference edge passed through six quarter-size ``ring_stage`` copies with the band capacitors, so the window and the injected edge follow the ring's stage delay. The branch is never tri-stated, and beta is its fin share on both edges.

The detector is strobed by ``marker``, a half-size copy of the split stage with its band capacitors. Its ring branch is driven by a copy of n34 from the fifth replica stage, and its injection branch takes ``edge`` through a pass gate held on, as n0's branch does. The marker therefore falls where n0 falls at the null, within 0.9 to 1.5 ps at tt, ss and ff at both temperatures on an ideal ``vreg``. A level strobe from a copy of the divider lets the detector decide on every second reference edge, and it holds that decision until the next one.

Control logic
-------------

``clkmul_ctrl`` is synthesisable SystemVerilog with four clock domains: ``ref_clk`` (sequencer, frequency meter, tracking integrator, lock detector), ``ring_clk`` (watchdog and ring counters), ``sd_clk`` (sigma-delta) and ``mon_clk`` (output counter), with the registers on ``pclk``. The ``ring_clk`` and ``sd_clk`` domains are held in reset until the first mode check passes, since a ring started in a higher mode clocks them several times too fast. Until then the reference is watched from ``pclk``, which must run at 50 to 200 MHz.

Start-up sequence
~~~~~~~~~~~~~~~~~

After ``rst_n`` and ``CTRL.enable``, the sequencer steps through these states, shown in ``STATUS.state``:

.. list-table::
   :header-rows: 1

   * - State
     - Value
     - Action
   * - OFF
     - 0
     - injection, tracking and output off
   * - VREG
     - 1
     - waits for ``vready`` from the regulator
   * - CHECK
     - 2
     - eight tap snapshots, each a thermometer code with the odd taps inverted, confirm the fundamental mode
   * - HOLD
     - 3
     - ``ring_hold`` for one reference period after a failed check, then CHECK again
   * - BAND
     - 4
     - measures the bands at mid code from 00 down to the first below twice the reference and keeps the one nearest it, which leaves the most code margin for temperature and supply drift
   * - CODE
     - 5
     - binary search of the 12-bit code (7 ladder bits and 5 sigma-delta bits), each reading over 64 reference cycles after the ladder filter has settled
   * - ALIGN
     - 6
     - enables injection once the taps show n0 within two states of the null
   * - TRACK
     - 7
     - tracking on, waits for the lock detector
   * - RECHECK
     - 8
     - second mode check
   * - RUN
     - 9
     - output released on ``mode_mux``
   * - FAIL
     - 10
     - ``cal_fail`` or ``mode_error``, output off
   * - VERIFY
     - 11
     - after a loss of reference in RUN: output, injection and tracking off, one reading on the frozen band and code; a reading of 0 goes to ALIGN, any other within the calibration limit searches the code near the frozen one first, and a fresh start from CHECK follows otherwise

Each frequency reading counts ``ring_clk`` through a Gray-coded crossing and, once within one count, unwraps the tap phase every reference cycle over the 64-cycle window. The tap phase has 14 states a ring cycle, so a reading resolves 0.056 % and needs no asynchronous count at the window's ends. A calibration that finds no setting within 0.5 % of twice the reference sets ``cal_fail`` and keeps the output off. A drop of ``vready`` restarts the sequence from VREG, and a lost reference before release restarts it when the reference returns. A reference lost in RUN leads to VERIFY when it returns, since it may return at another frequency, and a loss during VERIFY restarts the sequence. In the logic bench a reference returned 0.2 % and 0.4 % off at 280 MHz, and 0.4 % off at 250 MHz, met injection with the ring within 0.021 % of its target and a mean phase error of -7.5 to 1.6 ps, and locked again 2.8 to 3.6 us later (behavioural core).

The injection strength is lowered by one step when the reference is above 237 MHz. The range is judged from the reference edges counted over 2.56 us of ``pclk``, whose frequency the integrator gives as the parameter ``PCLK_KHZ`` (default 100000). A window that saw a loss of reference is dropped, and the range is held while injection is on. Alignment waits for the first reading, about 5.2 us after reset, so ``pclk`` must run until then unless ``TRIM`` bit 10 is set. In the logic bench the reset value gave strength 1 at 200 and 236 MHz and strength 0 at 238 and 280 MHz on every injected edge (behavioural core).

Flags
~~~~~

The lock detector declares lock when the tap phase stays within one state for 128 consecutive reference cycles with tracking on. It drops the lock when the phase moves more than two states, when tracking stops or when it learns of a loss of reference. ``locked`` is a ``ring_clk`` register, because that domain keeps running when the reference stops. It follows the detector's lock, gated by the sequencer being in RUN with the output released, a few reference periods later through a toggle handshake and a two-flop synchroniser. It therefore rises only after the release (72 ns after the detector's qualification in the lock-time runs at tt) and falls within three ``ring_clk`` edges of a lost lock or of any state but RUN. ``lor`` comes from the watchdog on ``ring_clk``, which counts ring cycles since the last reference edge it has seen. It rises within eight reference periods of a reference that stops high, stops low or ends in a runt, and ``locked`` falls on the same ``ring_clk`` edge. Until the code search ends, ``ring_clk`` can run below the reference, so the watchdog keeps a loose limit there and a second watchdog on ``sd_clk`` also watches the reference during BAND, CODE and VERIFY. Its limit follows the quiet runs of ``sd_clk`` cycles between reference edges that it has measured in the band it watches, and from the code search on it covers the last two bands. It flags nothing until it has seen two whole runs, and the ``pclk`` watchdog stays armed until then. It stays armed for four reference cycles after a search. In the logic bench the reference stopped in each search state at 200 and 280 MHz raised ``lor`` within 3.2 to 6.5 reference periods, and with band 11 slowed to 170 MHz within 4.5 periods at 280 MHz and 6.2 periods at 200 MHz (behavioural core). Before the ``ring_clk`` watchdog has seen its first reference toggle, a second watchdog on ``pclk`` raises ``lor`` after 10 ``pclk`` cycles without a toggle of the reference divided by 8, counted from reset, so a reference that never starts or is lost during the supply wait or the mode check is flagged too. At a 100 MHz ``pclk`` it rose 104 to 130 ns after the last edge in the logic bench, which is 26 to 32.5 reference periods at 250 MHz and misses the eight-period bound. If ``pclk`` stops while its flag is high, ``lor`` stays high. The band, code and integrator then stay frozen and the output keeps running from the free ring. When the reference returns, ``lor`` falls, but ``locked`` stays low until the detector has qualified a new lock over 128 cycles counted after it learned of the loss. In the logic bench a gap of one or two reference edges raised no ``lor`` and left ``locked`` high, and a gap of three to nine edges held ``locked`` low until that new lock (behavioural core). ``STATUS.locked`` is ``locked`` synchronised to ``pclk``. Over every 256 reference cycles the monitor counts ``mon_clk`` and ``ring_clk`` and sets ``monitor_error`` when four times the output count differs from seven (x14) or five (x10) times the ring count by more than 11 or 9, which allows one count of error on each counter. A window whose ring count lies more than one from 256 has been shortened or stretched by a runt or a gap on the reference and is dropped, not judged. A window in which the mode changes is dropped as well. In the logic bench a single 100 ps runt while locked and a switch from x10 to x14 and back inside one window left ``monitor_error`` clear, and a dropped or a doubled combiner edge set it (behavioural core).

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Offset
     - Bits
     - Reset
   * - ``CTRL``
     - 0x00
     - 0 enable, 1 x14 mode, 2 band override, 3 code override, 4 injection off
     - 0
   * - ``OVERRIDE``
     - 0x04
     - 13:12 band, 11:0 code (7 ladder bits above 5 fractional bits)
     - band 01, code 0x800
   * - ``TRIM``
     - 0x08
     - 2:0 strobe trim, 4:3 injection strength, 5 forces the high reference range, 9:6 integrator gain, 10 range from bit 5 alone
     - strobe 4, strength 1, gain 2, range measured
   * - ``STATUS``
     - 0x0C
     - 0 locked, 1 lor, 2 mode_error, 3 cal_fail, 4 monitor_error, 8:5 state, 9 reference above 237 MHz (measured)
     - 0
   * - ``CODES``
     - 0x10
     - 13:12 live band, 11:0 live code
     - band 01, code 0x800
   * - ``MON_OUT``
     - 0x14
     - 9:0 last output count
     - 0
   * - ``MON_RING``
     - 0x18
     - 9:0 last ring count
     - 0

With ``CTRL.injection off`` set, the sequencer releases the output open loop after the code search, and with the code override also set the code follows ``OVERRIDE`` directly.

Sigma-delta
~~~~~~~~~~~

The fractional bits of the code are dithered onto the 7-bit ladder by a second-order MASH 1-1 modulator on ``sd_clk`` with one fractional LSB of dither from a 15-bit LFSR of fixed seed. Within two steps of either end of the ladder it runs first order without dither, because clipping there moves the mean code. At a fraction near 1/32 and a 400 MHz ``sd_clk`` its largest tone below 25 MHz lies 52.4 dB under one ladder step, where the first-order modulator it replaces had a tone at 12.5 MHz only 24.1 dB down (sigma-delta tone test, behavioural).

Lock criterion
--------------

The transistor loop counts as locked when, over each of the last eight of its ten reference cycles, every one of these holds:

- the cycle holds exactly 14 rising output edges;
- the injected n0 falling edge lies within 25 ps of the injector's null point at the reference edge that opens the cycle;
- the detector strobes in every second cycle, never twice in one;
- where the phase error at a strobed edge lies outside a dead band of 5 ps around the null, the detector's retimed decision has its sign (``early`` high for an edge ahead of the null) in both cycles that it is held;
- the tracking integrator steps its code by the gain in the direction that the decision asks (down after an early decision, since a higher code gives a faster ring).

The null point is the edge time after the reference crossing at which one injection neither advances nor delays the edge, measured by the loop bench's injection run on the ring, injector and supply chain at the same corner and step control, each correction read against a free run of the same deck with the same reference and injection off. It is the zero of a line through the points about the curve's crossing, moved to the kink of the best two-slope fit within 2 ps of it, since a single correction carries a picosecond or two of the injector's own disturbance. The detector decides on the edge at reference k when its strobe rises in that cycle. The decision is caught by the retiming flop at the next rising edge of ``ref_clk``, and the integrator, which samples ``early`` on that same edge ahead of the flop's clock-to-output delay, acts on it at references k + 2 and k + 3.

Measured figures
----------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Ring range, tt
     - 251.3 to 945.4 MHz at -40 C, 237.4 to 783.7 MHz at 125 C (band 11 at code 0 to band 00 at code 127)
     - ``ring`` bench on bias, ladder and regulator, junction geometry, outside CI
   * - Lowest frequency at ff
     - 355.0 MHz at -40 C, 332.3 MHz at 125 C (limit 400)
     - ``ring`` bench, junction geometry, outside CI
   * - Highest frequency at ss, 125 C
     - 580.1 MHz
     - ``ring`` bench, junction geometry, outside CI
   * - Least band overlap
     - 81.1 % (ss, 125 C)
     - ``ring`` bench, junction geometry, outside CI
   * - Stage 34 less the mean stage, rise plus fall
     - 14.00 and 14.88 ps (tt), 17.21 and 18.13 ps (ss), 11.35 and 12.29 ps (ff) at -40 and 125 C, worst at code 0 (limit 0.5 ps either way)
     - ``ring`` bench, junction geometry, outside CI
   * - Ring restart with ``ring_hold``
     - n0 under 0.005 of vreg while held, fundamental after release from modes 3, 5, 7
     - ``ring_hold`` bench, ss and ff at both temperatures, outside CI, on the ring before its split stage
   * - Shortest mux phase
     - 43.8 % (ff, -40 C), 45.6 to 47.7 % elsewhere
     - ``mux`` bench, ideal ``vreg``
   * - x7 output at a 566.7 MHz ring
     - 3.967 GHz, 47.2 % duty, period spread 0.11 ps without mismatch
     - ``combiner`` bench, tt, outside CI, on the ring before its split stage
   * - vreg against vctl, 0.1 to 0.4 mA
     - within 2.38 mV (ff, 125 C)
     - ``supply`` bench, every corner at -40 and 125 C, junction geometry, outside CI
   * - Regulator phase margin, codes 0, 64 and 127, 0.1 and 0.4 mA
     - 59.2 degrees (ff, 125 C, code 0, 0.1 mA) to 72.3 degrees, crossover 19.0 to 142.0 MHz, gain margin at least 26.4 dB
     - ``supply`` bench loop-gain runs, every corner at -40 and 125 C, junction geometry, outside CI
   * - Regulator dropout, ss
     - 40.3 mV
     - ``supply`` bench, junction geometry, outside CI
   * - Bias settling after power-up
     - 0.229 us at most
     - ``supply`` bench, junction geometry, outside CI
   * - Injection beta at the null, 280 MHz, strength 0
     - 0.28996 (tt), 0.327 (ss), 0.291 (ff), slope ratios 1.05 to 1.38, null offsets -5.2 to 11.9 ps
     - ``model`` bench injection runs, single injections against a free run with the same reference, each corner at its own temperature, junction geometry, outside CI
   * - Injection beta at the null, 200 MHz, strength 1
     - 0.297 (tt), 0.291 (ss), 0.273 (ff), slope ratios 1.03 to 1.09, null offsets -11.1 to 8.6 ps
     - ``model`` bench injection runs, junction geometry, outside CI
   * - Detector zero less the injector's null
     - 2.11 and 5.76 ps (tt), 1.06 and 5.38 ps (ss), 2.21 and 5.03 ps (ff) at -40 and 125 C, worst of both settings (trim code 4)
     - ``detector_path`` bench, real injector with the marker copied from the split stage, real supply chain, junction geometry, outside CI
   * - Detector sign errors, 20 ps either side
     - 0 at every corner and both temperatures
     - the 20 ps probes of ``detector_path``, junction geometry, outside CI
   * - Detector strobe trim about code 4
     - -8.4 to +7.1 ps (tt, -40 C) to -15.1 to +12.6 ps (ss, 125 C), 1.66 to 3.96 ps a step
     - ``detector`` bench
   * - Injection bandwidth
     - 11.32 to 15.41 MHz (tt), 11.07 to 17.89 MHz (ss), 10.21 to 15.47 MHz (ff)
     - ``model`` bench, model fitted at each corner from that corner's block runs, each reference range at the logic's strength with the beta measured at its own end, junction geometry, outside CI
   * - Tracking bandwidth
     - 0.25 MHz (tt), 0.17 MHz (ss), 0.35 MHz (ff)
     - ``model`` bench, junction geometry, outside CI
   * - Lock from reset, mode check included
     - 10.9 us (tt), 10.6 us (ss), 11.5 us (ff) at most
     - ``model`` bench, junction geometry, outside CI, ``clkmul_ctrl`` in Verilator on the behavioural core set from the corner's block runs, held detector decisions, the logic's strength at each reference end and gain 1
   * - Transistor loop, tt, 280 MHz x14, ten cycles
     - locked on the band test, 14 output edges every cycle, errors 29.0, 24.9, 23.5 and 22.1 ps, then 5.9 to 9.7 ps after a 20 ps reference step
     - ``loop`` bench, whole transistor core with the logic co-simulated, junction geometry, outside CI
   * - Transistor loop, ss
     - not locked, errors 39.7 and 38.2 ps rising to 59.9 ps (reference placed for a null at 183.8 ps, measured at 204.4 ps)
     - ``loop`` bench, junction geometry, outside CI
   * - Transistor loop, ff
     - locked on the band test, errors 9.2, 13.3, 15.7 and 16.6 ps, then 1.9 to 8.7 ps after the step
     - ``loop`` bench, junction geometry, outside CI
   * - Reference spur
     - -34.2 dBc (tt), -23.5 dBc (ss, not locked), -35.0 dBc (ff)
     - ``loop`` bench, junction geometry, outside CI
   * - Power in lock at 3.92 GHz, tt
     - 0.45 mW
     - ``loop`` bench, junction geometry, outside CI
   * - Transistor loop preset, tt
     - band 01, code 2132, ring at 560.08 MHz
     - ``loop`` bench ring runs on the supply chain at the loop's step control
   * - Injection at 280 MHz on the preset, tt
     - beta 0.289, null 189.2 ps (junction geometry, outside CI)
     - ``loop`` bench injection run against its free run, strength 0

Every figure in this table is schematic. A figure whose run says junction geometry comes from a run of this build outside CI, with the compensated regulator. The others come from the clean-clone sign-off run of an earlier build, whose netlist carried no junction geometry.

Block currents at tt, from the block benches: ring and its supply chain about 0.19 mA from vdd at 560 MHz, combiners and their shifters 19 uW, mode multiplexer and output buffer up to 75 uW at 3.92 GHz, divider 6.8 uA and prescaler 12.6 uA at 4.5 GHz. Power in lock is the transistor loop's, above.

Crossing corners
----------------

``make crossings`` runs the shortest bench of each block once, outside CI, at
the crossings of the specification's ranges that no corner holds. Slow and cold
is ss at -40 C, and fast and hot at low supply is ff at 125 C and 0.665 V. The
two passive crossings use ss transistors at 0.665 V and 125 C with resistors
0.8 and capacitors 0.9 of nominal, and ff transistors at 0.735 V and -40 C with
resistors 1.2 and capacitors 1.1. The injector bench, at about 29 CPU minutes a
run, ran at fast and hot only. The whole run took 6,928 CPU s, and every figure
below comes from it (schematic). That run was made before the phase-interpolating
injector and the new supply chain. ``make crossings`` now also runs the injector
bench at each corner's other temperature, and no crossing has been run on this
build.

.. list-table::
   :header-rows: 1

   * - Figure
     - Slow, cold
     - Fast, hot, low supply
     - ss, fast passives
     - ff, slow passives
   * - ``ring_fmin`` (at most 400 MHz)
     - 171.8 MHz
     - 404.0 MHz, fails
     - 258.0 MHz
     - 355.6 MHz
   * - ``ring_fmax`` (at least 560 MHz)
     - 672.4 MHz
     - 939.8 MHz
     - 650.8 MHz
     - 1104.2 MHz
   * - ``band_overlap`` (at least 5 %)
     - 102.7 %
     - 38.2 %
     - 41.4 %
     - 72.9 %
   * - ``mux_phase`` (at least 40 %)
     - 47.7 %
     - 48.1 %
     - 46.6 %
     - 43.8 %
   * - Divider and prescaler
     - divide
     - divide
     - divide
     - divide
   * - Detector sign errors
     - 0
     - 0
     - 2, fails
     - 0
   * - Detector strobe over the trim
     - 177 to 197 ps
     - 132 to 152 ps
     - never rises
     - 119 to 134 ps

The detector rows of the table are the detector that was strobed from
``mark``. At ss with fast passives its strobe never rose at any trim setting,
its current fell to 0.76 uA from 6 to 8 uA elsewhere, and ``early`` stayed high
up to 20 ps late. The detector strobed from the injected edge was run again at
the four crossings (``detector`` and ``detector_path`` benches, schematic,
``edge`` from the stand-in). It strobes at every trim code and makes no sign
error at 20 ps either side at any of them. At ss with fast passives the strobe
comes 116 to 140 ps after ``edge`` over the trim, and the zero lies between
-0.50 and +0.16 ps of the injected edge. The zero lies between -2.98 and
-0.31 ps at slow and cold, +0.74 and +1.54 ps at fast, hot and low supply, and
-0.24 and +1.62 ps at ff with slow passives. At fast, hot and low supply the lowest
band reaches down only to 404.0 MHz, as at the ff corner itself (445.5 MHz at 125 C), which is
listed in ``signoff/pending``. At fast, hot
and low supply the injector gave beta 0.341, 0.445, 0.518 and 0.568 at 280 MHz
for one to four units (null 110 to 120 ps after the reference), and 0.192 to
0.651 at 200 MHz. Runs made to time the benches at slow and cold gave two more
failures. The injector's four-unit run stopped with a timestep too small on
``vreg``, after beta 0.252, 0.426 and 0.544 for one to three units, and the
real-path detector deck stopped before its third n0 edge, since its stop time
is too short for a slow, cold ring.

Not yet measured
----------------

Lock on transistors at ss and ff, the agreement of the loop's recovery with the model (203 % at tt, read from a 3 ps excursion), the detector's zero at ss, the injection beta window, the jitter estimate, the mismatch spread of the x7 periods, the monitor, lock from reset at ss and ff and the doubled wire-load study are not met or not run. The reasons and the best figures stand in ``signoff/pending``.
