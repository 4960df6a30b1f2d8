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
          +------------------+                | boost + 17    |  |       |
                                              | drivers, drawn|  |       |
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

The figures below were printed by `.ci/run` on commit e5fe5e4, on a clean clone. That run took
40 minutes on 8 cores. The wordline
core (boost generator, MIM capacitor and 17 word drivers) is drawn, and every bench that holds
it simulates its extracted netlist (capacitance only); every other block is simulated from its
schematic. A figure is the worst over the corners named, and the corner that set it is given.
The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, 0 C, MIM low), ff_hot (1.26 V, 70 C, MIM
high), sf_cold (1.14 V, 0 C) and fs_hot (1.26 V, 70 C).

| row | limit | figure | corners run | worst at | netlist | status |
|---|---|---|---|---|---|---|
| function_typical (bit errors) | 0 | 0 | tt | tt | extracted core | met |
| function (bit errors) | 0 | 0 | all five | every corner | extracted core | met |
| access | at most 10 ns | 11.14 ns | all five | ss_cold | extracted core | missed (sf_cold 9.29 ns, tt 5.15 ns) |
| access_stretch | at most 6 ns | 11.14 ns | all five | ss_cold | extracted core | stretch, missed |
| wordline_boost | at least 300 mV | 323 mV | all five | ss_cold | extracted core | met |
| wordline_peak | at most 1.95 V | 1.788 V | all five | ff_hot | extracted core | met |
| device_voltage | at most 1.95 V | 1.788 V | all five | ff_hot | extracted core | met |
| read_snm | at least 40 mV | 134.9 mV | all five, 30 seeds each | sf_cold | extracted core | met |
| wake | at most 100 ns | 60.91 ns | all five | ss_cold | extracted core | met, including one- and two-cycle SLEEP pulses |
| retention (bits lost) | 0 | 0 | all five | every corner | extracted core | met; Q also held through every sleep (wake.q_held_errors = 0) |
| standby | at most 3 uA | 1.80 uA | ff_hot | ff_hot | extracted core | met (transistors only, see below) |
| standby_stretch | at most 1 uA | 1.80 uA | ff_hot | ff_hot | extracted core | stretch, missed |
| supply_current | at most 400 uA | 311 uA | tt | tt | extracted core | met (transistors only) |
| sequencer_reset (unknown outputs) | 0 | 0 | once, Icarus | | RTL | met |
| model_access, sequencer_bench, flow rows | | | | | | not built yet |
| core_boost (drawn core alone) | at least 300 mV | 318 mV | all five | ss_cold | extracted | met |
| sense_offset (project) | sigma at most 15 mV | 11.3 mV | all five, 30 seeds each | ff_hot | schematic | met |
| weak_cell_read (project) | 0 wrong reads | 0 | all five, 30 seeds each | every corner | extracted core | met |
| standby_array_state (project) | 0 cells | 0 | ff_hot, tt | every corner | extracted core | met |
| bitline_signal (project) | at least 90 mV | 1016 mV | all five | fs_hot | extracted core | met |
| step_hold (project) | at most 50 mV | 319 mV | all five | sf_cold | extracted core | missed (tt 104 mV, ff_hot 5 mV) |
| boost_before_sae (project) | at least 0 ns | 0.19 ns | all five | ff_hot | extracted core | met |
| peak_before_step (project) | at least 0 ns | -0.108 ns | all five | ss_cold | extracted core | missed |
| unselected_wordline (project) | at most 100 mV | 19.4 mV | all five | fs_hot | extracted core | met |
| vb_undershoot (project) | at least -100 mV | -107 mV | all five | sf_cold | extracted core | missed (tt -65 mV) |
| restore_after_wordline (project) | at least 0 ns | 0.47 ns | all five | ff_hot | extracted core | met |
| predecode_margin (project) | at least 0.2 ns | 0.24 ns | all five | ff_hot | extracted core | met |

The drawn core measures 5,843 um2, with 1,973 fF of extracted wiring capacitance. The standby
and supply-current figures hold the transistors only. The sequencer runs inside ngspice as a
co-simulated model, so its own leakage and switching current are not in the run and are not
added yet. The standby figure is taken with CLK held low and every input static. With CLK
running while asleep the same bench gave 2.19 uA in a run recorded with commit 3a6b87b, before
the output latch and the window driver were widened, and that case was not run again. Every miss
is listed with its reason in `signoff/pending`, and the Design failures document records the
attempts. The crossings of the supply, temperature and MIM ranges (`make crossings`, outside CI)
are given in the Crossings document. They were run on commit 2640ae7, before the third access
attempt, and not again since.

![Read of word 0 at tt](doc/access_tt.png)

`signoff` is a tool that this project needs: it judges the benches against the specification's
limits and is installed on the machine, not in the repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today's verdict is `SIGNOFF OPEN`, because the rows and parts listed
in `signoff/pending` are not met or not built yet.

## Set-up

The EDA tools (ngspice 45, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout, signoff) come
with the machine. `make layout` draws the wordline core into build/layout/ before any bench that
holds it can run.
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
| signoff/ | the sign-off configurations (the macro, and the drawn core on its own), the locked limits and the open items |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| layout/ | the Magic script of the wordline core and its picture script |
| crossings/ | the configuration behind `make crossings` |
| doc/ | the design review, the design failures and the datasheet |
