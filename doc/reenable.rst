.. Written by bench/record.py reenable

Re-enable after a finished search
=================================

Each line is one `signoff sim bench/crossings.toml` run on the netlists that the configuration
names, with its printed figures and the rows that it judged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - At
     - Figures
     - Rows
   * - ss_cold
     - reenable
     - as the rows set
     - stress_v=1.1948, t_start1_ns=104.61, t_done1_ns=515.08, swing1_vpp=0.8423, saturated1=0, t_start2_ns=103.8, t_done2_ns=485.07, swing2_vpp=0.8423, saturated2=0
     - reenable_startup, met on the schematic: 103.801 ns (at most 200) at ss_cold; reenable_search, met on the schematic: 485.071 ns (at most 1000) at ss_cold; reenable_swing, met on the schematic: 0.8423 Vpp (at least 0.8, at most 1) at ss_cold
   * - ff_hot
     - reenable
     - as the rows set
     - stress_v=1.4235, t_start1_ns=82.533, t_done1_ns=395.07, swing1_vpp=0.88484, saturated1=0, t_start2_ns=82.54, t_done2_ns=365.06, swing2_vpp=0.88484, saturated2=0
     - reenable_startup, met on the schematic: 82.5398 ns (at most 200) at ff_hot; reenable_search, met on the schematic: 365.06 ns (at most 1000) at ff_hot; reenable_swing, met on the schematic: 0.884841 Vpp (at least 0.8, at most 1) at ff_hot
