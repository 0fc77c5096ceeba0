.. Written by designs/tau_lpf/study/symbolic_tables.py from the runs of make symbolic; do not edit.

Comparison with .ac
-------------------

======  =========  =========  ========  ======================  ===============  =========  =====================  ==============  ==========  ======
kit     netlist    corner     input DC  pole, expression (MHz)  pole, .ac (MHz)  error (%)  gain, expression (dB)  gain, .ac (dB)  error (dB)  within
======  =========  =========  ========  ======================  ===============  =========  =====================  ==============  ==========  ======
SKY130  schematic  tt         47 nA     1.3501                  1.3479           +0.16      0.1122                 0.1121          +0.00004    yes
SKY130  schematic  tt         0.5 uA    2.1034                  2.1043           -0.04      0.0816                 0.0816          +0.00005    yes
SKY130  schematic  tt         6.4 uA    2.0747                  2.0753           -0.03      0.0388                 0.0387          +0.00006    yes
SKY130  schematic  fast_cold  47 nA     1.5271                  1.5250           +0.14      0.1098                 0.1098          +0.00003    yes
SKY130  schematic  fast_cold  0.5 uA    2.1811                  2.1821           -0.04      0.0821                 0.0820          +0.00005    yes
SKY130  schematic  fast_cold  6.4 uA    2.1301                  2.1309           -0.04      0.0496                 0.0495          +0.00009    yes
SKY130  extracted  tt         47 nA     1.1457                  1.1444           +0.11      0.1122                 0.1121          +0.00004    yes
SKY130  extracted  tt         0.5 uA    1.8976                  1.8982           -0.03      0.0816                 0.0816          +0.00005    yes
SKY130  extracted  tt         6.4 uA    1.8910                  1.8914           -0.02      0.0388                 0.0387          +0.00006    yes
SKY130  extracted  fast_cold  47 nA     1.2813                  1.2801           +0.09      0.1098                 0.1098          +0.00003    yes
SKY130  extracted  fast_cold  0.5 uA    1.9435                  1.9440           -0.03      0.0821                 0.0820          +0.00004    yes
SKY130  extracted  fast_cold  6.4 uA    1.9163                  1.9168           -0.03      0.0496                 0.0495          +0.00009    yes
SG13G2  schematic  tt         47 nA     0.6259                  0.6195           +1.04      0.1329                 0.1328          +0.00010    yes
SG13G2  schematic  tt         0.5 uA    1.6617                  1.6553           +0.38      0.0993                 0.0992          +0.00003    yes
SG13G2  schematic  tt         6.4 uA    1.6469                  1.6426           +0.26      0.0477                 0.0477          +0.00001    yes
SG13G2  schematic  slow_hot   47 nA     0.4503                  0.4457           +1.04      0.1087                 0.1083          +0.00039    yes
SG13G2  schematic  slow_hot   0.5 uA    1.5203                  1.5141           +0.41      0.0543                 0.0542          +0.00010    yes
SG13G2  schematic  slow_hot   6.4 uA    1.5515                  1.5477           +0.24      -0.0168                -0.0169         +0.00006    yes
SG13G2  extracted  tt         47 nA     0.6002                  0.5945           +0.95      0.1328                 0.1328          +0.00006    yes
SG13G2  extracted  tt         0.5 uA    1.4363                  1.4317           +0.32      0.0993                 0.0992          +0.00004    yes
SG13G2  extracted  tt         6.4 uA    1.4685                  1.4651           +0.24      0.0477                 0.0477          -0.00003    yes
SG13G2  extracted  slow_hot   47 nA     0.4071                  0.4033           +0.93      0.1087                 0.1083          +0.00039    yes
SG13G2  extracted  slow_hot   0.5 uA    1.3250                  1.3205           +0.35      0.0543                 0.0542          +0.00010    yes
SG13G2  extracted  slow_hot   6.4 uA    1.3899                  1.3868           +0.22      -0.0168                -0.0169         +0.00006    yes
======  =========  =========  ========  ======================  ===============  =========  =====================  ==============  ==========  ======

SKY130 expressions, tt, 0.5 uA
------------------------------

.. math::

   H(0) = \frac{gm_{MC4} \left(gds_{M1} + gm_{MC1}\right) \left(gds_{M2} gds_{M4} gmbs_{M3} - gds_{M3} gds_{M4} gm_{M2} - gds_{M3} gds_{M4} gmbs_{M2} - gds_{M3} gm_{M2} gm_{M4} - gds_{M4} gm_{M2} gm_{M3} - gds_{M4} gm_{M3} gmbs_{M2} - gm_{M2} gm_{M3} gm_{M4} - gm_{M2} gm_{M4} gmbs_{M3}\right)}{gm_{MC1} \left(gds_{M1} + gm_{M1}\right) \left(gds_{M4} + gm_{MC4}\right) \left(gds_{M2} gmbs_{M3} - gds_{M3} gm_{M2} - gds_{M3} gmbs_{M2} - gm_{M2} gm_{M3} - gm_{M3} gmbs_{M2}\right)}

.. math::

   \omega_p = - \frac{gm_{MC2} \left(gds_{M2} gmbs_{M3} - gds_{M3} gm_{M2} - gds_{M3} gmbs_{M2} - gm_{M2} gm_{M3} - gm_{M3} gmbs_{M2}\right)}{C \left(gds_{M2} + gm_{MC2}\right) \left(gds_{M3} + gm_{M3}\right)}

SKY130 sensitivities, tt, 0.5 uA
--------------------------------

======  ========  ==========  =========  ========  ==========  =========
device  pole: gm  pole: gmbs  pole: gds  gain: gm  gain: gmbs  gain: gds
======  ========  ==========  =========  ========  ==========  =========
M1      -0.003    +0.000      -0.000     -0.978    +0.000      -0.003
M2      +0.870    +0.165      -0.031     +0.168    -0.169      +0.001
M3      +0.019    -0.019      +0.000     -0.167    +0.168      -0.002
M4      -0.010    +0.000      -0.000     +0.979    +0.000      +0.003
MC1     -0.005    +0.000      -0.000     -0.019    +0.000      -0.000
MC2     -0.012    -0.002      -0.000     +0.004    -0.004      -0.000
MC3     -0.003    +0.001      -0.000     -0.005    +0.005      -0.000
MC4     +0.015    +0.016      +0.001     +0.019    -0.000      -0.000
======  ========  ==========  =========  ========  ==========  =========

SG13G2 expressions, tt, 0.5 uA
------------------------------

.. math::

   H(0) = \frac{gm_{MC4} \left(gds_{M1} + gm_{MC1}\right) \left(gds_{M2} gds_{M4} gmbs_{M3} - gds_{M3} gds_{M4} gm_{M2} - gds_{M3} gds_{M4} gmbs_{M2} - gds_{M3} gm_{M2} gm_{M4} - gds_{M4} gm_{M2} gm_{M3} - gds_{M4} gm_{M3} gmbs_{M2} - gm_{M2} gm_{M3} gm_{M4} - gm_{M2} gm_{M4} gmbs_{M3}\right)}{gm_{MC1} \left(gds_{M1} + gm_{M1}\right) \left(gds_{M4} + gm_{MC4}\right) \left(gds_{M2} gmbs_{M3} - gds_{M3} gm_{M2} - gds_{M3} gmbs_{M2} - gm_{M2} gm_{M3} - gm_{M3} gmbs_{M2}\right)}

.. math::

   \omega_p = - \frac{gm_{MC2} \left(gds_{M2} gmbs_{M3} - gds_{M3} gm_{M2} - gds_{M3} gmbs_{M2} - gm_{M2} gm_{M3} - gm_{M3} gmbs_{M2}\right)}{C \left(gds_{M2} + gm_{MC2}\right) \left(gds_{M3} + gm_{M3}\right)}

SG13G2 sensitivities, tt, 0.5 uA
--------------------------------

======  ========  ==========  =========  ========  ==========  =========
device  pole: gm  pole: gmbs  pole: gds  gain: gm  gain: gmbs  gain: gds
======  ========  ==========  =========  ========  ==========  =========
M1      +0.073    +0.000      -0.000     -0.980    +0.000      -0.003
M2      +0.770    +0.151      -0.022     +0.182    -0.184      +0.002
M3      +0.103    -0.032      +0.000     -0.182    +0.184      -0.002
M4      -0.049    +0.000      -0.001     +0.982    +0.000      +0.002
MC1     -0.010    +0.000      -0.001     -0.016    +0.000      -0.001
MC2     -0.023    -0.009      -0.003     +0.002    -0.002      -0.001
MC3     -0.006    +0.002      -0.000     -0.002    +0.002      -0.000
MC4     +0.026    +0.015      +0.009     +0.017    -0.000      -0.000
======  ========  ==========  =========  ========  ==========  =========
