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

Figures are from the schematic (no block is drawn yet), from the sign-off run named in the
README. Access is from CLK rising to the last Q bit at half the supply, into 50 fF.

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
     - 5.52
     - 11.64
     - 3.49
     - 9.67
     - 4.48
     - 10
   * - wordline boost above VDD (mV)
     - 440
     - 372
     - 512
     - 417
     - 460
     - at least 300
   * - wordline peak (V)
     - 1.654
     - 1.512
     - 1.776
     - 1.559
     - 1.726
     - at most 1.95
   * - wake, SLEEP low to first correct read (ns)
     - 55.5
     - 61.7
     - 53.5
     - 59.7
     - 54.5
     - 100
   * - average current, read and write in turn at 50 MHz (uA)
     - 239
     -
     -
     -
     -
     - 400
   * - standby current, CLK low (uA)
     -
     -
     - 1.52
     -
     -
     - 3

The access at ss_cold misses the specification's 10 ns in this first cut. The currents hold the
transistors only, not the co-simulated sequencer. Read SNM at the boosted peak is at least
197 mV over 30 mismatch seeds at tt.

.. image:: access_ss_cold.png
