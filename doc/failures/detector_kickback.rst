Comparator kickback held on the detector output
===============================================

The first comparator was a plain StrongARM latch with 16u/2u PMOS inputs on PK
and REF. At each falling clock edge the input devices turned on and kicked both
nodes up by 0.1 to 0.3 V. REF recovered through the replica within a
nanosecond, while PK, whose followers were cut off by the kick, only drooped at
the sink current. The difference built up while the latch was deciding, and
the comparator's offset came out at -12 mV at ss_cold and above +10 mV at
ff_hot.

A resistively loaded PMOS preamplifier now sits ahead of the latch. The kick
lands on the preamplifier outputs, whose loads are equal, and PK and REF see
only static gate charge. The latch inputs could then be small, and the latch
resolves 1 mV within 1.3 ns at every corner.
