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
         | pin receivers  |     | (d_cosim),     |     | window gate, hold  |
         |                |     | pass latches   |     | latches, buffers   |
         +-------+--------+     +----------------+  +->|                    |
                 |  CLK                             |  +--+----+-------+----+
                 +----------------------------------+     |    |       |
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

The figures below were printed by `.ci/run` on commit b913e41, on a clean clone. That run's
sign-off of the macro ended in FAIL only because `signoff/pending` still listed the access row,
which the run met; the next commit removes that row, updates the reasons of the other pending rows and changes no circuit, bench or check. The
wordline core (boost generator, MIM capacitor and 17 word drivers) is drawn, and every bench that
holds it simulates its extracted netlist (capacitance only). Every other block is simulated from
its schematic, the sequencer runs as its RTL through d_cosim, and the model rows come from the
timed model against a transistor run of the same corner. A figure is the worst over the corners
named, and the corner that set it is given. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V,
0 C, MIM low), ff_hot (1.26 V, 70 C, MIM high), sf_cold (1.14 V, 0 C) and fs_hot (1.26 V, 70 C).

| row | limit | figure | corners run | worst at | source | status |
|---|---|---|---|---|---|---|
| function_typical (bit errors) | 0 | 0 | tt | tt | transistors, extracted core | met |
| function (bit errors) | 0 | 0 | all five | every corner | transistors, extracted core | met, every pin with a decoy between edges and set up at the datasheet's setup time |
| access | at most 10 ns | 7.23 ns | all five | ss_cold | transistors, extracted core | met (sf_cold 6.36 ns, tt 3.65 ns) |
| access_stretch | at most 6 ns | 7.23 ns | all five | ss_cold | transistors, extracted core | stretch, missed (sf_cold 6.36 ns) |
| wordline_boost | at least 300 mV | 366 mV | all five | ss_cold | transistors, extracted core | met |
| wordline_peak | at most 1.95 V | 1.783 V | all five | ff_hot | transistors, extracted core | met |
| device_voltage | at most 1.95 V | 1.783 V | all five | ff_hot | transistors, extracted core | met |
| read_snm | at least 40 mV | 134.9 mV | all five, 30 seeds each | sf_cold | schematic | met |
| wake | at most 100 ns | 56.99 ns | all five | ss_cold | transistors, extracted core | met, including one- and two-cycle SLEEP pulses |
| retention (bits lost) | 0 | 0 | all five | every corner | transistors, extracted core | met; Q also held through every sleep (wake.q_held_errors = 0) |
| standby | at most 3 uA | 1.67 uA | ff_hot | ff_hot | transistors, extracted core, with the routed sequencer's gates | met |
| standby_stretch | at most 1 uA | 1.67 uA | ff_hot | ff_hot | transistors, extracted core | stretch, missed |
| supply_current | at most 400 uA | 319 uA | tt | tt | transistors, extracted core | met (the sequencer as RTL, its switching not counted) |
| model_access | at most 10% | 1.94% | all five | sf_cold | model against transistors, extracted core | met |
| sequencer_bench (failures) | 0 | 0 | once, Icarus | | model with the sequencer RTL | met |
| sequencer_reset (unknown outputs) | 0 | 0 | once, Icarus | | RTL | met |
| flow_routing (violations) | 0 | 0 | once | | routed netlist, sky130_fd_sc_hd | met |
| flow_setup_slow, flow_hold_slow | at least 0 ns | 0.895 ns, 1.031 ns | ss_n40C_1v28, 5% derate | | routed netlist | met |
| flow_setup_fast, flow_hold_fast | at least 0 ns | 6.107 ns, 0.425 ns | ff_n40C_1v56, 5% derate | | routed netlist | met |
| flow_derate | at least 5% | 5% | once | | flow's constraints | met |
| core_boost (drawn core alone) | at least 300 mV | 381 mV | all five | ss_cold | extracted | met |
| sense_offset (project) | sigma at most 15 mV | 11.3 mV | all five, 30 seeds each | ff_hot | schematic | met |
| weak_cell_read (project) | 0 wrong reads | 0 | all five, 30 seeds each | every corner | transistors, extracted core | met |
| standby_array_state (project) | 0 cells | 0 | ff_hot, tt | every corner | transistors, extracted core | met |
| sleep_inputs_held (project) | at most 50 mV | 5.4 mV | ff_hot, tt | ff_hot | transistors, extracted core | met |
| bitline_signal (project) | at least 90 mV | 1018 mV | all five | fs_hot | transistors, extracted core | met |
| sense_to_output (project) | at most 1.2 ns | 0.907 ns | all five | ss_cold | block run behind the model, extracted core | met |
| step_hold (project) | at most 50 mV | 333 mV | all five | ss_cold | transistors, extracted core | missed (tt 103 mV, ff_hot 5 mV) |
| boost_before_sae (project) | at least 0 ns | 0.19 ns | all five | ff_hot | transistors, extracted core | met |
| peak_before_step (project) | at least 0 ns | -0.081 ns | all five | ss_cold | transistors, extracted core | missed |
| unselected_wordline (project) | at most 100 mV | 19.3 mV | all five | fs_hot | transistors, extracted core | met |
| vb_undershoot (project) | at least -100 mV | -195 mV | all five | sf_cold | transistors, extracted core | missed (fs_hot -97 mV) |
| restore_after_wordline (project) | at least 0 ns | 0.45 ns | all five | ff_hot | transistors, extracted core | met |
| predecode_margin (project) | at least 0.2 ns | 0.56 ns | all five | sf_cold | transistors, extracted core | met |
| falling_race (project) | at least 0.2 ns | 0.77 ns | all five | ff_hot | transistors, extracted core | met |
| precharge_before_wordline (project) | at least 0 ns | 0.29 ns | all five | ff_hot | transistors, extracted core | met |
| restore_split (project) | at most 5 mV | 0.28 mV | all five | ss_cold | transistors, extracted core | met |
| restore_level (project) | at most 20 mV | 3.5 mV | all five | ff_hot | transistors, extracted core | met |
| write_off_in_read (project) | at most 100 mV | 7.2 mV | all five | fs_hot | transistors, extracted core | met |

The wordline window opens at the rising edge of CLK and closes at the falling edge, and the
sequencer's latches settle the next access in the low half. The benches bring every input in at
the datasheet's setup time, after a decoy value just after each rising edge. The routed
sequencer's latches take 6.11 ns from a pin to their outputs at ss_n40C_1v28,
against the 2.5 ns that the macro benches give the co-simulated sequencer at ss_cold, so a chip
built from the routed netlist needs a longer setup time at the slow corner. This is listed in
`signoff/pending`. The step-down saves no read energy: against the same read with the wordline
held boosted, its saving is -7.0% at tt, so the read with the step-down
costs more (datasheet, Boost and step-down). The standby figure holds the routed sequencer's gates and is
taken with CLK held low and every input static. With CLK and every pin running while asleep the
same bench gives 29.4 uA, most of it the routed sequencer. The drawn core measures
5,843 um2. Every miss is listed with its reason in `signoff/pending`, and the Design failures
document records the attempts. The crossings of the supply, temperature and MIM ranges (`make
crossings`, outside CI) are given in the Crossings document. They were run on commit 2640ae7,
before the third access attempt, and not again since.

![Read of word 0 at tt](doc/access_tt.png)

`signoff` is a tool that this project needs: it judges the benches against the specification's
limits and is installed on the machine, not in the repository. Only a run whose last line is
`SIGNOFF PASS` is signed off. Today's verdict is `SIGNOFF OPEN`, because the rows and parts listed
in `signoff/pending` are not met or not built yet.

## Set-up

The EDA tools (ngspice 45, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts,
Magic, Netgen, KLayout, signoff) and the sky130A PDK come with the machine. On a fresh clone two
commands install the Python packages, build the co-simulation library and run the project's
tests (the measurement code, the reset test and the co-simulation build):

    python3 -m pip install -r requirements.txt
    make test

Run the main job, the checkerboard and its inverse written and read at 50 MHz at the typical
corner (it draws the wordline core first):

    make checkerboard

`make signoff` builds everything, including the sequencer's flow and its transistor netlist for
the standby bench, and runs `signoff run` on the macro's configuration. `.ci/run` installs what
is missing, builds from source, runs `make test`, then `signoff run` on every configuration in
`signoff/`, and prints `signoff/pending`. `make crossings` and `make standby-temperature` run
the longer sweeps outside CI.

The timed model is `model/sram16x16.sv`. It needs the sequencer RTL beside it and its corner
figures as plusargs, which the model bench writes for each corner (see the datasheet).

## Files

| folder | contents |
|---|---|
| circuits/ | one block a file; `sram_array`, `sram_io`, `sram_control` and `sram16x16` are typed out by the scripts in scripts/ |
| rtl/ | the sequencer and its co-simulation wrapper |
| model/ | the timed real-number model of the macro |
| flow/ | the sequencer's OpenROAD flow on sky130_fd_sc_hd |
| benches/ | ngspice decks; the whole-macro and model decks are typed out by scripts/gen_benches.py and scripts/gen_model_benches.py |
| measure/ | the figures of the benches (macro runs, model bench, flow, SNM) |
| tb/ | the sequencer's reset test, the sequencer testbench around the model and the model's figure testbench |
| signoff/ | the sign-off configurations (the macro, and the drawn core on its own), the locked limits and the open items |
| tests/ | pytest tests, planted faults (tests/faults) and test inputs (tests/cases) |
| layout/ | the Magic script of the wordline core and its picture script |
| crossings/ | the configuration behind `make crossings` |
| doc/ | the datasheet, the design review, the design failures and the crossings |
