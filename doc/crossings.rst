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
   * - ff_cold_high_supply
     - ff
     - 1.26
     - 0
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

ss_cold is the sign-off corner itself and stands here as the MIM-low half of the ss pair.
ff_cold_high_supply takes the highest supply at 0 C with the MIM and wiring high, where a
boosted node couples hardest as a row closes. At each case ``make crossings`` runs the wordline
core's own bench, the read SNM and the sense amplifier offset (30 mismatch samples each), the
column read with mismatch (30 samples) and the standby bench, and it runs the whole macro
(macro_rw) at ff_hot_low_supply and ff_cold_high_supply. The wordline core is extracted from
its drawn layout (capacitance only) and every other block comes from its schematic.

The core bench and macro_rw ran on the current circuit, in ``signoff sim`` runs of each case.
The sampled benches and the standby bench ran at ff_cold_high_supply on the current circuit too,
and at the other five cases in ``make crossings`` on commit 929f488, before the word driver's
pass-gate pull-down went from 3 um to 6 um and before the replica's driver stepped down with
the rows (Design failures). They were not run again there.

Rows of the specification and the project
-----------------------------------------

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ss_cold
     - ss_cold_mim_high
     - ff_hot_low_supply
     - ff_cold_high_supply
     - fs_cold_low_supply
     - sf_hot_high_supply
   * - read_snm, worst of 30 (mV)
     - at least 40
     - 164.7
     - 150.3
     - 175.2
     - 218.6
     - 181.9
     - 202.3
   * - sense_offset, sigma of 30 (mV)
     - at most 15
     - 10.1
     - 10.1
     - 11.0
     - 10.6
     - 11.3
     - 10.7
   * - weak_cell_read, samples with a wrong read, of 30
     - 0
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
     - 778, 1255
     - -8, 1183
     - 708, 1213
   * - standby (uA)
     - at most 3
     - 0.0049
     - 0.0049
     - 1.33
     - 0.074
     - 0.052
     - 0.092
   * - standby_stretch (uA)
     - at most 1
     - met
     - met
     - 1.33, missed
     - met
     - met
     - met
   * - standby_array_state, unresolved cells
     - 0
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
     - 4.2
     - 2.8
     - 4.7

The three wrong samples at fs_cold_low_supply are the late row of the Design failures entry: the
selected row opened up to 0.8 ns behind the replica wordline, so SAE came before its bitlines
had moved. The stretch miss at ff_hot_low_supply is the same leakage that misses the stretch at
ff_hot in sign-off.

Whole macro
-----------

macro_rw writes and reads the checkerboard and its inverse at 50 MHz with the extracted core, as
in sign-off, and its rows are the macro's own.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - ff_hot_low_supply
     - ff_cold_high_supply
   * - function, bit errors
     - 0
     - 0
     - 0
   * - access (ns)
     - at most 10
     - 2.27
     - 1.84
   * - wordline_boost (mV)
     - at least 300
     - 413
     - 477
   * - wordline_peak (V)
     - at most 1.95
     - 1.565
     - 1.749
   * - device_voltage, every terminal of the core and the access devices (V)
     - at most 1.95
     - 1.573
     - 1.762
   * - bitline_split_max (mV)
     - at most 400
     - 967, missed
     - 1168, missed
   * - step_hold (mV)
     - at most 50
     - 14.5
     - 3.6
   * - peak_before_step (ns)
     - at least 0
     - 0.45
     - 0.09
   * - vb_undershoot (mV)
     - at least -100
     - -64
     - -78
   * - restore_after_wordline (ns)
     - at least 0
     - 0.48
     - 0.41

Every other row of the macro is met at both cases. bitline_split_max is missed as at every
sign-off corner (``signoff/pending``).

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
     - ff_cold_high_supply
     - fs_cold_low_supply
     - sf_hot_high_supply
   * - wl_boost_mv (core_boost)
     - at least 300
     - 364
     - 438
     - 418
     - 485
     - 366
     - 449
   * - vmax_v, largest voltage across two terminals of a device of the core (core_device_voltage)
     - at most 1.95
     - 1.59
     - 1.61
     - 1.58
     - 1.77
     - 1.71
     - 1.74
   * - split_at_plate_mv (core_plate_leads)
     - at most 50
     - 0.02
     - 0.08
     - 0.02
     - 0.02
     - 0.00
     - 0.09
   * - vb_release_mv, plate_release_mv (core_vb_restored, core_plate_restored)
     - at most 20
     - 2.7, 2.2
     - 5.5, 5.8
     - 0.6, 0.2
     - 0.3, 0.4
     - 0.8, 0.7
     - 0.4, 0.5
   * - unselected_wl_max_mv (unselected_wordline)
     - at most 100
     - 7.2
     - 7.4
     - 14.6
     - 12.6
     - 13.1
     - 13.1
   * - bl_split_mv at SAE (bitline_signal)
     - at least 170
     - 1171
     - 1175
     - 975
     - 1176
     - 1152
     - 1146
   * - t_sae_minus_boost_ns (boost_before_sae)
     - at least 0
     - 1.25
     - 1.21
     - 0.59
     - 0.46
     - 1.22
     - 0.53
   * - step_hold_mv (step_hold)
     - at most 50
     - 273, missed
     - 343, missed
     - 12
     - 2.8
     - 89, missed
     - 9.7
   * - t_step_minus_peak_ns (peak_before_step)
     - at least 0
     - 1.18
     - 1.17
     - -0.011, missed
     - -0.004, missed
     - 1.39
     - 0.006
   * - vb_low_mv (vb_undershoot)
     - at least -100
     - -71
     - -71
     - -63
     - -76
     - -58
     - -77

Every case keeps the boost, the device voltage, the unselected rows, the plate ahead of the
bitlines, the release levels, the split and the order of plate and SAE. The largest device
voltage, 1.77 V at ff_cold_high_supply, is VB at its peak against the selected replica row's
grounded pass gate. The step-down misses as at the slow sign-off corners, worst with the MIM high
at ss (343 mV 0.3 ns after STEP), and at ff with the MIM high the STEP edge lifts the wordline
by a few mV just after its flat peak (11 ps late at 1.14 V and 70 C, 4 ps late at 1.26 V and
0 C). VB no longer undershoots at any case. These misses are listed in ``signoff/pending``
(crossings-step-down).
