Tail DAC in triode after enable
===============================

With a 20 uA and then a 70 uA replica leg, VG took 80 to 150 ns to charge the
core's gate network (two 10 kohm resistors into about 4.4 pF). NB reached its
final value within 40 ns, so the DAC drew its current while the pair's gates
were still low. At tt, code 8, the tail node stayed below 50 mV for about 40 ns
after enable, and the DAC ran in triode with a margin near -0.1 V.

A 140 uA replica leg and 10 kohm in series with NB helped, but the tail bench
still read 28.5 mV at ss_cold, because NB kept rising about 20 ns ahead of the
core gates. A time-limited PMOS boost on VG was also tried and dropped, since
its strength changed too much between corners.

The bias block now holds NB at VSS until a copy of the core gate network on VG
(30 kohm rppd into 0.55 pF) passes about 0.6 V. NB then rises through 5 kohm.
The tail bench reads 122.6 mV at ss_cold with this order.
