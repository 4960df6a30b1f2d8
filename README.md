# sram16x16

sram16x16 is a 256-bit synchronous SRAM hard macro, 16 words of 16 bits, on SKY130 at a 1.2 V
core supply (1.14 V to 1.26 V, 0 C to 70 C). Every access boosts its wordline above VDD with a
MIM capacitor so that the bitlines develop faster, and steps it back down to the periphery rail
once the sense amplifiers have latched. A SLEEP pin switches the periphery off behind a PMOS
header while the 6T array, on the always-on rail, keeps its data. Every analog block is a
hand-written SPICE subcircuit on the kit's devices, and the sequencer is synthesisable
SystemVerilog that runs inside ngspice through d_cosim and Verilator.

```
             CLK CEN WEN A[3:0] D[15:0] SLEEP RSTN                     READY
                 |                                                       ^
         +-------v--------+     +----------------+     +----------------+---+
         | sram_io        |---->| sram_sequencer |---->| sram_control       |
         | pin receivers  |     | (d_cosim)      |     | buffers, dummy     |
         +----------------+     +----------------+     | predecode path     |
                                                       +--+----+-------+----+
                         A, AN, WLEN                      |    |       | PREN, WE, D, RD, ISO
          +------------------+   SELN[15:0]   +-----------v-+  |       |
          | sram_row_decoder |--------------->| sram_wordline |  |       |
          +------------------+                | boost + 16    |  |       |
                                              | word drivers  |  |       |
                       VB, BOOST, STEP <----> +-------+-------+  |       |
          +--------------+  WLR, SAE, STEP            | WL[15:0] |       |
          | sram_replica |<-------------------------- |          |       |
          +--------------+                    +-------v-------+  |       |
                                              | sram_array    |<-+-------+
          +-------------+   VDDP              | 16 x 16 6T    |
   VDD -->| sram_header |------> periphery    +-------+-------+
          +-------------+                             | BL, BLB
                                 precharge, sense amplifier, write driver, sram_dout --> Q[15:0]
```

## Results

Every figure below comes from the schematic (no block is drawn yet) and was printed by
`signoff run signoff/sram16x16.toml` at the corners given. The corner table is
in `signoff/sram16x16.limits.toml`. Rows of the project's own follow the specification's.

| row | limit | figure | corner | source | run |
|---|---|---|---|---|---|
| to be filled from the sign-off run | | | | | |

`signoff` is a tool that this project needs: it judges the benches against the specification's
limits and is installed on the machine, not in the repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today's verdict is `SIGNOFF OPEN`, because the rows and parts listed
in `signoff/pending` are not met or not built yet.

## Set-up

The EDA tools (ngspice 45, Verilator, Icarus Verilog, Yosys, signoff) come with the machine.
Python needs `pip install -r requirements.txt`.

Run the main job, the checkerboard and its inverse written and read at 50 MHz at the typical
corner:

    make checkerboard

Run the project's tests (the measurement code, the reset test and the co-simulation build):

    make test

`.ci/run` installs what is missing, builds from source, runs `make test`, then `signoff run` on
every configuration in `signoff/`, and prints `signoff/pending`.

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file; `sram_array`, `sram_io`, `sram_control` and `sram16x16` are typed out by the scripts in scripts/ |
| rtl/ | the sequencer and its co-simulation wrapper |
| benches/ | ngspice decks; the whole-macro decks are typed out by scripts/gen_benches.py |
| measure/ | the figures of the whole-macro benches, from ngspice's raw files |
| tb/ | the sequencer's reset test in Icarus |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| doc/ | the design review, the design failures and the datasheet |
