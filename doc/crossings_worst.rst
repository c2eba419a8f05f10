.. Written by bench/record.py worst ss_bcs_hot

Whole-DCO runs at the worst crossing, ss_bcs_hot
================================================

Each line is one `signoff sim bench/crossings.toml` run on the netlists that the configuration
names, with its printed figures and the rows that it judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - At
     - Figures
     - Rows
   * - ss_bcs_hot
     - startup
     - coarse=16
     - t_start_ns=105.11, swing_vpp=0.54807
     - startup, met on the schematic: 105.107 ns (at most 200) at ss_bcs_hot coarse=16.0; start_below_window, met on the schematic: 0.548073 Vpp (at most 0.8) at ss_bcs_hot coarse=16.0; startup_band_edges, met on the schematic: 105.107 ns (at most 200) at ss_bcs_hot coarse=16.0; start_below_window_band_edges, met on the schematic: 0.548073 Vpp (at most 0.8) at ss_bcs_hot coarse=16.0
   * - ss_bcs_hot
     - search
     - coarse=16
     - stress_v=1.1811, t_done_ns=475.07, swing_vpp=0.87444, fout_ghz=2.6597, out_swing_pct=107.38, power_mw=4.2624, code=11, saturated=0; stress_v=1.1937, t_done_ns=515.08, swing_vpp=0.97821, fout_ghz=2.6592, out_swing_pct=108.05, power_mw=4.2591, code=12, saturated=0; stress_v=1.1811, t_done_ns=475.07, swing_vpp=0.87442, fout_ghz=2.6597, out_swing_pct=107.37, power_mw=4.2625, code=11, saturated=0
     - function_tt, missed on the schematic: 2.6597 GHz (at least 2.3, at most 2.6) at ss_bcs_hot coarse=16.0; function, met on the schematic: 107.376 % (at least 90) at ss_bcs_hot coarse=16.0; swing, met on the schematic: 0.874436 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=16.0; stress, met on the schematic: 1.18108 V (at most 1.5) at ss_bcs_hot coarse=16.0; search_time, met on the schematic: 475.072 ns (at most 1000) at ss_bcs_hot coarse=16.0; power, met on the schematic: 4.26243 mW (at most 6) at ss_bcs_hot coarse=16.0; swing_band_edges, met on the schematic: 0.874436 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=16.0; search_unsaturated, met on the schematic: 0 count (at most 0) at ss_bcs_hot coarse=16.0; swing_trip_high, met on the schematic: 0.978206 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=16.0 vth=0.745; swing_trip_low, met on the schematic: 0.87442 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=16.0 vth=0.719
   * - ss_bcs_hot
     - search
     - coarse=48
     - stress_v=1.185, t_done_ns=475.07, swing_vpp=0.90489, fout_ghz=2.3694, out_swing_pct=107.18, power_mw=5.1194, code=11, saturated=0; stress_v=1.185, t_done_ns=475.07, swing_vpp=0.90491, fout_ghz=2.3694, out_swing_pct=107.17, power_mw=5.1196, code=11, saturated=0; stress_v=1.185, t_done_ns=475.07, swing_vpp=0.90488, fout_ghz=2.3694, out_swing_pct=107.17, power_mw=5.1211, code=11, saturated=0
     - function_tt, met on the schematic: 2.3694 GHz (at least 2.3, at most 2.6) at ss_bcs_hot coarse=48.0; function, met on the schematic: 107.18 % (at least 90) at ss_bcs_hot coarse=48.0; swing, met on the schematic: 0.904894 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=48.0; stress, met on the schematic: 1.18498 V (at most 1.5) at ss_bcs_hot coarse=48.0; search_time, met on the schematic: 475.073 ns (at most 1000) at ss_bcs_hot coarse=48.0; power, met on the schematic: 5.11944 mW (at most 6) at ss_bcs_hot coarse=48.0; swing_band_edges, met on the schematic: 0.904894 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=48.0; search_unsaturated, met on the schematic: 0 count (at most 0) at ss_bcs_hot coarse=48.0; swing_trip_high, met on the schematic: 0.904908 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=48.0 vth=0.745; swing_trip_low, met on the schematic: 0.904876 Vpp (at least 0.8, at most 1) at ss_bcs_hot coarse=48.0 vth=0.719
