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
     - tests/test_waveform.py (interpolated peaks on coarse and uneven steps); the search at ff_hot, coarse 16, gave 2.6922 GHz and 0.9066 Vpp with a 3 ps largest step against 2.6894 GHz and 0.9039 Vpp at the 20 ps step of CI (0.10% and 0.30% low), so the step was kept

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

Third review
------------

The landed design was read again as netlists and waveforms, with search runs
at extra coarse codes and VTH settings, and the plan for the drawn cores, the
model and the logic was read with it. Each case below but the last was seen in
a run and is now covered by a row or a recorded run; the last was found in the
plan for the model and is covered by the model's own checks and tests.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - One DAC code raises the swing by 1.14 to 1.18 times at the landing codes, while the trip had a sigma of 7.5 mV about 0.85 Vpp. At ff_hot, coarse 22 landed on code 10 at 0.987 Vpp, and with VTH 1.5% high coarse 21 landed at 0.996 Vpp. The staircase trip testbench resolved the trip to 12 to 25 mV only, on an ideal IBD source and RC stand-ins for the buffers
     - high
     - The trip testbench finds the threshold by successive approximation to 1 mV, on the real bias block and buffers. The detector followers are four times larger with 2.4 pF coupling, the comparator's preamplifier pair twice, and VTH is 0.732 V. The trip sits at 0.824 to 0.828 Vpp over the corners with a sigma of 4.6 mV, inside the 0.800 to 0.855 Vpp that lands within the window at a step of 1.17
     - Project rows trip (0.812 to 0.843 Vpp, every corner) and trip_mismatch (0.800 to 0.855 Vpp at 3 sigma, 30 samples); swing_trip_high (VTH 0.745 V, coarse 16, moved from coarse 31 when the whole-DCO benches took the extracted fine array) and swing_trip_low (VTH 0.719 V, coarse 23) at ff_hot; note "Search landing above 1.0 Vpp"
   * - With EN low the DCO drew about 0.7 mA, since the self-biased buffers rested at their switching point and the comparator's preamplifier stayed biased
     - high
     - A footer and an input pull-up in each buffer park OUT low, and a footer under the comparator's loads opens its last path to VSS. The bench's IREF follows EN and the current is read at the DCO's own VDD pin; the 3 uA that the detector divider draws from VTH is printed beside it
     - Project rows idle_current (10 uA at tt and ss_cold) and idle_current_hot (100 uA at ff_hot), bench idle; re-enable run at ss_cold and ff_hot with rows reenable_startup, reenable_search and reenable_swing (make reenable, outside CI), recorded under "Re-enable after a finished search"; its first run missed start-up, note "Start-up after re-enable from a single kick"
   * - With no power-up sequence stated, a 100 ns VDD ramp put 1.679 V on the detector followers, and EN 100 ns after VDD ended the search at 0.418 Vpp
     - high
     - The datasheet states the sequence (section Power-up)
     - make powerup
   * - The fine unit's bias resistors were rhigh, where the specification names rppd for both banks
     - medium
     - Two rppd pieces of 0.5 by 30 um in series on each side, each short enough for the kit's end-lumped model (Tuning banks, section Fine unit and array)
     - Rows fine_step and fine_range at every corner; tests/test_fine_unit.py
   * - The tail bench read device vectors and the stress probes named inner nets of the schematic, which an extracted netlist renumbers and flattens, so both runs would be void once a block is drawn
     - high
     - The tail margin comes from labelled drain nodes and bench-side replicas of the bit devices. The stress probes are built from each drawn block's merged extracted netlist (the fine array's with its wiring capacitors lumped), the one that signoff/dco.toml simulates
     - Rows tail_headroom (tail_dac and dco configurations) and stress; tests/test_tail.py and tests/test_stress_probes.py
   * - CI time on the landing machine was 58 minutes before the drawn blocks, their extracted runs and the planted faults. Magic's netlists hold one device a gate finger (486 in the tail DAC), which tripled the tail bench's CPU time
     - medium
     - The fingers of each extracted device are joined again (layout/merge.py), the fine array's 5,721 wiring capacitors are lumped into 839 (layout/lump.py, 5% more CPU time than its schematic in the search, where Magic's full netlist doubled it), the trip testbench covers 312 ns, and the new rows and faults use short benches
     - The clean-clone CI time in the README, and its table of the CPU time of each bench
   * - A 1% charge moves the phase by about 10 mrad, while the 20 ps step of the whole-DCO benches lags about 6 mrad a cycle and each pulse's breakpoints change the step, so an ISF taken at that step is not resolved
     - medium
     - The ISF run injects each charge as a plus and minus pair into two equal oscillators and takes half the difference, with Gaussian charges that add no breakpoints and a breakpoint grid that holds the step at 3 ps or less over each. The same runs showed that the 20 ps step itself reads the frequency 0.44% low, so the agreement transients run at 5 ps (design notes "Step control around the ISF charges" and "Transient frequency at the benches' 20 ps step")
     - The model bench checks each charge's integral and the largest step next to it (1.6 ps); tests/test_model_sim.py shows an ISF under 5% of its peak for zero charge and twice the phase step for twice the charge

Fourth review
-------------

Runs outside CI at codes that no row named found two limits missed at ff_hot,
although every row that CI ran was met. Both limits hold at every coarse code
and through every band change, so each now has a record over all of them and
a row at the worst case that the record found.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - With the trip 3 sigma high (VTH 0.745 V) the search at ff_hot, coarse 61, landed on code 10 at 1.0053 Vpp, and with the nominal VTH coarse 0 stopped on code 10 at 1.0026 Vpp. The trip inside the search sat 18 to 50 mV of swing above the trip testbench's and fell by 19 mV across the band at ff_hot
     - high
     - The causes were measured with a DAC staircase that judges each code as the search does: the comparator's threshold inside the search is 2.2 to 2.7 mV higher in PK minus REF, and the tank's common-mode second harmonic lowers the detected peaks more at high frequency. A common-mode path to the replica gate gave nothing and was dropped. VTH moved from 0.732 to 0.709 V, and the trip testbench's windows moved with it
     - make landing, record "Search landing against the trip" (every coarse code at ff_hot, the ends of each eighth at tt and ss_cold); project rows swing_trip_high (ff_hot, coarse 20, VTH 0.722 V) and swing_trip_low (ss_cold, coarse 63, VTH 0.696 V); notes "Search landing above 1.0 Vpp at codes that no row named" and "Replica gate on the followers' common mode"
   * - A direct band change from coarse 7 to 56 at ff_hot reached 1.505 V on the pull-downs of the bit-3 switch nodes. A switch that turns on lifts its off nodes, still at VDD plus the coupled swing, by its overlap charge, and the DAC unit scaled with the eighth did not follow the tank impedance, so the kept code swung 14% more at the new band
     - high
     - Each coarse switch gate is fed through rppd so that it closes about 4 ns after the pull-downs have emptied its nodes, and an NMOS takes it down at once on turn-off. The middle eighths' NB legs follow the tank impedance, and an off leg runs into a replica diode so that NB no longer overshoots
     - make band-changes, record "Direct band changes at ff_hot" (76 runs, worst 1.461 V from coarse 7 to 32 with the search); project row retune_stress_worst (7 to 32, VTH 0.722 V) beside retune_stress and retune_stress_up; note "Device voltage over 1.5 V through a band change from coarse 7 to 56"

Fifth review
------------

An independent check of the model's two leading terms, run outside the
project on the same netlists, found that the coil's term held and the bias
chain's did not, and that the estimate was taken where the search does not
land.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - The model printed -126.4 dBc/Hz at 1 MHz for the bias block's PB diode (xbias.xm3) at tt, coarse 32, DAC code 10, where a DC current beside it moves the frequency by 4.56e11 Hz/A and its own drain noise makes -119.0 dBc/Hz. The frozen .noise runs counted baseband noise only as a differential current into the tank through the ISF's mean, and a bias shift moves the frequency through the swing and the tank's nonlinear capacitance without making that current
     - high
     - The bias block, the tail DAC and the reference resistor count at low frequency through the frequency's static sensitivity to NB, VG and IBD (oscillators with a small current into each, read against an unperturbed one in the same run) and to TAIL (from NB's and the DAC's DC gain), with their short-circuit noise from one .noise of the lines' weighted sum, which keeps the correlation of lines fed by one mirror. With the chain counted the estimate at typical missed the stretch limit, and the PB diode now carries four times its current, which takes 6 dB off its term and its NMOS copy's
     - Test test_bias_chain_term_of_pb_diode_matches_a_current_beside_it (model against a current beside the device, within 1 dB; -118.87 against -118.74 dBc/Hz on the netlists of 43d4996); notes "Bias-chain noise missed by the ISF's mean", "Sensitivity read before the tail had settled" and "Phase noise of the bias chain at typical"
   * - The bench fixed DAC code 10 at coarse 32 at every corner, where the search lands on code 9 at ff_hot with less swing, and it never estimated the band's ends: at ff_hot, coarse 0, code 9 gave -117.09 against -121.44 dBc/Hz at coarse 32, code 10, before the bias chain was counted
     - medium
     - The bench estimates at coarse 0, 32 and 63, each at the lowest DAC code whose settled swing reaches 0.8 Vpp in its own fixed-code transients, prints the worst as pn_1mhz_est_dbc with the five largest contributors of each, and keeps all three in model.json; the frequency agreement runs at the same codes
     - Rows phase_noise, phase_noise_stretch and model_agreement (bench model, tt, ss_cold and ff_hot); make model-records lists all nine estimates; planted fault bias_nb_resistor (the NB series resistor 30 times too long) must fail the phase_noise row
   * - CI cost: 321 CPU minutes, so a machine of two cores would pass the 120-minute limit; the search and the start-up take most of it
     - medium
     - The configurations run at the same time, new rows sit on short benches, and the model bench was held to 8 CPU minutes a corner by reading the TAIL sensitivity from NB's and shortening the ISF run. Not met on two cores: the clean-clone runs took 298 and 368 CPU minutes (2e70786 and 7464065, the same work on a slower machine), 150 to 185 minutes on two cores
     - Clean-clone .ci/run, its time and the CPU table of each bench in the README

Review of the plan for the window, the model and the next drawn blocks
----------------------------------------------------------------------

One reviewer read the plan for the swing window, the model and the next
drawn blocks and worked five cases by hand; the plan was mended before the
work started.

.. list-table::
   :header-rows: 1
   :widths: 28 8 36 28

   * - Failing case
     - Severity
     - Fix
     - Test or run
   * - Equal capacitors from both tank nodes to the detector's replica gate would need 1 to 3 pF a side to follow the common mode, which would pull the top of the band to about 2.49 GHz at ss_cold
     - high
     - The common-mode path was tried from the follower gates, which load the tank with nothing; it did not move the trip and was dropped. VTH moved instead
     - Note "Replica gate on the followers' common mode"; rows coverage_low and coverage_high at every corner (bench coverage)
   * - A one-pole filter that takes 3 to 4 dB off the PB mirror sits near 150 ns, where NB settles in 5 ns, a 15 ns lag once lifted a band change to 1.11 Vpp, and start-up uses 150 of its 200 ns
     - high
     - No filter on NB or on the lines that C[5:3] moves; the PB diode carries four times its current, which takes 6 dB off its term with no ratio changed, and PB settles sooner at enable
     - Rows startup and startup_band_edges (ss_cold, coarse 63: 121.8 ns against 147.5 ns), step_settle, step_overshoot, step_judge, retune_stress and retune_stress_up in CI; re-enable record "Re-enable after a finished search"; note "Phase noise of the bias chain at typical"
   * - Band-change stress judged at the nominal trip: at ff_hot, coarse 16, a part at the trip's +3 sigma end keeps code 10 (0.997 Vpp) through a band change where a nominal part keeps code 9
     - high
     - Band changes are run with VTH at the trip's +3 sigma end (0.722 V), from the codes of the highest landings
     - make band-changes, record "Direct band changes at ff_hot"; project row retune_stress_worst (7 to 32, VTH 0.722 V)
   * - CI CPU growing past every target: the new rows, the model bench and the drawn blocks add about 110 CPU minutes
     - medium
     - Configurations run at the same time; the model bench held to 8 CPU minutes a corner; the drawn bank's units of one bit to be joined into one device when it is drawn
     - Clean-clone .ci/run (298 and 368 CPU minutes, README)
   * - Design records too large for a session: the trip by bisection inside the search over 48 points would take about 1,600 CPU minutes, and 56 full band changes about 530
     - medium
     - One DAC staircase per coarse code gives the swing at each code and the trip from the comparator's own decisions; band changes are screened from a forced code and only the worst three run in full
     - make landing (6.4 CPU hours) and make band-changes (2.6 CPU hours), records "Search landing against the trip" and "Direct band changes at ff_hot"
