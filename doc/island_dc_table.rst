Made by ``python -m smidgen.mirror_plot island_dc --files mirror_dc --table doc/island_dc_table.rst --plot doc/images/island_dc_gain.png`` on commit f05260e, which ran ``signoff sim signoff/smidgen.toml island_dc --corner tt,ss,ff --at temp=-40,27,85 --at vdd=1.8,1.62 --samples 0 -j 3 --out build/plot/island_dc`` on the extracted netlist. Gain error is |Iout/Iin - 1| at 1.8 V, and headroom is VDD less v(iin) at 10 nA with a 1.62 V supply. A point whose v(iin) left VSN to VDD is withheld.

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
     - 0.042
     - 0.026
     - 0.028
     - 0.039
     - 0.069
     - 0.403
   * - tt
     - 27
     - 0.232
     - 0.001
     - 0.008
     - 0.016
     - 0.031
     - 0.558
   * - tt
     - 85
     - withheld
     - 0.834
     - 0.022
     - 0.003
     - 0.013
     - 0.689
   * - ss
     - -40
     - 0.056
     - 0.030
     - 0.032
     - 0.041
     - 0.068
     - 0.366
   * - ss
     - 27
     - 0.074
     - 0.007
     - 0.012
     - 0.019
     - 0.033
     - 0.520
   * - ss
     - 85
     - withheld
     - 0.634
     - 0.007
     - 0.006
     - 0.016
     - 0.652
   * - ff
     - -40
     - 0.034
     - 0.021
     - 0.025
     - 0.036
     - 0.071
     - 0.442
   * - ff
     - 27
     - 0.481
     - 0.005
     - 0.005
     - 0.013
     - 0.029
     - 0.595
   * - ff
     - 85
     - withheld
     - 1.049
     - 0.061
     - 0.001
     - 0.010
     - 0.728
