Ring and injector failures
==========================

Top band too slow
-----------------

The first stage (12 and 18 fins at 40 nm, 12 fF fixed load) reached only
557 MHz in band 00 at 0.62 V, tt, far below the 750 MHz that the typical
corner needs. The fixed capacitor dominated the node, so the stage now has 16
and 24 fins and a smaller fixed capacitor.

Slow corner misses 560 MHz
--------------------------

With a 10 fF fixed capacitor, band 00 at 0.62 V gave 778 MHz at tt but 546 MHz
at ss, 125 °C (seven-stage scratch ring with the same stage and tap loads). The
fixed capacitor was cut to 9 fF, and the band capacitors were raised to 3 fF
and 6 fF so that band 11 still reaches below 400 MHz at ff, 125 °C. The ring
bench at ss, 125 °C then gave 577.8 MHz.

Band span wider than planned
----------------------------

Each band spans about 2.0 from 0.40 V to 0.62 V at 25 °C, against the 1.5 of
the frequency plan, because even slvt devices sit near threshold at 0.40 V. The
overlap gains from this (49 % at the least), but the steepest gain is about
5.2 /V of relative frequency near 0.40 V. One step of a 7-bit ladder over the
0.22 V window is 1.7 mV, which moves the ring by up to 0.9 %, above the 0.5 %
step that the ladder must give. This is open. The ladder can narrow its range
per band, or the ring can run from a partly fixed current.

Injection strength between settings
-----------------------------------

At tt, 280 MHz (ring in band 01 at 0.522 V), one finger unit gives β = 0.270
and two units give 0.427, so only the weakest setting falls inside 0.268 to
0.357, at its lower edge, and no setting sits in the middle of the window. The
unit is too coarse by about a factor of 1.5. The fingers do not yet follow the
band (``band0`` and ``band1`` are unused in the injector), so the spread of β
over bands is not yet controlled.

At 200 MHz (ring in band 10 at 0.467 V) both test edges of the injector bench
fell on the late side of the null for every setting, so the two-point slopes
(0.04, 0.27, 0.48 and 0.62 for one to four units) are not β at the null. With one
unit the advance saturates near 16 ps. The test edges are placed
at a fixed fraction of the ring period and must be moved closer to the null at
the low end of the range.

Operating point with the ring preset
------------------------------------

With the injector in the deck, the operating point under the ring's ``.ic``
did not converge (gmin and source stepping both failed). The injector bench
starts with ``uic`` and sets every injector and receiver node to its rest
value for the reference level, so the start makes no stray pulse.

Timestep failure at an injection
--------------------------------

At the default tolerance, and again at ``reltol=1e-4``, trap stopped on
``vreg`` with a timestep too small when the hold pulse met an early ring edge
(tt, 280 MHz, one finger unit). A 0.1 Ω resistor in series with the bench's
100 pF decoupling capacitor cured that case, but trap still stopped once three
or four finger units fired. The injector bench runs with gear.

The ring bench stops the same way at ff, -40 °C on its step of ``vreg`` from
0.40 V to 0.62 V, in every band. A 1 ns step with the series resistor failed
with trap and with gear alike, so the 0.62 V points at ff, -40 °C are missing
and ``fmax_mhz`` and ``band_overlap_pct`` are not measured there. This is
open. Separate runs at 0.62 V, started at that supply, are the next thing to
try.

Ring restart bench at ff, -40 °C
--------------------------------

The operating point under the mode preset failed at ff, -40 °C (gmin and
source stepping), while ss at both temperatures converged. The restart bench
now starts with ``uic``, with ``vreg`` preset with the ring nodes.
