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
       cal_count, with the S0 total counted as fired, and each count is written before
       the next bit is searched.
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
     - Still open. The procedure still trims bit by bit as planned. Choosing the five
       counts together from the five measured errors is the planned change.
     - Own row ``dc_code_error_mismatch``: the DC codes of the trim bench on its four
       mismatch samples.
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
