Bias-chain noise missed by the ISF's mean
=========================================

The model printed -126.4 dBc/Hz at 1 MHz for the PB diode of the bias block
(xbias.xm3) at tt, coarse 32, DAC code 10, and -119.55 dBc/Hz in all. A
transient with a DC current of 1% of the diode's 20.7 uA beside it moved the
frequency by 4.56e11 Hz/A, and the diode's own drain noise at its bias is
1.20e-23 A^2/Hz at 1 MHz, which makes -119.0 dBc/Hz for that device alone.

Cause: the frozen .noise runs count baseband noise only as a differential
current into the tank, weighted by the ISF's mean. A slow change of a bias
current moves the swing, and with it the nonlinear capacitance of the pair,
the banks and the detector, so it moves the frequency without making that
current. The model did not see it.

Fix: every source of the bias block, the tail DAC and the reference resistor
now counts at low frequency through the frequency's static sensitivity to
the line it reaches (model/sensitivity.py). Oscillators with a small current
into NB, VG and IBD give df/dI of each line against an unperturbed one in
the same run, and TAIL's follows from NB's through the DAC's DC gain. One
.noise of the bias block and DAC at their DC point, with each line held,
gives the noise of K_nb i_nb + K_vg i_vg + K_ibd i_ibd + K_tail i_tail, so
the correlation of lines fed by one mirror is kept. The ISF's mean no longer
counts these devices; their white noise near the carrier still comes from
the ISF.

Check: python3 -m model.chain_check (and the test
test_bias_chain_term_of_pb_diode_matches_a_current_beside_it) compares the
model's term for xbias.xm3 with a current beside the device times its own
drain noise at tt, coarse 32, DAC code 10. Run on the netlists of 43d4996
(extracted core, tail DAC and fine array; other blocks schematic): model
-118.87 dBc/Hz, direct -118.74 dBc/Hz, 4.72e11 Hz/A beside the device.

With the chain counted, the same netlists gave -115.36, -116.00 and
-118.77 dBc/Hz at coarse 0, 32 and 63 at tt, each at DAC code 10, the lowest
code reaching 0.8 Vpp there (model bench run outside CI, before the bias
change in the note "Phase noise of the bias chain at typical").
