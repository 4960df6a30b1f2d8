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

Array preset lost
   The wake bench read every word as 0xFFFF. Nodesets on the cells were dropped while the
   operating point went through gmin stepping. The whole-macro benches now give ``.ic`` and start
   with ``uic``, which also starts the periphery collapsed (a 40 ns run takes 26 s).

Transient run twice
   A ``.meas`` card makes batch ngspice run the analysis a second time after the control
   section's ``run``, and the second standby figure was three times the first. The measures of
   the power and standby benches moved into the control section.

Sign-off runs killed
   The first full sign-off run lost every macro_rw run to the kernel's out-of-memory killer. One
   ngspice run of the macro holds 2.8 GB, 2.2 GB of it the kit's model library, and eight ran at
   once beside other simulations. ``.ci/run`` now gives signoff one job for every 3 GB.

Operating point away from reset
   The co-simulated sequencer has no outputs until its first evaluation, so the DAC bridges gave
   their undefined level (half the supply) to every control at the operating point. The bridges
   now give each output's reset level, so every run starts asleep with the header off and the
   periphery collapsed.

Comparisons read as redirections
   A ``let`` with ``<`` or ``>`` in a control section broke the deck, because ngspice reads them
   as redirections. The benches use ``lt`` and ``gt``.

Unresolved-cell count passed on a missing node
   In a small check deck a storage node that did not exist left the previous cell's gap in the
   loop, so the count could stay at 0. The gap is zeroed before each cell, and a missing node
   counts as unresolved.

Operating point of the column bench in gmin stepping
   With the extracted wordline core and ``.ic`` presets on the accessed cells, the operating point
   falls back to gmin stepping in 14 of 30 samples at tt and 26 of 30 at ss_cold, which costs
   15 s to 40 s a run. ``.nodeset`` lost the presets (two wrong reads), source stepping failed
   and a larger iteration limit only helped the schematic core. This is still open and costs CPU
   time, not results.

Sign-off over the hour
   ``.ci/run`` took 79 minutes once read SNM and sense offset ran at five corners and the core was
   extracted. The five macro_rw runs alone used about 10,000 CPU seconds. ngspice drops trtol
   from 7 to 1 in any circuit with XSPICE devices, and the co-simulated sequencer puts the whole
   macro under that. macro_rw now runs at trtol 2 and wake at 4, chosen from runs at tt against
   trtol 1 (design review, CPU time). The core's own configuration, which ran after the macro's,
   now runs beside it.

Sign-off over its two hours
   CI stopped the ``.ci/run`` of commit f62e6af at its limit of two hours, after the macro's
   rows alone had taken 6,626 s. Two costs stood out. The column bench held 745 nodes through
   its operating point (the cells by ``.ic``, the periphery's idle state by ``.nodeset``), and
   ngspice clears a matrix row across all 13,142 equations for each held node at each iteration,
   so the operating point took 47 s of a 76 s sample at tt, 150 samples a run. And the
   whole-macro benches evaluated every device at every iteration, although most of the array and
   the decoder sit still through a cycle. The column bench now starts from the same values with
   ``uic`` and no operating point, and macro_rw, wake and the column bench run with ngspice's
   bypass. A column sample at tt took 76 s of analysis before, and 30 s with ``uic`` and 27 s
   with bypass too (these two side by side); the first 160 ns of macro_rw took 189 s with bypass
   against 242 s without, side by side. The reads are the same and the edges move by tens of ps
   (design review, CPU time). The core bench keeps its operating point, which its device-voltage
   figure needs, and gained nothing from bypass.

Model block run eight times too slow
   The model's access deck gave each charge of the read its own 0 V source in series with one
   VDD source. The run after the header turned on took 20 s for each ns, and stopped once on
   "timestep too small". With a separate supply source at the same level for each charge, the
   same 21 ns took 17 s against 131 s, and the run finishes at every corner.

Standby bench start state moved by the routed sequencer
   With the routed sequencer's gates in the standby bench, ngspice needed gmin stepping for the
   operating point, and the cells and Q outputs started from other states. The asleep current at
   ff_hot moved from 1.80 uA to 1.66 uA, of which the sequencer's gates are 0.0045 uA. The cells
   are still counted resolved (standby.unresolved_cells = 0). Presetting the array in the standby
   bench would make the figure independent of the start state, and is not done yet.

Sequencer
---------

Routed sequencer slower than its co-simulated delay
   The flow gives 6.9 ns from CLK rising to the sequencer's outputs at ss_n40C_1v28, and 9.4 ns
   from CLK falling to WLEN, against the 2.5 ns of tlogic that the macro benches give the
   co-simulated sequencer at ss_cold. The clock tree through the latch gate takes 4.6 ns of it,
   and one flip-flop 2.8 ns to 4.9 ns at that library corner. No flow setting brought it near
   2.5 ns. The access figures at the slow corners are therefore optimistic, and the item stays in
   ``signoff/pending``. Taking the sequencer off the window's edges is the fix.

Port buffers of 4 ns
   Left to itself, the flow's port buffering chose clkdlybuf4s50_1, a delay cell of about 4 ns at
   the slow corner, for every port. The flow now names buf_2 for the port buffers.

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

Column
------

Sense amplifier stalled at ss_cold
   SAE to Q was 2.97 ns with an 88 mV split. At 1.14 V and 0 C the NMOS and PMOS thresholds add
   up to about 1.6 V, so the latch resolves slowly, and the narrow isolation devices lagged the
   falling bitline. The isolation PMOS went from 0.84 um to 5 um and the pair and tail were
   enlarged (0.95 ns with a static 100 mV).

Output latch too slow
   A set-reset latch followed by an inverter chain gave 1.6 ns to 2.3 ns from SAE to Q at
   ss_cold, where a PMOS gives about 24 uA/um. Q is now driven by the latch's set-side gate.

Write of 1 slow at sf_cold
   With the wordline and the write driver starting together, the cell's read current drained
   the floating bitline first and the write took 1.83 ns. In the macro the decoder delays the
   wordline behind WLEN, and the column bench now does the same (0.16 ns).

SNM taken on an unboosted wordline
   At ss_cold and sf_cold the SNM bench closed its window and ended its run at 5 ns, while the
   plate rose about 6 ns in, so the sweeps used a 1.16 V wordline (298 mV printed against 192 mV
   at the true peak). WLEN now stays high, the boost transient lasts 10 ns, and a plate that has
   not risen by 9 ns fails the run.

Column bench too short at ss_cold
   The first column bench ended 7 ns after the clock edge, while SAE came at 8.2 ns to 8.5 ns at
   ss_cold. The run now ends 10 ns after the edge.

SNM sweep of minutes
   A DC sweep of the cell with the boost core in the deck fell back to gmin stepping at every
   point and took 145 s to 200 s. Each half-cell is now swept by a slow ramp transient with the
   core idle, within 0.4 mV of the DC result.

Leakage from a uic start
   Transients started with ``uic`` showed tens of nA of gate current that never decayed, against
   0.3 nA from an operating point. Standby is taken from a run that starts at its operating
   point.

Wordline
--------

Boost too small in the first integration
   The first macro run boosted the wordline by only 0.21 V. The MIM capacitor was sized on a
   light VB inventory and the word drivers' level shifters, the replica wordline and the
   precharge device loaded VB more than counted. The capacitor was raised to 440 fF (ratio near
   0.4), which gave 470 mV at tt.

Access over 10 ns at ss_cold (first attempt)
   The sign-off run gave 11.64 ns at ss_cold (5.52 ns at tt). The read of word 0 shows WLEN
   3.5 ns after the sequencer's outputs, where the plan has 1.5 ns: the dummy predecode path's
   two margin stages are minimum size and slow at 1.14 V and 0 C. The boost then comes 2.8 ns
   after the wordline is up, because the bottom-plate chain waits for the VB precharge gate to
   lift. SAE fires on more than 1 V of bitline split, far more than the 90 mV needed. Faster
   margin stages, a shorter chain and an earlier replica trip are the next attempt. The row
   stays in ``signoff/pending``.

Step-down late and VB below VDDP after the access
   The sign-off run shows the wordline still 141 mV from VDDP 0.3 ns after STEP at ss_cold (98 mV
   at sf_cold), a bump of 15 mV to 40 mV coupled onto the wordline at STEP, so that its peak
   comes just after STEP, and VB ending 180 mV to 212 mV below VDDP when the bottom plate falls,
   because the precharge re-engages only after the plate is down. Re-engaging the precharge
   while the plate falls, and a stronger pull-back, are the next attempt. The rows step_hold,
   peak_before_step and vb_undershoot stay in ``signoff/pending``.

Access over 10 ns at ss_cold (second attempt)
   The dummy predecode path lost its two margin stages (WLEN now comes 0.79 ns after the last
   predecode line at ss_cold and 0.22 ns at ff_hot), the replica pulls its bitline with four
   cells, and the plate joins SAE at the last two stages. The precharge gate is lifted to VDDP by
   a PMOS. On the schematic core, before the core was drawn, the slowest read took 9.99 ns at
   ss_cold (4.65 ns at tt). With the drawn core the sign-off run gives 12.48 ns at ss_cold and
   10.43 ns at sf_cold: the wordline takes 2.6 ns from WLEN to 90% through the extracted core and
   the plate comes 2.9 ns after that. The read of word 0 (doc/access_ss_cold.png) shows why: the
   plate's 2 um pull-down, sized for a 1 ns fall at ff_hot, takes about 8 ns at ss_cold, so the
   previous access's plate is still falling and VB is 60 mV under VDDP while the next wordline
   rises. The plate pull-down must be sized for ss_cold and its release timed, not its strength.
   The row stays in ``signoff/pending``.

Step-down at ss_cold (second attempt)
   The precharge is now re-engaged at STEP or at the replica wordline's fall, and the plate falls
   through a small pull-down once the precharge gate is low. On the schematic core vb_low_mv went
   from -192 mV to -54 mV at tt (-57 mV at ss_cold), the peak came 0.67 ns (tt) and 1.22 ns
   (ss_cold) before STEP, and step_hold_mv was 4.9 mV at tt and 154 mV at ss_cold. With the drawn
   core the sign-off run gives step_hold_mv of 310 mV (ss_cold) and 317 mV (sf_cold), the peak
   14 ps to 98 ps after STEP at every corner, and vb_low_mv from -77 mV (tt) to -108 mV
   (sf_cold). The pass gate's release waits for the pull-back gate, which the extracted wiring
   slows at 1.14 V and 0 C, and VB sags while the plate waits. The rows step_hold,
   peak_before_step and vb_undershoot stay in ``signoff/pending``.

Step-down at ss_cold (third attempt)
   We pulled the precharge gate to VB with a PMOS once the replica wordline passed 80% of VDDP,
   released that pull-up at STEP, let the close re-engage the precharge only one stage after the
   replica wordline's rise, widened the pull-back's set pair from 8 um to 12 um and the replica's
   STEP driver from 48 um to 72 um, and gave the plate a 3 um pull-down. It was tried on the
   schematic core only, in the core's own bench at all five corners. step_hold_mv fell from
   248 mV to 134 mV at ss_cold (84 mV at sf_cold, under 4 mV at tt, ff_hot and fs_hot) and the
   peak came 0.19 ns to 0.73 ns before STEP at every corner. VB, however, sank further, with
   vb_low_mv at -110 mV (ss_cold), -168 mV (sf_cold) and -124 mV (ff_hot) against -73 mV for the
   second attempt at ss_cold, most likely because the precharge now turns off at the replica's
   80% point while the selected wordline is still charging. The wordline also peaked at 1.86 V at ff_hot, with
   2.06 V across the VB domain. Since the schematic already missed two of the three rows, the
   attempt was not drawn, and the circuit of the second attempt stays. The rows step_hold,
   peak_before_step and vb_undershoot stay in ``signoff/pending`` after three attempts.

Access over 10 ns at ss_cold (third attempt)
   At ss_cold a PMOS of the kit gives only about 25 uA to 40 uA per um, judged from the edges it
   drives in the core's own bench, and the drawn core's wiring made every stage of the boost chain
   40% to 100% slower than on the schematic. The plate now starts from an inverter on the copy of
   the precharge device, so it no longer waits for the lift to let go, which happens while the
   plate rises. The copy is twice as wide. The replica lost its estimated 16 fF of wordline wire,
   because the drawn strap from the replica driver to the detector already carries 33 fF against
   26 fF of wiring on a row (10 fF in the core and the array's 16 fF estimate), and the plate pair of the SAE gate went from 12 um to 20 um. In the core's own
   bench at ss_cold these moved SAE 0.67 ns earlier and raised the boost from 310 mV to 318 mV.
   Outside the core, WLEN took 0.7 ns to rise into the 16 NAND3 gates, so the window driver went
   from 10 um to 24 um, and the Q driver of the output latch was widened. The faster window driver
   alone took the predecode margin at ff_hot to 0.17 ns. The dummy path therefore ends in a 15 kohm
   kit resistor, whose RC adds about the same 60 ps at every corner, and the margin is back at
   0.24 ns. Two more changes were tried and left out. A wider lift and lift stack gained 0.16 ns
   but took the boost at ss_cold to 269 mV, because VB pays for the lift gate's charge. A 13 um
   select pull-up in the word driver loaded the row NAND3 more than it sped up the select node. The
   sign-off run of commit e5fe5e4 gives 11.14 ns at ss_cold, and sf_cold now meets the limit with
   9.29 ns. The wider drivers raised standby at ff_hot from 1.53 uA to 1.80 uA. What is left at
   ss_cold is the sequencer's 2.5 ns, the window path (0.65 ns of it the predecode margin that
   ff_hot sets) and chains of PMOS edges in the word driver, the boost chain and the output latch.
   The row stays in ``signoff/pending`` after three attempts.

Boost below the limit on the extracted core
   The drawn core gave 262 mV of boost at tt where the schematic with its estimated loads gave
   348 mV. VB carries about 440 fF of extracted wiring, 180 fF of it the VB n-well strip, which
   is about 1,600 um2 against the 560 um2 the schematic's well diodes assumed. The MIM capacitor
   was sized again on the extracted load.

Edge-timed window
-----------------

Access over 10 ns at ss_cold (met with the window at the edge)
   After three attempts within the old structure, the window now opens at the rising edge of CLK
   and closes at the falling edge, and the sequencer settles the next access in the low half
   (design review, Edge-timed window). The sequencer's 2.5 ns and the dummy predecode path left
   the access, which the sign-off run of commit b913e41 gives as 7.23 ns at ss_cold,
   6.36 ns at sf_cold and 3.65 ns at tt. The stretch row's 6 ns is still missed at the
   slow corners.

The entries below come from short whole-macro runs of eleven cycles (two writes, four reads, a write and a
read back, idle cycles between) on the extracted core, made while the window moved to the clock
edge.

New address before the row had closed
   With the sequencer's latches opening as CLK falls, the first run at tt moved the predecode
   lines 1.47 ns before the closing row was below 10% of VDD. The latches pass the next address
   0.7 ns after CLK falls at tt, while the boosted row takes 1.97 ns to fall through the word
   driver (3.55 ns at ss_cold). Hold latches in ``sram_control`` now pass the address, the write
   data, WE and RD only while the precharge is on, and the precharge comes back only once the
   replica row is down. The race margin became 1.25 ns at tt, 0.78 ns at ff_hot and 2.40 ns at
   ss_cold.

Hold latches that did not flip
   The first hold latches read 32 bits wrong at tt and selected the wrong rows at ss_cold. Each
   latch's keeper (0.42/0.5 um) held its node against the two 1.68 um PMOS of the clocked
   inverter, which rose to only 0.23 V in 2 ns at ss_cold. The keeper is now 0.42/2 um and the
   clocked PMOS 2.52 um, and every later run read every bit.

Boost below the limit with the window at the edge
   At ss_cold the boost of back-to-back accesses fell to 262 mV. The plate is pulled down only
   as the next access starts, and its 2 um pull-down had left it near 1 V at the next rising
   edge, which before came 7 ns later in the access. The pull-down is now 4 um (drawn and
   checked by DRC and LVS), which gives 367 mV at ss_cold. A 6 um pull-down gave 376 mV but
   took VB 185 mV under VDDP, against 134 mV with 4 um. VB's undershoot is worse than the
   107 mV of the last sign-off, and its row stays pending for the boost's own timing.

Predecode margin with the setup time
   A setup time of tlogic plus 1 ns left the predecode lines settling 0.65 ns after WLEN at
   ss_cold and 0.15 ns before it at tt, because the hold latches add about 0.4 ns at tt. With
   tlogic plus 2 ns the margin was 0.35 ns at ss_cold but 0.07 ns at sf_cold, whose tlogic is
   0.9 ns shorter while its decode is about as slow. The setup time is now tlogic plus 2.5 ns.

Standby taken while the pins moved
   The first standby run with running pins gave 6.1 uA at ff_hot. Its still window ended at the
   edge where the clock starts, and the pins take their first value a setup time before that
   edge, inside the window. The still window now ends half a period earlier.

Boost in front of the bitline
-----------------------------

The entries below come from the core's own bench and from short whole-macro runs of eleven
cycles, both on the extracted core, made while the boost moved to the front of the read.

Plate late behind the row, then early ahead of it
   The first boost select was a copy of the row NAND3 at its own strength (a 0.42 um stack
   equivalent). On the drawn core at ss_cold the plate reached half swing 0.34 ns after the
   selected wordline's 50% point, with 63 mV of split on the bitlines. A 2 um pull-down on the
   boost select put the plate 0.41 ns ahead of the row instead, and the boost fell to 307 mV:
   VB rose while the VB precharge was still on, and the row then charged from the capacitor
   alone. At 0.84 um the plate reaches half swing within 0.1 ns of the row's 50% point at
   ss_cold, with 1.6 mV of split, and 35 mV at sf_cold, where the slow NMOS of the copy lets
   the row lead.

Precharge gate behind the plate
   With a 3 um release NOR and an 8 um gate driver the VB precharge gate reached half swing 0.1
   ns after the plate started, so VB leaked back into VDDP as it rose. The NOR's pull-down is now
   8 um and the gate driver 12 um, and the plate driver's pull-down went from 12 um to 8 um, so
   the gate is up before the plate moves.

VB under VDDP as the plate falls
   With a 16 um precharge and a 2 um plate pull-down, VB fell 101 mV to 109 mV under VDDP after
   the close at ss_cold and sf_cold. The precharge is 24 um, which cost about 28 mV of boost
   through its gate, and the MIM went from 30 x 14 um to 30 x 18 um to win it back. A 2.5 um
   plate pull-down leaves the plate about 5 mV from VSS at the next release at ss_cold (13.6 mV
   with 2 um and the larger MIM) and VB no lower than 89 mV under VDDP (sf_cold). The wider
   pass-gate pull-down and the earlier boost select below took that to 97 mV in a short run at
   sf_cold, and a 28 um precharge brings it back to 95 mV, 5 mV inside the row.

SAE long after the trip
   The replica's trip went through four gates to SAE, 1.0 ns at ss_cold, while the boosted
   bitline moves about 1.5 V/ns. SAE is now a NAND3 of the trip, the read qualifier and the plate
   with a stronger trip inverter, and the replica pulls its bitline with six cells. SAE came
   0.3 ns earlier, but the split at SAE is still above 1 V at ss_cold and about 0.5 V at fs_hot,
   far over the 400 mV of the row bitline_split_max, which stays in ``signoff/pending``. A replica
   and a SAE gate fast enough for it would need SAE within about 0.3 ns of the wordline reaching
   the cells' threshold at ss_cold.

Wrong reads with the row behind a boosted VB
   The crossings of commit 929f488 read 3 of 30 mismatch samples wrong at fs_cold_low_supply, and
   a column_read run at fs_hot read 3 of its first 15 samples wrong. In the worst sample the
   selected row sat at the assist's 0.4 V for 0.8 ns while the replica wordline rose, so SAE
   fired on no split at all. Where the plate leads the row, the pass gate's level shifter opens
   against pass_up with its source already boosted, and the 3 um pull-down pair lost that fight
   for as long as the sample's mismatch allowed. The pair is now 6 um, and the same 15 samples at
   fs_hot read right with at least 420 mV of split on every column. The faster row then put
   62 mV of split on the bitlines as the plate passed half swing at sf_cold, so the boost select's
   pull-down went from 0.84 um to 1.26 um to bring the plate ahead of the row again.

Bump on the wordline at STEP
   The wordline's peak came 2 ps to 70 ps after STEP. The STEP line ran on the metal2 track
   beside the pass gates of the 16 drivers, 0.47 fF each, and the unselected rows' pass gates sit
   on VB, so the STEP edge lifted VB and the selected row by about 4 mV. The pass gate moved two
   tracks away (0.14 fF), and the pull-back follower is now 0.42 um, after which the peak comes
   0.24 ns or more before STEP at every corner.

Step-down at ss_cold (fourth attempt)
   VB is no longer taken back at STEP, so the driver steps the row down against a VB that holds
   still, and the pull-back's set pair, the pass gate's pull-up and the STEP driver are twice as
   wide. At tt, ff_hot and fs_hot the row is within 29 mV of VDDP 0.3 ns after STEP. At ss_cold
   and sf_cold the pull-back gate starts to fall 0.1 ns after STEP and the pass gate rises only
   0.4 ns after it, so the row is still 310 mV (ss_cold) and 251 mV (sf_cold) above VDDP at
   0.3 ns and reaches 20 mV at about 0.6 ns. The row stays in ``signoff/pending`` after four
   attempts.

Step-down that costs energy
   The model bench prices the step-down against the same access with STEP held low. At tt the
   read with the step-down costs 8.0% more and the write 11.7% more. Each STEP edge switches the
   gates of 16 set pairs of 16 um and a 96/32 um driver, about 0.7 pJ, while the stepped row
   returns only its boost charge to VDDP. A STEP delivered to the selected row alone would save
   it.

Core bench stopped on the write's step-down
   With writes stepping down, the pass gate of the written row was already off when WLEN fell,
   so the core bench's break-before-make measure found no edge and voided every figure. The
   measure takes the pass gate's first release after the window opens.

Nodesets on removed nodes
   ngspice stops on a .nodeset of a node that no longer exists. The replica's rework removed its
   ready nodes and the column and core benches stopped. Both decks list the current nodes.

Device voltage
--------------

Device voltage taken on a few nodes
   ``macro_rw.vmax_v`` took the highest of VB, WLR and the wordlines against the lowest of VSS
   and the bitlines, and the core bench compared nodes only within each block's own list. An
   internal gate node driven below VSS never entered either figure, so a pull-down whose drain
   sat on a boosted wordline and whose gate dipped under ground went unseen. Both benches now
   take every pair of terminals of every device of the drawn core, internal nodes included,
   from the netlist that the run simulated (``measure/stress.py``), and the core configuration
   holds its figure to 1.95 V in the row core_device_voltage.

Replica pull-down over 1.95 V at ff, 1.26 V, 0 C
   With the MIM and wiring high, the replica driver's wordline pull-down saw up to 1.958 V from
   drain to gate in the whole macro, over 1.95 V at 16 of its window closes, and 1.986 V in the
   core bench (crossing ff_cold_high_supply, extracted core). The replica driver had its STEP input
   tied to VSS, so WLR was still fully boosted when SELR deselected it, and the rising pass gate
   coupled it above VB. At the same instant ``active`` fell and, through the overlap of the
   pull-down gate's own devices and the drawn active-to-down wiring, pushed ``down`` below VSS
   before its pull-up came on. The replica now steps down with the rows, so WLR too is at VDDP
   when it deselects, and its STEP track runs up to the replica's row in the layout. At the same
   crossing the largest device voltage is 1.762 V (macro) and 1.768 V (core bench), on VB
   against the replica's grounded pass gate. This was the first attempt, and it held. Against
   the same benches on the circuit before it, step_hold went from 296 mV to 287 mV (ss_cold) and
   from 256 mV to 259 mV (sf_cold), the core bench's step-down at fs_cold_low_supply from 87 mV
   to 89 mV, and bitline_split_max moved by under 0.5%. restore_after_wordline fell from
   2.23 ns to 1.27 ns at sf_cold, because WLR now falls from VDDP, and stays positive everywhere.

Core bench voided under the plate fault
   The core bench first wrote only a typed list of the core's nets. The planted fault
   ``plate_from_precharge_copy`` adds nets to the boost generator, so the device voltage stopped
   on a missing vector, the post script failed and every figure of the run was void, and
   ``.ci/run`` reported that the fault no longer failed core_plate_leads. The bench now writes
   every vector of the run (about 220 MB), and under the fault core_plate_leads reads 63.9 mV at
   ss_cold again.

Layout
------

Too few fingers
   Tcl's integer division (60/13 = 4) drew too few fingers, and LVS reported W = 52 against 60
   on the plate driver. The finger count is computed in floating point.

Metal2 narrower than via2
   Magic reported 576 via2.4a errors, because the 0.26 um metal2 tracks were narrower than the
   0.28 um via2. Every via2 has a metal2 pad.

VB strap close to the MIM
   The VB strap ended 1.1 um from the MIM (capm.11 and capm.2b_a). The MIM moved down by 1 um.

Straps out of line after a boost change
   The boost's VB well no longer lined up under the drivers' strap. Each cell has its own strap
   places, joined on metal4 in the gap between the boost and the first driver.

Metal3 verticals too close
   Two WLR verticals landed 0.2 um apart in that gap (m3.2). Close places are joined on metal3,
   and the script stops on verticals closer than the rule.

Extracted bench stopped on probe names
   The core bench built probe names at run time (``$block.$node``), which the flat extracted
   netlist names ``xdriver5_select``. The bench probes the extracted names.

MIM out of reach of the VB strap
   The boost generator became narrower than its MIM, which was anchored to the generator's right
   edge. The half-area MIM of the planted fault then no longer reached the VB strap, and the
   script stopped. The MIM is placed from the left edge and moves right only as far as the strap
   needs.

Boost tracks numbered by hand
   Every resize of the boost generator needed its metal2 tracks numbered again. Each net of the
   generator now takes the lowest free track over its span.
