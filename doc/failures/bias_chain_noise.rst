Phase noise of the bias chain at typical
========================================

With the bias chain counted through the frequency's static sensitivity (note
"Bias-chain noise missed by the ISF's mean"), the model bench at tt on the
netlists of 43d4996 estimated -115.36, -116.00 and -118.77 dBc/Hz at 1 MHz at
coarse 0, 32 and 63, each at its landing code 10, against the stretch limit
of -118 dBc/Hz at typical. The binding limit of -112 dBc/Hz held.

Largest terms at tt (model bench, 43d4996):

- coarse 32: the PB diode xbias.xm3 -119.0, the coil's loss -125.7, the
  NMOS copy of IREF xbias.xm2 -126.9 and the IREF diode xbias.xm1 -127.0,
  each pair device -127.7 dBc/Hz. NB, VG and IBD all lower the frequency as
  their currents rise, so the PB diode's noise, which reaches all three at
  once, adds in phase.
- coarse 0: xbias.xm3 -121.1, then the NB series resistor R1, the NB mirror
  M4 and the NB diode M9 at -126.1 to -126.9 dBc/Hz. Here NB raises the
  frequency (+2.5e11 Hz/A) while IBD lowers it, so the PB diode's share
  partly cancels and the NB line's own devices count. The ISF's white part
  alone, coil and pair, is -119.8 dBc/Hz at the 0.837 Vpp that code 10
  gives there.

Attempt 1, kept: the PB diode carries four times the current, 32 fingers fed
by four copies of the IREF diode, so each leg is a quarter as many of its
fingers and the diode's and the copy's flicker reach it four times weaker
(6 dB). No filter was put on NB or on the lines that C[5:3] moves, and no
ratio changed. It costs 62 uA (75 uW at 1.2 V), and PB, now pulled by 83 uA,
settles sooner at enable: the start-up rows at ss_cold fell from 125.2 to
106.3 ns at coarse 48 and from 147.5 to 121.8 ns at coarse 63 (signoff sim of
the startup bench on the changed schematic).

Model bench after attempt 1 (working tree of 50f40a9 with this change, extracted
core, tail DAC and fine array, other blocks schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse 0
     - Coarse 32
     - Coarse 63
   * - tt
     - -116.56 (code 10)
     - -118.61 (code 10)
     - -120.82 (code 10)
   * - ss_cold
     - -117.91 (code 12)
     - -118.88 (code 12)
     - -121.09 (code 12)
   * - ff_hot
     - -115.02 (code 9)
     - -119.65 (code 9)
     - -121.12 (code 9)

The stretch limit now holds at coarse 32 and 63 at tt and is missed at
coarse 0 by 1.4 dB. At coarse 0 the bias chain gives -119.4 dBc/Hz: R1
-126.2, M4 -126.2, M9 -127.0, xbias.xm3 -127.2, the detector's bias source
M12 -129.2 and xbias.xm1 -129.3. With the ISF's part at -119.8, the chain
must come to -122.7 dBc/Hz or less, so R1, M4 and M9 would each need about
6 dB: R1 a quarter of its value (its role in damping the envelope after a
code step would need a new check), and M4 and M9 more gate area at the same
currents, which moves the DAC's unit or PB's load at enable. These are not
yet tried; the stretch row stays printed as missed at typical.
