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
     - stress_v=1.2201, t_start1_ns=129.33, t_done1_ns=555.08, swing1_vpp=0.89471, saturated1=0, t_start2_ns=125.45, t_done2_ns=525.08, swing2_vpp=0.89471, saturated2=0
     - reenable_startup, met on the schematic: 125.455 ns (at most 200) at ss_cold; reenable_search, met on the schematic: 525.075 ns (at most 1000) at ss_cold; reenable_swing, met on the schematic: 0.894711 Vpp (at least 0.8, at most 1) at ss_cold
   * - ff_hot
     - reenable
     - as the rows set
     - stress_v=1.4355, t_start1_ns=96.652, t_done1_ns=435.06, swing1_vpp=0.98178, saturated1=0, t_start2_ns=95.457, t_done2_ns=405.07, swing2_vpp=0.98179, saturated2=0
     - reenable_startup, met on the schematic: 95.457 ns (at most 200) at ff_hot; reenable_search, met on the schematic: 405.069 ns (at most 1000) at ff_hot; reenable_swing, met on the schematic: 0.98179 Vpp (at least 0.8, at most 1) at ff_hot
