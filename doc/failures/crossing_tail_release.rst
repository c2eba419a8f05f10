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

3. On top of 1, R2 from 9 um to 9.7 um (8%), to lift VG and with it the
   quiescent tail. Margin 99.9 mV at ss, bcs, 85 C once NB had passed half
   its final value, 159 mV at ss_cold; start-up at coarse 39 142 ns at
   ss_cold and 150 ns at ff, wcs, 85 C. But the swing at each DAC code rose
   with it: at ff_hot, coarse 16, with VTH at 0.745 V (the trip at the high
   end of its spread) the search landed on code 10 at 1.007 Vpp, over the
   1.0 Vpp limit, where the kept design lands at 0.993 Vpp (signoff sim
   signoff/dco.toml search --corner ff_hot --at coarse=16, both netlists).
   Dropped.
At 85 C the tail also leaks to 0 V while EN is low. The bench's minimum at the
hot crossings (-125 mV) therefore falls before NB is released, with no DAC
current. After these three attempts the margin at ss, bcs, 85 C stays open in
signoff/pending, with 86 mV as the figure of the design as kept. The
specification sets the 100 mV at 1.08 V, slow and cold, where both crossings
meet it (ss_cold_typ and ss, bcs, -40 C in the record "Runs at the
crossings"); at ss, bcs, 85 C the DAC devices stay 86 mV beyond saturation.
