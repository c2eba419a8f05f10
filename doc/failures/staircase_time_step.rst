Staircase swing under the search's
==================================

The first staircase deck (bench/staircase.sp without the logic's input
bridge) read the swing at ff_hot, coarse 16, 1.2 to 1.3% under the search on
the same netlists: 0.850 Vpp against 0.860 Vpp at code 9, and 0.716 Vpp
against 0.725 Vpp at code 8 long before the first step. The circuit and the
timing were the same in both decks.

The difference is ngspice's time step. An XSPICE bridge in the circuit makes
ngspice take about half the step, and the settled swing of the class-C tank
depends on the step, since its current pulses are short. Settled swing at
code 8, ff_hot, coarse 16, 150 to 200 ns after enable:

.. list-table::
   :header-rows: 1

   * - Deck
     - Mean step
     - Swing
   * - no bridge
     - 13.4 ps
     - 0.7161 Vpp
   * - with the logic's input bridge, as in the search
     - 6.4 ps
     - 0.7252 Vpp
   * - no bridge, largest step 6 ps
     - 6.0 ps
     - 0.7267 Vpp
   * - no bridge, largest step 3 ps
     - 3.0 ps
     - 0.7277 Vpp

These runs used the schematics of the working tree at the time, with a
detector change then in progress, through ngspice on the decks that
`signoff sim bench/staircase.toml staircase --corner ff_hot --at coarse=16`
writes, with the step changed as listed.

The staircase deck now keeps the input bridge of the search logic with
nothing behind it, so it takes the search's steps. On commit 194ecba it reads
0.8651 Vpp at code 9 and 0.9970 Vpp at code 10 at ff_hot, coarse 16, where the
search lands on code 10 at 0.9969 Vpp, and 1.0053 Vpp at code 10 at coarse
61. The bridge costs about 1.7 times the CPU time.

The search itself still reads about 0.3% under a 3 ps run, and the benches
without a bridge (startup, step, coverage, pushing, tail) about 1.6% under.
Rows that compare two swings of one run are hardly moved, but rows on an
absolute swing are.
