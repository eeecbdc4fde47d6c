Detector, divider and receiver failures
=======================================

Divider operating point with floating nodes
-------------------------------------------

The first ``tspc_div2`` was the plain nine-transistor divider. With the clock
held high at the operating point, nodes ``a``, ``b`` and ``d`` were left to
leakage, and ngspice failed gmin stepping, source stepping and the transient
operating point at tt and ff (scratch deck, one divider on a DC clock). Each
dynamic node now carries a long rvt keeper. The keeper on ``a`` is fed through
the data pull-up and the low keeper on ``b`` returns through the clocked
evaluate device, so neither fights a latch stage and no static current flows.
The operating point then converges with the clock at either level at all three
corners, and the divider still works at 4.5 GHz at ss.

Decks with several dividers at ff still fail the operating point
-----------------------------------------------------------------

The divider bench (two dividers and the prescaler) failed its operating point
at ff, -40 °C, with every node at NaN, although each divider converged on its
own. ``itl1=500`` in the bench fixes it. The detector bench still failed at ff
with ``itl1`` up to 1000, ``rshunt`` and ``gmin`` changes, so it starts both of
its runs with ``uic``. Any deck that holds several of these blocks at ff should
expect the same and set ``itl1`` or ``uic``.

Divider rise and fall delays moved the detector zero
----------------------------------------------------

The detector meets a rising ``div`` edge in one divider start state and a
falling one in the other, so any difference between the clock-to-``q`` rise
and fall delays of ``tspc_div2`` moves the zero by that amount between the two
states. The first sizing gave 20.5 ps for ``q`` rising and 32.1 ps for ``q``
falling (tt, 560 MHz clock, 1 fF load), an 11.6 ps shift. The evaluate stack,
the ``d`` pull-up and the output pull-down were widened. The two delays now
differ by 0.6 ps at tt, 1.0 ps at ss and 0.7 ps at ff with the same load.

Trim capacitors on bottom-plate switches
----------------------------------------

The strobe trim first had its capacitors on ``tn`` with the switches between
the bottom plates and ground. An open switch left its bottom plate floating,
and each falling edge of ``tn`` pushed that plate below ground, which turned
the open switch on. The load of an unselected capacitor then depended on the
codes that came before, and the strobe delay at code 0 moved by 5.5 ps after a
pass through codes 1 to 7 (scratch copy of the detector bench, tt). The
switches now sit between ``tn`` and the top plates, and each plate has a
10 MΩ bleeder so that the operating point converges.

Strobe alternates between reference cycles
------------------------------------------

The replica divider toggles on every ``mark``, so the edge detector sees a
rising and a falling replica edge on alternate cycles. The AOI22 edge detector
takes its timing from ``rep_qb`` on one edge and from ``rep_q`` on the other,
one inverter apart, and with the replica divider's own residual rise and fall
difference the strobe delay alternates from cycle to cycle by 3.8 ps at tt,
4.6 ps at ss and 4.8 ps at ff (detector bench, schematic). This is open. A
balanced complement for the edge detector would remove most of it.

Single-ended sampling against a fixed threshold
-----------------------------------------------

The first samplers compared ``div`` with a resistor-divider level at half
supply. A sense amplifier whose input rises through a fixed level does not
decide at the same instant as one whose input falls through it, so the zero
moved with the divider start state. The detector bench gave the zero 12.5 ps
after the strobe in state 0 and 8.9 ps in state 1 at tt, and 17.1 ps and
10.4 ps at ss, with the sweep resolving each to about 3 to 6 ps. The samplers
now compare ``div`` with its own complement from an inverter, so the two
states meet mirror images of one sense amplifier.

The shift has not gone, and at tt it changed sign. With the complement, the
detector bench at tt puts the zero between 3.1 and 6.4 ps after the strobe in
state 0 and between 8.0 and 10.3 ps in state 1, about 4 ps apart. At ss the two
brackets are -0.5 to 8.3 ps and 8.4 to 11.4 ps. At ff both states change sign
between 3.3 and 6.3 ps, so there the shift is within the 3 ps resolution of
the sweep. The complement inverter and
the sense amplifier see a rising ``div`` on one side and a falling one on the
other, so their rise and fall mismatch still moves the zero. Tuning the
inverter ratio, or taking ``q`` and ``qb`` from the divider as a true
differential input, is the next step. The ``div`` port carries one signal
only, so the second option changes the port list.

Sense amplifier aperture
------------------------

The decision changes sign 4 to 10 ps after the strobe crosses half supply,
not at the crossing, because the StrongARM still integrates its input while it
regenerates. The offset is common to both divider states and is absorbed by
the trim at one corner, but its spread over corners adds directly to the zero
error and has not been compensated.

Divider path compensated twice
------------------------------

The detector sampled the divide-by-2 of tap a32, three stages ahead of n0,
and its strobe came from ``mark`` through a replica of the same tap buffer,
level shifter and divider. Both compensated the divider path, so the zero
fell near ref + 231 to 238 ps at tt and 280 MHz, about 100 ps after the
injector's null at 127 to 133 ps, past the pull-down window. The detector
now samples the divide-by-2 of n0's own tap a0. ``mark`` starts from the
first cell of the injector's delay chain, four cells ahead of the window,
and the strobe passes a ``ring_stage`` replica with the band capacitors, a
tap buffer, the level shifter and a divider before its pulse and trim, so the
path is compensated once and the replica stage follows the band. The divider
is clocked through an inverter on both sides, so it counts the falling edges
of n0 that the injector pulls. In the ``loop`` bench at tt the retimed
decision had the sign of every phase error outside 5 ps. The zero against the
null on the real-path bench is not yet recorded.

Fast second strobe kicked the sense amplifier
---------------------------------------------

``strobe2`` rose in about 5 ps behind a two-stage buffer, four times faster
than the main strobe, and its kickback through the precharge devices drove
the sense amplifier's internal nodes 30 to 45 mV above ``vdd``. That edge was
where the transistor loop stopped with a timestep too small. The second strobe
now passes a weak inverter with 1.6 fF, like the main strobe's trim stage, so
its edge is no faster than the sampling needs.
