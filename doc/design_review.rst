Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who
had only the specification and the plan. They worked concrete cases through it by hand
and with small behavioural models. Nothing was simulated at transistor level for the
review. Each finding below was fixed in the plan before the blocks were designed, and
each names the test or run that covers it. "Pending" in the last column means the run
exists and prints its figure, but the figure does not meet its limit yet and stands in
``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Trim fired only the selected bit's count while conversion fires the accumulated
       difference, so each bit was trimmed against untrimmed smaller bits (bit 7 heavy by
       0.3 LSB gave bit 8 a wrong count and 0.7 LSB of error).
     - high
     - One accumulation rule in both modes. Trim fires total(S1) - total(S0) plus
       cal_count, with the S0 total counted as fired, so the counts add linearly to the
       centres and every bit is judged against the smaller bits as trimmed. The counts were
       written before the next bit was searched until the fix of C-3, which searches with
       zero counts and adds the counts afterwards.
     - Sequencer bench case with c5 = +3 and bit 6 under search (``make -C rtl test``);
       ``residual_weight_error`` measured on the top plates through the same rule;
       ``residual_weight_error_mismatch`` on four samples.
   * - DR-2
     - The ci packet is a weak-inversion tail that keeps growing and grows with
       temperature, so a packet "settled before the strobe" cannot be designed.
     - high
     - Cells sized by the log law with I0 of a few nA, packet set by the clock-defined
       gate-on time, target 0.45 LSB at tt and 0.37 to 0.55 LSB over the corners.
     - ``ci_packet`` bench at every corner (rows ``ci_packet_size``,
       ``ci_packet_size_n``); ``residual_weight_error`` at ff_hot.
   * - DR-3
     - A search by single decisions leaves up to a whole count (0.54 LSB at ff_hot).
     - high
     - Trim-only half cell, search in half counts, count written as the integer nearest
       the window centre (residual under 0.75 count).
     - ``tests/test_trim.py`` sweeps weight errors across a whole count in both search
       orders; ``residual_weight_error`` at every corner.
   * - DR-4
     - Searching through the 5-bit pins runs out of range once a 3.8 LSB comparator offset
       is added at the ss_cold packet size.
     - medium
     - The search runs on the 7-bit cal_count in half counts; the offset is measured first
       and reported as taken before trim.
     - ``tests/test_trim.py`` with a 4 LSB offset at a 0.37 LSB packet; the trim bench
       prints ``offset_half_counts`` at every corner and sample.
   * - DR-5
     - Bottom plates moved on the same edge that opened the top plates, bleeding part of
       the step to vref (about 9 LSB of gain error at code 960).
     - high
     - The sampler gives ``released`` after its top-plate switches and input gates are
       off; drivers and the ci window wait for it. In trim mode S1 is set a cycle after
       the plates open.
     - DC conversion at code 960 in the trim bench; own row ``release_order`` from the
       ``sampler`` bench at every corner.
   * - DR-6
     - Fire enables that changed on the same edge that opened the window gave runt
       activations of up to 0.37 LSB.
     - medium
     - Enables return to zero on the falling edge; the window opens a fixed delay after
       the rising edge.
     - Sequencer bench check that no enable is high at any rising edge;
       ``dc_code_error``.
   * - DR-7
     - Undoing a count through the other bank needs matched banks and a stiff vb.
     - medium
     - Cells sized for under 0.1 LSB sigma of P/N difference at 15 counts; gates driven
       from a follower copy of vb.
     - Own row ``ci_bank_match`` on four mismatch samples; ``bias_startup`` with vb;
       ``residual_weight_error_mismatch``. The model's separate P and N banks wait for
       the model.
   * - DR-8
     - Switches to vref do not conduct at ss_cold with standard devices, and the LSB-side
       plates swing from 0.05 V to 1.95 V.
     - medium
     - Low-threshold PMOS top-plate switches and driver pull-ups; no NMOS on the LSB
       side.
     - ``dc_code_error`` and ``residual_weight_error`` at ss_cold and ff_hot; own row
       ``top_plate_reset``.
   * - DR-9
     - With the redundant unit low on both sides every threshold moves by half an LSB.
     - low
     - The N array holds the complement, the redundant unit too.
     - ``dc_code_error_typical``, whose inputs sit at code centres.
   * - DR-10
     - Non-MIM capacitance on the LSB-side node does not follow the MIM corner and turns
       into gain error.
     - medium
     - Under 5 fF of non-MIM capacitance on that node; the bridge is sized with it.
     - ``dc_code_error`` at ss_cold and ff_hot; own row ``bridge_weight``.
   * - DR-11
     - A trim run of separate transients, each loading the kit, took about 20 minutes.
     - medium
     - One persistent ngspice session per trim run, the DC conversions in the same
       transient.
     - The CI log; the README records each bench's run time.

Second review
-------------

A second reading of the plan and the specification gave five more cases.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - R2-1
     - A residual of 0.3 LSB left at bit 5 is copied up the chain, because every larger
       bit is matched to the sum below it; code 960 can then move by several LSB while
       every residual passes.
     - high
     - The five counts are chosen together from the window centres against the code error
       of the raw-sampled input (see the third review below). In the behavioural model the
       share of dies with a DC error above 2 LSB fell from 35 to 54 % to 7 to 13 %. The row
       stays pending until the transistor runs meet it.
     - Own row ``dc_code_error_mismatch`` (it also prints the error with the offset taken
       before trim removed); ``test_joint_counts_keep_the_top_codes`` in
       ``tests/test_trim.py``.
   * - R2-2
     - At 1.62 V, 85 C and fast process the LSB-side plate rises to 1.91 V, above the
       reset switch's gate and well, and the switch conducts during conversion.
     - high
     - The LSB-side switch takes its well and off-state gate from a node held at vdda
       while sampling and then lifted by its own plate, and is a stack of two long
       devices. This removes the loss at tt, but leakage at ff_hot is still above the
       budget.
     - Own rows ``lsb_plate_leak`` (every corner) and ``lsb_plate_leak_low_supply``
       (fast process, 85 C, 1.62 V) from the ``sampler`` bench; pending where unmet.
   * - R2-3
     - A production trim is done once at 27 C, and the packet grows with absolute
       temperature, so the trimmed residual drifts at 85 C. The bench trims again at every
       corner and never sees it.
     - medium
     - Still open. The held-trim run (trim at tt, then check over temperature and supply
       with the pins held) is not built.
     - Listed in ``signoff/pending``.
   * - R2-4
     - If cal_count is added with the same sign in both directions, the mean of the two
       searches is the offset and not the weight error.
     - high
     - Fixed. The sequencer negates cal_count for cal_dir = 1, so cal_count always means
       the count of the bit under search and the offset moves the two flips in opposite
       directions.
     - Sequencer bench case for the negation; ``tests/test_trim.py`` cases where the
       offset cancels in both signs.
   * - R2-5
     - Trim decisions carry comparator and kT/C noise, which transistor transients do not
       show, so a residual near the limit can fail in silicon.
     - medium
     - Partly built. ``trim.py`` takes an odd number of repeats and uses the majority at
       each search point. The model with noise, which must check it, is not built.
     - ``tests/test_trim.py`` majority cases; the model is listed in ``signoff/pending``.

Review of the first converter
-----------------------------

The first converter was reviewed by reading its netlists, sequencer, trim code and benches,
and by short whole-converter transients at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - LR-1
     - In bit-9 trim frames the comparator's kick moved the plates by about 1.4 LSB within
       2 ns of the strobe, through bit 9's weak driver and an undecoupled vref, so both
       decisions went against the plates and bit 9 was left at 0.64 to 0.99 LSB.
     - high
     - Every bottom-plate driver has the same resistance per unit, pull-downs included; a
       0.98 pF MIM capacitor decouples vref on each side; cross-coupled capacitors cancel
       the input pair's gate-drain kick. The kick reads 0.026, 0.047 and 0.047 LSB at tt,
       ss_cold and ff_hot. The trim bench prints the offset from the offset search as
       ``offset_lsb``. A tt trim still left bit 9 at 0.54 LSB (see the design notes).
     - Own row ``kick`` at every corner; the planted fault ``bit9_driver_narrow`` (kick
       0.33 to 0.37 LSB with bit 9's driver at bit 8's width); ``residual_weight_error``.
   * - LR-2
     - The ripple rows ran with every count at zero, so no ci-cell fired, and a noiseless
       input at a code centre could not show a shift under one LSB.
     - medium
     - The mid-scale deck runs with counts of plus and minus 8 on every bit from
       ``tests/cases/trim_pins_large.spice``. The same deck converts eight inputs over the
       bin of code 512 in eighths, quiet and rippled, in two runs of four.
     - ``ripple_mean_shift`` and ``ripple_rms_spread``; own rows ``dither_mean_shift`` and
       ``dither_rms_change`` at tt, each half of the inputs holding the limit on its own. With
       the bias running in every mid-scale run the cells fire for the first time in the CI run
       of this round, and the spread misses at ff_hot (0.83 LSB against 0.7, pending).
   * - LR-3
     - The cell integrates a current for a clock-defined time, so the packet followed the
       bias current and not the LSB charge (0.31 to 0.66 LSB over the corners).
     - medium
     - Open in part. An RC timer of res_high_po and MIM ends the activation window, so the
       bias resistor drops out of the packet; the replica source is shaped against
       temperature and a cascode takes out most of the supply. On the redrawn, extracted
       array the unit packet is 0.422, 0.394 and 0.461 LSB at tt, ss_cold and ff_hot, but it
       still moves with temperature and the MIM corner (0.333 LSB at ss, 85 C and 0.361 LSB
       at ff, 85 C with high resistors and capacitors, crossed corners). A loop in ci_bias
       shows no overshoot to a small step at the three corners.
     - Own rows ``ci_packet_size`` and ``ci_packet_size_n`` at the three corners, the
       crossed corners (``doc/crossed_corners.md``), own row ``ci_bias_loop_step``; the
       held-trim check waits for the model.
   * - LR-4
     - Groups were single wide devices with widths tuned at tt.
     - low
     - One unit cell subcircuit, instanced 1, 2, 4, 8 and 16 times per group, and the half
       cell built from two of them in series, in the drawn leaf ``ci_array``.
     - The ``ci_packet`` bench at 1, 15, 16 and 31 counts with its step row; LVS of the
       drawn array (``signoff/ci_array.toml``).
   * - LR-5
     - A trim run simulated about 340 us and CI could not finish on a slower machine.
     - high
     - Open in part. Trim frames run back to back with the decision edge starting the next
       frame and sample for one cycle; the searches start in windows; the mid-scale run
       converts its quiet input once; the extracted netlists merge parallel unit devices;
       the converter's sign-off runs ten simulations at a time, so the seven trim runs and
       three mid-scale runs start together. The CI run of this round took 96.0 minutes
       (695 CPU-minutes) with every trim run alive, but the longest run (88.8 minutes) and
       the sum miss the budget: the eight DC conversions of a trim run alone cost more than
       the 15-minute run (design notes, "CI time does not close by solver settings").
     - The bench times and their sum in the README, from the CI log.
   * - LR-6
     - The comparator's offset was past its 3-sigma budget.
     - medium
     - Offset shares found by DC sensitivity; larger input pair and latch PMOS. 4.44 mV
       at 3 sigma against 6.3 mV.
     - Own row ``comparator_offset`` over 20 samples (statistic 3sigma);
       ``dc_code_error_mismatch`` with the offset printed beside it.

Review of the changed trim frame and count choice
-------------------------------------------------

The back-to-back trim frame, the search windows and the joint choice of counts were reviewed
by a reviewer who had only the specification, the plan and the changes. Behavioural models
were used to check the numbers.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - T-1
     - The joint choice accepted an estimated relative residual of 0.75 count, which the
       quarter-count resolution of a window centre can make 1.0 count, 0.55 LSB at a
       0.55 LSB packet.
     - high
     - Open in part. The bound stays at 0.75 count because 0.5 count left 18 to 33 % of
       model dies above 2 LSB of DC error. The choice now also weighs the relative
       residual, and prefers the chained counts on a tie. In 200 model dies the relative
       residual stays under 0.5 LSB at 0.37 and 0.45 LSB packets and exceeds it in 3 % at
       0.55 LSB.
     - ``residual_weight_error`` and ``residual_weight_error_mismatch``; the listed misses
       at a 0.55 LSB packet in ``tests/test_trim.py``.
   * - T-2
     - The joint choice matched the MSB bits to the LSB half, while the input is sampled on
       the raw array, so a correction shared by the MSB bits became a gain error: an ideal
       converter with the LSB half 0.02 LSB light ended 3 LSB off at the top codes.
     - high
     - The choice minimises the estimated code error over the 32 MSB codes, with the gain
       taken from the raw weights.
     - ``test_joint_counts_keep_the_top_codes``; ``dc_code_error`` and
       ``dc_code_error_mismatch``.
   * - T-3
     - A trim run takes about 37 CPU-minutes against the 15-minute budget.
     - high
     - Open. Separate sessions per DC conversion would cut wall time but not CPU time and
       were not built. The figures are recorded in the README.
     - The README's run times.
   * - T-4
     - In trim cycle 0 the drivers must be enabled while the sample switches are on, which
       the sampler's ``released`` as the plan words it would not allow.
     - medium
     - No change. ``released`` follows the input gates, which stay off in trim mode, so the
       drivers hold S0 through sampling.
     - The plate steps that the trim bench reads in every residual frame.
   * - T-5
     - A frame lasts 3 to 6 cycles with the number of cells, so a procedure that predicts
       its length reads a stale decision.
     - medium
     - No change needed. The session stops on the rise of comp_en, whatever the frame length,
       and reads cal_out after the decision edge that follows.
     - ``run_trim_frame`` and ``measure_next`` cases in ``rtl/tb_sequencer.sv``.
   * - T-6
     - A re-search against an assumed window end could alternate between windows to a
       false cal_count error.
     - medium
     - Already so. The search records the values it measured and widens only past an end
       it did not measure, and windows are clipped to -64 to 63.
     - ``test_search_goes_past_the_window`` in ``tests/test_trim.py``.
   * - T-L1
     - A second window of plus or minus 2 half counts has no margin for quantisation.
     - low
     - Plus or minus 3, and each bit's windows start from the offset the bit before showed.
     - ``test_windows_follow_an_offset_that_moves_with_the_state``.
   * - T-L2
     - Joint-choice candidates could leave the pins' range.
     - low
     - Candidates outside -16 to 15 are dropped.
     - ``test_counts_at_the_ends_of_the_pins``.
   * - T-L3
     - Rounding ties were not defined.
     - low
     - A centre at k + 0.5 counts rounds up; the joint choice breaks ties toward the
       chained counts.
     - ``tests/test_trim.py``.
   * - T-L4
     - The order of cal_out and a restart on the same edge, and cal_out's reset value, were
       not stated.
     - low
     - cal_out takes the decision on a decision edge with cal_en high, also when the frame
       restarts on it, and resets to 0.
     - ``rtl/tb_sequencer.sv`` (decision and reset cases).

Review of the LSB-side reset, ci_bias start-up, bridge size and split of errors
-------------------------------------------------------------------------------

The LSB-side reset switch with its switched well, the static start-up path of ci_bias, the
bridge side set from the extracted plate capacitance and the joint choice of counts that splits
the errors between the MSB bits and the LSB half were reviewed by a reviewer who had only the
specification, the plan and the changes. Behavioural models of the trim and small device-level
runs of the kit were used; whole-converter runs were not.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - C-1
     - The changed plan lets the joint choice pick among counts within about a count of each
       estimated error, and with a 0.75-count bound that set can be empty (2.3 % of model
       dies at a 0.45 LSB packet, 5 % at 0.37 LSB).
     - high
     - The procedure also offers the chained counts (each bit matched to the bits below it as
       counted), whose estimated relative residuals are under 0.5 count whatever the split, so
       a choice exists whenever they lie within the pins. A wider window (plus or minus 2) was not taken, because it multiplies
       the candidates by seven and the model bench runs the choice 60 times a corner.
     - ``test_residual_with_every_bit_wrong`` and the other cases of ``tests/test_trim.py``;
       ``residual_weight_error`` on transistors.
   * - C-2
     - The bound of 0.75 count on the estimated residual plus a quarter count of window
       quantisation lets a true residual reach 1.0 count, 0.55 LSB at a 0.55 LSB packet (13
       of 400 model dies over 0.5 LSB, worst 0.535 LSB).
     - high
     - Open, as T-1. The packets are 0.39 to 0.46 LSB at the three corners, where 1.0 count is
       0.46 LSB at most; the bound in LSB that the reviewer proposes (0.5 LSB over the packet,
       less a quarter count) needs the packet, which the procedure does not measure yet.
     - ``residual_weight_error`` and ``residual_weight_error_mismatch``; the listed misses at
       a 0.55 LSB packet in ``tests/test_trim.py``.
   * - C-3
     - Each searched count is written before the next bit is searched, so an LSB-half error
       doubles up the chain and bit 9's search leaves the pins (8 % of dies at -0.2 LSB and a
       0.37 LSB packet; a search at 0.22 LSB light in the behavioural model of
       ``tests/test_trim.py`` reaches a count of 16).
     - medium
     - Built in the next round, after it stopped one model die in 200 at ss_cold: every bit is
       searched with zero counts, and the five counts are chosen together afterwards.
     - ``test_lsb_half_past_half_a_packet_trims``; own row ``trim_stops`` at every corner.
   * - C-4
     - The bridge side did not follow the stated rule: with CpL = 5.0 fF the rule gives
       9.70 fF (about 2.05 um), not 9.50 fF.
     - medium
     - The rule leaves out the wiring coupling Cx between the MSB-side and LSB-side plates,
       0.19 fF in the model's plate matrix of the extracted layout. The MIM part is now
       (32 Cu + CpL) / 31 - Cx = 9.51 fF, which is the 2.03 um side, and the schematic says so.
       At the capacitor corners the LSB half moves by about -0.04 and +0.07 LSB.
     - Own row ``bridge_weight`` at the three corners (-0.065, 0.100 and -0.009 LSB at tt,
       ss_cold and ff_hot, ``signoff sim`` of the sampler bench); ``dc_code_error`` at every
       corner.
   * - C-5
     - The kit's cap_mim_m3_1 in ``libs.tech/ngspice`` draws 2.8 %·um over the square root of
       the area, 1.42 % for a 2 um unit, six times the 0.22 % of the plan.
     - medium
     - No change. Sign-off and the model use the kit's combined models
       (``libs.tech/combined``), whose MIM mismatch is 0.47 %·um (0.22 % for the unit), and
       the fixed-seed samples draw from those.
     - ``residual_weight_error_mismatch`` and ``dc_code_error_mismatch`` on the four samples.
   * - C-6
     - The start-up pull-up's two long PMOS couple vdda to ngate (53 to 88 fF), so a 40 mV
       ripple edge puts about 3 fC on a node held only by the sense device.
     - medium
     - Not quantified in the review. The mid-scale runs put the 40 mV ripple on vdda with
       cells firing in every conversion.
     - ``ripple_mean_shift`` and ``ripple_rms_spread`` at the three corners.
   * - C-7
     - With an exact LSB half and one bit 0.3 LSB heavy, the joint choice leaves every count
       at zero: 0.3 LSB on that bit and -0.3 LSB on each larger one, over the stretch row.
     - low
     - No change; the stretch row gates nothing.
     - ``residual_weight_error`` (stretch row printed).

Review of the searches with zero counts
---------------------------------------

The trim procedure that searches every bit with zero counts on the pins and chooses the five
counts afterwards was reviewed by a reviewer who had only the specification and the changed
plan. Behavioural models of the array, packets and comparator written from the plan were used,
with dies drawn at a 0.22 % unit sigma, an LSB half of -0.06 LSB mean and 0.068 LSB sigma and an
offset sigma of 1.27 LSB. Nothing was simulated at transistor level.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix or status
     - Covered by
   * - Z-1
     - The plan said that cal_count is added in both directions, and with that the offset moves
       both flips the same way, so the mean of the two flips is not free of it (bit 9 heavy by
       2 counts and an offset of 0.45 LSB give flips at +6 and -2 half counts).
     - high
     - No change to the design. The sequencer negates cal_count for cal_dir = 1, as the
       datasheet's pins table says, so the offset moves the flips apart and their mean is the
       centre.
     - ``test_flip_points_and_offset_in_half_counts`` and ``test_heavy_bit_gets_plus_one``
       (offsets of plus and minus 2 LSB); the sequencer bench's trim frames of both cal_dir.
   * - Z-2
     - The joint choice puts the 0.75-count bound on the relative residual ahead of the code
       error, so a bit over the bound forces counts that grow up the chain: at a 0.37 LSB packet
       6.8 % of the reviewer's dies end above 2 LSB of DC error (worst 11 LSB), with counts
       0, 0, 0, -1, 1 available that leave 0.30 LSB and no DC error.
     - high
     - Open. The choice is the one of the rounds before and picks the same counts from the same
       centres.
       In the model bench's own dies (block parameters of the three corners, seeds 1 to 200,
       offset removed) the DC error stays within 1, 2 and 1 LSB. A bound set in LSB needs the
       packet, which the procedure does not measure.
     - ``dc_code_error`` and ``dc_code_error_mismatch`` on transistors.
   * - Z-3
     - The plan raised an error when no choice met the 0.75-count bound, which still stops
       dies with valid counts (11 to 14 of 2000 at a 0.37 LSB packet, and every die whose
       LSB half is light by 0.8 count, where zero counts meet the 0.5 LSB row).
     - medium
     - The procedure raises only when no choice within the pins keeps every estimated
       relative residual within 1.35 counts, 0.5 LSB at a 0.37 LSB packet.
     - ``test_lsb_half_past_half_a_packet_trims`` (0.3 LSB light at 0.36 LSB, 0.83 count);
       own row ``trim_stops``.
   * - Z-4
     - An estimated 0.75 count of relative residual plus the centre's quantisation can reach
       one count, 0.55 LSB at a 0.55 LSB packet (2.1 % of dies over 0.5 LSB), and with noise
       a single-decision centre is off by up to 0.58 count at the 99th percentile.
     - medium
     - Open, as T-1 and C-2. The reviewer's comparison was against the chained counts alone,
       which no round has written since the joint choice came in. Trims with noise take the
       majority of three decisions.
     - ``residual_weight_error``; own row ``trim_with_noise``; the listed misses at a
       0.55 LSB packet in ``tests/test_trim.py``.
   * - Z-5
     - The plan named no rounding or tie rule, and a quarter of the chained sums land on a
       half count.
     - low
     - The code rounds a half up (``floor(x + 0.5)``, as T-L3) and breaks ties by the
       smallest sum of count differences from the chained counts. The datasheet says so.
     - ``tests/test_trim.py``.

