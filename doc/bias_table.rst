Made by ``python -m smidgen.bias_table`` from make bias-table on commit 7ef45e7, on the schematic. The first table is bias_dc at each corner and supply end, the second bias_startup at each corner, temperature and supply end.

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
     - 0.8006, 1.2511
     - 0.321, 0.321
     - 0.2566 to 0.2568
     - 0.034
     - 43.1, 49.4, 55.2
     - 2.059
   * - tt, 1.98 V
     - 0.8023, 1.2537
     - 0.254, 0.253
     - 0.2567 to 0.2569
     - 0.034
     - 45.0, 51.0, 56.6
     - 2.080
   * - ss, 1.62 V
     - 0.8000, 1.2501
     - 0.263, 0.262
     - 0.2544 to 0.2550
     - 0.038
     - 36.7, 43.1, 48.8
     - 1.804
   * - ss, 1.98 V
     - 0.8016, 1.2526
     - 0.208, 0.207
     - 0.2545 to 0.2550
     - 0.038
     - 38.6, 44.6, 50.1
     - 1.824
   * - ff, 1.62 V
     - 0.8011, 1.2517
     - 0.366, 0.365
     - 0.2582 to 0.2587
     - 0.029
     - 49.9, 56.0, 62.1
     - 2.379
   * - ff, 1.98 V
     - 0.8030, 1.2547
     - 0.281, 0.281
     - 0.2583 to 0.2588
     - 0.029
     - 51.9, 57.6, 63.6
     - 2.400

.. list-table::
   :header-rows: 1

   * - corner, temperature, vdd
     - settled after the 1 us ramp (ms)
     - settled after the 1 ms ramp (ms)
     - run again
     - started
     - start-up branch running (nA)
   * - tt, -40 C, 1.62 V
     - 0.072
     - 0.903
     - no
     - yes
     - 10.7
   * - tt, -40 C, 1.98 V
     - 0.070
     - 0.750
     - no
     - yes
     - 11.0
   * - tt, 27 C, 1.62 V
     - 0.072
     - 0.913
     - no
     - yes
     - 12.8
   * - tt, 27 C, 1.98 V
     - 0.070
     - 0.759
     - no
     - yes
     - 13.1
   * - tt, 85 C, 1.62 V
     - 0.073
     - 0.919
     - no
     - yes
     - 14.7
   * - tt, 85 C, 1.98 V
     - 0.071
     - 0.766
     - no
     - yes
     - 15.0
   * - ss, -40 C, 1.62 V
     - 0.094
     - 0.902
     - no
     - yes
     - 7.8
   * - ss, -40 C, 1.98 V
     - 0.092
     - 0.751
     - no
     - yes
     - 8.1
   * - ss, 27 C, 1.62 V
     - 0.095
     - 0.912
     - no
     - yes
     - 9.4
   * - ss, 27 C, 1.98 V
     - 0.092
     - 0.760
     - no
     - yes
     - 9.7
   * - ss, 85 C, 1.62 V
     - 0.095
     - 0.919
     - no
     - yes
     - 11.0
   * - ss, 85 C, 1.98 V
     - 0.094
     - 0.767
     - no
     - yes
     - 11.2
   * - ff, -40 C, 1.62 V
     - 0.059
     - 0.905
     - no
     - yes
     - 13.9
   * - ff, -40 C, 1.98 V
     - 0.051
     - 0.750
     - no
     - yes
     - 14.3
   * - ff, 27 C, 1.62 V
     - 0.058
     - 0.915
     - no
     - yes
     - 16.4
   * - ff, 27 C, 1.98 V
     - 0.050
     - 0.760
     - no
     - yes
     - 16.7
   * - ff, 85 C, 1.62 V
     - 0.058
     - 0.923
     - no
     - yes
     - 18.9
   * - ff, 85 C, 1.98 V
     - 0.050
     - 0.768
     - no
     - yes
     - 19.2
