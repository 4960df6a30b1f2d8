Design failures
===============

Each entry is a failure met while building sram16x16, with its cause and the fix that went in.
Entries are grouped by the part they concern.

Simulation set-up
-----------------

Receivers dead in the first whole-macro run
   Every pin receiver and control buffer sat at 0 V. ngspice reads the nodes past the hundredth
   of a subcircuit instance as parameters, so the receivers' supply became a node named
   ``{vdd}``. The 112-port ``sram_io`` was split into ``sram_io`` (pin receivers, 54 ports) and
   ``sram_control`` (buffers into the blocks, 62 ports). No subcircuit has more than 100 ports.

Whole-macro transient ten times too slow
   A 30 ns run took 229 s. The ``.tran`` step of 20 ps was taken by ngspice as the largest time
   step, so every cycle cost 1,000 points. The benches now give a 1 ns maximum step, and KLU is
   the solver (three times faster than Sparse on this netlist).

Operating point of minutes with the array preset
   With 512 ``.ic`` nodes the operating point needed 490 s. The array preset is given as
   ``.nodeset``, which holds a bistable cell just as well, and the operating point takes about
   50 s.

Operating point away from reset
   The co-simulated sequencer has no outputs until its first evaluation, so the DAC bridges gave
   their undefined level (half the supply) to every control at the operating point. The bridges
   now give each output's reset level, so every run starts asleep with the header off and the
   periphery collapsed.

Sequencer
---------

Library named ``.so``
   vlnggen takes its output name from the first ``.v`` source, so with SystemVerilog sources it
   wrote a file called ``.so``. The Makefile renames it.

Reset waited for the first clock
   Verilator saw no edge on an RSTN held low from time zero, so HDRN stayed low until the first
   CLK edge. The library is built with ``--x-initial-edge``.

Icarus rejected the state assignments
   Icarus 13 refused enum assignments from ``?:`` without a cast. They are written as if/else.

Timescale error in Verilator
   Verilator stops when only the wrapper has a timescale. Both files carry one.

Smoke deck missed a design that ignores READY
   The clock gate hid the fault because no access was offered during the entry. The deck now
   offers accesses in ENTER and expects them refused.
