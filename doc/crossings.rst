Crossings
=========

The five sign-off corners pair each process corner with one supply, one temperature and one MIM
corner. The crossings take the pairings that the sign-off corners leave out, and run each
block's shortest benches there once, outside CI:

.. list-table::
   :header-rows: 1

   * - case
     - process
     - supply (V)
     - temperature (C)
     - MIM and wiring
   * - ss_cold
     - ss
     - 1.14
     - 0
     - low
   * - ss_cold_mim_high
     - ss
     - 1.14
     - 0
     - high
   * - ff_hot_low_supply
     - ff
     - 1.14
     - 70
     - high
   * - fs_cold_low_supply
     - fs
     - 1.14
     - 0
     - typical
   * - sf_hot_high_supply
     - sf
     - 1.26
     - 70
     - typical

ss_cold is the sign-off corner itself and stands here as the MIM-low half of the ss pair. At
each case we ran the wordline core's own bench, the read SNM and the sense amplifier offset
(30 mismatch samples each), the column read with mismatch (30 samples) and the standby bench.
The whole macro (macro_rw, the checkerboard and its inverse) ran at ff_hot_low_supply.

All of it was made by ``make crossings`` on commit 2640ae7, with the wordline core extracted
from its drawn layout (capacitance only) and every other block from its schematic. That commit's
macro_rw deck left ngspice at its trtol of 1. The sign-off bench now sets 2 (design review, CPU
time). The boost chain, the replica, the window driver with its predecode margin and the output
latch changed after that commit (third access attempt in Design failures), and the crossings
were not run again on them.

Rows of the specification and the project
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ss_cold_mim_high
     - ff_hot_low_supply
     - fs_cold_low_supply
     - sf_hot_high_supply
   * - read_snm, worst of 30 (mV)
     - at least 40
     - 168.0
     - 152.4
     - 166.6
     - 178.8
     - 201.6
   * - sense_offset, sigma of 30 (mV)
     - at most 15
     - 10.2
     - 10.2
     - 11.0
     - 11.1
     - 10.7
   * - weak_cell_read, wrong reads in 30 samples
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - standby (uA)
     - at most 3
     - 0.0014
     - 0.0014
     - 1.20
     - 0.028
     - 0.073
   * - standby_stretch (uA)
     - at most 1
     - met
     - met
     - 1.20, missed
     - met
     - met
   * - standby_array_state, unresolved cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

At 0 C the array leaks only about 1.4 nA, and signoff first took that standby figure for one
printed in the wrong unit and left the row unmeasured. The standby bench is now declared as
printing uA, and a rerun of that bench alone at ss_cold and ss_cold_mim_high (``signoff sim
crossings/sram16x16.toml standby --corner CASE``) met both standby rows. The stretch miss at
ff_hot_low_supply is the same leakage that misses the stretch at ff_hot in sign-off.

Wordline core
-------------

The core's own bench (read of row 5, then a write of row 6) on the extracted core. Its figures
are held here against the limits of the macro's rows on the same quantity.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ss_cold_mim_high
     - ff_hot_low_supply
     - fs_cold_low_supply
     - sf_hot_high_supply
   * - wl_boost_mv (core_boost)
     - at least 300
     - 310
     - 316
     - 433
     - 401
     - 440
   * - vmax_v, largest voltage across a VB-domain device (device_voltage)
     - at most 1.95
     - 1.63
     - 1.68
     - 1.71
     - 1.70
     - 1.85
   * - unselected_wl_max_mv (unselected_wordline)
     - at most 100
     - 7.5
     - 7.8
     - 14.1
     - 11.3
     - 13.8
   * - bl_split_mv at SAE (bitline_signal)
     - at least 90
     - 1178
     - 1179
     - 1174
     - 1179
     - 1304
   * - t_sae_minus_boost_ns (boost_before_sae)
     - at least 0
     - 0.60
     - 0.63
     - 0.30
     - 0.42
     - 0.28
   * - step_hold_mv (step_hold)
     - at most 50
     - 320
     - 389
     - 38.8
     - 249
     - 20.6
   * - t_step_minus_peak_ns (peak_before_step)
     - at least 0
     - -0.066
     - -0.058
     - -0.004
     - -0.035
     - -0.013
   * - vb_low_mv (vb_undershoot)
     - at least -100
     - -123
     - -175
     - -75
     - -76
     - -84

Every case keeps the boost, the device voltage, the unselected rows, the split and the order of
plate and SAE. The three step-down figures miss in the same way as in sign-off, where their rows
are open after three attempts, and the crossings make them worse. With the MIM high at ss the
larger capacitor pulls VB further down as the plate falls (-175 mV), and the wordline is 389 mV
above VDDP after STEP. fs at 1.14 V and 0 C leaves the wordline 249 mV high. As at ss_cold and
sf_cold, the low supply at 0 C is what slows the pull-back. These cases are listed in
``signoff/pending`` under crossings-step-down.

Whole macro at ff_hot_low_supply
--------------------------------

Every bit of the checkerboard and its inverse was read back (function, 0 bit errors). The rows
of macro_rw at ff_hot_low_supply:

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - figure
     - status
   * - access (ns)
     - at most 10
     - 4.61
     - met (stretch of 6 ns met too)
   * - wordline_boost (mV)
     - at least 300
     - 428
     - met
   * - wordline_peak and device_voltage (V)
     - at most 1.95
     - 1.604
     - met
   * - bitline_signal (mV)
     - at least 90
     - 1152
     - met
   * - boost_before_sae (ns)
     - at least 0
     - 0.31
     - met
   * - unselected_wordline (mV)
     - at most 100
     - 14.7
     - met
   * - restore_after_wordline (ns)
     - at least 0
     - 0.69
     - met
   * - predecode_margin (ns)
     - at least 0.2
     - 0.30
     - met
   * - vb_undershoot (mV)
     - at least -100
     - -73.8
     - met
   * - step_hold (mV)
     - at most 50
     - 52.4
     - missed
   * - peak_before_step (ns)
     - at least 0
     - -0.028
     - missed

The two misses belong to the open step-down rows and are listed under crossings-step-down. At
ff_hot in sign-off step_hold is 5 mV, so the lower supply alone costs about 47 mV of settling.
``make crossings`` exits with an error, because these rows and the standby stretch are missed.
