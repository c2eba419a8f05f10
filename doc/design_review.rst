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
     - The bias block scales the DAC unit by C[5:4] (by C[5:3] since the second review), and the start code is 8 (about 0.57 Vpp)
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
     - Band-scaled current holds the swing within about 10% through a band change, and off nodes swing at 0.5 of the tank at most
     - Project rows retune_stress and retune_stress_up at ff_hot (bench retune), now as direct changes (see the second review)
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

Second review
-------------

A second reading of the plan and the specification raised three more cases.
Each held for the first design and was shown by one run before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Every amplitude run sat at the high-current end of a coarse quarter (coarse 16, 32, 48). At the low-current end the swing per DAC code is lower, and the search at ss_cold, coarse 15, ran out of codes at 0.848 Vpp with sat high
     - high
     - The quarter currents were raised, most at the top of the band, NB now also steps with C3 so each eighth has its own current, and the leg switches in the bias block were scaled with their currents. Start code 8 at the low-current end of an eighth was also found below 0.4 Vpp at ss_cold, and the C3 step fixed that too
     - Project rows swing_band_edges and search_unsaturated at ss_cold, coarse 15, 31, 47 and 63; startup_band_edges at ss_cold, the last code of each eighth; start_below_window_band_edges at ff_hot, the first code of each eighth
   * - The fine unit took most of its off-state node capacitance from its 188 um rppd, which the kit model lumps at the ends. As ten series pieces the step grew from 0.60 to 0.96 fF, and the fine step to 598 to 668 kHz
     - high
     - A MIM to VSS sets each switch node's capacitance, and the bias resistor is one short rhigh (omega RC 1.7), whose end model is within about 2%
     - Rows fine_step and fine_range at every corner (bench fine_step); tests/test_fine_unit.py holds the resistor short
   * - The retune run moved from coarse 48 to 16 and then to 0, never in one large jump. After a direct change from 63 to 0 at ff_hot the swing rose from 0.94 to 1.11 Vpp, because NB took about 15 ns to follow C[5:4] while the tank answered in a few. Stress stayed at 1.42 V, set during the search
     - medium
     - A larger NB diode settles NB in about 2 to 5 ns, ahead of the tank (peak 0.94 Vpp after 63 to 0 with the quarter currents of that time). The change from 15 to 32 then showed the opposite hazard, a bit that turns on only as fast as its 50 ns rppd, which peaked at 1.42 Vpp. Pull-downs on the coarse switch nodes close it in a few ns (peak 1.06 Vpp, stress 1.476 V)
     - Project rows retune_stress (coarse 63 to 0) and retune_stress_up (coarse 15 to 32) at ff_hot (bench retune)
