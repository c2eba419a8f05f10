Power-up without a stated sequence
==================================

The datasheet gave no power-up conditions, and every search and stress bench
started from an operating point with VDD already up. The power-up record
("Power-up from 0 V", make powerup) ramps VDD from 0 V with EN low and then
runs the search, on the extracted core, tail DAC and fine array and the
schematics of the other blocks. Two sequences broke binding limits there:

- A 100 ns ramp at ff_hot, coarse 0, gave 1.679 V across the detector
  followers MP and MN, against the 1.5 V stress limit. The search that
  followed 2 us later landed normally.
- EN raised 100 ns after a 1 us ramp let the search stop at its first
  judging edge on the start code, at 0.418 Vpp (ss_cold, coarse 63) and
  0.741 Vpp (ff_hot, coarse 0), below the 0.8 Vpp window.

Each follower gate is AC-coupled to its tank node through 2.4 pF and biased
to VB = 0.8 VTH through 52 kohm and the VTH divider. The tank nodes follow
VDD through the coil, so a supply edge faster than that network lifts the
gates by most of the supply above VB. The gates then relax back to VB through
the bias resistors, and while they are still high PK reads high and the
comparator reports the swing above the trip at the first decision.

The circuit is unchanged. The datasheet now states the sequence (section
Operation, Power-up): EN low while VDD rises, a rise from 0 V of no less than
1 us, and EN no sooner than 2 us after VDD is up, with VTH and IREF present.
With that sequence the record finds 1.422 V (ff_hot, coarse 0) and 1.194 V
(ss_cold, coarse 63) from the start of the ramp, and the search lands on
0.876 Vpp on code 9 and 0.891 Vpp on code 13. The search bench from a settled
supply (signoff sim of signoff/dco.toml, search, at the same corners and
codes) lands on the same codes and swings, with 1.422 and 1.195 V.
