Model records
=============

Written by ``make model-records`` (model/records.py) from the model bench run of 0e0924b at tt, ss_cold and ff_hot, with the extracted core, tail DAC and fine array. Every figure here comes from the Python model, and every phase-noise figure is an estimate.

Frequency against coarse code
-----------------------------

The active blocks are driven at 0.9 Vpp in each coarse eighth. The fine range is the tuning of all 63 fine units over each coarse step, which the specification wants to be at least 1.5.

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
     - 2.1546
     - 1.67
     - 47 to 48
     - -0.101 / +0.185 / +0.115
   * - ss_cold
     - 2.6682
     - 2.0655
     - 1.68
     - 47 to 48
     - -0.105 / +0.157 / +0.083
   * - ff_hot
     - 2.8719
     - 2.2582
     - 1.65
     - 47 to 48
     - -0.069 / +0.228 / +0.146

Phase noise against offset
--------------------------

Estimates at coarse 32, fine 32, DAC code 10, in dBc/Hz.

.. list-table::
   :header-rows: 1

   * - Offset
     - tt
     - ss_cold
     - ff_hot
   * - 10 kHz
     - -67.8
     - -67.4
     - -76.1
   * - 30 kHz
     - -81.6
     - -81.2
     - -88.4
   * - 100 kHz
     - -96.0
     - -95.6
     - -100.6
   * - 300 kHz
     - -107.9
     - -107.6
     - -110.7
   * - 1000 kHz
     - -119.5
     - -119.3
     - -121.4
   * - 3000 kHz
     - -129.5
     - -129.3
     - -131.1
   * - 10000 kHz
     - -140.3
     - -140.1
     - -141.6

