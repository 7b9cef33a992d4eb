.. ---------------------------------------------------------------------------
.. sizing.rst   Sizing study (written by python -m bohqa sizing-datasheet)
.. ---------------------------------------------------------------------------

============
Sizing Study
============

The sizing step takes every kit number from the tables and every limit from the copied limits file. Both
stages of a slice are unit slices of the slice tables, scaled in width, so their transfer, transconductance, gate
levels and device capacitances all come from the tables of each corner. For every pair of table densities a
Nelder-Mead search in the log of the two widths, R_int and R_out raises the least margin over every binding row and
corner, and the best pair is kept. The gain and its range and steps come from the QA model of the first stage, the
THD from both stages in the time domain with the interstage coupling taking out each slice's mean, the bandwidth
from the first-stage and output poles with device, resistor body and a reserve of 30 fF per output and 10 fF per
first-stage node, and the noise from the first-stage devices, R_int and R_b over linear frequency. The ladder's
dV_31/V_R is the least common ratio of doc/ladder.rst raised by 5%, and its skew is the one share of each slice's
offset that leaves the taps the most room at every corner. The supply current carries 0.6 mA for the bias core and
1.0 mA for the VCM buffer as budgets. The stage-2 noise, the Miller capacitance of the recombination gates and the
wiring beyond the reserve are not in the figures, and the schematic check that would measure them is not built
yet, so every figure here is a prediction.

1  SKY130 at 1.8 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

1.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  ============================
Item                  Value
====================  ============================
First stage           2.5 uA/um, 13.85 unit slices
Recombination stage   5 uA/um, 15.87 unit slices
R_int (every slice)   1892 ohm
R_out                 732 ohm
C_c and R_b           200 fF, 1.17 Mohm
C_i and R_bi          150 fF, 1.56 Mohm
dV_31/V_R             0.477
Ladder skew, N and P  0.301, 0.575
====================  ============================

1.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +6.3        +169.0          +65.6      +49.6  +82.4  +59.6           +2.5
ss_cold  +6.4        +166.5          +46.4      +28.7  +85.3  +59.8           +2.7
ss_hot   +6.0        +174.7          +31.0      +48.8  +79.1  +59.5           +2.7
ff_cold  +6.5        +164.3          +116.6     +26.6  +85.1  +59.7           +2.2
ff_hot   +6.0        +186.4          +89.7      +27.8  +78.4  +59.4           +2.2
sf       +6.3        +170.1          +67.2      +49.1  +82.2  +59.5           +2.5
fs       +6.3        +167.7          +65.2      +50.6  +82.2  +59.6           +2.5
=======  ==========  ==============  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       12.27   -4.73    1.66  1.51  2.63   4.85
ss_cold  15.89   -1.14    1.46  2.14  2.21   4.83
ss_hot   13.17   -3.80    1.31  1.54  3.14   4.86
ff_cold  11.12   -5.92    2.17  2.20  2.23   4.84
ff_hot   8.19    -8.76    1.90  2.16  3.25   4.88
sf       12.24   -4.76    1.67  1.53  2.67   4.85
fs       12.17   -4.83    1.65  1.48  2.67   4.85
=======  ======  =======  ====  ====  =====  ======

1.4  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       8.192      6.479      +21.8%
ff_hot   0     bandwidth  1.897      2.002      -5.2%
ff_hot   0     thd        2.165      1.999      +8.3%
ff_hot   16    gain       -3.176     -4.184     +12.3%
ff_hot   16    bandwidth  1.897      5.711      -66.8%
ff_hot   16    thd        1.081      0.349      +209.4%
ff_hot   31    gain       -8.764     -9.725     +11.7%
ff_hot   31    bandwidth  1.897      10.604     -82.1%
ff_hot   31    thd        1.068      0.133      +705.6%
ss_cold  0     gain       15.894     14.768     +13.8%
ss_cold  0     bandwidth  1.464      1.308      +11.9%
ss_cold  0     thd        0.769      0.496      +54.9%
ss_cold  16    gain       4.467      4.118      +4.1%
ss_cold  16    bandwidth  1.464      2.804      -47.8%
ss_cold  16    thd        1.470      0.701      +109.8%
ss_cold  31    gain       -1.136     -1.453     +3.7%
ss_cold  31    bandwidth  1.464      5.101      -71.3%
ss_cold  31    thd        2.140      1.141      +87.6%
ss_hot   0     gain       13.168     12.100     +13.1%
ss_hot   0     bandwidth  1.310      1.203      +8.9%
ss_hot   0     thd        0.724      0.577      +25.6%
ss_hot   16    gain       1.798      1.334      +5.5%
ss_hot   16    bandwidth  1.310      2.839      -53.9%
ss_hot   16    thd        1.026      0.547      +87.4%
ss_hot   31    gain       -3.797     -4.220     +5.0%
ss_hot   31    bandwidth  1.310      4.976      -73.7%
ss_hot   31    thd        1.536      0.903      +70.1%
tt       0     gain       12.271     10.915     +16.9%
tt       0     bandwidth  1.656      1.591      +4.1%
tt       0     thd        1.186      0.924      +28.5%
tt       16    gain       0.870      0.236      +7.6%
tt       16    bandwidth  1.656      3.908      -57.6%
tt       16    thd        1.253      0.475      +163.8%
tt       31    gain       -4.731     -5.325     +7.1%
tt       31    bandwidth  1.656      6.906      -76.0%
tt       31    thd        1.511      0.547      +176.0%
=======  ====  =========  =========  =========  ==========

Each THD run of that check took 16.3 s on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit project to 7.6 minutes on 8 cores.

2  SG13G2 at 1.2 V
==================

No design meets every row on this kit, so ``python -m bohqa size`` refuses it and writes no sizing.json. The figures below are those of the best design it found, from ``sizing.refused.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  ============================
Item                  Value
====================  ============================
First stage           2.5 uA/um, 14.82 unit slices
Recombination stage   5 uA/um, 5.25 unit slices
R_int (every slice)   2003 ohm
R_out                 1007 ohm
C_c and R_b           200 fF, 1.67 Mohm
C_i and R_bi          150 fF, 2.23 Mohm
dV_31/V_R             0.484
Ladder skew, N and P  0.241, 0.590
====================  ============================

2.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +6.4        +161.2          +9.7       +24.8  +85.4  +71.3           -7.7
ss_cold  +7.1        +151.6          +3.2       +5.2   +88.3  +71.9           -8.5
ss_hot   +6.7        +160.4          +1.2       +29.8  +82.0  +71.2           -8.5
ff_cold  +6.5        +163.1          +18.8      +17.3  +87.6  +71.2           -7.0
ff_hot   +5.9        +169.4          +16.3      +3.0   +81.4  +70.6           -7.0
sf       +6.4        +161.0          +9.2       +24.3  +85.5  +71.4           -7.7
fs       +6.5        +160.5          +10.0      +24.1  +85.5  +71.2           -7.7
=======  ==========  ==============  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       10.53   -6.50    1.10  2.26  2.19   3.45
ss_cold  13.43   -3.71    1.03  2.84  1.75   3.38
ss_hot   9.49    -7.58    1.01  2.11  2.69   3.46
ff_cold  10.98   -6.06    1.19  2.48  1.86   3.46
ff_hot   7.51    -9.43    1.16  2.91  2.79   3.53
sf       10.64   -6.39    1.09  2.27  2.18   3.44
fs       10.65   -6.38    1.10  2.28  2.18   3.46
=======  ======  =======  ====  ====  =====  ======

2.4  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.refused.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       7.514      5.817      +21.6%
ff_hot   0     bandwidth  1.163      1.164      -0.1%
ff_hot   0     thd        2.854      2.160      +32.1%
ff_hot   16    gain       -4.045     -5.000     +11.6%
ff_hot   16    bandwidth  1.163      2.540      -54.2%
ff_hot   16    thd        1.571      0.615      +155.5%
ff_hot   31    gain       -9.425     -10.235    +9.8%
ff_hot   31    bandwidth  1.163      4.125      -71.8%
ff_hot   31    thd        1.770      2.030      -12.8%
ss_cold  0     gain       13.428     12.428     +12.2%
ss_cold  0     bandwidth  1.032      0.944      +9.3%
ss_cold  0     thd        1.592      1.091      +45.9%
ss_cold  16    gain       1.655      1.659      -0.1%
ss_cold  16    bandwidth  1.032      1.597      -35.4%
ss_cold  16    thd        2.466      1.403      +75.8%
ss_cold  31    gain       -3.713     -3.539     -2.0%
ss_cold  31    bandwidth  1.032      2.431      -57.5%
ss_cold  31    thd        2.843      2.364      +20.3%
ss_hot   0     gain       9.492      8.777      +8.6%
ss_hot   0     bandwidth  1.012      0.944      +7.2%
ss_hot   0     thd        2.021      1.580      +27.9%
ss_hot   16    gain       -2.075     -1.852     -2.5%
ss_hot   16    bandwidth  1.012      1.701      -40.5%
ss_hot   16    thd        1.880      1.429      +31.5%
ss_hot   31    gain       -7.583     -7.158     -4.8%
ss_hot   31    bandwidth  1.012      2.282      -55.6%
ss_hot   31    thd        2.100      2.390      -12.1%
tt       0     gain       10.528     9.259      +15.7%
tt       0     bandwidth  1.097      1.043      +5.2%
tt       0     thd        2.111      1.379      +53.1%
tt       16    gain       -1.146     -1.537     +4.6%
tt       16    bandwidth  1.097      2.031      -46.0%
tt       16    thd        1.963      0.866      +126.6%
tt       31    gain       -6.499     -6.739     +2.8%
tt       31    bandwidth  1.097      3.228      -66.0%
tt       31    thd        2.257      1.912      +18.1%
=======  ====  =========  =========  =========  ==========

Each THD run of that check took 10.9 s on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit project to 5.1 minutes on 8 cores.

3  THD cost
===========

The thd row of both kits projects to 12.7 minutes on 8 cores from the schematic runs above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
