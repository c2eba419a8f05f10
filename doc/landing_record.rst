.. Written by bench/landing_record.py doc/landing_record.rst

Search landing against the trip
===============================

The search raises the tail DAC one code a clock from code 8 and stops at the first code that
the comparator judges above the trip. The staircase bench drives the DAC as the search does,
with the comparator clocked as in the search, and runs on past the landing. At each judging
edge it takes the swing, PK minus REF before the edge and the comparator's decision. Up to
the landing the staircase is the search itself, so its comparator stops where the search
would at the nominal trip.

The comparator trips inside the search at another PK minus REF than on the trip testbench,
which drives a settled differential sine. Its threshold inside the search is taken from its
own decisions in every staircase of a corner, midway between the highest PK minus REF it
judged below and the lowest it judged above. The trip inside the search is the swing at which
the staircase's PK minus REF, linear between codes, meets that threshold.

The trip is then moved by 13.7 mV either way, the 3 sigma of the trip mismatch row (30 fixed-
seed samples at tt, trip testbench), and the search lands on the first code whose swing exceeds
the moved trip. The margins are taken to the 0.8 and 1.0 Vpp window of the specification. Every
run is `signoff sim` on the netlists that signoff/dco.toml names (extracted core, tail DAC and
fine array, other blocks schematic), made from commit d3fb0ec with local changes to
xschem/coarse_bank.sch. The staircases stop at code 10 at ff_hot, 12 at tt, 14 at ss_cold.

Threshold inside the search
---------------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (mV)
     - Highest judged below (mV)
     - Lowest judged above (mV)
     - Trip testbench (mV)
   * - ff_hot
     - 2.45
     - 2.15
     - 2.74
     - no trip run
   * - tt
     - 2.15
     - 1.19
     - 3.11
     - no trip run
   * - ss_cold
     - 0.21
     - -1.86
     - 2.28
     - no trip run

Worst cases
-----------

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse, high end
     - Code, Vpp at 3 sigma high
     - Coarse, low end
     - Code, Vpp at 3 sigma low
   * - ff_hot
     - 20
     - 10, 0.9859
     - 39
     - 9, 0.8308
   * - tt
     - 24
     - 11, 0.9710
     - 32
     - 10, 0.8316
   * - ss_cold
     - 8
     - 13, 0.9407
     - 63
     - 12, 0.8062

Landing
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse
     - Trip in the search (Vpp)
     - Nominal trip (code, Vpp)
     - Comparator in the run (code)
     - 3 sigma high (code, Vpp)
     - 3 sigma low (code, Vpp)
     - Margin to 0.8 Vpp (mV)
     - Margin to 1.0 Vpp (mV)
   * - ff_hot
     - 0
     - 0.8485
     - 9, 0.8754
     - 9
     - 9, 0.8754
     - 9, 0.8754
     - 75.4
     - 124.6
   * - ff_hot
     - 1
     - 0.8489
     - 9, 0.8639
     - 9
     - 9, 0.8639
     - 9, 0.8639
     - 63.9
     - 136.1
   * - ff_hot
     - 2
     - 0.8494
     - 9, 0.8514
     - 9
     - 10, 0.9815
     - 9, 0.8514
     - 51.4
     - 18.5
   * - ff_hot
     - 3
     - 0.8491
     - 10, 0.9702
     - 10
     - 10, 0.9702
     - 9, 0.8413
     - 41.3
     - 29.8
   * - ff_hot
     - 4
     - 0.8489
     - 10, 0.9558
     - 10
     - 10, 0.9558
     - 10, 0.9558
     - 155.8
     - 44.2
   * - ff_hot
     - 5
     - 0.8484
     - 10, 0.9460
     - 10
     - 10, 0.9460
     - 10, 0.9460
     - 146.0
     - 54.0
   * - ff_hot
     - 6
     - 0.8479
     - 10, 0.9349
     - 10
     - 10, 0.9349
     - 10, 0.9349
     - 134.9
     - 65.1
   * - ff_hot
     - 7
     - 0.8474
     - 10, 0.9261
     - 10
     - 10, 0.9261
     - 10, 0.9261
     - 126.1
     - 73.9
   * - ff_hot
     - 8
     - 0.8457
     - 9, 0.8832
     - 9
     - 9, 0.8832
     - 9, 0.8832
     - 83.2
     - 116.8
   * - ff_hot
     - 9
     - 0.8454
     - 9, 0.8754
     - 9
     - 9, 0.8754
     - 9, 0.8754
     - 75.4
     - 124.6
   * - ff_hot
     - 10
     - 0.8453
     - 9, 0.8662
     - 9
     - 9, 0.8662
     - 9, 0.8662
     - 66.2
     - 133.8
   * - ff_hot
     - 11
     - 0.8450
     - 9, 0.8588
     - 9
     - 9, 0.8588
     - 9, 0.8588
     - 58.8
     - 141.2
   * - ff_hot
     - 12
     - 0.8451
     - 9, 0.8485
     - 9
     - 10, 0.9787
     - 9, 0.8485
     - 48.5
     - 21.3
   * - ff_hot
     - 13
     - 0.8446
     - 10, 0.9710
     - 10
     - 10, 0.9710
     - 9, 0.8413
     - 41.3
     - 29.0
   * - ff_hot
     - 14
     - 0.8440
     - 10, 0.9619
     - 10
     - 10, 0.9619
     - 9, 0.8328
     - 32.8
     - 38.1
   * - ff_hot
     - 15
     - 0.8434
     - 10, 0.9544
     - 10
     - 10, 0.9544
     - 10, 0.9544
     - 154.4
     - 45.6
   * - ff_hot
     - 16
     - 0.8411
     - 9, 0.8856
     - 9
     - 9, 0.8856
     - 9, 0.8856
     - 85.6
     - 114.4
   * - ff_hot
     - 17
     - 0.8409
     - 9, 0.8785
     - 9
     - 9, 0.8785
     - 9, 0.8785
     - 78.5
     - 121.5
   * - ff_hot
     - 18
     - 0.8406
     - 9, 0.8702
     - 9
     - 9, 0.8702
     - 9, 0.8702
     - 70.2
     - 129.8
   * - ff_hot
     - 19
     - 0.8406
     - 9, 0.8631
     - 9
     - 9, 0.8631
     - 9, 0.8631
     - 63.1
     - 136.9
   * - ff_hot
     - 20
     - 0.8405
     - 9, 0.8536
     - 9
     - 10, 0.9859
     - 9, 0.8536
     - 53.6
     - 14.1
   * - ff_hot
     - 21
     - 0.8405
     - 9, 0.8466
     - 9
     - 10, 0.9784
     - 9, 0.8466
     - 46.6
     - 21.6
   * - ff_hot
     - 22
     - 0.8403
     - 10, 0.9699
     - 10
     - 10, 0.9699
     - 9, 0.8385
     - 38.5
     - 30.1
   * - ff_hot
     - 23
     - 0.8398
     - 10, 0.9624
     - 10
     - 10, 0.9624
     - 9, 0.8314
     - 31.4
     - 37.6
   * - ff_hot
     - 24
     - 0.8365
     - 9, 0.9066
     - 9
     - 9, 0.9066
     - 9, 0.9066
     - 106.6
     - 93.4
   * - ff_hot
     - 25
     - 0.8364
     - 9, 0.8993
     - 9
     - 9, 0.8993
     - 9, 0.8993
     - 99.3
     - 100.7
   * - ff_hot
     - 26
     - 0.8365
     - 9, 0.8910
     - 9
     - 9, 0.8910
     - 9, 0.8910
     - 91.0
     - 109.0
   * - ff_hot
     - 27
     - 0.8363
     - 9, 0.8837
     - 9
     - 9, 0.8837
     - 9, 0.8837
     - 83.7
     - 116.3
   * - ff_hot
     - 28
     - 0.8365
     - 9, 0.8745
     - 9
     - 9, 0.8745
     - 9, 0.8745
     - 74.5
     - 125.5
   * - ff_hot
     - 29
     - 0.8365
     - 9, 0.8673
     - 9
     - 9, 0.8673
     - 9, 0.8673
     - 67.3
     - 132.7
   * - ff_hot
     - 30
     - 0.8365
     - 9, 0.8591
     - 9
     - 9, 0.8591
     - 9, 0.8591
     - 59.1
     - 140.9
   * - ff_hot
     - 31
     - 0.8368
     - 9, 0.8519
     - 9
     - 9, 0.8519
     - 9, 0.8519
     - 51.9
     - 148.1
   * - ff_hot
     - 32
     - 0.8348
     - 9, 0.8847
     - 9
     - 9, 0.8847
     - 9, 0.8847
     - 84.7
     - 115.3
   * - ff_hot
     - 33
     - 0.8348
     - 9, 0.8774
     - 9
     - 9, 0.8774
     - 9, 0.8774
     - 77.4
     - 122.6
   * - ff_hot
     - 34
     - 0.8349
     - 9, 0.8693
     - 9
     - 9, 0.8693
     - 9, 0.8693
     - 69.3
     - 130.7
   * - ff_hot
     - 35
     - 0.8352
     - 9, 0.8621
     - 9
     - 9, 0.8621
     - 9, 0.8621
     - 62.1
     - 137.9
   * - ff_hot
     - 36
     - 0.8353
     - 9, 0.8531
     - 9
     - 9, 0.8531
     - 9, 0.8531
     - 53.1
     - 146.9
   * - ff_hot
     - 37
     - 0.8354
     - 9, 0.8459
     - 9
     - 10, 0.9807
     - 9, 0.8459
     - 45.9
     - 19.3
   * - ff_hot
     - 38
     - 0.8357
     - 9, 0.8380
     - 9
     - 10, 0.9722
     - 9, 0.8380
     - 38.0
     - 27.8
   * - ff_hot
     - 39
     - 0.8357
     - 10, 0.9646
     - 10
     - 10, 0.9646
     - 9, 0.8308
     - 30.8
     - 35.4
   * - ff_hot
     - 40
     - 0.8325
     - 9, 0.8991
     - 9
     - 9, 0.8991
     - 9, 0.8991
     - 99.1
     - 100.9
   * - ff_hot
     - 41
     - 0.8326
     - 9, 0.8919
     - 9
     - 9, 0.8919
     - 9, 0.8919
     - 91.9
     - 108.1
   * - ff_hot
     - 42
     - 0.8328
     - 9, 0.8838
     - 9
     - 9, 0.8838
     - 9, 0.8838
     - 83.8
     - 116.2
   * - ff_hot
     - 43
     - 0.8330
     - 9, 0.8766
     - 9
     - 9, 0.8766
     - 9, 0.8766
     - 76.6
     - 123.4
   * - ff_hot
     - 44
     - 0.8334
     - 9, 0.8676
     - 9
     - 9, 0.8676
     - 9, 0.8676
     - 67.6
     - 132.4
   * - ff_hot
     - 45
     - 0.8336
     - 9, 0.8605
     - 9
     - 9, 0.8605
     - 9, 0.8605
     - 60.5
     - 139.5
   * - ff_hot
     - 46
     - 0.8338
     - 9, 0.8525
     - 9
     - 9, 0.8525
     - 9, 0.8525
     - 52.5
     - 147.5
   * - ff_hot
     - 47
     - 0.8341
     - 9, 0.8454
     - 9
     - 10, 0.9817
     - 9, 0.8454
     - 45.4
     - 18.3
   * - ff_hot
     - 48
     - 0.8316
     - 9, 0.8945
     - 9
     - 9, 0.8945
     - 9, 0.8945
     - 94.5
     - 105.5
   * - ff_hot
     - 49
     - 0.8318
     - 9, 0.8874
     - 9
     - 9, 0.8874
     - 9, 0.8874
     - 87.4
     - 112.6
   * - ff_hot
     - 50
     - 0.8320
     - 9, 0.8794
     - 9
     - 9, 0.8794
     - 9, 0.8794
     - 79.4
     - 120.6
   * - ff_hot
     - 51
     - 0.8324
     - 9, 0.8723
     - 9
     - 9, 0.8723
     - 9, 0.8723
     - 72.3
     - 127.7
   * - ff_hot
     - 52
     - 0.8327
     - 9, 0.8636
     - 9
     - 9, 0.8636
     - 9, 0.8636
     - 63.6
     - 136.4
   * - ff_hot
     - 53
     - 0.8329
     - 9, 0.8565
     - 9
     - 9, 0.8565
     - 9, 0.8565
     - 56.5
     - 143.5
   * - ff_hot
     - 54
     - 0.8332
     - 9, 0.8487
     - 9
     - 9, 0.8487
     - 9, 0.8487
     - 48.7
     - 151.3
   * - ff_hot
     - 55
     - 0.8335
     - 9, 0.8417
     - 9
     - 10, 0.9789
     - 9, 0.8417
     - 41.7
     - 21.1
   * - ff_hot
     - 56
     - 0.8305
     - 9, 0.9040
     - 9
     - 9, 0.9040
     - 9, 0.9040
     - 104.0
     - 96.0
   * - ff_hot
     - 57
     - 0.8307
     - 9, 0.8969
     - 9
     - 9, 0.8969
     - 9, 0.8969
     - 96.9
     - 103.1
   * - ff_hot
     - 58
     - 0.8309
     - 9, 0.8891
     - 9
     - 9, 0.8891
     - 9, 0.8891
     - 89.1
     - 110.9
   * - ff_hot
     - 59
     - 0.8312
     - 9, 0.8820
     - 9
     - 9, 0.8820
     - 9, 0.8820
     - 82.0
     - 118.0
   * - ff_hot
     - 60
     - 0.8316
     - 9, 0.8735
     - 9
     - 9, 0.8735
     - 9, 0.8735
     - 73.5
     - 126.5
   * - ff_hot
     - 61
     - 0.8319
     - 9, 0.8666
     - 9
     - 9, 0.8666
     - 9, 0.8666
     - 66.6
     - 133.4
   * - ff_hot
     - 62
     - 0.8323
     - 9, 0.8590
     - 9
     - 9, 0.8590
     - 9, 0.8590
     - 59.0
     - 141.0
   * - ff_hot
     - 63
     - 0.8326
     - 9, 0.8520
     - 9
     - 9, 0.8520
     - 9, 0.8520
     - 52.0
     - 148.0
   * - tt
     - 0
     - 0.8528
     - 11, 0.9440
     - 11
     - 11, 0.9440
     - 11, 0.9440
     - 144.0
     - 56.0
   * - tt
     - 7
     - 0.8502
     - 11, 0.8611
     - 11
     - 12, 0.9673
     - 11, 0.8611
     - 61.1
     - 32.7
   * - tt
     - 8
     - 0.8505
     - 11, 0.9478
     - 11
     - 11, 0.9478
     - 11, 0.9478
     - 147.8
     - 52.2
   * - tt
     - 15
     - 0.8451
     - 11, 0.8862
     - 11
     - 11, 0.8862
     - 11, 0.8862
     - 86.2
     - 113.8
   * - tt
     - 16
     - 0.8451
     - 11, 0.9492
     - 11
     - 11, 0.9492
     - 10, 0.8349
     - 34.9
     - 50.8
   * - tt
     - 23
     - 0.8404
     - 11, 0.8922
     - 11
     - 11, 0.8922
     - 11, 0.8922
     - 92.2
     - 107.8
   * - tt
     - 24
     - 0.8405
     - 10, 0.8539
     - 10
     - 11, 0.9710
     - 10, 0.8539
     - 53.9
     - 29.0
   * - tt
     - 31
     - 0.8372
     - 11, 0.9139
     - 11
     - 11, 0.9139
     - 11, 0.9139
     - 113.9
     - 86.1
   * - tt
     - 32
     - 0.8372
     - 11, 0.9479
     - 11
     - 11, 0.9479
     - 10, 0.8316
     - 31.6
     - 52.1
   * - tt
     - 39
     - 0.8347
     - 11, 0.8922
     - 11
     - 11, 0.8922
     - 11, 0.8922
     - 92.2
     - 107.8
   * - tt
     - 40
     - 0.8352
     - 10, 0.8447
     - 10
     - 11, 0.9630
     - 10, 0.8447
     - 44.7
     - 37.0
   * - tt
     - 47
     - 0.8333
     - 11, 0.9075
     - 11
     - 11, 0.9075
     - 11, 0.9075
     - 107.5
     - 92.5
   * - tt
     - 48
     - 0.8338
     - 10, 0.8395
     - 10
     - 11, 0.9583
     - 10, 0.8395
     - 39.5
     - 41.7
   * - tt
     - 55
     - 0.8323
     - 11, 0.9040
     - 11
     - 11, 0.9040
     - 11, 0.9040
     - 104.0
     - 96.0
   * - tt
     - 56
     - 0.8328
     - 10, 0.8478
     - 10
     - 10, 0.8478
     - 10, 0.8478
     - 47.8
     - 152.2
   * - tt
     - 63
     - 0.8319
     - 11, 0.9149
     - 11
     - 11, 0.9149
     - 11, 0.9149
     - 114.9
     - 85.1
   * - ss_cold
     - 0
     - 0.8476
     - 12, 0.8657
     - 12
     - 12, 0.8657
     - 12, 0.8657
     - 65.7
     - 134.3
   * - ss_cold
     - 7
     - 0.8450
     - 13, 0.8637
     - 13
     - 13, 0.8637
     - 13, 0.8637
     - 63.7
     - 136.3
   * - ss_cold
     - 8
     - 0.8449
     - 12, 0.8574
     - 12
     - 13, 0.9407
     - 12, 0.8574
     - 57.4
     - 59.3
   * - ss_cold
     - 15
     - 0.8380
     - 13, 0.8800
     - 13
     - 13, 0.8800
     - 13, 0.8800
     - 80.0
     - 120.0
   * - ss_cold
     - 16
     - 0.8372
     - 12, 0.8523
     - 12
     - 12, 0.8523
     - 12, 0.8523
     - 52.3
     - 147.7
   * - ss_cold
     - 23
     - 0.8314
     - 13, 0.8815
     - 13
     - 13, 0.8815
     - 13, 0.8815
     - 81.5
     - 118.5
   * - ss_cold
     - 24
     - 0.8311
     - 12, 0.8661
     - 12
     - 12, 0.8661
     - 12, 0.8661
     - 66.1
     - 133.9
   * - ss_cold
     - 31
     - 0.8272
     - 13, 0.8978
     - 13
     - 13, 0.8978
     - 12, 0.8154
     - 15.4
     - 102.2
   * - ss_cold
     - 32
     - 0.8266
     - 12, 0.8433
     - 12
     - 12, 0.8433
     - 12, 0.8433
     - 43.3
     - 156.7
   * - ss_cold
     - 39
     - 0.8235
     - 13, 0.8760
     - 13
     - 13, 0.8760
     - 13, 0.8760
     - 76.0
     - 124.0
   * - ss_cold
     - 40
     - 0.8236
     - 12, 0.8529
     - 12
     - 12, 0.8529
     - 12, 0.8529
     - 52.9
     - 147.1
   * - ss_cold
     - 47
     - 0.8216
     - 13, 0.8877
     - 13
     - 13, 0.8877
     - 13, 0.8877
     - 87.7
     - 112.3
   * - ss_cold
     - 48
     - 0.8216
     - 12, 0.8464
     - 12
     - 12, 0.8464
     - 12, 0.8464
     - 46.4
     - 153.6
   * - ss_cold
     - 55
     - 0.8202
     - 13, 0.8830
     - 13
     - 13, 0.8830
     - 13, 0.8830
     - 83.0
     - 117.0
   * - ss_cold
     - 56
     - 0.8204
     - 12, 0.8524
     - 12
     - 12, 0.8524
     - 12, 0.8524
     - 52.4
     - 147.6
   * - ss_cold
     - 63
     - 0.8194
     - 13, 0.8913
     - 13
     - 13, 0.8913
     - 12, 0.8062
     - 6.2
     - 108.7

At every coarse code the run's own comparator stopped where the threshold inside the search gives.

Staircases
----------

Swing in Vpp, and PK minus REF in mV in parentheses, at the judging edge of each code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - ff_hot
     - 0
     - 0.7411 (-13.7)
     - 0.8754 (6.5)
     - 1.0085 (27.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 1
     - 0.7308 (-15.2)
     - 0.8639 (4.7)
     - 0.9956 (25.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 2
     - 0.7195 (-17.0)
     - 0.8514 (2.7)
     - 0.9815 (23.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 3
     - 0.7103 (-18.3)
     - 0.8413 (1.2)
     - 0.9702 (21.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 4
     - 0.6985 (-20.1)
     - 0.8282 (-0.8)
     - 0.9558 (19.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 5
     - 0.6902 (-21.4)
     - 0.8192 (-2.1)
     - 0.9460 (17.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 6
     - 0.6808 (-22.8)
     - 0.8090 (-3.7)
     - 0.9349 (16.1)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 7
     - 0.6731 (-23.9)
     - 0.8009 (-4.9)
     - 0.9261 (14.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 8
     - 0.7483 (-12.3)
     - 0.8832 (8.1)
     - 1.0166 (29.4)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 9
     - 0.7408 (-13.4)
     - 0.8754 (7.0)
     - 1.0080 (28.1)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 10
     - 0.7322 (-14.6)
     - 0.8662 (5.6)
     - 0.9980 (26.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 11
     - 0.7251 (-15.7)
     - 0.8588 (4.5)
     - 0.9899 (25.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 12
     - 0.7155 (-17.1)
     - 0.8485 (3.0)
     - 0.9787 (23.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 13
     - 0.7086 (-18.1)
     - 0.8413 (1.9)
     - 0.9710 (22.7)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 14
     - 0.7005 (-19.3)
     - 0.8328 (0.7)
     - 0.9619 (21.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 15
     - 0.6937 (-20.3)
     - 0.8258 (-0.4)
     - 0.9544 (20.2)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 16
     - 0.7485 (-11.7)
     - 0.8856 (9.3)
     - 1.0201 (31.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 17
     - 0.7417 (-12.7)
     - 0.8785 (8.2)
     - 1.0125 (29.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 18
     - 0.7338 (-13.9)
     - 0.8702 (7.0)
     - 1.0035 (28.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 19
     - 0.7271 (-14.9)
     - 0.8631 (5.9)
     - 0.9960 (27.4)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 20
     - 0.7181 (-16.2)
     - 0.8536 (4.5)
     - 0.9859 (25.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 21
     - 0.7113 (-17.3)
     - 0.8466 (3.4)
     - 0.9784 (24.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 22
     - 0.7035 (-18.4)
     - 0.8385 (2.2)
     - 0.9699 (23.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 23
     - 0.6966 (-19.5)
     - 0.8314 (1.1)
     - 0.9624 (22.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 24
     - 0.7658 (-8.5)
     - 0.9066 (13.3)
     - 1.0447 (36.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 25
     - 0.7590 (-9.5)
     - 0.8993 (12.2)
     - 1.0369 (34.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 26
     - 0.7511 (-10.8)
     - 0.8910 (10.9)
     - 1.0280 (33.4)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 27
     - 0.7441 (-11.8)
     - 0.8837 (9.8)
     - 1.0204 (32.2)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 28
     - 0.7353 (-13.2)
     - 0.8745 (8.3)
     - 1.0103 (30.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 29
     - 0.7283 (-14.2)
     - 0.8673 (7.2)
     - 1.0026 (29.4)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 30
     - 0.7205 (-15.5)
     - 0.8591 (5.9)
     - 0.9939 (28.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 31
     - 0.7135 (-16.5)
     - 0.8519 (4.8)
     - 0.9861 (26.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 32
     - 0.7436 (-11.7)
     - 0.8847 (10.2)
     - 1.0220 (32.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 33
     - 0.7367 (-12.8)
     - 0.8774 (9.1)
     - 1.0143 (31.7)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 34
     - 0.7290 (-14.0)
     - 0.8693 (7.8)
     - 1.0056 (30.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 35
     - 0.7221 (-15.1)
     - 0.8621 (6.6)
     - 0.9980 (29.1)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 36
     - 0.7133 (-16.4)
     - 0.8531 (5.2)
     - 0.9883 (27.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 37
     - 0.7064 (-17.5)
     - 0.8459 (4.1)
     - 0.9807 (26.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 38
     - 0.6986 (-18.7)
     - 0.8380 (2.8)
     - 0.9722 (24.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 39
     - 0.6917 (-19.8)
     - 0.8308 (1.6)
     - 0.9646 (23.7)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 40
     - 0.7553 (-9.6)
     - 0.8991 (12.9)
     - 1.0391 (36.2)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 41
     - 0.7484 (-10.7)
     - 0.8919 (11.7)
     - 1.0313 (35.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 42
     - 0.7407 (-11.9)
     - 0.8838 (10.4)
     - 1.0226 (33.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 43
     - 0.7337 (-13.0)
     - 0.8766 (9.2)
     - 1.0149 (32.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 44
     - 0.7251 (-14.4)
     - 0.8676 (7.8)
     - 1.0053 (30.7)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 45
     - 0.7182 (-15.5)
     - 0.8605 (6.6)
     - 0.9977 (29.5)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 46
     - 0.7105 (-16.7)
     - 0.8525 (5.4)
     - 0.9893 (28.1)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 47
     - 0.7035 (-17.8)
     - 0.8454 (4.2)
     - 0.9817 (26.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 48
     - 0.7494 (-10.4)
     - 0.8945 (12.3)
     - 1.0352 (35.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 49
     - 0.7425 (-11.5)
     - 0.8874 (11.2)
     - 1.0275 (34.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 50
     - 0.7348 (-12.8)
     - 0.8794 (9.9)
     - 1.0190 (33.2)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 51
     - 0.7279 (-13.9)
     - 0.8723 (8.7)
     - 1.0114 (31.9)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 52
     - 0.7195 (-15.2)
     - 0.8636 (7.3)
     - 1.0021 (30.4)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 53
     - 0.7126 (-16.3)
     - 0.8565 (6.1)
     - 0.9946 (29.2)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 54
     - 0.7050 (-17.5)
     - 0.8487 (4.9)
     - 0.9863 (27.8)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 55
     - 0.6981 (-18.6)
     - 0.8417 (3.7)
     - 0.9789 (26.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 56
     - 0.7566 (-9.2)
     - 0.9040 (14.0)
     - 1.0465 (38.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 57
     - 0.7497 (-10.3)
     - 0.8969 (12.9)
     - 1.0389 (36.7)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 58
     - 0.7422 (-11.5)
     - 0.8891 (11.6)
     - 1.0305 (35.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 59
     - 0.7354 (-12.6)
     - 0.8820 (10.4)
     - 1.0231 (34.1)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 60
     - 0.7271 (-13.9)
     - 0.8735 (9.0)
     - 1.0139 (32.6)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 61
     - 0.7203 (-15.0)
     - 0.8666 (7.9)
     - 1.0066 (31.3)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 62
     - 0.7128 (-16.2)
     - 0.8590 (6.6)
     - 0.9985 (30.0)
     - 
     - 
     - 
     - 
     - 
   * - ff_hot
     - 63
     - 0.7061 (-17.3)
     - 0.8520 (5.5)
     - 0.9912 (28.8)
     - 
     - 
     - 
     - 
     - 
   * - tt
     - 0
     - 0.6008 (-37.5)
     - 0.7163 (-19.7)
     - 0.8303 (-1.5)
     - 0.9440 (17.0)
     - 1.0586 (35.7)
     - 
     - 
     - 
   * - tt
     - 7
     - 0.5366 (-47.2)
     - 0.6475 (-30.3)
     - 0.7552 (-13.2)
     - 0.8611 (3.9)
     - 0.9673 (21.2)
     - 
     - 
     - 
   * - tt
     - 8
     - 0.6030 (-36.9)
     - 0.7200 (-18.9)
     - 0.8344 (-0.5)
     - 0.9478 (18.1)
     - 1.0617 (36.8)
     - 
     - 
     - 
   * - tt
     - 15
     - 0.5497 (-44.9)
     - 0.6656 (-27.0)
     - 0.7771 (-9.0)
     - 0.8862 (8.9)
     - 0.9952 (27.0)
     - 
     - 
     - 
   * - tt
     - 16
     - 0.5987 (-37.2)
     - 0.7188 (-18.5)
     - 0.8349 (0.4)
     - 0.9492 (19.4)
     - 1.0635 (38.5)
     - 
     - 
     - 
   * - tt
     - 23
     - 0.5472 (-45.0)
     - 0.6675 (-26.3)
     - 0.7815 (-7.7)
     - 0.8922 (10.8)
     - 1.0027 (29.4)
     - 
     - 
     - 
   * - tt
     - 24
     - 0.6103 (-35.1)
     - 0.7344 (-15.4)
     - 0.8539 (4.4)
     - 0.9710 (24.1)
     - 1.0884 (44.1)
     - 
     - 
     - 
   * - tt
     - 31
     - 0.5584 (-43.1)
     - 0.6829 (-23.5)
     - 0.8002 (-4.1)
     - 0.9139 (15.1)
     - 1.0268 (34.4)
     - 
     - 
     - 
   * - tt
     - 32
     - 0.5860 (-38.7)
     - 0.7122 (-18.7)
     - 0.8316 (1.2)
     - 0.9479 (21.0)
     - 1.0637 (40.8)
     - 
     - 
     - 
   * - tt
     - 39
     - 0.5331 (-47.0)
     - 0.6611 (-26.9)
     - 0.7789 (-7.3)
     - 0.8922 (11.9)
     - 1.0043 (31.1)
     - 
     - 
     - 
   * - tt
     - 40
     - 0.5934 (-37.4)
     - 0.7229 (-16.7)
     - 0.8447 (3.8)
     - 0.9630 (24.1)
     - 1.0810 (44.5)
     - 
     - 
     - 
   * - tt
     - 47
     - 0.5405 (-45.7)
     - 0.6720 (-25.0)
     - 0.7922 (-4.9)
     - 0.9075 (14.8)
     - 1.0215 (34.5)
     - 
     - 
     - 
   * - tt
     - 48
     - 0.5845 (-38.7)
     - 0.7166 (-17.6)
     - 0.8395 (3.1)
     - 0.9583 (23.6)
     - 1.0764 (44.2)
     - 
     - 
     - 
   * - tt
     - 55
     - 0.5312 (-47.2)
     - 0.6663 (-25.9)
     - 0.7881 (-5.4)
     - 0.9040 (14.5)
     - 1.0185 (34.3)
     - 
     - 
     - 
   * - tt
     - 56
     - 0.5883 (-38.1)
     - 0.7232 (-16.5)
     - 0.8478 (4.7)
     - 0.9682 (25.6)
     - 1.0876 (46.4)
     - 
     - 
     - 
   * - tt
     - 63
     - 0.5352 (-46.5)
     - 0.6736 (-24.7)
     - 0.7974 (-3.8)
     - 0.9149 (16.5)
     - 1.0305 (36.6)
     - 
     - 
     - 
   * - ss_cold
     - 0
     - 0.5226 (-52.4)
     - 0.6102 (-38.6)
     - 0.6960 (-24.7)
     - 0.7806 (-10.8)
     - 0.8657 (3.2)
     - 0.9493 (17.2)
     - 1.0348 (31.6)
     - 
   * - ss_cold
     - 7
     - 0.4630 (-61.6)
     - 0.5473 (-48.4)
     - 0.6282 (-35.4)
     - 0.7073 (-22.5)
     - 0.7863 (-9.6)
     - 0.8637 (3.3)
     - 0.9418 (16.4)
     - 
   * - ss_cold
     - 8
     - 0.5144 (-53.5)
     - 0.6026 (-39.6)
     - 0.6885 (-25.6)
     - 0.7728 (-11.7)
     - 0.8574 (2.3)
     - 0.9407 (16.3)
     - 1.0256 (30.6)
     - 
   * - ss_cold
     - 15
     - 0.4662 (-60.8)
     - 0.5542 (-46.9)
     - 0.6378 (-33.2)
     - 0.7194 (-19.7)
     - 0.8005 (-6.2)
     - 0.8800 (7.4)
     - 0.9602 (21.0)
     - 
   * - ss_cold
     - 16
     - 0.5042 (-54.7)
     - 0.5947 (-40.2)
     - 0.6819 (-25.8)
     - 0.7671 (-11.6)
     - 0.8523 (2.8)
     - 0.9359 (17.1)
     - 1.0212 (31.7)
     - 
   * - ss_cold
     - 23
     - 0.4580 (-61.8)
     - 0.5497 (-47.2)
     - 0.6356 (-33.0)
     - 0.7186 (-19.0)
     - 0.8011 (-5.0)
     - 0.8815 (8.9)
     - 0.9630 (23.0)
     - 
   * - ss_cold
     - 24
     - 0.5071 (-54.0)
     - 0.6012 (-38.7)
     - 0.6911 (-23.7)
     - 0.7785 (-8.8)
     - 0.8661 (6.2)
     - 0.9519 (21.2)
     - 1.0399 (36.6)
     - 
   * - ss_cold
     - 31
     - 0.4607 (-61.2)
     - 0.5564 (-45.8)
     - 0.6452 (-30.9)
     - 0.7304 (-16.4)
     - 0.8154 (-1.9)
     - 0.8978 (12.6)
     - 0.9817 (27.4)
     - 
   * - ss_cold
     - 32
     - 0.4819 (-57.8)
     - 0.5785 (-42.1)
     - 0.6691 (-26.9)
     - 0.7563 (-11.9)
     - 0.8433 (3.1)
     - 0.9282 (18.1)
     - 1.0150 (33.4)
     - 
   * - ss_cold
     - 39
     - 0.4341 (-65.3)
     - 0.5340 (-49.3)
     - 0.6243 (-34.2)
     - 0.7097 (-19.5)
     - 0.7943 (-4.9)
     - 0.8760 (9.5)
     - 0.9589 (24.2)
     - 
   * - ss_cold
     - 40
     - 0.4822 (-57.6)
     - 0.5822 (-41.3)
     - 0.6750 (-25.5)
     - 0.7643 (-10.1)
     - 0.8529 (5.3)
     - 0.9395 (20.7)
     - 1.0285 (36.6)
     - 
   * - ss_cold
     - 47
     - 0.4340 (-65.3)
     - 0.5379 (-48.6)
     - 0.6307 (-32.9)
     - 0.7180 (-17.8)
     - 0.8043 (-2.9)
     - 0.8877 (12.0)
     - 0.9726 (27.2)
     - 
   * - ss_cold
     - 48
     - 0.4694 (-59.6)
     - 0.5728 (-42.7)
     - 0.6672 (-26.7)
     - 0.7573 (-11.0)
     - 0.8464 (4.5)
     - 0.9334 (20.1)
     - 1.0227 (36.2)
     - 
   * - ss_cold
     - 55
     - 0.4201 (-67.5)
     - 0.5287 (-50.0)
     - 0.6237 (-34.0)
     - 0.7123 (-18.7)
     - 0.7992 (-3.6)
     - 0.8830 (11.4)
     - 0.9683 (26.8)
     - 
   * - ss_cold
     - 56
     - 0.4671 (-60.0)
     - 0.5740 (-42.5)
     - 0.6704 (-26.0)
     - 0.7620 (-10.0)
     - 0.8524 (5.8)
     - 0.9408 (21.8)
     - 1.0315 (38.2)
     - 
   * - ss_cold
     - 63
     - 0.4175 (-67.9)
     - 0.5302 (-49.8)
     - 0.6278 (-33.2)
     - 0.7180 (-17.6)
     - 0.8062 (-2.2)
     - 0.8913 (13.1)
     - 0.9781 (28.8)
     - 

Trip testbench
--------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Coarse
     - Trip (Vpp)
     - PK minus REF at the trip (mV)
     - Run
   * - ff_hot
     - 32
     - 0.8040
     - 0.04
     - signoff sim exited with 1
   * - tt
     - 32
     - 0.8031
     - -0.05
     - signoff sim exited with 1
   * - ss_cold
     - 32
     - 0.8015
     - -0.03
     - signoff sim exited with 1

Runs
----

99 runs took 6.42 CPU hours, single-threaded ngspice,
6 at a time. CPU seconds of one run, mean over the runs that ran:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Runs
     - CPU seconds a run
   * - staircase
     - ff_hot, to code 10
     - 64
     - 212
   * - staircase
     - tt, to code 12
     - 16
     - 285
   * - staircase
     - ss_cold, to code 14
     - 16
     - 299

3 of 99 runs failed.
