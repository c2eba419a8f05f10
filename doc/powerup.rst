.. Written by bench/record.py powerup

Power-up from 0 V
=================

Each line is one `signoff sim bench/crossings.toml` run on the netlists that the configuration
names, with its printed figures and the rows that it judged.

VDD rises linearly from 0 V over `ramp`, with no initial condition, so the run starts from the
operating point at zero supply. VTH (0.709 V through 1 kohm) and the 20 uA IREF are present from
time zero, EN stays low until `wait` after VDD has reached its final value, and the search follows.
The coarse and fine codes and the search clock come from sources at the final supply from time
zero, and the search logic's code reaches D3 to D0 through kit buffers on the ramping VDD. The
stress figure is the largest device voltage from the start of the ramp to the end of the search,
and the table names the device. The core, tail DAC and fine array are their extracted netlists and
the other blocks their schematics, as signoff/dco.toml names them; 'on the schematic' in the rows
is the wording of `signoff sim`. Runs outside the stated sequence are expected to miss a row and
are listed as failing.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bench
     - At
     - Sequence
     - Largest device voltage
     - Figures
     - Rows
   * - ff_hot
     - powerup
     - coarse=0, ramp=1u, wait=2u
     - stated, ran
     - xdut.xcoarse.xms4, 1.422 V
     - stress_v=1.422, ramp_ns=1000, wait_ns=2000.1, t_done_ns=365.07, swing_vpp=0.87552, fout_ghz=2.8599, out_swing_pct=102.54, power_mw=6.7282, code=9, saturated=0
     - powerup_stress, met on the schematic: 1.42198 V (at most 1.5) at ff_hot coarse=0.0 ramp=1u wait=2u; powerup_swing, met on the schematic: 0.875519 Vpp (at least 0.8, at most 1) at ff_hot coarse=0.0 ramp=1u wait=2u
   * - ss_cold
     - powerup
     - coarse=63, ramp=1u, wait=2u
     - stated, ran
     - xdut.xdac.xm16, 1.194 V
     - stress_v=1.1944, ramp_ns=1000, wait_ns=2000.1, t_done_ns=525.08, swing_vpp=0.89096, fout_ghz=2.0659, out_swing_pct=109.16, power_mw=5.1063, code=13, saturated=0
     - powerup_stress, met on the schematic: 1.19443 V (at most 1.5) at ss_cold coarse=63.0 ramp=1u wait=2u; powerup_swing, met on the schematic: 0.890961 Vpp (at least 0.8, at most 1) at ss_cold coarse=63.0 ramp=1u wait=2u
   * - ff_hot
     - powerup
     - coarse=0, ramp=100n, wait=2u
     - faster ramp, failed: a row missed
     - xdut.xpeak.xmp, 1.679 V
     - stress_v=1.6792, ramp_ns=100, wait_ns=2000.1, t_done_ns=385.07, swing_vpp=0.87552, fout_ghz=2.8599, out_swing_pct=102.65, power_mw=6.7523, code=9, saturated=0
     - powerup_stress, missed on the schematic: 1.67918 V (at most 1.5) at ff_hot coarse=0.0 ramp=100n wait=2u; powerup_swing, met on the schematic: 0.875521 Vpp (at least 0.8, at most 1) at ff_hot coarse=0.0 ramp=100n wait=2u
   * - ff_hot
     - powerup
     - coarse=0, ramp=1u, wait=100n
     - earlier EN, failed: a row missed
     - xdut.xcoarse.xms2, 1.407 V
     - stress_v=1.4069, ramp_ns=1000, wait_ns=100.07, t_done_ns=345.07, swing_vpp=0.74122, fout_ghz=2.8586, out_swing_pct=102.23, power_mw=6.8545, code=8, saturated=0
     - powerup_stress, met on the schematic: 1.40695 V (at most 1.5) at ff_hot coarse=0.0 ramp=1u wait=100n; powerup_swing, missed on the schematic: 0.741219 Vpp (at least 0.8, at most 1) at ff_hot coarse=0.0 ramp=1u wait=100n
   * - ss_cold
     - powerup
     - coarse=63, ramp=1u, wait=100n
     - earlier EN, failed: a row missed
     - xdut.xbufp.xm4, 1.169 V
     - stress_v=1.1687, ramp_ns=1000, wait_ns=100.06, t_done_ns=345.08, swing_vpp=0.41751, fout_ghz=2.0649, out_swing_pct=59.433, power_mw=4.9415, code=8, saturated=0
     - powerup_stress, met on the schematic: 1.16871 V (at most 1.5) at ss_cold coarse=63.0 ramp=1u wait=100n; powerup_swing, missed on the schematic: 0.417513 Vpp (at least 0.8, at most 1) at ss_cold coarse=63.0 ramp=1u wait=100n
