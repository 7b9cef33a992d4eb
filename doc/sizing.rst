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
First stage           2.5 uA/um, 31.88 unit slices
Recombination stage   20 uA/um, 8.40 unit slices
R_int (every slice)   648 ohm
R_out                 650 ohm
C_c and R_b           200 fF, 1.17 Mohm
C_i and R_bi          150 fF, 1.56 Mohm
dV_31/V_R             0.448
Ladder skew, N and P  0.282, 0.585
====================  ============================

1.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +2.8        +137.2          +65.8      +82.1  +85.5  +27.8           +4.0
ss_cold  +3.0        +135.0          +41.8      +79.4  +87.4  +28.3           +4.4
ss_hot   +2.6        +142.2          +27.4      +86.5  +82.4  +27.7           +4.4
ff_cold  +3.1        +133.6          +124.5     +71.8  +87.9  +28.1           +3.6
ff_hot   +2.6        +153.0          +98.9      +74.5  +82.9  +27.4           +3.6
sf       +2.8        +138.1          +67.5      +81.8  +85.3  +27.8           +4.0
fs       +2.8        +136.1          +65.0      +82.5  +85.3  +27.8           +4.0
=======  ==========  ==============  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       12.93   -3.52    1.66  0.54  2.17   8.66
ss_cold  15.78   -0.71    1.42  0.62  1.89   8.61
ss_hot   13.33   -3.09    1.27  0.41  2.64   8.67
ff_cold  12.24   -4.25    2.24  0.85  1.82   8.63
ff_hot   9.94    -6.48    1.99  0.77  2.57   8.71
sf       12.82   -3.63    1.67  0.55  2.21   8.66
fs       12.92   -3.53    1.65  0.53  2.21   8.66
=======  ======  =======  ====  ====  =====  ======

2  SG13G2 at 1.2 V
==================

No design meets every row on this kit, so ``python -m bohqa size`` refuses it and writes no sizing.json. The figures below are those of the best design it found, from ``sizing.refused.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  ============================
Item                  Value
====================  ============================
First stage           2.5 uA/um, 57.39 unit slices
Recombination stage   20 uA/um, 8.80 unit slices
R_int (every slice)   473 ohm
R_out                 23980 ohm
C_c and R_b           200 fF, 1.67 Mohm
C_i and R_bi          150 fF, 2.23 Mohm
dV_31/V_R             0.454
Ladder skew, N and P  0.218, 0.602
====================  ============================

2.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +3.1        +130.0          +24.7      +61.0  +86.1  +8.8            -5.6
ss_cold  +3.7        +121.3          +27.3      +54.3  +88.9  +11.7           -6.3
ss_hot   +3.2        +129.6          +30.2      +25.4  +82.9  +8.5            -6.3
ff_cold  +3.3        +132.0          +24.0      +69.7  +88.2  +8.6            -5.1
ff_hot   +2.5        +137.4          +24.3      +60.1  +82.2  +5.3            -5.1
sf       +3.1        +129.8          +23.1      +63.0  +86.2  +9.3            -5.6
fs       +3.1        +129.4          +25.6      +60.3  +86.1  +8.3            -5.6
=======  ==========  ==============  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       5.94    -10.55   1.25  1.17  2.08   10.95
ss_cold  6.67    -9.92    1.27  1.37  1.67   10.60
ss_hot   2.10    -14.42   1.30  2.24  2.56   10.99
ff_cold  7.86    -8.66    1.24  0.91  1.77   10.97
ff_hot   4.33    -12.07   1.24  1.20  2.67   11.36
sf       6.21    -10.28   1.23  1.11  2.07   10.89
fs       5.90    -10.59   1.26  1.19  2.08   11.00
=======  ======  =======  ====  ====  =====  ======
