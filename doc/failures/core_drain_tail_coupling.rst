Core drains coupled to TAIL through Metal2
==========================================

The first extraction of the core gave 39 fF from each drain net to TAIL. The
device generator had put Via1 and Metal2 along the whole length of every
source and drain strip, so 5 um long Metal2 lines of OUTP or OUTN ran 0.31 um
from TAIL lines on both sides of every drain strip.

Via1 now covers only the outer 45% of each drain strip and the inner 45% of
each TAIL strip, where the Metal3 drain bar and the TAIL plate lie, so the
Metal2 of the two nets no longer runs side by side. The same extraction gives
22 fF from each drain to TAIL. Most of what remains is the Metal1 of the
contact strips, which every finger needs.
