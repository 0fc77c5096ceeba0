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
SG13G2  schematic  tt         47 nA     0.6477                  0.6406           +1.12      0.1325                 0.1325          +0.00006    yes
SG13G2  schematic  tt         0.5 uA    2.0021                  1.9930           +0.46      0.0990                 0.0990          +0.00002    yes
SG13G2  schematic  tt         6.4 uA    2.0235                  2.0173           +0.31      0.0475                 0.0475          -0.00001    yes
SG13G2  schematic  slow_hot   47 nA     0.4584                  0.4535           +1.09      0.1082                 0.1078          +0.00041    yes
SG13G2  schematic  slow_hot   0.5 uA    1.8137                  1.8046           +0.50      0.0539                 0.0538          +0.00008    yes
SG13G2  schematic  slow_hot   6.4 uA    1.9133                  1.9078           +0.29      -0.0170                -0.0170         +0.00001    yes
SG13G2  extracted  tt         47 nA     0.6302                  0.6237           +1.04      0.1325                 0.1325          +0.00006    yes
SG13G2  extracted  tt         0.5 uA    1.7327                  1.7259           +0.39      0.0990                 0.0989          +0.00003    yes
SG13G2  extracted  tt         6.4 uA    1.8074                  1.8024           +0.28      0.0475                 0.0475          -0.00000    yes
SG13G2  extracted  slow_hot   47 nA     0.4178                  0.4138           +0.98      0.1082                 0.1078          +0.00041    yes
SG13G2  extracted  slow_hot   0.5 uA    1.5846                  1.5778           +0.43      0.0539                 0.0538          +0.00008    yes
SG13G2  extracted  slow_hot   6.4 uA    1.7151                  1.7107           +0.26      -0.0170                -0.0170         +0.00001    yes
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
M1      +0.120    +0.000      -0.000     -0.980    +0.000      -0.003
M2      +0.726    +0.138      -0.021     +0.182    -0.184      +0.002
M3      +0.120    -0.034      +0.001     -0.182    +0.184      -0.002
M4      -0.058    +0.000      -0.001     +0.982    +0.000      +0.002
MC1     -0.014    +0.000      -0.001     -0.016    +0.000      -0.001
MC2     -0.021    -0.010      -0.003     +0.002    -0.002      -0.001
MC3     -0.007    +0.002      -0.000     -0.002    +0.002      -0.000
MC4     +0.032    +0.017      +0.010     +0.017    -0.000      -0.000
======  ========  ==========  =========  ========  ==========  =========
