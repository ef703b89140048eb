Design failures
===============

Each failure met while building the macro is kept here with its cause and
the fix, in the order in which it was met.

1. Delay-line parameter taken as a function
-------------------------------------------

The delay stage of ``gates.spice`` first named its NMOS length ``ln``.
ngspice read ``{ln}`` as the natural-logarithm function and stopped with an
expression error at every instance. The parameter is now ``length``.

2. Delay lines slower in the timer than on their own
----------------------------------------------------

The first write timer was sized from single-stage runs in which the stage was
driven by an ideal edge and loaded by one inverter. In the macro at tt the RE
delay came out at 3.3 ns, WEN rose 2.2 ns after CLK fall and the short pulse
lasted 3.7 ns, each about 1.5 times the stage figure, because the stages are
driven by minimum clock buffers and loaded by the NAND gates after them. The
three gate-oxide loads were cut (RE 1.8 to 1.5 um square, WEN start 1.2 to
0.8 um, short pulse 2.2 to 1.9 um).

3. WDRV hold of the wrong polarity
----------------------------------

The hold that keeps the write drivers on past CLK rise first gated WDRV with
the inverted hold node, which would have driven the bit lines during the read
phase and released them during the write phase. It was found by reading the
netlist before the first simulation, and a second inverter now restores the
polarity.

4. Co-simulation outputs above bit 31
-------------------------------------

ngspice's Verilator shim tests each output bit with a shift of an ``int``, so
bits 32 to 37 of the controller's 38-bit output vector (read data bit 3,
wfail, the write-cycle count and the end flag) came out wrong. The build makes
a copy of the shim with 64-bit shifts in ``build/cosim/shim`` and puts it first
on the ngspice source path for ``vlnggen``, and fails if a 32-bit shift is left.

5. Simulation cost above the plan
---------------------------------

The plan counted 14 us of one core per device and time step. The first macro
run at tt took about 0.2 s per accepted point, three times that, because each
point needs two to three Newton iterations and the operating point with the
array's 512 initial conditions took 330 iterations. KLU cut the whole run by a
third, and the decks now use it.
