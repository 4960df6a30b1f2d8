sram16x16 datasheet
===================

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits on SKY130 with a 1.2 V core
supply (1.14 V to 1.26 V, 0 C to 70 C). An access starts at the rising edge of CLK. The selected
wordline is boosted above VDD by a MIM capacitor while the bitlines develop, and is stepped back
down to the periphery rail once the sense amplifiers have latched. A SLEEP pin turns the
periphery off behind a PMOS header while the 6T array, on the always-on rail, keeps its data.

Every figure below names its source: the whole macro at transistor level with the wordline core
extracted from its layout, a schematic bench, the sequencer's flow, or the timed model. Unless a
figure says otherwise it comes from the sign-off run that the README names.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock, 50 MHz; the rising edge samples every input and starts an access
   * - CEN
     - in
     - access enable, active low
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

The wordline is open for the high half of the clock. Its window is closed and the bitlines are
restored in the low half, so the clock must keep a high time of at least 10 ns at 50 MHz.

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

The clock runs at 50 MHz (20 ns). Inputs are sampled at the rising edge. Setup and hold come
from the timing report of the sequencer's flow (routed on sky130_fd_sc_hd, 5% derate), at its
two library corners, with the pin receiver's delay from the model bench added to each. The
library corners nearest the specification's supplies are ss_n40C_1v28 and ff_n40C_1v56, so the
receiver is taken at ss_cold and ff_hot beside them. The long hold at the slow corner is the
sequencer's clock tree (4.6 ns). The whole-macro benches change every input at the falling edge
of CLK, 10 ns from either edge, so they meet both.

.. list-table::
   :header-rows: 1

   * - parameter
     - slow (ss_n40C_1v28, receiver at ss_cold)
     - fast (ff_n40C_1v56, receiver at ff_hot)
   * - setup of A, D, WEN, CEN, SLEEP before CLK rising (ns)
     - 5.01 (4.70 + 0.31)
     - 0.48 (0.36 + 0.12)
   * - hold of A, D, WEN, CEN, SLEEP after CLK rising (ns)
     - 3.07 (2.76 + 0.31)
     - 0.65 (0.53 + 0.12)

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
     - 5.15
     - 11.14
     - 3.31
     - 9.29
     - 4.26
     - 10
   * - cycle (ns)
     - 20
     - 20
     - 20
     - 20
     - 20
     -

The access at ss_cold misses the specification's 10 ns, and Q then settles after the falling
edge. In the macro runs the sequencer's clock-to-output is the corner's tlogic (2.5 ns at
ss_cold). The routed sequencer is slower (6.9 ns from the rising edge at ss_n40C_1v28), so the
access of a chip built from this netlist would be longer still at the slow corner.

The stages of the slowest read, in ns from the rising CLK edge (the last two from the falling
edge), whole macro with the extracted core:

.. list-table::
   :header-rows: 1

   * - event
     - tt
     - ss_cold
   * - WLEN at half swing
     - 2.22
     - 5.26
   * - selected wordline at 90% of VDDP
     - 3.35
     - 7.70
   * - bottom plate at half swing
     - 4.40
     - 9.69
   * - SAE at half swing
     - 4.69
     - 10.22
   * - STEP at half swing
     - 5.12
     - 11.04
   * - last Q bit at half swing
     - 5.15
     - 11.14
   * - wordline below 10% of VDD, from CLK falling
     - 2.83
     - 6.30
   * - every bitline back above 90% of VDDP, from CLK falling
     - 5.70
     - 10.00

At ss_cold most of the access goes into the sequencer (2.5 ns), the window path (WLEN 5.3 ns
after CLK), the wordline's rise through the drawn core (2.4 ns) and the wait for the bottom
plate (2.0 ns after the wordline's 90% point).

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
     - 8.97
     - 7.23
     - 10.65
     - 7.39
     - 10.55
     -
   * - write energy (pJ)
     - 5.73
     - 3.41
     - 7.16
     - 3.77
     - 7.08
     -
   * - average current, read and write in turn at 50 MHz (uA)
     - 311
     -
     -
     -
     -
     - 400
   * - wake, SLEEP low to the first correct read (ns)
     - 55.2
     - 60.9
     - 53.3
     - 59.0
     - 54.3
     - 100

Standby is specified asleep with CLK held low and every input static. It holds the whole macro:
the transistors of every block and the routed sequencer's gates, the latter simulated from the
flow's netlist on the kit's sky130_fd_sc_hd transistor netlists (0.0045 uA at 70 C). The figures
at 0 C and 27 C are ``signoff sim`` runs of the standby bench at the ff_hot corner with the
temperature moved (``make standby-temperature``), on the same commit.

.. list-table::
   :header-rows: 1

   * - standby at ff, 1.26 V
     - 0 C
     - 27 C
     - 70 C
     - limit
   * - CLK low (uA)
     - 0.077
     - 0.249
     - 1.66
     - 3 (at 70 C)
   * - CLK running at 50 MHz (uA)
     - 15.9
     - 16.3
     - 18.0
     -

With CLK running while asleep, the sequencer's clock tree ahead of its clock gate draws about
16 uA, so CLK should be stopped in sleep where standby matters.

.. image:: corners.png

Boost and step-down
-------------------

The boost generator precharges its node VB to VDDP between accesses. During a read, a replica
wordline times the bottom plate of the MIM capacitor, the plate rises, and VB with the selected
wordline is lifted above VDDP. Once SAE has fired, STEP returns the wordline to VDDP through a
PMOS pull-back for the rest of the window. Figures are the whole macro with the extracted core.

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
     - 439
     - 323
     - 494
     - 375
     - 461
     - at least 300
   * - wordline peak (V)
     - 1.688
     - 1.531
     - 1.788
     - 1.592
     - 1.763
     - at most 1.95
   * - read energy with the wordline held boosted (pJ)
     - 8.50
     - 7.23
     - 9.93
     - 7.16
     - 9.94
     -
   * - read energy saved by the step-down (%)
     - -5.5
     - -0.04
     - -7.2
     - -3.2
     - -6.1
     -

The held figures come from the same transistor run on a copy of the macro in which STEP never
reaches the core, so the wordline stays boosted until WLEN falls. The step-down costs read energy
in this design: the held read draws up to 7% less. The difference was not broken down by node.
At ss_cold STEP comes just before the window closes, so the two runs barely differ there. The
step-down still ends the boosted stress on the selected row's cells early in the window.

.. image:: wordline_step_down.png

Wordline core
-------------

The boost generator, its MIM capacitor and the 17 word drivers (16 rows and the replica) are
drawn in Magic by ``layout/sram_wordline.tcl`` and extracted with capacitance only. The core
measures 5,843 um2 and carries 1,973 fF of extracted wiring capacitance. The boost capacitor is a
30 um by 14 um cap_mim_m3_1 (about 860 fF), sized on the extracted VB load of about 475 fF of
wiring, 180 fF of it the VB n-well strip under the 17 drivers, plus the gates and junctions of
the selectors. The core's own bench (``signoff/sram_wordline.toml``) gives 318 mV of boost at
ss_cold on the extracted netlist.

.. image:: sram_wordline_layout.png

Timed model
-----------

``model/sram16x16.sv`` is a timed real-number model with the macro's pins. It holds the real
sequencer RTL, so every access, sleep entry and wake follows the same edges as the transistor
netlist, and replaces the analog blocks by their equations:

- access = t_receiver + t_logic + t_control + t_row + t_sense + t_output
- read energy = VDD (q_control + q_periphery + q_array + q_output)
- the periphery is usable t_ramp after the header turns on, and an access before that, or with
  the clamps on, returns X
- standby = i_standby while the header is off

Each figure is a plusarg. The model bench (``measure/model.py``) takes them at every corner
from two block runs: the pin receivers (``benches/model_clock.sp``) and the analog blocks behind
the sequencer asleep, waking and reading one word (``benches/model_access.sp``). t_logic is the
corner's tlogic, the delay that the co-simulated sequencer has in the transistor runs. The bench
writes the plusargs of its corner to ``sram16x16.args`` in its run folder, for example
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
     - 0.17
     - 0.31
     - 0.12
     - 0.23
     - 0.17
   * - t_logic (ns)
     - 0.7
     - 2.5
     - 0.4
     - 1.6
     - 0.6
   * - t_control (ns)
     - 1.27
     - 2.28
     - 0.88
     - 2.09
     - 1.02
   * - t_row (ns)
     - 1.11
     - 2.01
     - 0.77
     - 1.84
     - 0.96
   * - t_sense (ns)
     - 1.38
     - 2.71
     - 0.88
     - 2.19
     - 1.12
   * - t_output (ns)
     - 0.46
     - 0.91
     - 0.27
     - 0.85
     - 0.34
   * - model access (ns)
     - 5.10
     - 10.72
     - 3.31
     - 8.80
     - 4.21
   * - transistor access, same read (ns)
     - 5.14
     - 11.02
     - 3.30
     - 9.11
     - 4.24
   * - error (%)
     - 0.6
     - 2.8
     - 0.2
     - 3.4
     - 0.7
   * - model read energy (pJ)
     - 9.04
     - 6.71
     - 10.69
     - 6.69
     - 10.60
   * - model wake (ns)
     - 55.1
     - 60.7
     - 53.3
     - 58.8
     - 54.2
   * - model standby (uA)
     - 0.69
     - 0.51
     - 1.78
     - 0.53
     - 1.71

The model's access runs short of the transistors by up to 0.31 ns (sf_cold). At ss_cold 0.17 ns
of the 0.31 ns lies on the way to WLEN, where the bridges around the co-simulated sequencer add
delay that the model leaves out. The model's read energy holds the analog blocks only, and lies
within 10% of the transistor run's at every corner. Its standby comes from the asleep part of the
block run, 30 ns after the preset, and lies within 8% of the standby bench's at ff_hot.
