sram16x16 datasheet
===================

sram16x16 is a synchronous single-port SRAM of 16 words by 16 bits on SKY130 with a 1.2 V core
supply. An access starts at the rising edge of CLK and its data is valid on Q within the same
high half of the clock. The selected wordline is boosted above VDD while the bitlines develop and
is stepped back down to the periphery rail once the sense amplifiers have latched. A SLEEP pin
turns the periphery off while the array keeps its data.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - CLK
     - in
     - clock; the rising edge samples every input and starts an access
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
     - 1.14 V to 1.26 V, 0 C to 70 C

Operation
---------

An access is taken at a rising edge of CLK while READY is high and CEN is low. A read returns
the addressed word on Q before the falling edge, and Q then holds it until the next read. A
write stores D. Writes leave Q unchanged.

Sleep is requested by SLEEP high at a rising edge. An access presented at that edge still
completes, and READY falls. The wordline clamps and the output isolation come on at the next
edge, and the header turns off one edge later. If SLEEP is low again at either of those two
edges, the entry is cancelled before the header switches off. From sleep, SLEEP sampled low turns
the header on, READY rises at the next edge, and the first access is taken at the third edge
after SLEEP fell. Reset leaves the macro asleep, so power-up takes the same path as a wake.

Standby current is specified with CLK held low and every input static.

Characteristics
---------------

Figures are from the sign-off run named in the README, with the wordline core simulated from
its extracted layout and every other block from its schematic. Access is from CLK rising to the
last Q bit at half the supply, into 50 fF.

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
   * - wake, SLEEP low to first correct read (ns)
     - 55.2
     - 60.9
     - 53.3
     - 59.0
     - 54.3
     - 100
   * - average current, read and write in turn at 50 MHz (uA)
     - 311
     -
     -
     -
     -
     - 400
   * - standby current, CLK low (uA)
     -
     -
     - 1.80
     -
     -
     - 3

The access at ss_cold misses the specification's 10 ns. The currents hold the
transistors only, not the co-simulated sequencer.

Read timing
-----------

The stages of the slowest read of the macro_rw bench, in ns from the rising CLK edge (the last
two from the falling edge), extracted core:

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

At ss_cold most of the access goes into the sequencer's clock-to-output (2.5 ns), the window
path (WLEN 5.3 ns after CLK), the wordline's rise through the drawn core (2.4 ns) and the wait
for the bottom plate (2.0 ns after the wordline's 90% point). SAE follows the plate by 0.5 ns
and Q follows SAE by 0.9 ns.

Wordline core
-------------

The boost generator, its MIM capacitor and the 17 word drivers (16 rows and the replica) are
drawn in Magic by ``layout/sram_wordline.tcl`` and extracted with capacitance only.

The core measures 5,843 um2 and carries 1,973 fF of extracted wiring capacitance. The boost
capacitor is a 30 um by 14 um cap_mim_m3_1 (about 860 fF), sized on the extracted VB load of
about 475 fF of wiring, 180 fF of it the VB n-well strip under the 17 drivers, plus the gates
and junctions of the selectors. The core's own bench (``signoff/sram_wordline.toml``) gives
318 mV of boost at ss_cold on the extracted netlist.

.. image:: sram_wordline_layout.png

.. image:: access_ss_cold.png
