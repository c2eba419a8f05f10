Metal2 notch at the core gate stubs
===================================

The first core layout failed DRC with eight M2.b errors (space or notch below
0.21 um). The Metal2 stubs that take each piece's gate rail up to its gate bus
ended beside the via bumps that the device generator puts on the rail at every
finger, 0.175 um from the nearest one.

Each stub now either covers the bumps it meets (the G1 stubs span the whole
rail) or clears them by more than 0.21 um (the G2 stubs are 0.8 um wide over
the two middle fingers). DRC is clean.
