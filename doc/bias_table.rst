Made by ``python -m smidgen.bias_table`` from make bias-table on commit 5f79cda, on the schematic. The first table is bias_dc at each corner and supply end, the second bias_startup at each corner, temperature and supply end.

.. list-table::
   :header-rows: 1

   * - corner, vdd
     - V_lo, V_hi at 27 C (V)
     - drift of V_lo, V_hi (%)
     - VSN (V)
     - VSN load shift (mV)
     - extractor at -40, 27, 85 C (nA)
     - supply current (uA)
   * - tt, 1.62 V
     - 0.7999, 1.2499
     - 0.223, 0.223
     - 0.2527 to 0.2532
     - 0.034
     - 43.1, 49.4, 55.2
     - 1.868
   * - tt, 1.98 V
     - 0.8015, 1.2524
     - 0.188, 0.187
     - 0.2527 to 0.2533
     - 0.034
     - 45.0, 51.0, 56.6
     - 1.883
   * - ss, 1.62 V
     - 0.7997, 1.2496
     - 0.194, 0.194
     - 0.2506 to 0.2515
     - 0.039
     - 36.7, 43.1, 48.8
     - 1.634
   * - ss, 1.98 V
     - 0.8012, 1.2519
     - 0.169, 0.168
     - 0.2506 to 0.2516
     - 0.038
     - 38.6, 44.6, 50.1
     - 1.649
   * - ff, 1.62 V
     - 0.7998, 1.2498
     - 0.274, 0.274
     - 0.2543 to 0.2547
     - 0.029
     - 49.9, 56.0, 62.1
     - 2.163
   * - ff, 1.98 V
     - 0.8017, 1.2526
     - 0.220, 0.219
     - 0.2543 to 0.2548
     - 0.029
     - 51.9, 57.6, 63.6
     - 2.180

.. list-table::
   :header-rows: 1

   * - corner, temperature, vdd
     - settled after the 1 us ramp (ms)
     - settled after the 1 ms ramp (ms)
     - run again
     - started
     - start-up branch running (nA)
   * - tt, -40 C, 1.62 V
     - 0.054
     - 0.900
     - no
     - yes
     - 10.7
   * - tt, -40 C, 1.98 V
     - 0.064
     - 0.747
     - no
     - yes
     - 11.0
   * - tt, 27 C, 1.62 V
     - 0.064
     - 0.911
     - no
     - yes
     - 12.8
   * - tt, 27 C, 1.98 V
     - 0.078
     - 0.758
     - no
     - yes
     - 13.1
   * - tt, 85 C, 1.62 V
     - 0.076
     - 0.918
     - no
     - yes
     - 14.7
   * - tt, 85 C, 1.98 V
     - 0.085
     - 0.764
     - no
     - yes
     - 15.0
   * - ss, -40 C, 1.62 V
     - 0.025
     - 0.901
     - no
     - yes
     - 7.8
   * - ss, -40 C, 1.98 V
     - 0.081
     - 0.749
     - no
     - yes
     - 8.1
   * - ss, 27 C, 1.62 V
     - 0.085
     - 0.912
     - no
     - yes
     - 9.4
   * - ss, 27 C, 1.98 V
     - 0.101
     - 0.759
     - no
     - yes
     - 9.7
   * - ss, 85 C, 1.62 V
     - 0.098
     - 0.918
     - no
     - yes
     - 11.0
   * - ss, 85 C, 1.98 V
     - 0.097
     - 0.766
     - no
     - yes
     - 11.2
   * - ff, -40 C, 1.62 V
     - 0.052
     - 0.902
     - no
     - yes
     - 13.9
   * - ff, -40 C, 1.98 V
     - 0.040
     - 0.747
     - no
     - yes
     - 14.3
   * - ff, 27 C, 1.62 V
     - 0.048
     - 0.910
     - no
     - yes
     - 16.4
   * - ff, 27 C, 1.98 V
     - 0.059
     - 0.755
     - no
     - yes
     - 16.7
   * - ff, 85 C, 1.62 V
     - 0.059
     - 0.919
     - no
     - yes
     - 18.8
   * - ff, 85 C, 1.98 V
     - 0.068
     - 0.764
     - no
     - yes
     - 19.1
