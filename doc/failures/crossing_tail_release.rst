Tail margin at the crossings
============================

The tail bench (coarse 63, fine 63, code 15 from EN, extracted core and DAC)
was run at the crossings of the supply, temperature and passive ranges with
bench/crossings.toml. It met 100 mV at ss_cold (124 mV) but not with bcs
resistors and capacitors: 95 mV at ss, 1.08 V, -40 C, and 73 mV at ss, 1.08 V,
85 C, taken after NB had passed half its final value. At ff, 1.08 V, 85 C it
gave 90 mV.

The minimum falls in the ten nanoseconds after HOLD releases NB. The full-scale
current then meets a pair whose gates stand 50 to 70 mV under their final VG,
and before the oscillation has grown the pair can only carry that current with
the tail pulled down. R3 and C3, which time the release, are both bcs at those
crossings, so NB comes up early, while VG itself is set by a current into the
core's gate capacitance and settles no faster.

Attempts, each on the same bench and corners:

1. The VG leg from 140 uA to 280 uA, with M10, M11 and R2 scaled so that VG
   keeps its DC value. Margins 114 mV (ss, bcs, -40 C), 104 mV (ff, 1.08 V,
   85 C) and 86 mV (ss, bcs, 85 C); ss_cold 147 mV. Start-up at coarse 39 fell
   from 176 to 150 ns at ss_cold and from 200 to 161 ns at ff, wcs, 85 C.
   Kept.
2. On top of 1, R3 from 92 um to 120 um, to release NB some 8 ns later.
   Margin 121 mV at ss, bcs, -40 C, but start-up at coarse 39 took 206 ns at
   ss_cold and 233 ns at ff, wcs, 85 C, because the settled swing at that code
   is only 0.407 Vpp there and the 0.4 Vpp crossing moves far with a small
   delay. Dropped.

3. On top of 1, R2 raised by 8% to lift the quiescent tail by about 25 mV.
   Its tail and start-up runs ran at low priority beside a CI run and hit
   their time-out, so this attempt is not judged yet.

At 85 C the tail also leaks to 0 V while EN is low. The bench's minimum at the
hot crossings (-125 mV) therefore falls before NB is released, with no DAC
current. The margin at ss, bcs, 85 C stays open, with 86 mV as its best
figure.
