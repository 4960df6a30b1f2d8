sram16x16 datasheet
===================

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits on SKY130 with a 1.2 V core
supply (1.14 V to 1.26 V, 0 C to 70 C). An access starts at the rising edge of CLK. The selected
wordline is boosted above VDD by a MIM capacitor while the bitlines develop, and is stepped back
down to the periphery rail once the sense amplifiers have latched. A SLEEP pin turns the
periphery off behind a PMOS header while the 6T array, on the always-on rail, keeps its data.

Every figure below names its source: the whole macro at transistor level with the wordline core
extracted from its layout, a schematic bench, the sequencer's flow, or the timed model. Unless a
figure says otherwise it comes from the runs of commit 929f488 that the README names. The word
driver's pass-gate pull-down, the boost select and the VB precharge were widened after those
runs, and the replica's driver now steps down with the rows (Design failures). The access
times, the stages of the slowest read and the boost and step-down table come from macro_rw runs
of the current circuit at the five corners.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock, 50 MHz; the rising edge opens the wordline window and the falling edge closes it
   * - CEN
     - in
     - access enable, active low, set up before the rising edge
   * - WEN
     - in
     - write enable, active low, sampled with CEN
   * - A[3:0]
     - in
     - word address
   * - D[15:0]
     - in
     - write data
   * - Q[15:0]
     - out
     - read data, rated into 50 fF; holds the last word read, through sleep as well
   * - SLEEP
     - in
     - high powers the periphery down at the following edges
   * - RSTN
     - in
     - asynchronous reset of the sequencer, active low; the macro leaves reset asleep
   * - READY
     - out
     - high when an access presented at the next rising edge will be taken
   * - VDD, VSS
     - supply
     - 1.14 V to 1.26 V

Every input enters through a transistor receiver on VDD, so a driver sees a gate load of a few fF
behind its own source impedance.

Operation
---------

An access is taken at a rising edge of CLK while READY is high and CEN is low. WEN low makes it a
write of D into word A, and WEN high a read of word A. A read drives the word onto Q one access
time after the edge, and Q then holds it until the next read. Writes, idle cycles (CEN high) and
sleep leave Q unchanged. A read of a word just written returns the new data, so a write followed
by a read of the same address needs no wait cycle.

The wordline window is the high half of the clock. The rising edge of CLK opens it and the
falling edge closes it, through a gate on the CLK receiver that the sequencer enables during the
low half before. A, D, WEN and CEN pass through latches that are transparent while CLK is low
and close at the rising edge, so the address is already decoded and the write data wait at the
columns when the window opens. In the low half the row closes, the precharge comes back and the
bitlines are restored, and only then do the next access's address and data pass the hold
latches of the control block. Both halves of the clock must stay 10 ns long at 50 MHz.

Sleep and wake
--------------

Sleep is requested by SLEEP high at a rising edge. An access presented at that edge still
completes, and READY falls. The wordline clamps and the output isolation come on at the next
edge, and the header turns off one edge later. If SLEEP is low again at either of those two
edges, the entry is cancelled before the header switches off, and READY rises at that edge.
The array and Q keep their data for as long as the macro sleeps.

From sleep, SLEEP sampled low turns the header on. The clamps and the isolation release at the
next edge, READY rises with them, and the first access is taken at the third edge after SLEEP
fell. Reset leaves the macro asleep, so power-up follows the same path as a wake, and the array
keeps its data through a reset.

For example, with SLEEP low at the falling edge before edge n:

.. list-table::
   :header-rows: 1

   * - edge
     - what happens
   * - n
     - header on, PREN holds the bitlines at VDDP
   * - n + 1
     - clamps and isolation off, READY high
   * - n + 2
     - first access taken

Timing
------

The clock runs at 50 MHz (20 ns). The setup time is the one that the whole-macro benches give
every input. Each of A, D, WEN and CEN moves to a decoy 0.1 ns after every rising edge (another
address, the inverse data, the other operation, CEN the other way) and to its real value one
setup time before the next rising edge. At that setup time every access of the checkerboard run
reads and writes without error at every corner, and the last predecode line settles at least
0.2 ns before WLEN reaches the row decoder. The setup time is the co-simulated sequencer's latch
delay (tlogic) plus 2.5 ns for the hold latches and the decode. SLEEP goes to the flops of the
sleep state machine and changes at the falling edge in the benches.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - setup of A, D, WEN, CEN before CLK rising (ns)
     - 3.2
     - 5.0
     - 2.9
     - 4.1
     - 3.1
   * - last predecode line to WLEN at that setup (ns)
     - 1.64
     - 0.87
     - 1.93
     - 0.59
     - 1.77
   * - CLK rising to WLEN rising (ns)
     - 0.73
     - 1.33
     - 0.48
     - 1.17
     - 0.60
   * - CLK falling to WLEN falling (ns)
     - 0.78
     - 1.39
     - 0.53
     - 1.26
     - 0.63
   * - closed row to the next address or data (ns)
     - 1.79
     - 3.34
     - 1.10
     - 3.00
     - 1.43

Hold comes from the timing report of the routed sequencer (sky130_fd_sc_hd, 5% derate): the pins
must hold for 2.97 ns after CLK rising at ss_n40C_1v28 and 0.54 ns at ff_n40C_1v56. Most of it is
the clock tree to the latch gates. The benches' decoys 0.1 ns after the edge exercise only the
skew between the receivers.

In the transistor runs the sequencer's latches have the corner's tlogic as their delay (2.5 ns
at ss_cold). The routed latches take 6.11 ns from a pin to their outputs at ss_n40C_1v28, so a
chip built from the routed netlist needs a setup time about 3.6 ns longer at the slow corner. The item is listed in ``signoff/pending``.

.. image:: timing.png

Access is from CLK rising to the last Q bit at half the supply, into 50 fF, the slowest read of
the checkerboard run (whole macro, extracted core).

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - limit
   * - access, CLK to Q (ns)
     - 2.67
     - 5.00
     - 1.74
     - 4.36
     - 2.33
     - 10
   * - cycle (ns)
     - 20
     - 20
     - 20
     - 20
     - 20
     -

The stages of the slowest read, in ns from the rising CLK edge (the last two from the falling
edge), whole macro with the extracted core:

.. list-table::
   :header-rows: 1

   * - event
     - tt
     - ss_cold
   * - WLEN at half swing
     - 0.73
     - 1.33
   * - bottom plate at half swing
     - 1.48
     - 2.79
   * - selected wordline at 90% of VDDP
     - 1.63
     - 2.94
   * - SAE at half swing
     - 2.20
     - 4.08
   * - last Q bit at half swing
     - 2.67
     - 5.00
   * - STEP at half swing
     - 2.75
     - 5.12
   * - wordline below 10% of VDD, from CLK falling
     - 2.05
     - 3.68
   * - every bitline back above 90% of VDDP, from CLK falling
     - 3.95
     - 7.54

At ss_cold the window opens 1.33 ns after CLK. The plate reaches half swing as the selected
wordline rises, before its 90% point, and SAE follows the replica's trip 4.08 ns after CLK. Q is
out before STEP steps the row down. The bitlines are restored within the low half at every
corner, 7.54 ns after CLK falls at ss_cold.

.. image:: access_tt.png

.. image:: access_ss_cold.png

Power
-----

Energies are VDD times the charge drawn from VDD over one clock cycle, rising edge to rising
edge, in the model bench's transistor run of a write and a read of one word (whole macro,
extracted core). The read moves every Q bit.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - limit
   * - read energy (pJ)
     - 9.02
     - 7.79
     - 10.56
     - 7.70
     - 11.01
     -
   * - write energy (pJ)
     - 6.74
     - 5.62
     - 8.22
     - 5.62
     - 8.50
     -
   * - average current, read and write in turn at 50 MHz (uA)
     - 333
     -
     -
     -
     -
     - 400
   * - wake, SLEEP low to the first correct read (ns)
     - 52.8
     - 55.2
     - 51.8
     - 54.4
     - 52.8
     - 100

Standby is specified asleep with CLK held low and every input static. It holds the whole macro:
the transistors of every block and the routed sequencer's gates, the latter simulated from the
flow's netlist on the kit's sky130_fd_sc_hd transistor netlists (0.0031 uA at 70 C). The figures
at 0 C and 27 C are ``signoff sim`` runs of the standby bench at the ff_hot corner with the
temperature moved (``make standby-temperature``) on commit b913e41, before the boost moved to the
front of the read. They were not run again: the boost generator sits on VDDP, behind the header
that is off asleep, and the 70 C figures of both commits agree to 0.01 uA.

.. list-table::
   :header-rows: 1

   * - standby at ff, 1.26 V
     - 0 C
     - 27 C
     - 70 C
     - limit
   * - CLK low, every pin static (uA)
     - 0.073
     - 0.242
     - 1.67
     - 3 (at 70 C)
   * - CLK and every pin running at 50 MHz (uA)
     - 27.0
     - 27.6
     - 29.4
     -

With CLK and the pins running while asleep, the routed sequencer's clock tree and input gates
draw most of it, so CLK should be stopped in sleep where standby matters. The running pins move
nothing behind the latches: the address, data, WE, RD, EN, WLEN and PREN lines of the control
block stay within 5.4 mV.

.. image:: corners.png

Boost and step-down
-------------------

The boost generator precharges its node VB to VDDP between accesses. The window edge reaches it
through SELB, a copy of a row select that the replica makes from WLEN, so the VB precharge lets
go and the bottom plate of the MIM capacitor rises while the selected row's pass device opens.
The wordline rises straight into the boosted level, and the bitlines develop with the boosted
cell current from the start. SAE waits for the replica's trip, the read qualifier and the plate.
Once SAE has fired, or in a write once the replica has tripped with the plate up, STEP returns
the wordline to VDDP through a PMOS pull-back for the rest of the window. The plate falls at the
window's close and the precharge takes VB back two stages later. Figures are the whole macro with
the extracted core: ``signoff sim`` runs of macro_rw on the current circuit, and of the model
bench (the energies) on commit 929f488.

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - limit
   * - wordline boost above VDD (mV)
     - 413
     - 359
     - 460
     - 425
     - 377
     - at least 300
   * - wordline peak (V)
     - 1.624
     - 1.513
     - 1.732
     - 1.577
     - 1.650
     - at most 1.95
   * - largest voltage across two terminals of one device (V)
     - 1.638
     - 1.562
     - 1.743
     - 1.586
     - 1.828
     - at most 1.95
   * - largest split as the plate passes half swing (mV)
     - 0.5
     - 1.1
     - 0.4
     - 33.0
     - 0.4
     - at most 50
   * - split at SAE, smallest and largest (mV)
     - 1078, 1141
     - 1145, 1164
     - 971, 1019
     - 1162, 1170
     - 929, 955
     - at least 170
   * - VB from VDDP and the plate from VSS at the worst release (mV)
     - 0.6, 0.6
     - 5.5, 5.5
     - 0.6, 0.5
     - 4.7, 2.9
     - 0.6, 0.5
     - at most 20
   * - lowest VB minus VDDP (mV)
     - -71
     - -72
     - -72
     - -93
     - -62
     - at least -100
   * - wordline from VDDP 0.3 ns after STEP (mV)
     - 33
     - 287
     - 2
     - 259
     - 4
     - at most 50
   * - read energy with the wordline held boosted (pJ)
     - 8.35
     - 7.22
     - 9.78
     - 7.10
     - 10.12
     -
   * - read energy saved by the step-down (%)
     - -8.0
     - -7.9
     - -8.0
     - -8.3
     - -8.9
     -
   * - write energy saved by the step-down (%)
     - -11.7
     - -11.9
     - -11.1
     - -12.7
     - -10.4
     -

The held figures come from the same transistor run on a copy of the macro in which STEP never
reaches the core, so the wordline stays boosted until WLEN falls. The step-down costs energy in
this design, in reads and in writes: every STEP edge switches the set pairs of all 17 drivers
and the 96 um STEP driver, while the stepped row only returns its boost charge to VDDP. The
energies were priced while the replica's driver was not yet stepped, with 16 set pairs on STEP.
The step-down still ends the boosted stress on the selected row's cells early in the window. At
ss_cold and sf_cold the row comes within 50 mV of VDDP only about 0.6 ns after STEP, which misses
the project's 0.3 ns (``signoff/pending``).

No device sees more than 1.95 V across any two terminals. The table's device voltage is the
highest over every pair of terminals of every device of the drawn core, internal nodes
included, and of the array's access devices, at every time point of macro_rw. Its worst,
1.828 V at fs_hot, is VB at its peak against a node of the replica's driver (the drain of the
pass device's copy, about 70 mV under VSS) while the plate leads the replica row. The replica
row steps down with the rows, so it deselects from VDDP like them. At ff, 1.26 V, 0 C with the
MIM and wiring high, where a row couples hardest at its close, the highest is 1.762 V (Crossings).

The boost's benefit is measured on a column read (``benches/boost_benefit.sp``, schematic) run
twice, as drawn and with the plate held low. The time from the selected wordline's 50% point to
100 mV of split:

.. list-table::
   :header-rows: 1

   * - parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - with the boost (ns)
     - 0.107
     - 0.148
     - 0.087
     - 0.127
     - 0.251
   * - with the plate held low (ns)
     - 0.292
     - 0.627
     - 0.173
     - 0.409
     - 0.300
   * - speed-up
     - 2.74
     - 4.23
     - 2.00
     - 3.23
     - 1.20

.. image:: wordline_step_down.png

Wordline core
-------------

The boost generator, its MIM capacitor and the 17 word drivers (16 rows and the replica) are
drawn in Magic by ``layout/sram_wordline.tcl`` and extracted with capacitance only. The core
measures 6,336 um2 and carries 2,120 fF of extracted wiring capacitance, 535 fF of it
on VB. The boost capacitor is a 30 um by 18 um cap_mim_m3_1 (about 1.1 pF). With the VB precharge
released at the window edge it lifts VB's wiring and junctions and also charges the selected row,
the replica wordline and the precharge gate (design review, Boost in front of the bitline). The
plate's pull-down is 2.5 um and the VB precharge 28 um, so the plate is within 20 mV of VSS by the
next release and VB no more than 100 mV under VDDP while the plate falls. The core's own bench
(``signoff/sram_wordline.toml``) gives 391 mV of boost at ss_cold
on the extracted netlist, with 0.04 mV of split as the plate
passes half swing.

.. image:: sram_wordline_layout.png

Timed model
-----------

``model/sram16x16.sv`` is a timed real-number model with the macro's pins. It holds the real
sequencer RTL, so every access, sleep entry and wake follows the same edges as the transistor
netlist, and its wordline window is CLK gated by EN as in the control block. The analog blocks
become their equations:

- access = t_receiver + t_control + t_row + t_sense + t_output
- read energy = VDD (q_control + q_periphery + q_array + q_output)
- a pin that moves less than t_logic + t_control before the rising edge, while the latches are
  open, makes what it reaches X
- the periphery is usable t_ramp after the header turns on, and an access before that, or with
  the clamps on, returns X
- standby = i_standby while the header is off

Each figure is a plusarg. The model bench (``measure/model.py``) takes them at every corner
from two block runs: the pin receivers with the window gate that CLK drives
(``benches/model_clock.sp``), and the analog blocks behind the sequencer asleep, waking, writing
one word and reading it back (``benches/model_access.sp``). t_receiver runs from the CLK pin to
the window gate and t_control from there to WLEN. t_logic is the corner's tlogic, the latch delay
that the co-simulated sequencer has in the transistor runs. The bench writes the plusargs of its
corner to ``sram16x16.args`` in its run folder, for example
``build/signoff/sram16x16/spec/model/ss_cold/sram16x16.args``, and a simulation of the model at
that corner takes them with ``vvp ... $(cat sram16x16.args)``. A missing plusarg stops the model
at time 0.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - t_receiver (ns)
     - 0.21
     - 0.37
     - 0.14
     - 0.29
     - 0.19
   * - t_logic (ns)
     - 0.7
     - 2.5
     - 0.4
     - 1.6
     - 0.6
   * - t_control (ns)
     - 0.47
     - 0.80
     - 0.32
     - 0.71
     - 0.38
   * - t_row (ns)
     - 1.01
     - 1.73
     - 0.69
     - 1.48
     - 1.40
   * - t_sense (ns)
     - 0.55
     - 1.13
     - 0.33
     - 0.89
     - 0.36
   * - t_output (ns)
     - 0.48
     - 0.92
     - 0.30
     - 0.89
     - 0.37
   * - model access (ns)
     - 2.71
     - 4.96
     - 1.79
     - 4.26
     - 2.71
   * - transistor access, same read (ns)
     - 2.74
     - 5.11
     - 1.80
     - 4.40
     - 2.73
   * - error (%)
     - 1.1
     - 2.9
     - 0.7
     - 3.0
     - 1.0
   * - model read energy (pJ)
     - 8.96
     - 7.76
     - 10.49
     - 7.67
     - 10.94
   * - model wake (ns)
     - 52.7
     - 55.0
     - 51.8
     - 54.3
     - 52.7
   * - model standby (uA)
     - 0.70
     - 0.53
     - 1.86
     - 0.55
     - 1.75

The model's access runs short of the transistors by up to 3.0% (sf_cold), all of it on the way
to WLEN: the block run drives the window gate's CLK input from a 1 kohm source,
and in the macro the CLK receiver's slower edge drives it. The model's read energy holds the
analog blocks only. Its standby comes from the asleep part of the block run, 30 ns after the
preset.
