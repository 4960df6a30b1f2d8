# sram16x16

sram16x16 is a 256-bit synchronous SRAM hard macro, 16 words of 16 bits, on SKY130 at a 1.2 V
core supply (1.14 V to 1.26 V, 0 C to 70 C). Every access boosts its wordline above VDD with a
MIM capacitor so that the bitlines develop faster, and steps it back down to the periphery rail
once the sense amplifiers have latched. The boost starts with the access, so the bitlines split
with the boosted cell current from the start. A SLEEP pin switches the periphery off behind a PMOS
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
          +--------------+  SELB, WLR, SAE, STEP      | WL[15:0] |       |
          | sram_replica |<-------------------------- |          |       |
          +--------------+                    +-------v-------+  |       |
                                              | sram_array    |<-+-------+
          +-------------+   VDDP              | 16 x 16 6T    |
   VDD -->| sram_header |------> periphery    +-------+-------+
          +-------------+                             | BL, BLB
                                 precharge, sense amplifier, write driver, sram_dout --> Q[15:0]
```

## Results

The replica's word driver steps down with the rows, and the device-voltage figures are taken
over every pair of terminals of every device of the drawn core, internal nodes included. On
that circuit `signoff sim` ran macro_rw at the five corners and at the crossing
ff_cold_high_supply (ff, 1.26 V, 0 C, MIM and wiring high), and the drawn core's own bench at
the five corners and at the six crossing cases. Every macro_rw row and every row of the drawn
core below comes from those runs. The other figures (model, boost_benefit, wake, power, standby
and the sampled benches) were printed by `signoff sim` runs of commit 929f488, before the word
driver's pass-gate pull-down went from 3 um to 6 um (Design failures, wrong reads with the row
behind a boosted VB) with the boost select's pull-down and the VB precharge to match, and before
the replica's step-down. `make crossings` ran the sampled benches (read_snm, sense_offset and
weak_cell_read, 30 mismatch samples each) at ss_cold among its other cases (Crossings).
`.ci/run` runs every row at every corner, including the samples at the four other corners,
which are not repeated here.
The wordline core (boost generator, MIM capacitor and 17 word drivers) is drawn, and every bench
that holds it simulates its extracted netlist (capacitance only), except boost_benefit, which
compares two schematic runs. Every other block is simulated from its schematic, the sequencer
runs as its RTL through d_cosim, and the model rows come from the timed model against a
transistor run of the same corner. A figure is the worst over the corners named, and the corner
that set it is given. The corners are tt (1.20 V, 27 C), ss_cold (1.14 V, 0 C, MIM low), ff_hot
(1.26 V, 70 C, MIM high), sf_cold (1.14 V, 0 C) and fs_hot (1.26 V, 70 C).

| row | limit | figure | corners run | worst at | source | status |
|---|---|---|---|---|---|---|
| function (bit errors) | 0 | 0 | all five | every corner | transistors, extracted core | met |
| access | at most 10 ns | 5.00 ns | all five | ss_cold | transistors, extracted core | met |
| access_stretch | at most 6 ns | 5.00 ns | all five | ss_cold | transistors, extracted core | stretch, met |
| wordline_boost | at least 300 mV | 359 mV | all five | ss_cold | transistors, extracted core | met |
| wordline_peak | at most 1.95 V | 1.732 V | all five | ff_hot | transistors, extracted core | met |
| device_voltage | at most 1.95 V | 1.828 V | all five | fs_hot | transistors, extracted core, every terminal of the core | met |
| model_access | at most 10% | 3.05% | all five | sf_cold | model against transistors, extracted core | met |
| bitline_signal (project) | at least 170 mV | 929 mV | all five | fs_hot | transistors, extracted core | met |
| bitline_split_max (project) | at most 400 mV | 1170 mV | all five | sf_cold | transistors, extracted core | missed |
| plate_leads_bitline (project) | at most 50 mV | 33.0 mV | all five | sf_cold | transistors, extracted core | met |
| vb_restored (project) | at most 20 mV | 5.5 mV | all five | ss_cold | transistors, extracted core | met |
| plate_restored (project) | at most 20 mV | 5.5 mV | all five | ss_cold | transistors, extracted core | met |
| boost_speeds_bitline (project) | at least 1 | 1.20 | all five | fs_hot | schematic column read | met |
| sense_to_output (project) | at most 1.2 ns | 0.920 ns | all five | ss_cold | block run behind the model, extracted core | met |
| step_hold (project) | at most 50 mV | 287 mV | all five | ss_cold | transistors, extracted core | missed |
| boost_before_sae (project) | at least 0 ns | 0.47 ns | all five | ff_hot | transistors, extracted core | met |
| peak_before_step (project) | at least 0 ns | 0.33 ns | all five | ff_hot | transistors, extracted core | met |
| unselected_wordline (project) | at most 100 mV | 20.1 mV | all five | fs_hot | transistors, extracted core | met |
| vb_undershoot (project) | at least -100 mV | -93 mV | all five | sf_cold | transistors, extracted core | met |
| restore_after_wordline (project) | at least 0 ns | 0.36 ns | all five | ff_hot | transistors, extracted core | met |
| predecode_margin (project) | at least 0.2 ns | 0.59 ns | all five | sf_cold | transistors, extracted core | met |
| falling_race (project) | at least 0.2 ns | 0.68 ns | all five | ff_hot | transistors, extracted core | met |
| precharge_before_wordline (project) | at least 0 ns | 0.31 ns | all five | ff_hot | transistors, extracted core | met |
| restore_split (project) | at most 5 mV | 0.17 mV | all five | ss_cold | transistors, extracted core | met |
| restore_level (project) | at most 20 mV | 3.5 mV | all five | ff_hot | transistors, extracted core | met |
| write_off_in_read (project) | at most 100 mV | 6.9 mV | all five | fs_hot | transistors, extracted core | met |
| wake | at most 100 ns | 55.2 ns | all five | ss_cold | transistors, extracted core | met |
| retention (bits lost) | 0 | 0 | all five | every corner | transistors, extracted core | met |
| standby | at most 3 uA | 1.67 uA | ff_hot, tt | ff_hot | transistors, extracted core, routed sequencer | met |
| supply_current | at most 400 uA | 333 uA | tt | tt | transistors, extracted core | met |
| core_boost (drawn core alone) | at least 300 mV | 364 mV | all five | ss_cold | extracted | met |
| core_plate_leads (drawn core alone) | at most 50 mV | 16.9 mV | all five | sf_cold | extracted | met |
| core_device_voltage (drawn core alone) | at most 1.95 V | 1.834 V | all five | fs_hot | extracted, every terminal | met |
| read_snm | at least 40 mV | 164.7 mV | ss_cold, 30 seeds (make crossings) | ss_cold | schematic | met |
| sense_offset (project) | sigma at most 15 mV | 10.1 mV | ss_cold, 30 seeds (make crossings) | ss_cold | schematic | met |
| weak_cell_read (project) | 0 wrong reads | 0 | ss_cold, 30 seeds (make crossings) | every seed | transistors, extracted core | met, with the six-sigma fifth column |
| sequencer_bench, sequencer_reset, flow rows | | unchanged | | | RTL and routed netlist | met in the `.ci/run` of b913e41; the sequencer has not changed since |

The slowest read takes 5.00 ns at ss_cold, under the 6 ns of the stretch row. The boost
starts with the access: the VB precharge lets go and the plate rises from a copy of
the row select, so the wordline rises straight into the boosted level and the bitlines split
with the boosted cell current: 100 mV of split comes 1.2 (fs_hot) to 4.2 (ss_cold) times sooner
than with the plate held low.
No device sees more than 1.828 V across any two terminals. That figure is the highest over
every device of the drawn core and the array's access devices at every time point of macro_rw,
and it comes at fs_hot, where VB is boosted while the replica's pass gate is still high. At
ff_cold_high_supply, the crossing where the wordline couples hardest, the highest is 1.762 V.
SAE still fires on more than 400 mV of split at every corner, because the boosted bitline moves
faster than the replica's trip reaches SAE. The step-down also steps writes and the replica row.
vb_undershoot and peak_before_step are met, and
step_hold is still missed at ss_cold and sf_cold. The step-down costs read and write energy
(datasheet, Boost and step-down). The routed sequencer's latches take 6.11 ns from a pin to their
outputs at ss_n40C_1v28, against the 2.5 ns that the macro benches give the co-simulated
sequencer at ss_cold, so a chip built from the routed netlist needs a longer setup time at the
slow corner. The drawn core measures 6,450 um2 (signoff's figure). Every miss is listed with its
reason in `signoff/pending`, and the Design failures document records the attempts. The
crossings of the supply, temperature and MIM ranges (`make crossings`, outside CI) are given in
the Crossings document. Their misses are listed in `signoff/pending`.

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
