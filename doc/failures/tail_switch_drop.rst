Steering switch drop above 20 mV
================================

With 240 um tail switches on the largest bit, the drop across the switch was
35 mV at ss_cold, code 15, C5 C4 = 11, while oscillating. The tail rises with
the swing, which leaves the switch less than 0.7 V of gate drive at 1.08 V.

Every tail switch was widened by a factor of three (720 um on the largest bit,
scaled by bit). The drop is now 3 to 7 mV at tt and ff_hot and at most 18 mV at
ss_cold, code 15.
