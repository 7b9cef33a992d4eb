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
corner, and the best pair is kept. The gain and its range and steps come from the QA model of the first stage with
each slice's own coupling ratio, the THD from both stages in the time domain with the interstage coupling taking out
each slice's mean, the bandwidth from the first-stage and output poles with device, resistor body and a reserve of
30 fF per output and 10 fF per first-stage node, and the noise from the first-stage devices, R_int and R_b over
linear frequency. Each coupled gate carries its C_gd times the gain to its drain node: g_m1·R_mid at a first-stage
gate, scaled by each slice's own slope, and N·g_m2·R_out at a recombination gate, whose drains all share the
output. The ladder's dV_31/V_R is the least common ratio of doc/ladder.rst raised by 20%, and each ladder's
skew is the one share of each slice's offset that leaves its taps the most room at every corner, with the centre
tap free to move inside the headroom window of its tail (from where the tail's output conductance has doubled up to
where the pair keeps the least drain room of the tables). The supply current carries 0.6 mA for the bias core, 1.0
mA for the VCM buffer and three ladder branches at code 31 as budgets. The stage-2 noise and the wiring beyond the
reserve are not in the figures. The schematic check at the end of each kit's section measures the sized path with
the kit's devices, resistors and MIM capacitors.

1  SKY130 at 1.8 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

1.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  ============================
Item                  Value
====================  ============================
First stage           2.5 uA/um, 11.74 unit slices
Recombination stage   5 uA/um, 8.09 unit slices
R_int (every slice)   1691 ohm
R_out                 1672 ohm
C_c and R_b           200 fF, 1.17 Mohm
C_i and R_bi          150 fF, 1.56 Mohm
dV_31/V_R             0.512
Ladder skew, N and P  0.285, 0.615
====================  ============================

1.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +9.8        +206.2          +40.5      +50.8  +80.0  +68.8           +15.9
ss_cold  +10.0       +202.9          +24.5      +52.7  +83.5  +69.2           +7.2
ss_hot   +9.6        +210.3          +7.5       +66.2  +76.2  +68.8           +7.2
ff_cold  +10.1       +201.0          +91.5      +6.3   +83.2  +68.9           +19.7
ff_hot   +9.5        +225.2          +59.9      +8.5   +75.1  +68.3           +5.9
sf       +9.8        +207.4          +42.2      +49.7  +79.8  +68.8           +12.6
fs       +9.8        +204.9          +40.0      +50.7  +79.8  +68.8           +11.5
=======  ==========  ==============  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       10.95   -6.62    1.40  1.48  2.99   3.74
ss_cold  14.46   -3.13    1.25  1.42  2.48   3.69
ss_hot   11.89   -5.65    1.08  1.01  3.58   3.74
ff_cold  9.80    -7.81    1.92  2.81  2.52   3.73
ff_hot   7.01    -10.51   1.60  2.74  3.74   3.80
sf       10.92   -6.65    1.42  1.51  3.03   3.74
fs       10.87   -6.70    1.40  1.48  3.03   3.74
=======  ======  =======  ====  ====  =====  ======

1.4  Ladder law and headroom
----------------------------

Each string has (N-1)/2 steps above its centre tap of 0.285 (N) and 0.615 (P) of the step resistance R_u, and as many below of the rest. R_u is 2668 ohm at tt in res_high_po 1.41 um wide, drawn for 50 uA a string at code 31, and the unit current follows I_u = (dV_31/V_R)·V_R,replica/(31·R_u,replica), the replica resistor matched to R_u. The table below gives, per corner, the centre tap of each first-stage pair in V, its tail voltage in V and the trim of its tail reference that keeps the tables' tail current there, then R_u in ohm, I_u in uA and the room left at code 31 between each ladder and the supply less both compliances, in mV. A centre stays at the tables' gate level unless its ladder needs it moved, and never leaves the headroom window of its tail.

=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
Corner   V_Bn   Tail n  Trim n  V_Bp   Tail p  Trim p  R_u   I_u    Room n  Room p
=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
tt       0.993  0.250   1.000   0.788  0.250   0.999   2668  1.613  +286    +288
ss_cold  1.067  0.236   1.001   0.469  0.195   1.006   2933  1.275  +171    +116
ss_hot   0.989  0.247   0.999   0.685  0.250   0.999   3132  1.600  +171    +116
ff_cold  0.990  0.250   1.001   0.909  0.250   0.999   2237  1.615  +389    +439
ff_hot   0.999  0.322   0.986   1.036  0.387   0.989   2389  2.126  +171    +116
sf       0.933  0.250   1.000   0.709  0.250   0.997   2668  1.608  +227    +311
fs       1.054  0.250   0.999   0.866  0.250   1.000   2668  1.621  +328    +207
=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======

1.5  Area
---------

The table below gives the area of each item of the plan's area table in um2. Drawn bodies are resistor bodies with the kit's resistor spacing beside them and MIM plates with the MIM spacing around them, without heads, contacts, guard rings or wiring, so they are lower bounds. The ladder strings are part of the ladders-and-DAC budget and not added again.

=====================  =====  =============================
Item                   Area   Source
=====================  =====  =============================
input capacitors       6857   drawn bodies
gate resistors         5332   drawn bodies
interstage capacitors  5246   drawn bodies
interstage resistors   7109   drawn bodies
loads                  128    drawn bodies
ladder strings         259    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  39671  stretch row 40000, margin +1%
=====================  =====  =============================

1.6  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       7.014      6.026      +12.0%
ff_hot   0     bandwidth  1.599      1.905      -16.1%
ff_hot   0     thd        2.744      2.457      +11.7%
ff_hot   16    gain       -4.924     -5.504     +6.9%
ff_hot   16    bandwidth  1.599      5.820      -72.5%
ff_hot   16    thd        0.802      0.139      +477.6%
ff_hot   31    gain       -10.507    -11.071    +6.7%
ff_hot   31    bandwidth  1.599      11.277     -85.8%
ff_hot   31    thd        0.714      0.416      +71.6%
ss_cold  0     gain       14.460     14.076     +4.5%
ss_cold  0     bandwidth  1.245      1.328      -6.2%
ss_cold  0     thd        0.917      0.609      +50.5%
ss_cold  16    gain       2.467      2.705      -2.7%
ss_cold  16    bandwidth  1.245      3.258      -61.8%
ss_cold  16    thd        1.140      0.517      +120.2%
ss_cold  31    gain       -3.133     -2.846     -3.2%
ss_cold  31    bandwidth  1.245      5.569      -77.6%
ss_cold  31    thd        1.420      0.694      +104.7%
ss_hot   0     gain       11.885     11.477     +4.8%
ss_hot   0     bandwidth  1.075      1.161      -7.4%
ss_hot   0     thd        0.885      0.694      +27.6%
ss_hot   16    gain       -0.051     -0.017     -0.4%
ss_hot   16    bandwidth  1.075      2.976      -63.9%
ss_hot   16    thd        0.780      0.390      +99.9%
ss_hot   31    gain       -5.645     -5.566     -0.9%
ss_hot   31    bandwidth  1.075      5.174      -79.2%
ss_hot   31    thd        1.014      0.547      +85.5%
tt       0     gain       10.955     10.303     +7.8%
tt       0     bandwidth  1.405      1.569      -10.5%
tt       0     thd        1.476      1.141      +29.3%
tt       16    gain       -1.015     -1.134     +1.4%
tt       16    bandwidth  1.405      4.200      -66.5%
tt       16    thd        0.917      0.288      +218.9%
tt       31    gain       -6.616     -6.694     +0.9%
tt       31    bandwidth  1.405      7.347      -80.9%
tt       31    thd        0.986      0.244      +304.2%
=======  ====  =========  =========  =========  ==========

Each THD run of that check took 13.1 s on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit project to 6.1 minutes on 8 cores.

2  SG13G2 at 1.2 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  =============================
Item                  Value
====================  =============================
First stage           1.25 uA/um, 30.96 unit slices
Recombination stage   10 uA/um, 11.07 unit slices
R_int (every slice)   818 ohm
R_out                 3580 ohm
C_c and R_b           200 fF, 1.67 Mohm
C_i and R_bi          150 fF, 2.23 Mohm
dV_31/V_R             0.514
Ladder skew, N and P  0.257, 0.557
====================  =============================

2.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit (of the 0.05 dB designed step for gain_monotonic, and of VDD for ladder_span).

=======  ==========  ==============  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  =========  =====  =====  ==============  ===========
tt       +9.1        +220.4          +7.3       +18.6  +82.9  +49.0           +10.5
ss_cold  +9.8        +206.5          +8.0       +26.2  +86.6  +50.7           +3.1
ss_hot   +9.3        +218.3          +11.0      +3.3   +78.7  +48.8           +3.1
ff_cold  +9.5        +220.7          +7.7       +18.6  +85.6  +48.9           +14.9
ff_hot   +8.6        +229.1          +8.0       +4.2   +77.6  +47.0           +2.5
sf       +9.2        +219.3          +5.6       +21.3  +83.0  +49.3           +8.6
fs       +9.2        +220.5          +8.3       +18.4  +83.0  +48.8           +7.8
=======  ==========  ==============  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  ====  ====  =====  ======
Corner   Gain 0  Gain 31  BW    THD   Noise  Supply
=======  ======  =======  ====  ====  =====  ======
tt       8.92    -8.54    1.07  2.44  2.56   6.12
ss_cold  10.77   -6.80    1.08  2.21  2.00   5.92
ss_hot   7.06    -10.43   1.11  2.90  3.19   6.14
ff_cold  9.80    -7.71    1.08  2.44  2.15   6.13
ff_hot   6.74    -10.64   1.08  2.88  3.36   6.36
sf       9.09    -8.38    1.06  2.36  2.56   6.09
fs       8.97    -8.49    1.08  2.45  2.55   6.14
=======  ======  =======  ====  ====  =====  ======

2.4  Ladder law and headroom
----------------------------

Each string has (N-1)/2 steps above its centre tap of 0.257 (N) and 0.557 (P) of the step resistance R_u, and as many below of the rest. R_u is 2037 ohm at tt in rppd 2 um wide, drawn for 50 uA a string at code 31, and the unit current follows I_u = (dV_31/V_R)·V_R,replica/(31·R_u,replica), the replica resistor matched to R_u. The table below gives, per corner, the centre tap of each first-stage pair in V, its tail voltage in V and the trim of its tail reference that keeps the tables' tail current there, then R_u in ohm, I_u in uA and the room left at code 31 between each ladder and the supply less both compliances, in mV. A centre stays at the tables' gate level unless its ladder needs it moved, and never leaves the headroom window of its tail.

=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
Corner   V_Bn   Tail n  Trim n  V_Bp   Tail p  Trim p  R_u   I_u    Room n  Room p
=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
tt       0.735  0.275   0.994   0.482  0.275   0.999   2037  1.613  +132    +127
ss_cold  0.745  0.194   1.061   0.335  0.198   1.019   2219  1.228  +33     +33
ss_hot   0.685  0.237   1.017   0.438  0.217   1.013   2279  1.666  +33     +33
ff_cold  0.722  0.275   0.998   0.618  0.275   1.000   1822  1.615  +208    +197
ff_hot   0.717  0.372   0.948   0.654  0.362   0.989   1871  2.137  +33     +33
sf       0.764  0.275   0.994   0.515  0.275   0.999   2037  1.605  +103    +140
fs       0.707  0.275   0.995   0.447  0.275   0.999   2037  1.601  +141    +93
=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======

2.5  Area
---------

The table below gives the area of each item of the plan's area table in um2. Drawn bodies are resistor bodies with the kit's resistor spacing beside them and MIM plates with the MIM spacing around them, without heads, contacts, guard rings or wiring, so they are lower bounds. The ladder strings are part of the ladders-and-DAC budget and not added again.

=====================  =====  ==============================
Item                   Area   Source
=====================  =====  ==============================
input capacitors       8776   drawn bodies
gate resistors         21023  drawn bodies
interstage capacitors  6674   drawn bodies
interstage resistors   28031  drawn bodies
loads                  248    drawn bodies
ladder strings         480    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  79752  stretch row 40000, margin -99%
=====================  =====  ==============================

2.6  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       6.737      5.414      +16.5%
ff_hot   0     bandwidth  1.080      1.378      -21.7%
ff_hot   0     thd        2.875      2.953      -2.6%
ff_hot   16    gain       -5.279     -6.234     +11.6%
ff_hot   16    bandwidth  1.080      5.251      -79.4%
ff_hot   16    thd        0.206      0.451      -54.3%
ff_hot   31    gain       -10.640    -11.558    +11.1%
ff_hot   31    bandwidth  1.080      13.128     -91.8%
ff_hot   31    thd        0.273      2.229      -87.8%
ss_cold  0     gain       10.773     11.301     -5.9%
ss_cold  0     bandwidth  1.080      1.178      -8.4%
ss_cold  0     thd        2.166      2.063      +5.0%
ss_cold  16    gain       -1.443     -0.477     -10.5%
ss_cold  16    bandwidth  1.080      3.236      -66.6%
ss_cold  16    thd        0.188      0.410      -54.3%
ss_cold  31    gain       -6.801     -5.674     -12.2%
ss_cold  31    bandwidth  1.080      6.709      -83.9%
ss_cold  31    thd        0.308      0.682      -54.8%
ss_hot   0     gain       7.061      7.679      -6.9%
ss_hot   0     bandwidth  1.110      1.194      -7.0%
ss_hot   0     thd        2.900      3.051      -5.0%
ss_hot   16    gain       -4.957     -3.905     -11.4%
ss_hot   16    bandwidth  1.110      3.846      -71.1%
ss_hot   16    thd        0.262      1.018      -74.3%
ss_hot   31    gain       -10.435    -9.150     -13.8%
ss_hot   31    bandwidth  1.110      8.213      -86.5%
ss_hot   31    thd        0.302      2.241      -86.5%
tt       0     gain       8.922      8.508      +4.9%
tt       0     bandwidth  1.073      1.264      -15.1%
tt       0     thd        2.435      2.229      +9.2%
tt       16    gain       -3.200     -3.204     +0.0%
tt       16    bandwidth  1.073      4.013      -73.3%
tt       16    thd        0.187      0.156      +20.1%
tt       31    gain       -8.541     -8.448     -1.1%
tt       31    bandwidth  1.073      8.977      -88.0%
tt       31    thd        0.285      1.235      -77.0%
=======  ====  =========  =========  =========  ==========

Each THD run of that check took 8.0 s on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit project to 3.7 minutes on 8 cores.

3  THD cost
===========

The thd row of both kits projects to 9.8 minutes on 8 cores from the schematic runs above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
