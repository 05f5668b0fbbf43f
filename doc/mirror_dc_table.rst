Made by ``python -m smidgen.mirror_plot mirror_dc --table doc/mirror_dc_table.rst --plot doc/images/mirror_dc_gain.png`` on commit 344827d, which ran ``signoff sim signoff/smidgen.toml mirror_dc --corner tt,ss,ff --at temp=-40,27,85 --at vdd=1.8,1.62 -j 3 --out build/plot/mirror_dc`` on the extracted netlist. Gain error is |Iout/Iin - 1| at 1.8 V, and headroom is VDD less v(iin) at 10 nA with a 1.62 V supply. A point whose v(iin) left VSN to VDD is withheld.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - 1 pA (%)
     - 10 pA (%)
     - 100 pA (%)
     - 1 nA (%)
     - 10 nA (%)
     - headroom_v (V)
   * - tt
     - -40
     - 0.053
     - 0.035
     - 0.041
     - 0.060
     - 0.143
     - 0.392
   * - tt
     - 27
     - 0.085
     - 0.002
     - 0.012
     - 0.024
     - 0.063
     - 0.545
   * - tt
     - 85
     - withheld
     - 0.839
     - 0.013
     - 0.004
     - 0.025
     - 0.676
   * - ss
     - -40
     - 0.066
     - 0.040
     - 0.046
     - 0.064
     - 0.135
     - 0.354
   * - ss
     - 27
     - 0.026
     - 0.008
     - 0.017
     - 0.029
     - 0.064
     - 0.506
   * - ss
     - 85
     - withheld
     - 0.493
     - 0.004
     - 0.009
     - 0.029
     - 0.636
   * - ff
     - -40
     - 0.040
     - 0.029
     - 0.036
     - 0.056
     - 0.153
     - 0.433
   * - ff
     - 27
     - 0.273
     - 0.005
     - 0.007
     - 0.020
     - 0.061
     - 0.585
   * - ff
     - 85
     - withheld
     - 1.245
     - 0.026
     - 0.001
     - 0.020
     - 0.716
