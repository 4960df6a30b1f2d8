Design review
=============

The plan of sram16x16 was reviewed before any circuit was drawn, and again later by reading the
plan and the specification alone. Each finding below held for the plan and was fixed there or in
the circuits. The last column names the figure or run that shows the fix. Figures named
``bench.figure`` are printed by the bench of that name in ``signoff/sram16x16.toml``; rows of the
project's own are listed under `Project rows`_.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - At ss_cold a cell gives about 20 uA, so a replica with a fixed-delay boost fired SAE before
       the boost and STEP cut the wordline before its peak.
     - requirement missed
     - The boost chain starts from the replica wordline reaching 90% of VDDP. SAE needs the replica
       trip and the chain's last stage (BOOST), and STEP follows SAE.
     - ``macro_rw.boost_to_sae_ns`` and ``macro_rw.peak_to_step_ns`` (rows boost_before_sae and
       peak_before_step) at every corner. ``wordline.vb_edge_ratio`` in the wordline core's bench.
   * - R2
     - The boost ratio was referenced to VDD with a light VB inventory, so the peak missed
       VDD + 0.3 V at the slow corner with the MIM low.
     - requirement missed
     - The ratio is taken from VDDP less droop. CB is about 115 fF against a counted VB load.
     - ``macro_rw.wl_boost_mv`` at ss_cold (MIM low) and ``macro_rw.vmax_v`` at ff_hot (MIM high).
   * - R3
     - The slow corner carried the high MIM corner and the fast one the low.
     - large risk
     - ss_cold takes res and cap low, ff_hot takes them high.
     - The corner table of the locked limits.
   * - R4
     - WLEN rose before the predecode lines settled, so the previous row pulsed while the write
       drivers already drove the next word's data.
     - bit errors
     - WLEN's rising edge comes through a dummy predecode path in ``sram_io``. The write drivers act
       only inside WLEN, which opens after PREN is released.
     - ``macro_rw.unselected_wl_max_mv`` (row unselected_wordline). The checkerboard writes
       opposite data into adjacent rows in turn.
   * - R5
     - At deselect the pull-down turned on before the pass PMOS turned off, and VB ended 0.3 V to
       0.45 V below VDDP.
     - minor
     - Break before make in ``sram_word_driver``.
     - ``macro_rw.vb_low_mv`` (row vb_undershoot) at every corner.
   * - R6
     - The logic's clock-to-output was taken as 0.8 ns, against 2 ns for one flip-flop at the slow
       Liberty corner.
     - large risk
     - The corner parameter tlogic is the d_cosim output delay (2.5 ns at ss_cold).
     - ``macro_rw.access_ns`` at ss_cold and sf_cold. The flow's clock-to-output report is not
       built yet and is listed in ``signoff/pending``.
   * - R7
     - With CLK running while asleep, the sequencer's clock tree and the CLK receiver exceed 3 uA.
     - requirement at risk
     - Standby is defined with CLK low and every input static. The sequencer's latches hold while
       asleep, so running pins move nothing behind them.
     - ``standby.istandby_ua`` with CLK stopped, and ``standby.istandby_running_ua`` printed beside
       it.
   * - R8
     - An access presented with SLEEP met the clamps at the same edge.
     - requirement missed
     - The access completes. Clamps and ISO come one edge later, the header one edge after that.
     - The wake bench writes word 3 and reads word 9 at SLEEP edges, then reads them back
       (``wake.retained_errors``, ``wake.q_held_errors``).
   * - R9
     - While VDDP ramps at wake, SAE could fire on offset and ISO could open onto a random word.
     - minor
     - PREN stays asserted from the header-on edge, SAE needs the sequencer's RD, and ISO is
       released one edge after the header.
     - ``wake.q_held_errors``.
   * - R10
     - The rail table put the pull-back's source on VB, which leaves no step-down.
     - minor
     - Only the n-wells of the selector PMOS sit on VB.
     - ``macro_rw.step_hold_mv`` (row step_hold). LVS of the drawn core is not built yet.
   * - R11
     - CI would run 850 to 1,100 whole-macro cycles and could exceed its time.
     - large risk
     - The CPU time of every bench is measured and recorded below. The wake bench preloads the
       array with ``.ic``.
     - `CPU time`_.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - S1
     - No figure held the bitline signal at SAE against the sense amplifier's offset, and the
       benches without mismatch resolve any split.
     - requirement at risk
     - The smallest split at SAE is printed, and the offset is measured with mismatch. The
       split is at least 1165 mV at every corner and the offset sigma is 10.6 mV, so this holds.
     - ``macro_rw.bl_split_min_mv`` (row bitline_signal, six sigma of 15 mV) and
       ``sa_offset.offset_mv`` (row sense_offset, 30 seeds).
   * - S2
     - A pull-down sharing the pass gate's node fights the pull-back after STEP, and no figure
       reads the wordline after STEP.
     - requirement at risk
     - The pull-down has its own row-deselected node in ``sram_word_driver``. The row still misses
       at ss_cold (141 mV) and sf_cold (98 mV), because the pull-back is slow there, and is listed
       in ``signoff/pending``.
     - ``macro_rw.step_hold_mv`` (row step_hold, 50 mV).
   * - S3
     - A one-cycle SLEEP pulse took the full exit path, and the first read came 107 ns after
       release.
     - requirement missed
     - SLEEP sampled low during the entry cancels it before the header switches off. The worst
       wake over all releases is 61.7 ns (ss_cold).
     - One-cycle and two-cycle pulses in the wake bench (``wake.wake_ns`` is the worst release).

Third review
------------

The third review read the landed netlists, figures and waveforms of the first sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - C1
     - At ss_cold the wordline reached 90% 7.1 ns after CLK, the plate reached half swing 2.5 ns
       later and SAE followed through a 0.9 ns chain, so the boost came after the bitline had
       already swung and access was 11.64 ns. The NMOS follower lifted the VB precharge gate only
       to about VDDP - Vtn.
     - requirement missed
     - The precharge gate is lifted to VDDP by a PMOS from VDDP whose gate is on the VB level, so
       it never conducts back from a boosted gate, and a PMOS from VB tracks it up while the plate
       rises. The plate starts once a copy of the precharge device is off, while the lift lets
       go. Trip and read are joined first in the replica and the plate joins at the last two
       stages of SAE. The dummy predecode path lost its two margin stages and ends in an RC on a
       kit resistor, which keeps its margin at ff_hot while the window driver is fast at ss_cold.
       The VB inventory is given in the datasheet. Access at ss_cold is still missed after three
       attempts (Design failures).
     - ``macro_rw.stage_*_ns`` (the stages of the slowest read), ``macro_rw.access_ns`` (row
       access) and ``macro_rw.wlen_after_predecode_ns`` (row predecode_margin, 0.2 ns).
   * - C2
     - step_hold, peak_before_step and vb_undershoot were missed. Writes never get STEP, and a
       fast plate fall pulled about 3 mA through the precharge device.
     - requirement missed
     - The precharge is re-engaged at STEP or at the replica wordline's fall, whichever comes
       first, and the plate falls only after the precharge gate is low, through a 2 um pull-down.
       The pass gate is released at STEP only once the pull-back is on. The three rows are still
       missed after three attempts (Design failures) and stay open.
     - ``macro_rw.step_hold_mv``, ``macro_rw.peak_to_step_ns`` and ``macro_rw.vb_low_mv`` at every
       corner, and the same figures of the core's own bench.
   * - C3
     - The replica's word driver sat in the replica column, outside the core, though it hangs on
       VB and must match the row drivers.
     - large risk
     - The replica driver is the 17th driver of ``sram_wordline``, drawn as the same cell at the
       far end of the VB strip.
     - LVS of the drawn core (``signoff/sram_wordline.toml``).
   * - C4
     - The standby bench started from an operating point with no preset, so no figure showed that
       the cells held data while the leakage was taken.
     - minor
     - The bench counts the cells whose two nodes are less than VDD/2 apart in the averaging
       window.
     - ``standby.unresolved_cells`` (row standby_array_state).
   * - C5
     - Mismatch was run at the typical corner only, while the latch is slowest at ss_cold and
       sf_cold.
     - requirement at risk
     - read_snm and sense_offset run their 30 samples at every corner.
     - ``snm.read_snm_mv`` and ``sa_offset.offset_mv`` at all five corners.
   * - C6
     - The bitlines started their restore at tt while the read's wordline was still above half
       swing, because the PREN copy did not follow the read's deselect through the step-down path.
     - requirement at risk
     - PREN is asserted only once the replica wordline is down, sensed by a low-trip inverter.
     - ``macro_rw.restore_after_wl_ns`` (row restore_after_wordline, at least 0).
   * - C7
     - No macro run has mismatch, so a weak cell's split at SAE was never set against the latch
       offset.
     - requirement at risk
     - A column bench reads 0 and 1 on four columns with SAE from the real replica and wordline
       core, with 30 mismatch samples at every corner. The replica pulls its bitline with four
       cells.
     - ``column_read.wrong_reads`` (row weak_cell_read).

Model and flow
--------------

The timed model, its bench and the sequencer's flow were read against the macro's own runs once
they ran at every corner. These findings came out of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - F1
     - The routed sequencer takes 6.9 ns from CLK rising to its outputs at ss_n40C_1v28, and
       9.4 ns from CLK falling to WLEN, where the macro benches give the co-simulated sequencer
       tlogic = 2.5 ns at ss_cold. 4.6 ns of it is the clock tree through the latch gate. The
       access figures at the slow corners are optimistic by about 4 ns.
     - requirement at risk
     - The window now opens and closes at the clock edges (E2), so the sequencer has left the
       access path. Its latches now set the setup time instead, with 6.11 ns from a pin to their
       outputs at ss_n40C_1v28 against tlogic = 2.5 ns. The item stays open in
       ``signoff/pending``.
     - ``flow.input_to_output_slow_ns`` printed beside ``flow.tlogic_ss_cold_ns``; pending row
       flow-latch-delay.
   * - F2
     - The same clock tree sets the inputs' hold at the slow library corner to 2.76 ns after CLK
       rising. The sequencer testbench changes inputs 1 ns after the edge, which the zero-delay
       model takes and the routed gates would not.
     - minor
     - The datasheet gives hold from the flow's report. With the latches the flow times inputs
       that change again 4 ns after the rising edge, and the hold at the pins is 2.97 ns at
       ss_n40C_1v28. The whole-macro benches move every pin 0.1 ns after the edge, which tests
       the receivers' skew only.
     - ``flow.input_hold_slow_ns`` and ``flow.input_hold_fast_ns``.
   * - F3
     - The step-down saves no read energy. Against the same read with STEP kept from the core, the
       read costs 5.5% more at tt and 7.2% more at ff_hot.
     - technique's benefit missing
     - Reported as measured in the datasheet. The boost's timing is reworked next, and the
       step-down with it.
     - ``model.step_saving_pct`` at every corner, from the model bench's two transistor runs.
   * - F4
     - With CLK and every pin running while asleep, the routed sequencer draws 20.9 uA and the
       rest of the macro 8.5 uA at ff_hot (29.4 uA in all), as R7 expected.
     - minor
     - Standby is specified with CLK low. The datasheet gives the clocked figure and asks for CLK
       to be stopped in sleep.
     - ``standby.istandby_running_ua``, now with every pin running as well.
   * - F5
     - The model's block runs leave out the bridges around the co-simulated sequencer, so its
       access runs short of the transistors by up to 0.31 ns.
     - minor
     - None needed: the model holds within 3.5% at every corner.
     - ``model.access_error_pct`` (row model_access, 10%).

Edge-timed window
-----------------

The binding access row was still missed at ss_cold after three attempts, and the cause was the
structure: the read waited in series for the sequencer's registers (tlogic), a dummy copy of the
address path, and then the wordline, the plate, SAE and Q. At ss_cold and sf_cold the bitlines
were not restored by the next rising edge either, which only the late window hid. The window
now opens at the rising edge of CLK and closes at the falling edge (WLEN is the CLK receiver
gated by EN), and the sequencer settles every control of the next access in the low half
through pass latches. This review worked the new timing through at every corner.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - E1
     - With the window at the edge, the address is decoded in the setup time. Inputs that arrive
       late open the previous row or two rows at once, and a bench whose pins change at the
       falling edge never shows it.
     - requirement at risk
     - The datasheet's setup time is tlogic plus 2.5 ns at each corner, and the whole-macro
       benches bring every input in at exactly that time.
     - ``macro_rw.wlen_after_predecode_ns`` (row predecode_margin, 0.2 ns) and
       ``macro_rw.setup_ns``.
   * - E2
     - A window gated by a sequencer output that moves in the high half would be cut short or
       opened late, and WE or RD moving inside a window would turn a write driver on in a read.
     - requirement missed
     - A, D, WEN and CEN pass through latches transparent while CLK is low, and EN, WE and RD
       settle in the low half. WLEN is NAND(CLK receiver, EN) and a taper, PREN is released
       from the same gate in as many stages, ahead of the rows' decoder and drivers, and the write
       drivers and the replica take WE and RD only through WLEN.
     - ``macro_rw.clk_to_wlen_rise_ns`` and ``clk_to_wlen_fall_ns`` printed; rows
       write_off_in_read and precharge_before_wordline; the sequencer testbench and its fault
       ``latches_open_high``.
   * - E3
     - The latches open as CLK falls, while the boosted row is still closing: in the first run
       the new address reached the predecoders 1.47 ns before the row was below 10% of VDD at tt.
     - requirement missed
     - Hold latches in ``sram_control`` pass the address, the write data, WE and RD only while
       the precharge is on, which follows the replica row down.
     - ``macro_rw.race_after_close_ns`` (row falling_race, 0.2 ns).
   * - E4
     - The restore must end within the low half. At ss_cold the plate came down only as the next
       access began, through a 2 um pull-down, and the boost of back-to-back accesses fell to
       262 mV.
     - requirement missed
     - PREN is asserted from the window gate and the replica row down. The plate's pull-down is
       4 um in the drawn core.
     - Rows restore_split (5 mV), restore_level (20 mV), restore_after_wordline, wl_boost and
       core_boost.
   * - E5
     - Setup and hold were never exercised: every pin changed at the falling edge, 10 ns from
       either edge.
     - requirement at risk
     - Every A, D, WEN and CEN pin moves to a decoy (another address, the inverse data, the other
       operation, CEN the other way) 0.1 ns after each rising edge and to its real value at the
       setup time. SLEEP and RSTN go to the state machine's flops and keep plain edges. Hold in
       the simulation is the receivers' skew, and the datasheet's hold comes from the flow.
     - macro_rw (bit_errors, unselected_wordline) and wake at every corner; the standby bench
       with CLK and every pin running asleep (row sleep_inputs_held).

Boost in front of the bitline
-----------------------------

With the window at the clock edge the boost still came last. In every read of the sign-off run
of commit 7e8e33d SAE fired on at least 1,016 mV of split. The plate reached half swing 1.08 ns
(tt) and 2.09 ns (ss_cold) after the selected wordline's 90% point, because the plate waited for
the replica wordline and then for the 32 um VB precharge device to turn off, and SAE waited for
the plate. The reference design (A 1-V 1-Mb SRAM for Portable Equipment, Section 2.2) starts its
boost period with the access, so that the cell's doubled current is what moves the bitline. This
review took the boost to the front of the read and the step-down rows a fourth time.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - B1
     - The plate reached half swing when the split was already about 1 V, so the boost sped
       nothing and cost 2 ns at ss_cold. With the precharge released early, VB also pays for
       the selected row and the replica wordline from the assist's level and for the precharge
       gate.
     - requirement missed (the technique)
     - The replica makes SELB, a second copy of the row NAND3 from WLEN. In the boost generator
       a copy of the word driver's select stage starts the plate driver and, through a NOR and a
       gate driver on VB, lifts the precharge gate, both from that window edge. The charge budget
       below sized the MIM at 30 x 18 um and the precharge at 28 um.
     - Rows plate_leads_bitline (``macro_rw.split_at_plate_mv``, 50 mV) and core_plate_leads
       (``wordline.split_at_plate_mv`` on the drawn core); planted fault
       ``plate_from_precharge_copy``; wordline_boost, core_boost and wordline_peak.
   * - B2
     - At ss_cold VB was 0.28 V above VDDP at the next edge after a write, then 0.11 V under it,
       because the plate fell only as the next access began.
     - requirement at risk
     - The plate falls at the window's close through a 2.5 um pull-down, and the precharge comes
       back two stages later (window_late), while the plate is still falling.
     - Rows vb_restored and plate_restored (``macro_rw.vb_release_mv`` and
       ``plate_release_mv``, 20 mV, printed at every release) and their core twins; vb_undershoot.
   * - B3
     - SAE from the replica's trip alone could come before the plate, and a 90 mV floor on the
       split did not cover a six-sigma weak cell and latch (C7).
     - requirement at risk
     - SAE is a NAND3 of the trip, the read qualifier and the plate, with the trip next to the
       output. STEP needs SAE in a read and the trip, the plate and the write qualifier in a
       write. The column bench starts from an opposite write at the macro's timing and adds a
       fifth column with a six-sigma weak access device and a six-sigma latch offset.
     - Rows boost_before_sae, bitline_signal (now at least 170 mV), bitline_split_max (400 mV)
       and weak_cell_read; the ``boost_benefit`` bench and its row boost_speeds_bitline.
   * - B4
     - step_hold, peak_before_step and vb_undershoot were missed after three attempts in a
       circuit whose plate came late and whose VB was still falling from the access before.
     - requirement missed
     - VB is no longer taken back at STEP, so the driver steps the row down against a VB that
       holds still. The pull-back's set pair is 16 um, the pass gate's pull-up 16 um, the follower
       0.42 um, and the STEP line moved off the track beside the pass gates. Writes step down
       too, once the replica has tripped with the plate up.
     - The three rows, writes included, at every corner; read and write step-down energy from
       the model bench.

The charge budget of B1, at ss_cold (1.14 V) with the MIM at its low corner, by hand from the
extracted core's wiring:

.. list-table::
   :header-rows: 1

   * - charge or load
     - estimate
   * - the plate's step, CB times VDDP (30 x 18 um MIM, about 1.0 pF at the low corner)
     - 1.16 pC
   * - the selected row and the replica wordline, about 50 fF each, from the assist's 0.4 V
     - 0.07 pC
   * - the precharge gate (28 um), about 45 fF, from 0 V
     - 0.05 pC
   * - lifted with VB: 535 fF of extracted wiring, about 500 fF of junctions of the VB-side
       PMOS in the 17 drivers and the generator, the two rows and the gate
     - 1.18 pF

That leaves (1.16 - 0.12) pC over (1.0 + 1.18) pF, about 0.47 V of boost, against the 330 mV
that the boost needs at this corner (30 mV over the limit). The whole macro gives
386 mV. The rest goes through the precharge device while its
gate rises and into junctions this count leaves out. At ff_hot with the MIM high the selected
row peaks at 1.732 V, and no device sees more than 1.743 V across any two terminals, under the
1.95 V limit (macro_rw on the current circuit).

Device voltage
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - D1
     - At ff, 1.26 V, 0 C, MIM high, the unstepped replica row put 1.958 V across its pull-down.
     - requirement missed
     - The replica steps down with the rows.
     - core_device_voltage, device_voltage over every terminal, crossing ff_cold_high_supply.

Project rows
------------

``signoff/sram16x16.toml`` holds these rows beside the specification's.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
   * - bitline_signal
     - macro_rw.bl_split_min_mv
     - at least 170 mV (90 mV before the column bench's six-sigma case)
   * - bitline_split_max
     - macro_rw.bl_split_max_mv
     - at most 400 mV
   * - plate_leads_bitline
     - macro_rw.split_at_plate_mv
     - at most 50 mV
   * - vb_restored
     - macro_rw.vb_release_mv, every access
     - at most 20 mV
   * - plate_restored
     - macro_rw.plate_release_mv, every access
     - at most 20 mV
   * - boost_speeds_bitline
     - boost_benefit.boost_speedup, schematic
     - at least 1
   * - sense_offset
     - sa_offset.offset_mv, sigma of 30 samples at every corner
     - at most 15 mV
   * - step_hold
     - macro_rw.step_hold_mv, reads and writes
     - at most 50 mV
   * - boost_before_sae
     - macro_rw.boost_to_sae_ns
     - at least 0 ns
   * - peak_before_step
     - macro_rw.peak_to_step_ns, reads and writes
     - at least 0 ns
   * - unselected_wordline
     - macro_rw.unselected_wl_max_mv
     - at most 100 mV
   * - vb_undershoot
     - macro_rw.vb_low_mv
     - at least -100 mV
   * - restore_after_wordline
     - macro_rw.restore_after_wl_ns
     - at least 0 ns
   * - predecode_margin
     - macro_rw.wlen_after_predecode_ns, inputs at the setup time
     - at least 0.2 ns
   * - falling_race
     - macro_rw.race_after_close_ns
     - at least 0.2 ns
   * - precharge_before_wordline
     - macro_rw.pren_before_wordline_ns
     - at least 0 ns
   * - restore_split
     - macro_rw.restore_split_mv
     - at most 5 mV
   * - restore_level
     - macro_rw.restore_level_mv
     - at most 20 mV
   * - write_off_in_read
     - macro_rw.read_write_enable_mv
     - at most 100 mV
   * - sleep_inputs_held
     - standby.held_outputs_mv, at ff_hot and tt
     - at most 50 mV
   * - weak_cell_read
     - column_read.wrong_reads, 30 samples at every corner
     - 0
   * - standby_array_state
     - standby.unresolved_cells, at ff_hot and tt
     - 0
   * - sense_to_output
     - model.model_t_output_ns, SAE to the last Q bit into 50 fF from the model's block run
     - at most 1.2 ns, the output stage's budget in the plan

``signoff/sram_wordline.toml`` holds five rows on the drawn core alone, at the five corners on
the extracted netlist: core_boost (``wordline.wl_boost_mv``, at least 300 mV), core_plate_leads
(``wordline.split_at_plate_mv``, at most 50 mV), core_vb_restored and core_plate_restored
(``wordline.vb_release_mv`` and ``plate_release_mv``, at most 20 mV), and core_device_voltage
(``wordline.vmax_v``, at most 1.95 V across any two terminals of any device of the core).

CPU time
--------

The figures are ngspice's analysis time (operating point and transient) in the ``.ci/run`` of
commit 13ea3d4 on an otherwise idle machine, and for the decks that print no analysis time
(column_read, snm, sa_offset, wordline) the wall time of each run from its deck to its log.
Loading and expanding the netlist adds about 25 s to every whole-macro run and about 8 s to every
short run. Each ngspice run of the macro holds about 3 GB, so ``.ci/run`` gives the macro's
configuration one job for every 3 GB of memory (six on this machine).

.. list-table::
   :header-rows: 1

   * - bench
     - cycles
     - tt (s)
     - ss_cold (s)
     - other corners (s)
     - minutes set
   * - macro_rw, trtol 2
     - 67
     - 1384
     - 1384
     - 1294 (ff_hot), 1426 (sf_cold), 1355 (fs_hot)
     - 100
   * - wake, trtol 4
     - 44
     - 502
     - 466
     - 465 (ff_hot), 486 (sf_cold), 476 (fs_hot)
     - 100
   * - power
     - 15
     - 358
     - not run (tt only)
     -
     - 60
   * - standby
     - 8
     - 29
     - not run
     - 21 (ff_hot)
     - 30
   * - column_read, 30 seeds a corner
     - 1
     - 734 for all 30
     - 1047 for all 30
     - 654 (ff_hot), 987 (sf_cold), 657 (fs_hot)
     - default
   * - snm, 30 seeds a corner
     -
     - 664 for all 30
     - 636 for all 30
     - 553 (ff_hot), 588 (sf_cold), 537 (fs_hot)
     - default
   * - sa_offset, 30 seeds a corner
     -
     - 76 for all 30
     - 69 for all 30
     - 74 (ff_hot), 83 (sf_cold), 73 (fs_hot)
     - default
   * - wordline (core configuration, extracted core)
     - 2
     - 188
     - 169
     - 173 (ff_hot), 260 (sf_cold), 200 (fs_hot)
     - default
   * - reset (Icarus)
     -
     - under 1
     -
     -
     - default

The core configuration also reruns the wordline bench at the five corners for its MIM fault,
so it needs about 2,000 CPU seconds in all.

ngspice drops trtol from 7 to 1 in any circuit with XSPICE devices, so the whole-macro benches
ran at trtol 1 until commit 2640ae7 and macro_rw alone took about 10,000 CPU seconds. The
benches now set it. These macro_rw runs at tt on the extracted core chose the value. The runs at
trtol 1, 2 and 7 ran side by side, so their times compare. The runs at 3 and 4 ran later under
another load, and their times are left out.

.. list-table::
   :header-rows: 1

   * - trtol
     - access (ns)
     - step_hold (mV)
     - peak_before_step (ns)
     - vb_undershoot (mV)
     - restore_after_wordline (ns)
     - analysis (s)
   * - 1
     - 5.676
     - 96.4
     - -0.029
     - -76.5
     - 0.873
     - 1640
   * - 2
     - 5.731
     - 98.3
     - -0.044
     - -75.8
     - 0.877
     - 1252
   * - 3
     - 5.715
     - 103.7
     - -0.023
     - -74.8
     - 0.853
     -
   * - 4
     - 5.788
     - 104.6
     - -0.042
     - -73.4
     - 0.851
     -
   * - 7
     - 5.875
     - 109.6
     - -0.042
     - -70.3
     - 0.864
     - 810

trtol 2 keeps access within 1% and the step-down figures within 2 mV of trtol 1, and saves a
quarter of the run, so macro_rw uses 2. The wake figure is counted in clock edges plus the read
time, and at trtol 4 it moved by 0.07 ns (55.68 ns against 55.75 ns) while the run fell from
949 s to 571 s, so wake uses 4. power and standby stay at 1.

The macro's configuration (17,100 CPU seconds) took 51 minutes on six jobs, and the core's
configuration then took 10 more, so the whole ``.ci/run`` of commit 13ea3d4 took 63 minutes.
``.ci/run`` now starts the core's configuration beside the macro's on a seventh job, where the
memory left over allows it. The ``.ci/run`` of commit 6d6d591 did so and took 53 minutes, with
the same figures. The macro's configuration took 53 minutes of it and the core's 34 minutes
beside it. With the core's runs on the seventh job, the CPU seconds of that run, summed over the
five corners, were 7,193 (macro_rw), 2,429 (wake), 366 (power, tt), 55 (standby), 3,873
(column_read), 3,395 (snm), 338 (sa_offset), and 1,631 for the core's wordline bench plus 1,993
for its MIM fault. The macro's benches came within 15% of the table, and the core's own runs
took about 1.6 times as long.

The ``.ci/run`` of commit e5fe5e4, after the third access attempt, took 40 minutes on the same
seven jobs. Its CPU seconds, summed over the five corners, were 5,686 (macro_rw), 1,970 (wake),
281 (power, tt), 38 (standby), 2,804 (column_read), 2,053 (snm), 227 (sa_offset), and 1,622 for
the core's wordline bench plus 1,512 for its MIM fault (wall time of each run, as the core's
logs print no analysis time). Every bench ran shorter than on commit 6d6d591, and the cause
was not looked into. The ``.ci/run`` of commit 03b837c, which changed only documents, took 41 minutes and
printed the same figures.

The ``.ci/run`` of commit 759aca2, which added the model bench, the sequencer testbench, the flow
and the routed sequencer in the standby bench, took 112 minutes on the same seven jobs. The
macro's configuration took 100 minutes for its rows and 9 for its faults, and the core's
configuration took 96 minutes beside it. The per-run times below are from that run. They are
about 1.6 times those of commit e5fe5e4 for the same decks: on this machine a whole-macro run
takes about 1.0 s of analysis for each ns alone and 1.7 s with seven runs beside each other,
which the earlier machine did not show. The limit for CI is 120 minutes, so the next work must
take CPU time out, not add it.

.. list-table::
   :header-rows: 1

   * - bench
     - tt (s)
     - ss_cold (s)
     - ff_hot (s)
     - sf_cold (s)
     - fs_hot (s)
   * - macro_rw, analysis
     - 2288
     - 2234
     - 1945
     - 2304
     - 2263
   * - wake, analysis
     - 895
     - 860
     - 846
     - 878
     - 837
   * - power, analysis
     - 545
     -
     -
     -
     -
   * - standby, analysis
     - 81
     -
     - 120
     -
     -
   * - model, CPU of its four ngspice runs
     - 327
     - 314
     - 316
     - 324
     - 298
   * - column_read, 30 seeds, wall
     - 1938
     - 3133
     - 1578
     - 2870
     - 1842
   * - snm, 30 seeds, wall
     - 1048
     - 1093
     - 969
     - 1020
     - 976
   * - sa_offset, 30 seeds, wall
     - 93
     - 88
     - 86
     - 95
     - 93
   * - wordline (core configuration), wall
     - 746
     - 1981
     - 1520
     - 663
     - 690

The flow bench took 168 s of wall time on two cores, and the build's own flow run about as long.
The sequencer testbench and the reset test take under a second each. The model's fault reruns
the model bench at the five corners, which took 9 minutes at the end of the run. In column_read
the samples whose operating point falls back to gmin stepping take two to four times as long as
the others (Design failures), which makes it the largest bench after macro_rw.

The ``.ci/run`` of commit b913e41, with the window at the clock edges, took 85 minutes on
the same seven jobs, against the aim of 60. The macro's configuration took 69 minutes for its
rows and 13 for its faults, and the core's configuration 36 minutes beside it (18 for its
rows, 18 for its MIM fault). Its times per run, under that load:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - macro_rw, analysis
     - 2062
     - 1980
     - 1864
     - 2063
     - 1942
   * - wake, analysis
     - 791
     - 739
     - 736
     - 769
     - 741
   * - power, analysis
     - 417
     -
     -
     -
     -
   * - standby, analysis
     - 72
     -
     - 69
     -
     -
   * - model, CPU of its four ngspice runs
     - about 300
     - about 300
     - about 300
     - about 300
     - about 300
   * - column_read, 30 seeds, analysis
     - 739
     - 854
     - 729
     - 780
     - 745
   * - snm, 30 seeds, wall
     - 666
     - 690
     - 533
     - 686
     - 533
   * - sa_offset, 30 seeds, wall
     - 69
     - 68
     - 67
     - 70
     - 68
   * - wordline (core configuration), wall
     - 210
     - 442
     - 446
     - 419
     - 403

The operating points of column_read and of the core's wordline bench now start from nodesets of
their idle state, so no sample falls back to gmin stepping any more. This took the core's bench
from 746 s to 1,981 s a corner down to 210 s to 446 s, and column_read from 1,578 s to 3,133 s
of wall time a corner down to about 800 s of analysis, with every figure unchanged to within
3e-8 V. The snm bench's ramps may take steps of up to 10 ns, which moved read_snm_mv by at most
0.16 mV. The decoy stimulus made macro_rw about a third slower than before (2,062 s at tt
against 2,288 s for the old stimulus on the slower run of 759aca2, and 1,384 s alone). The 60
minutes are missed. The macro's rows take 69 minutes because the five macro_rw runs alone hold
five of the six jobs for 33 minutes, and snm, column_read and sa_offset then still need about
7,300 s of single-sample runs, each of which pays about 7 s to load the kit. Samples that share
one ngspice run would be the next step. It was not taken here.

With the boost in front of the bitline (commit 929f488) we timed the benches in ``signoff sim``
runs of that commit on a clean clone, three or four runs at a time beside ``make crossings``. The
column bench now simulates an opposite write before its read, on five columns, and took 62 s to
84 s of analysis a sample at the crossing cases with a 50 ps largest step. It now takes a 100 ps
step, 26 s for one run at ss_cold, which moves SAE by about 20 ps while the split at SAE is
hundreds of mV.

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - macro_rw, analysis
     - 1933
     - 1919
     - 1910
     - 2029
     - 1867
   * - wake, analysis
     - 728
     - 751
     - 704
     - 743
     - 696
   * - power, analysis
     - 431
     -
     -
     -
     -
   * - standby, analysis
     - 93
     -
     - 80
     -
     -
   * - model, CPU of its four ngspice runs
     - 350
     - 355
     - 321
     - 358
     - 352
   * - boost_benefit, CPU of its two ngspice runs
     - 79
     - 69
     - 68
     - 74
     - 73

At the crossing cases the sampled benches took, per case of 30 samples: snm 595 s to 702 s of
wall time, sa_offset 68 s to 71 s, and column_read 1,854 s to 2,507 s of analysis (before the
100 ps step); the core's wordline bench took 207 s to 263 s. Samples that share one ngspice run remain the next step.

The ``.ci/run`` of commit 6bc6ed2 (100 ps step) did not pass: the out-of-memory killer stopped
its macro_rw run at sf_cold in the first minutes, while another simulation of the core and a
whole-macro crossing ran beside it on the same machine. Its spec phase took 84 minutes, so the
60 minutes are missed again. Under that load column_read still took 46 s to 69 s of analysis a
sample, about twice the old four-column read, and not the 26 s of the lone run above. Its times
per run:

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - macro_rw, analysis
     - 2102
     - 2121
     - 1888
     - killed
     - 1942
   * - wake, analysis
     - 856
     - 866
     - 766
     - 878
     - 857
   * - power, analysis
     - 467
     -
     -
     -
     -
   * - standby, analysis
     - 78
     -
     - 88
     -
     -
   * - model, CPU of its four ngspice runs
     - 374
     - 379
     - 356
     - 378
     - 371
   * - boost_benefit, CPU of its two ngspice runs
     - 75
     - 64
     - 74
     - 67
     - 65
   * - column_read, 30 seeds, analysis
     - 2072
     - 1386
     - 2015
     - 1701
     - 1965
   * - snm, 30 seeds, wall
     - 714
     - 686
     - 596
     - 655
     - 616
   * - sa_offset, 30 seeds, wall
     - 91
     - 75
     - 70
     - 71
     - 80


The ``.ci/run`` of commit 00dacfa, with the replica's step-down and the device voltage over every
terminal, took 118 minutes on the same seven jobs: 92 minutes for the macro's rows and 15 for its
faults, and beside them 24 minutes for the core's rows and 47 for its faults. It failed on the
core's fault ``plate_from_precharge_copy`` (Design failures, core bench voided under the plate
fault), and the commit after it mends the core bench.

CI stopped the ``.ci/run`` of commit f62e6af at its limit of two hours, after 6,626 s of the
macro's rows (Design failures, sign-off over its two hours). Two changes take CPU time out
without moving a result:

- The column bench starts with ``uic`` from the values that its ``.ic`` and ``.nodeset`` cards
  gave before, and has no operating point, which with 745 held nodes took 47 s of a 76 s sample
  at tt (Design failures, sign-off over its two hours). With both changes, against the 30 samples at tt and the 21 at
  ss_cold that f62e6af's ``.ci/run`` finished, SAE moved by at most 14 ps, the split at SAE by at
  most 10 mV of about 1,000 mV, and no read, flip or write changed. The nodes that the start
  does not list (the devices' own junction and body nodes) settled within 2 mV by 1.7 ns in one
  sample at tt, before the write's window opens. In one sample each at tt, ss_cold and ff_hot,
  every one of the 102 preset cells held its value through the start to 0.1 mV and only row 10,
  the written row, changed by the end.
- macro_rw, wake and the column bench run with ``.option bypass=1``, with which ngspice skips a
  device whose terminals have not moved since its last evaluation. Side by side, the first
  160 ns of macro_rw at tt took 189 s against 242 s, with the same 1,591 time points and every
  crossing of every saved net at 0.6 V within 52 ps, and a column sample 26.9 s against 30.4 s.
  Whole runs of macro_rw at tt, sf_cold and fs_hot against f62e6af's gave the same bit errors,
  access within 1.4 ps, the device voltage within 0.3 mV and every other figure within 2 mV or
  22 ps; the largest moves were split_at_plate at sf_cold (33.0 mV, now 31.3 mV), step_hold at
  tt (33.1 mV, now 31.7 mV), vb_undershoot at sf_cold (-92.9 mV, now -93.5 mV) and
  restore_after_wordline at sf_cold (1.265 ns, now 1.242 ns). Wake at tt gave the same
  52.683 ns. The core bench gained nothing from bypass (309 s against 301 s side by side) and
  keeps its operating point, from which its device voltage is taken.

The ``.ci/run`` of commit ab2694f passed in 109 minutes on the same seven jobs: 88 minutes for
the macro's rows and 19 for its faults, and beside them 27 minutes for the core's rows and 57 for
its faults. Under that load bypass gave macro_rw little (1,836 s to 2,373 s of analysis a corner,
against 1,991 s to 2,487 s of wall time for f62e6af) and wake 767 s to 853 s (833 s at tt
before). A column sample took about 45 s of wall time against 84 s, which is most of the saving.
The run is still close to CI's two hours. The next cuts are the fault phase, which reruns the
model bench at the five corners two at a time with its four ngspice runs one after another
(6 minutes a corner, 19 minutes at the end of the run); the core bench's operating point with
1,013 held nodes (85 s of each of its 20 runs); and the five macro_rw runs, which hold the first
42 minutes.

CPU time of that run, under its full load, by bench and corner (analysis time in s for the decks,
ngspice CPU for the command benches, wall time of all 30 samples for the sampled benches):

.. list-table::
   :header-rows: 1

   * - bench
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - macro_rw, analysis
     - 2098
     - 2229
     - 1836
     - 2373
     - 2046
   * - wake, analysis
     - 821
     - 853
     - 767
     - 912
     - 779
   * - power, analysis
     - 492
     -
     -
     -
     -
   * - standby, analysis
     - 97
     -
     - 101
     -
     -
   * - model, CPU of its four ngspice runs
     - 479
     - 465
     - 456
     - 458
     - 455
   * - boost_benefit, CPU of its two ngspice runs
     - 128
     - 96
     - 122
     - 130
     - 115
   * - column_read, 30 seeds, analysis
     - 924
     - 879
     - 953
     - 868
     - 913
   * - column_read, 30 seeds, wall
     - 1392
     - 1385
     - 1475
     - 1351
     - 1373
   * - snm, 30 seeds, wall
     - 989
     - 924
     - 864
     - 871
     - 863
   * - sa_offset, 30 seeds, wall
     - 116
     - 119
     - 112
     - 115
     - 102
   * - wordline (core configuration), wall of the ngspice run
     - 639
     - 300
     - 303
     - 623
     - 281

The flow bench took 166 s of wall time. The whole ``.ci/run`` took about 6,520 s of wall time
(02:28 to 04:17), of which the build and the tests took 140 s.
