Design review
=============

The plan was reviewed before design work by reviewers who saw only the
requirements and the plan. Each finding below was worked as a concrete case.
All nine were fixed in the plan and no requirement was eased. The last column
names the test or run that covers the fix. Rows marked pending in
signoff/pending are built but not yet met, or not yet built.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Start code 6 settles at 0.35 to 0.39 Vpp at coarse 48, slow and cold, and near 0.13 Vpp at 85 C with worst-case MIM, since Rp falls as f squared; a higher code then breaks the start swing limit at coarse 16, fast
     - high
     - The bias block scales the DAC unit by C[5:4] (0.80, 0.93, 1.07, 1.20), and the start code is 8 (about 0.57 Vpp)
     - Rows startup and start_below_window at coarse 16 and 48 at every corner (bench startup)
   * - A gate-switched DAC takes gate charge from NB at the 7 to 8 and 11 to 12 carries, so the tail current stops for 7 to 27 ns and the search overshoots to 1.04 to 1.12 Vpp
     - high
     - Unit gates stay on NB and each bit is steered to TAIL or VDD by triode switches
     - Project rows step_settle, step_overshoot and step_judge on steps 8 to 9 and 11 to 12 at coarse 0 and 16, fast and hot (bench step)
   * - The fixed capacitance items summed to 1.18 pF against the 2.19 pF the range needs, so the band would sit at 2.54 to 3.76 GHz
     - high
     - A named C_fix of about 0.45 pF in coarse_bank, with C(coarse 0, fine 0) held within 2.10 to 2.20 pF and trimmed last
     - Bench fine_step prints c_low_pf and c_high_pf; rows coverage_low and coverage_high at every corner (bench coverage)
   * - A fine unit with a minimum MIM reaches 0.33 fF or less, so 63 units span under one coarse step and every coarse step leaves a gap
     - high
     - A 4.3 fF MIM per side with about 11 fF on the switch node, capacitance taken by AC at the oscillation frequency; a locked fine_range row
     - Rows fine_step and fine_range at every corner (bench fine_step)
   * - With landing code 9 the trip must lie within 0.800 to 0.889 Vpp, but offsets, temperature and the MIM corner add 4.3 to 5.8%, and eight samples cannot show a 3 sigma tail
     - high
     - Landing codes 10 to 15 (step 10% at most), offsets held to 0.8 mV sigma at PK, coupling 0.95 or more
     - Project rows trip (every corner) and trip_mismatch (30 samples, 3 sigma) on bench trip
   * - A search at coarse 48 then a move to coarse 16 or 0 at 1.32 V raises the swing to 1.17 to 1.55 Vpp, and an off coarse cell's node reaches 1.50 to 1.55 V against its gate at 0 V
     - high
     - Band-scaled current holds the swing within about 10% through a band change, off nodes swing at 0.5 of the tank at most, and the datasheet asks for a new search after a band change
     - Project row retune_stress at ff_hot (bench retune)
   * - The tail capacitor and the pair's rectified current form an amplitude loop that squegs above about 25 pF at coarse 0 and 35 pF at coarse 16 when fast
     - medium
     - C_tail within 5 to 15 pF and the loop shown stable
     - Project rows step_settle and step_overshoot (bench step, 250 ns after the step)
   * - In steady oscillation the tail node rides up with the swing, while right after enable it sits 75 to 105 mV lower, so the headroom row could pass while the margin fails at start-up
     - medium
     - VG is set from the quiescent tail node, and the tail bench starts at enable at code 15 and reports the minimum margin over the run
     - Row tail_headroom at ss_cold (bench tail)
   * - A 6-minute search run implies an 11 ps step, which under-reads peaks by up to 0.46% and lowers the frequency by 0.31%; the rows as first written asked for about 385 CPU-minutes
     - low
     - Peaks and zero crossings are interpolated in the post scripts, which are tested on synthetic sines, and the search rows run at coarse 16 and 48 only
     - tests/test_waveform.py (interpolated peaks on coarse and uneven steps); the comparison run of the search at the CI step and at 3 ps is not yet made
