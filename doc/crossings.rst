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
All of it was made by ``make crossings`` on commit 929f488, with the wordline core extracted from
its drawn layout (capacitance only) and every other block from its schematic. The whole macro
(macro_rw) at ff_hot_low_supply did not finish: its run was killed when the machine ran out of
memory beside other runs, and it was not repeated. After this run the word driver's pass-gate
pull-down went from 3 um to 6 um (Design failures, wrong reads with the row behind a boosted
VB), and the crossings were not run again on it.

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
     - 164.7
     - 150.3
     - 175.2
     - 181.9
     - 202.3
   * - sense_offset, sigma of 30 (mV)
     - at most 15
     - 10.1
     - 10.1
     - 11.0
     - 11.3
     - 10.7
   * - weak_cell_read, samples with a wrong read, of 30
     - 0
     - 0
     - 0
     - 0
     - 3, missed
     - 0
   * - column read, smallest and largest split at SAE (mV)
     -
     - 720, 1178
     - 845, 1178
     - 226, 1107
     - -8, 1183
     - 708, 1213
   * - standby (uA)
     - at most 3
     - 0.0049
     - 0.0049
     - 1.33
     - 0.052
     - 0.092
   * - standby_stretch (uA)
     - at most 1
     - met
     - met
     - 1.33, missed
     - met
     - met
   * - standby_array_state, unresolved cells
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - sleep_inputs_held (mV)
     - at most 50
     - 2.2
     - 2.2
     - 4.7
     - 2.8
     - 4.7

The three wrong samples at fs_cold_low_supply are the late row of the Design failures entry: the
selected row opened up to 0.8 ns behind the replica wordline, so SAE came before its bitlines
had moved. The stretch miss at ff_hot_low_supply is the same leakage that misses the stretch at
ff_hot in sign-off.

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
     - 391
     - 464
     - 434
     - 295, missed
     - 474
   * - vmax_v, largest voltage across a VB-domain device (device_voltage)
     - at most 1.95
     - 1.73
     - 1.81
     - 1.73
     - 1.75
     - 1.87
   * - split_at_plate_mv (core_plate_leads)
     - at most 50
     - 0.05
     - 0.12
     - 0.06
     - 0.01
     - 0.19
   * - vb_release_mv, plate_release_mv (core_vb_restored, core_plate_restored)
     - at most 20
     - 3.3, 2.3
     - 6.2, 5.5
     - 0.6, 0.2
     - 1.1, 1.1
     - 0.4, 0.4
   * - unselected_wl_max_mv (unselected_wordline)
     - at most 100
     - 7.7
     - 8.0
     - 16.1
     - 13.7
     - 14.6
   * - bl_split_mv at SAE (bitline_signal)
     - at least 170
     - 1174
     - 1177
     - 921
     - 1170
     - 1145
   * - t_sae_minus_boost_ns (boost_before_sae)
     - at least 0
     - 1.29
     - 1.25
     - 0.64
     - 1.96
     - 0.54
   * - step_hold_mv (step_hold)
     - at most 50
     - 296, missed
     - 363, missed
     - 10.9
     - 67.0, missed
     - 9.9
   * - t_step_minus_peak_ns (peak_before_step)
     - at least 0
     - 1.23
     - 1.21
     - -0.008, missed
     - 1.51
     - -0.004, missed
   * - vb_low_mv (vb_undershoot)
     - at least -100
     - -75
     - -74
     - -70
     - -70
     - -81

Every case keeps the device voltage, the unselected rows, the plate ahead of the bitlines, the
release levels, the split and the order of plate and SAE. With fs at 1.14 V and 0 C the boost is
295 mV, 5 mV under core_boost's limit, because the plate there leads the row by the most and
the row charges from the capacitor alone. The step-down misses as at the slow sign-off corners,
worst with the MIM high at ss (363 mV 0.3 ns after STEP), and at the two hot cases the STEP edge
lifts the wordline by a few mV just after its flat peak. VB no longer undershoots at any case.
These misses are listed in ``signoff/pending`` (crossings-step-down, crossings-core-boost,
crossings-weak-read and crossings-macro).
