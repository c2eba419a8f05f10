Model records
=============

Written by ``make model-records`` (model/records.py) from the model bench run of 2e70786 at tt, ss_cold and ff_hot, with the extracted core, tail DAC and fine array and the other blocks' schematics. Every figure here comes from the Python model, and every phase-noise figure is an estimate.

Phase noise at the landing codes
--------------------------------

At coarse 0, 32 and 63, fine 32, each at the lowest DAC code whose settled swing reaches 0.8 Vpp in the bench's own fixed-code transients. The bias chain counts through the frequency's static sensitivity to each bias line; the rest through the ISF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse
     - DAC code
     - Swing (Vpp)
     - L at 1 MHz (dBc/Hz)
     - Bias chain (dBc/Hz)
     - Largest contributor (dBc/Hz)
   * - tt
     - 0
     - 10
     - 0.837
     - -116.56
     - -119.3
     - coil loss: -124.0
   * - tt
     - 32
     - 10
     - 0.842
     - -118.61
     - -121.4
     - xbias.xm3: -125.2
   * - tt
     - 63
     - 10
     - 0.806
     - -120.82
     - -125.5
     - coil loss: -126.3
   * - ss_cold
     - 0
     - 12
     - 0.872
     - -117.91
     - -120.2
     - coil loss: -125.8
   * - ss_cold
     - 32
     - 12
     - 0.855
     - -118.88
     - -120.7
     - xbias.xm3: -124.9
   * - ss_cold
     - 63
     - 12
     - 0.817
     - -121.09
     - -123.8
     - coil loss: -127.9
   * - ff_hot
     - 0
     - 9
     - 0.881
     - -115.02
     - -117.2
     - coil loss: -123.4
   * - ff_hot
     - 32
     - 9
     - 0.894
     - -119.65
     - -125.0
     - coil loss: -125.1
   * - ff_hot
     - 63
     - 9
     - 0.859
     - -121.12
     - -128.9
     - coil loss: -125.6

Frequency against coarse code
-----------------------------

The active blocks are driven at 0.9 Vpp in each coarse eighth, at the DAC code of the estimate at coarse 32. The fine range is the tuning of all 63 fine units over each coarse step, which the specification wants to be at least 1.5.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse 0, fine 0 (GHz)
     - Coarse 63, fine 63 (GHz)
     - Narrowest fine range (coarse steps)
     - At coarse step
     - Model error at 0 / 32 / 63 (%)
   * - tt
     - 2.7625
     - 2.1545
     - 1.67
     - 7 to 8
     - -0.094 / +0.192 / +0.117
   * - ss_cold
     - 2.6676
     - 2.0651
     - 1.68
     - 7 to 8
     - -0.133 / +0.217 / +0.117
   * - ff_hot
     - 2.8720
     - 2.2583
     - 1.65
     - 7 to 8
     - -0.050 / +0.198 / +0.122

Phase noise against offset
--------------------------

Estimates in dBc/Hz at each corner's worst estimate above (its coarse code in the header).

.. list-table::
   :header-rows: 1

   * - Offset
     - tt, coarse 0
     - ss_cold, coarse 0
     - ff_hot, coarse 0
   * - 10 kHz
     - -63.6
     - -64.4
     - -61.7
   * - 30 kHz
     - -77.6
     - -78.4
     - -75.7
   * - 100 kHz
     - -92.2
     - -93.2
     - -90.4
   * - 300 kHz
     - -104.5
     - -105.7
     - -102.8
   * - 1000 kHz
     - -116.6
     - -117.9
     - -115.0
   * - 3000 kHz
     - -126.7
     - -128.1
     - -125.2
   * - 10000 kHz
     - -137.4
     - -138.9
     - -136.0

