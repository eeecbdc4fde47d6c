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
