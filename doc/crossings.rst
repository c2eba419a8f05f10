.. Written by bench/record.py crossings

Runs at the crossings
=====================

Each line is one `signoff sim bench/crossings.toml` run on the netlists that the configuration
names, with its printed figures and the rows that it judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - At
     - Figures
     - Rows
   * - ss_cold_typ
     - trip
     - as the rows set
     - trip_vpp=0.82852, bracket_mv=0.99052
     - trip, met on the schematic: 0.828517 Vpp (at least 0.812, at most 0.843) at ss_cold_typ
   * - ss_cold_typ
     - fine_step
     - as the rows set
     - step_khz=373.89, range_coarse_lsb=1.7049, c_low_pf=2.1946, c_high_pf=3.5918, unit_ff=0.59133, coarse_step_ff=21.851
     - fine_step, met on the schematic: 373.89 kHz (at most 500) at ss_cold_typ; fine_range, met on the schematic: 1.70491 LSB (at least 1.5) at ss_cold_typ
   * - ss_cold_typ
     - idle
     - as the rows set
     - idle_ua=0.064679, vth_ua=2.9802
     - idle_current, met on the schematic: 0.0646786 uA (at most 10) at ss_cold_typ; idle_current_hot, met on the schematic: 0.0646786 uA (at most 100) at ss_cold_typ
   * - ss_cold_typ
     - tail
     - as the rows set
     - margin_mv=130.95, switch_drop_mv=12.623
     - tail_headroom, met on the schematic: 130.953 mV (at least 100) at ss_cold_typ
   * - ss_cold_typ
     - startup
     - coarse=39
     - t_start_ns=108, swing_vpp=0.47306
     - startup, met on the schematic: 108.004 ns (at most 200) at ss_cold_typ coarse=39.0; start_below_window, met on the schematic: 0.473063 Vpp (at most 0.8) at ss_cold_typ coarse=39.0; startup_band_edges, met on the schematic: 108.004 ns (at most 200) at ss_cold_typ coarse=39.0; start_below_window_band_edges, met on the schematic: 0.473063 Vpp (at most 0.8) at ss_cold_typ coarse=39.0
   * - ss_cold_typ
     - startup
     - coarse=56
     - t_start_ns=102.59, swing_vpp=0.53896
     - startup, met on the schematic: 102.591 ns (at most 200) at ss_cold_typ coarse=56.0; start_below_window, met on the schematic: 0.538959 Vpp (at most 0.8) at ss_cold_typ coarse=56.0; startup_band_edges, met on the schematic: 102.591 ns (at most 200) at ss_cold_typ coarse=56.0; start_below_window_band_edges, met on the schematic: 0.538959 Vpp (at most 0.8) at ss_cold_typ coarse=56.0
   * - ff_hot_low
     - trip
     - as the rows set
     - trip_vpp=0.83311, bracket_mv=1.044
     - trip, met on the schematic: 0.833107 Vpp (at least 0.812, at most 0.843) at ff_hot_low
   * - ff_hot_low
     - fine_step
     - as the rows set
     - step_khz=366.65, range_coarse_lsb=1.6897, c_low_pf=2.0449, c_high_pf=3.2832, unit_ff=0.52155, coarse_step_ff=19.446
     - fine_step, met on the schematic: 366.653 kHz (at most 500) at ff_hot_low; fine_range, met on the schematic: 1.68968 LSB (at least 1.5) at ff_hot_low
   * - ff_hot_low
     - idle
     - as the rows set
     - idle_ua=6.7396, vth_ua=3.242
     - idle_current, met on the schematic: 6.73958 uA (at most 10) at ff_hot_low; idle_current_hot, met on the schematic: 6.73958 uA (at most 100) at ff_hot_low
   * - ff_hot_low
     - tail
     - as the rows set
     - margin_mv=-125.44, switch_drop_mv=8.6239
     - tail_headroom, missed on the schematic: -125.444 mV (at least 100) at ff_hot_low
   * - ff_hot_low
     - startup
     - coarse=39
     - t_start_ns=128.34, swing_vpp=0.55413
     - startup, met on the schematic: 128.34 ns (at most 200) at ff_hot_low coarse=39.0; start_below_window, met on the schematic: 0.554134 Vpp (at most 0.8) at ff_hot_low coarse=39.0; startup_band_edges, met on the schematic: 128.34 ns (at most 200) at ff_hot_low coarse=39.0; start_below_window_band_edges, met on the schematic: 0.554134 Vpp (at most 0.8) at ff_hot_low coarse=39.0
   * - ff_hot_low
     - startup
     - coarse=56
     - t_start_ns=104.55, swing_vpp=0.65088
     - startup, met on the schematic: 104.548 ns (at most 200) at ff_hot_low coarse=56.0; start_below_window, met on the schematic: 0.65088 Vpp (at most 0.8) at ff_hot_low coarse=56.0; startup_band_edges, met on the schematic: 104.548 ns (at most 200) at ff_hot_low coarse=56.0; start_below_window_band_edges, met on the schematic: 0.65088 Vpp (at most 0.8) at ff_hot_low coarse=56.0
   * - ss_bcs_cold
     - trip
     - as the rows set
     - trip_vpp=0.8316, bracket_mv=1.0055
     - trip, met on the schematic: 0.831599 Vpp (at least 0.812, at most 0.843) at ss_bcs_cold
   * - ss_bcs_cold
     - fine_step
     - as the rows set
     - step_khz=368.82, range_coarse_lsb=1.6906, c_low_pf=2.033, c_high_pf=3.2664, unit_ff=0.52006, coarse_step_ff=19.38
     - fine_step, met on the schematic: 368.822 kHz (at most 500) at ss_bcs_cold; fine_range, met on the schematic: 1.69062 LSB (at least 1.5) at ss_bcs_cold
   * - ss_bcs_cold
     - idle
     - as the rows set
     - idle_ua=0.064882, vth_ua=3.3092
     - idle_current, met on the schematic: 0.0648817 uA (at most 10) at ss_bcs_cold; idle_current_hot, met on the schematic: 0.0648817 uA (at most 100) at ss_bcs_cold
   * - ss_bcs_cold
     - tail
     - as the rows set
     - margin_mv=113.79, switch_drop_mv=12.222
     - tail_headroom, met on the schematic: 113.792 mV (at least 100) at ss_bcs_cold
   * - ss_bcs_cold
     - startup
     - coarse=39
     - t_start_ns=96.92, swing_vpp=0.53643
     - startup, met on the schematic: 96.9196 ns (at most 200) at ss_bcs_cold coarse=39.0; start_below_window, met on the schematic: 0.536428 Vpp (at most 0.8) at ss_bcs_cold coarse=39.0; startup_band_edges, met on the schematic: 96.9196 ns (at most 200) at ss_bcs_cold coarse=39.0; start_below_window_band_edges, met on the schematic: 0.536428 Vpp (at most 0.8) at ss_bcs_cold coarse=39.0
   * - ss_bcs_cold
     - startup
     - coarse=56
     - t_start_ns=91.49, swing_vpp=0.61201
     - startup, met on the schematic: 91.4896 ns (at most 200) at ss_bcs_cold coarse=56.0; start_below_window, met on the schematic: 0.612012 Vpp (at most 0.8) at ss_bcs_cold coarse=56.0; startup_band_edges, met on the schematic: 91.4896 ns (at most 200) at ss_bcs_cold coarse=56.0; start_below_window_band_edges, met on the schematic: 0.612012 Vpp (at most 0.8) at ss_bcs_cold coarse=56.0
   * - ss_bcs_hot
     - trip
     - as the rows set
     - trip_vpp=0.84069, bracket_mv=1.0192
     - trip, met on the schematic: 0.840693 Vpp (at least 0.812, at most 0.843) at ss_bcs_hot
   * - ss_bcs_hot
     - fine_step
     - as the rows set
     - step_khz=367.52, range_coarse_lsb=1.6842, c_low_pf=2.0337, c_high_pf=3.2665, unit_ff=0.51848, coarse_step_ff=19.395
     - fine_step, met on the schematic: 367.517 kHz (at most 500) at ss_bcs_hot; fine_range, met on the schematic: 1.68418 LSB (at least 1.5) at ss_bcs_hot
   * - ss_bcs_hot
     - idle
     - as the rows set
     - idle_ua=0.49673, vth_ua=3.2422
     - idle_current, met on the schematic: 0.496727 uA (at most 10) at ss_bcs_hot; idle_current_hot, met on the schematic: 0.496727 uA (at most 100) at ss_bcs_hot
   * - ss_bcs_hot
     - tail
     - as the rows set
     - margin_mv=-124.86, switch_drop_mv=10.559
     - tail_headroom, missed on the schematic: -124.858 mV (at least 100) at ss_bcs_hot
   * - ss_bcs_hot
     - startup
     - coarse=39
     - t_start_ns=129.33, swing_vpp=0.46828
     - startup, met on the schematic: 129.332 ns (at most 200) at ss_bcs_hot coarse=39.0; start_below_window, met on the schematic: 0.468279 Vpp (at most 0.8) at ss_bcs_hot coarse=39.0; startup_band_edges, met on the schematic: 129.332 ns (at most 200) at ss_bcs_hot coarse=39.0; start_below_window_band_edges, met on the schematic: 0.468279 Vpp (at most 0.8) at ss_bcs_hot coarse=39.0
   * - ss_bcs_hot
     - startup
     - coarse=56
     - t_start_ns=120.07, swing_vpp=0.54751
     - startup, met on the schematic: 120.071 ns (at most 200) at ss_bcs_hot coarse=56.0; start_below_window, met on the schematic: 0.547515 Vpp (at most 0.8) at ss_bcs_hot coarse=56.0; startup_band_edges, met on the schematic: 120.071 ns (at most 200) at ss_bcs_hot coarse=56.0; start_below_window_band_edges, met on the schematic: 0.547515 Vpp (at most 0.8) at ss_bcs_hot coarse=56.0
   * - ff_wcs_cold
     - trip
     - as the rows set
     - trip_vpp=0.81423, bracket_mv=1.0591
     - trip, met on the schematic: 0.81423 Vpp (at least 0.812, at most 0.843) at ff_wcs_cold
   * - ff_wcs_cold
     - fine_step
     - as the rows set
     - step_khz=377.61, range_coarse_lsb=1.7102, c_low_pf=2.3635, c_high_pf=3.9423, unit_ff=0.66748, coarse_step_ff=24.588
     - fine_step, met on the schematic: 377.611 kHz (at most 500) at ff_wcs_cold; fine_range, met on the schematic: 1.71023 LSB (at least 1.5) at ff_wcs_cold
   * - ff_wcs_cold
     - idle
     - as the rows set
     - idle_ua=0.12396, vth_ua=2.7108
     - idle_current, met on the schematic: 0.123959 uA (at most 10) at ff_wcs_cold; idle_current_hot, met on the schematic: 0.123959 uA (at most 100) at ff_wcs_cold
   * - ff_wcs_cold
     - tail
     - as the rows set
     - margin_mv=206.88, switch_drop_mv=5.6129
     - tail_headroom, met on the schematic: 206.883 mV (at least 100) at ff_wcs_cold
   * - ff_wcs_cold
     - startup
     - coarse=39
     - t_start_ns=100.42, swing_vpp=0.5856
     - startup, met on the schematic: 100.421 ns (at most 200) at ff_wcs_cold coarse=39.0; start_below_window, met on the schematic: 0.585597 Vpp (at most 0.8) at ff_wcs_cold coarse=39.0; startup_band_edges, met on the schematic: 100.421 ns (at most 200) at ff_wcs_cold coarse=39.0; start_below_window_band_edges, met on the schematic: 0.585597 Vpp (at most 0.8) at ff_wcs_cold coarse=39.0
   * - ff_wcs_cold
     - startup
     - coarse=56
     - t_start_ns=100.39, swing_vpp=0.66452
     - startup, met on the schematic: 100.392 ns (at most 200) at ff_wcs_cold coarse=56.0; start_below_window, met on the schematic: 0.664516 Vpp (at most 0.8) at ff_wcs_cold coarse=56.0; startup_band_edges, met on the schematic: 100.392 ns (at most 200) at ff_wcs_cold coarse=56.0; start_below_window_band_edges, met on the schematic: 0.664516 Vpp (at most 0.8) at ff_wcs_cold coarse=56.0
   * - ff_wcs_hot
     - trip
     - as the rows set
     - trip_vpp=0.82124, bracket_mv=1.0701
     - trip, met on the schematic: 0.82124 Vpp (at least 0.812, at most 0.843) at ff_wcs_hot
   * - ff_wcs_hot
     - fine_step
     - as the rows set
     - step_khz=378.08, range_coarse_lsb=1.7082, c_low_pf=2.358, c_high_pf=3.9361, unit_ff=0.66598, coarse_step_ff=24.562
     - fine_step, met on the schematic: 378.084 kHz (at most 500) at ff_wcs_hot; fine_range, met on the schematic: 1.70819 LSB (at least 1.5) at ff_wcs_hot
   * - ff_wcs_hot
     - idle
     - as the rows set
     - idle_ua=7.5028, vth_ua=2.6554
     - idle_current, met on the schematic: 7.50278 uA (at most 10) at ff_wcs_hot; idle_current_hot, met on the schematic: 7.50278 uA (at most 100) at ff_wcs_hot
   * - ff_wcs_hot
     - tail
     - as the rows set
     - margin_mv=-122.96, switch_drop_mv=5.41
     - tail_headroom, missed on the schematic: -122.961 mV (at least 100) at ff_wcs_hot
   * - ff_wcs_hot
     - startup
     - coarse=39
     - t_start_ns=160.7, swing_vpp=0.48329
     - startup, met on the schematic: 160.702 ns (at most 200) at ff_wcs_hot coarse=39.0; start_below_window, met on the schematic: 0.483295 Vpp (at most 0.8) at ff_wcs_hot coarse=39.0; startup_band_edges, met on the schematic: 160.702 ns (at most 200) at ff_wcs_hot coarse=39.0; start_below_window_band_edges, met on the schematic: 0.483295 Vpp (at most 0.8) at ff_wcs_hot coarse=39.0
   * - ff_wcs_hot
     - startup
     - coarse=56
     - t_start_ns=142.33, swing_vpp=0.55838
     - startup, met on the schematic: 142.332 ns (at most 200) at ff_wcs_hot coarse=56.0; start_below_window, met on the schematic: 0.558376 Vpp (at most 0.8) at ff_wcs_hot coarse=56.0; startup_band_edges, met on the schematic: 142.332 ns (at most 200) at ff_wcs_hot coarse=56.0; start_below_window_band_edges, met on the schematic: 0.558376 Vpp (at most 0.8) at ff_wcs_hot coarse=56.0
