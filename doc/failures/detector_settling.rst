Detector too slow after a swing step
====================================

The first detector held PK on 0.49 pF with a 2 uA sink. After a 10% step in
swing, PK still lacked 1.5 mV after 20 ns, about 1% of the trip point, and the
search judges a code 20 ns after it changes. The follower charges the hold
node with a time constant of about C n kT / (q I), which came to 8.7 ns.

The hold capacitor is now 24 fF and the sink 8 uA. PK reaches the new level
within 1.0 to 1.5 mV (about 1% of the trip point) 5 ns after the step and
within 0.4 mV after 10 ns.
