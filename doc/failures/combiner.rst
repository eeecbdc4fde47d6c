Combiner and output path failures
=================================

Window wider than three tenths of the output period
---------------------------------------------------

The ×7 window must stay within 3/10 of the output period (three stage delays)
and the ×5 window within 5/14 (five stage delays). A slice only sees its own
tap and the tap before it in the combiner, five stages earlier for ×7 and seven
for ×5, so both window edges are set by a tap edge plus a gate delay. Meeting
the bound needs a delay of at least two stage delays between the opening and
the closing edge. On ``vreg`` a logic stage slows by a factor of about 3.6
between 0.62 V and 0.40 V, while the ring covers 400 to 560 MHz over that range
through its bands. With an eight-stage rvt opening chain, scratch runs on
pulse-fed taps gave windows of 2.9 to 3.7 stage delays at ss, 0.62 V and
400 MHz, but at ff, -40 °C, 0.40 V and 560 MHz the window opened only after the
tap edge and the ×7 output stopped.

The slice now uses a six-stage lvt opening chain and a three-stage closing
chain. The windows never overlap, and in the same scratch runs every edge
landed inside its window at tt (0.45 and 0.55 V), ss (0.50 and 0.62 V) and ff
(0.40 V at 400 and 560 MHz). Fed by ``ring35`` at tt, ``vreg`` 0.47 V
and 557 MHz, the ×7 window is 4.0 to 4.8 stage delays wide and the ×5 window
6.0 to 6.8. Meeting the bound would need ring nodes next to the selected tap
(as in Yin et al., "A Time-Interleaved Ring-VCO with Reduced 1/f³ Phase Noise
Corner, Extended Tuning Range and Inherent Divided Output", IEEE JSSC, 2016,
section IV.A) or a delay that tracks the ring stage, and neither is in the
block's port list. The bound stays unmet.

Shared node pulled back by the keeper
-------------------------------------

With the closing edge taken one inverter after the tap, the pmos half of the
pass gate closed on a rising edge before the shared node had settled (tt,
``vreg`` 0.55 V, 560 MHz). The keeper then pulled the node back low until the
next window opened, which gave a runt pulse of about 24 ps on every rising
edge. The closing side now waits three inverters, and the pass-gate pmos has
three fins against two for the nmos, so the node settles before either half
closes.

Level shifter duty cycle
------------------------

The first shifter took its output from one side of the cross-coupled pair. The
falling output waited for the opposite side to pull down and the latch pmos to
pull up, and the output duty cycle at 3.92 GHz was 57 to 61 % over tt, ss and
ff with ``vreg`` from 0.40 to 0.62 V. A stronger latch pmos cut the error at tt
but slowed the shifter to 35 and 55 ps at ff, -40 °C, 0.40 V. The set side now
takes one inverter more on ``vreg`` than the reset side, and the duty cycle
stays within 48.5 to 51.3 % over the same cases.

Output buffer edges
-------------------

A two-stage lvt buffer (5/4 fins into 18/15 fins) gave 10 to 90 % edges of 24 ps
at tt, -40 °C and 30 ps at tt, 125 °C into the 20 fF clock-tree load, against a
limit of 20 ps. The buffer is now slvt, 14/12 fins into 48/40 fins, which gave
17 ps at ss, 125 °C in a scratch deck driven by a copy of the mux output gate.

Operating point at -40 °C
-------------------------

The mux testbench found no operating point at tt, -40 °C, because the flops,
the shifter latches and the shared-node keepers have no preferred state. The
transient now starts from ``uic``. The select is held at 00 for the first
0.3 ns, so both enables flush to zero before the first request.
