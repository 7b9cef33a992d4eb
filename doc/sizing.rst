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
linear frequency. Each bias resistor is drawn at tt for its coupling capacitor alone, and that one value serves
every corner. Each coupled gate carries its C_gd times the gain to its drain node: g_m1·R_mid at a first-stage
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
First stage           2.5 uA/um, 11.04 unit slices
Recombination stage   5 uA/um, 5.55 unit slices
R_int (every slice)   2339 ohm
R_out                 1611 ohm
C_c and R_b           200 fF, 1.17 Mohm
C_i and R_bi          150 fF, 1.56 Mohm
dV_31/V_R             0.512
Ladder skew, N and P  0.285, 0.615
====================  ============================

1.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit. The margin of gain_monotonic is taken against the 0.05 dB designed step and that of gain_monotonic_spec against the specification's least step, both in percent of the designed step, and the margin of ladder_span is in percent of VDD.

=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  gain_monotonic_spec  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
tt       +9.8        +205.9          +305.9               +35.9      +44.4  +80.7  +72.3           +15.9
ss_cold  +9.9        +202.5          +302.5               +20.4      +21.2  +83.8  +72.6           +7.2
ss_hot   +9.5        +209.9          +309.9               +6.2       +41.9  +76.9  +72.3           +7.2
ff_cold  +10.1       +200.7          +300.7               +80.9      +9.3   +83.7  +72.3           +19.7
ff_hot   +9.5        +225.0          +325.0               +54.9      +10.1  +76.2  +71.8           +5.9
sf       +9.8        +207.1          +307.1               +37.2      +43.8  +80.4  +72.3           +12.6
fs       +9.8        +204.6          +304.6               +35.5      +45.4  +80.4  +72.3           +11.5
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       11.56   -6.00    0.153  1.36  1.67  2.90   3.33
ss_cold  15.13   -2.46    0.151  1.20  2.36  2.43   3.28
ss_hot   12.39   -5.14    0.155  1.06  1.74  3.46   3.33
ff_cold  10.53   -7.08    0.150  1.81  2.72  2.45   3.32
ff_hot   7.53    -9.98    0.162  1.55  2.70  3.57   3.39
sf       11.54   -6.03    0.154  1.37  1.69  2.94   3.33
fs       11.47   -6.09    0.152  1.36  1.64  2.94   3.33
=======  ======  =======  =====  ====  ====  =====  ======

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
loads                  196    drawn bodies
ladder strings         259    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  39739  stretch row 40000, margin +1%
=====================  =====  =============================

1.6  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       7.534      6.733      +9.7%
ff_hot   0     bandwidth  1.549      1.805      -14.2%
ff_hot   0     thd        2.696      2.112      +27.7%
ff_hot   16    gain       -4.401     -4.657     +3.0%
ff_hot   16    bandwidth  1.549      4.994      -69.0%
ff_hot   16    thd        1.261      0.432      +192.2%
ff_hot   31    gain       -9.984     -10.227    +2.8%
ff_hot   31    bandwidth  1.549      9.129      -83.0%
ff_hot   31    thd        1.193      0.480      +148.5%
ss_cold  0     gain       15.131     14.794     +4.0%
ss_cold  0     bandwidth  1.204      1.259      -4.4%
ss_cold  0     thd        0.976      0.546      +78.6%
ss_cold  16    gain       3.142      3.600      -5.1%
ss_cold  16    bandwidth  1.204      2.843      -57.6%
ss_cold  16    thd        1.897      1.041      +82.2%
ss_cold  31    gain       -2.458     -1.950     -5.7%
ss_cold  31    bandwidth  1.204      4.776      -74.8%
ss_cold  31    thd        2.364      1.484      +59.3%
ss_hot   0     gain       12.389     12.071     +3.7%
ss_hot   0     bandwidth  1.062      1.118      -5.0%
ss_hot   0     thd        0.919      0.630      +45.8%
ss_hot   16    gain       0.456      0.729      -3.1%
ss_hot   16    bandwidth  1.062      2.640      -59.8%
ss_hot   16    thd        1.331      0.794      +67.7%
ss_hot   31    gain       -5.138     -4.821     -3.6%
ss_hot   31    bandwidth  1.062      4.477      -76.3%
ss_hot   31    thd        1.744      1.155      +50.9%
tt       0     gain       11.563     11.014     +6.5%
tt       0     bandwidth  1.359      1.488      -8.7%
tt       0     thd        1.488      0.992      +50.1%
tt       16    gain       -0.403     -0.266     -1.6%
tt       16    bandwidth  1.359      3.657      -62.9%
tt       16    thd        1.531      0.725      +111.2%
tt       31    gain       -6.004     -5.826     -2.0%
tt       31    bandwidth  1.359      6.245      -78.2%
tt       31    thd        1.664      0.789      +111.0%
=======  ====  =========  =========  =========  ==========

The 12 THD runs of that check took 4.5 s each on average on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit (32 codes at 7 corners) project to 2.1 minutes on 8 cores.

2  SG13G2 at 1.2 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  =============================
Item                  Value
====================  =============================
First stage           1.25 uA/um, 30.83 unit slices
Recombination stage   10 uA/um, 11.86 unit slices
R_int (every slice)   923 ohm
R_out                 2181 ohm
C_c and R_b           200 fF, 1.67 Mohm
C_i and R_bi          150 fF, 2.23 Mohm
dV_31/V_R             0.514
Ladder skew, N and P  0.257, 0.557
====================  =============================

2.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit. The margin of gain_monotonic is taken against the 0.05 dB designed step and that of gain_monotonic_spec against the specification's least step, both in percent of the designed step, and the margin of ladder_span is in percent of VDD.

=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  gain_monotonic_spec  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
tt       +9.1        +219.2          +319.2               +7.8       +21.2  +83.2  +47.1           +10.5
ss_cold  +9.8        +205.1          +305.1               +6.5       +29.4  +86.8  +48.9           +3.1
ss_hot   +9.3        +217.2          +317.2               +9.3       +8.7   +79.1  +46.9           +3.1
ff_cold  +9.4        +219.5          +319.5               +9.8       +19.7  +85.9  +47.0           +14.9
ff_hot   +8.6        +228.1          +328.1               +10.5      +6.2   +78.1  +45.1           +2.5
sf       +9.1        +218.1          +318.1               +6.3       +23.7  +83.2  +47.4           +8.6
fs       +9.1        +219.3          +319.3               +8.6       +21.2  +83.3  +46.9           +7.8
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the gain in dB at codes 0 and 31, the least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       8.86    -8.60    0.160  1.08  2.36  2.52   6.34
ss_cold  10.75   -6.81    0.153  1.07  2.12  1.98   6.14
ss_hot   7.10    -10.39   0.159  1.09  2.74  3.13   6.37
ff_cold  9.66    -7.85    0.160  1.10  2.41  2.12   6.36
ff_hot   6.63    -10.74   0.164  1.10  2.81  3.29   6.59
sf       9.01    -8.44    0.159  1.06  2.29  2.51   6.31
fs       8.91    -8.54    0.160  1.09  2.36  2.51   6.37
=======  ======  =======  =====  ====  ====  =====  ======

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
loads                  252    drawn bodies
ladder strings         480    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  79755  stretch row 40000, margin -99%
=====================  =====  ==============================

2.6  Schematic check
--------------------

The table below sets each prediction against the schematic of the same design, from ``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``. The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The difference is the prediction's, so a positive one is optimistic for gain and bandwidth. The THD runs start from a state settled by calculation.

=======  ====  =========  =========  =========  ==========
Corner   Code  Figure     Predicted  Schematic  Difference
=======  ====  =========  =========  =========  ==========
ff_hot   0     gain       6.632      5.631      +12.2%
ff_hot   0     bandwidth  1.105      1.397      -20.9%
ff_hot   0     thd        2.814      2.725      +3.3%
ff_hot   16    gain       -5.375     -5.962     +7.0%
ff_hot   16    bandwidth  1.105      5.243      -78.9%
ff_hot   16    thd        0.220      0.442      -50.2%
ff_hot   31    gain       -10.736    -11.286    +6.5%
ff_hot   31    bandwidth  1.105      12.991     -91.5%
ff_hot   31    thd        0.293      2.105      -86.1%
ss_cold  0     gain       10.755     11.608     -9.4%
ss_cold  0     bandwidth  1.065      1.161      -8.3%
ss_cold  0     thd        2.068      1.892      +9.3%
ss_cold  16    gain       -1.448     -0.104     -14.3%
ss_cold  16    bandwidth  1.065      3.133      -66.0%
ss_cold  16    thd        0.212      0.412      -48.6%
ss_cold  31    gain       -6.805     -5.298     -15.9%
ss_cold  31    bandwidth  1.065      6.529      -83.7%
ss_cold  31    thd        0.334      0.693      -51.8%
ss_hot   0     gain       7.099      8.029      -10.1%
ss_hot   0     bandwidth  1.093      1.180      -7.4%
ss_hot   0     thd        2.738      2.797      -2.1%
ss_hot   16    gain       -4.908     -3.496     -15.0%
ss_hot   16    bandwidth  1.093      3.735      -70.7%
ss_hot   16    thd        0.273      0.996      -72.6%
ss_hot   31    gain       -10.386    -8.741     -17.3%
ss_hot   31    bandwidth  1.093      7.958      -86.3%
ss_hot   31    thd        0.321      2.147      -85.0%
tt       0     gain       8.856      8.770      +1.0%
tt       0     bandwidth  1.078      1.262      -14.6%
tt       0     thd        2.356      2.045      +15.2%
tt       16    gain       -3.255     -2.881     -4.2%
tt       16    bandwidth  1.078      3.949      -72.7%
tt       16    thd        0.205      0.155      +32.7%
tt       31    gain       -8.595     -8.124     -5.3%
tt       31    bandwidth  1.078      8.813      -87.8%
tt       31    thd        0.307      1.195      -74.3%
=======  ====  =========  =========  =========  ==========

The 12 THD runs of that check took 4.0 s each on average on one ngspice thread, with 8 runs at a time on the kit's resistor models and no extraction, so the thd row's 224 runs of this kit (32 codes at 7 corners) project to 1.9 minutes on 8 cores.

3  THD cost
===========

The thd row of both kits projects to 4.0 minutes on 8 cores from the THD runs of the schematic checks above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
