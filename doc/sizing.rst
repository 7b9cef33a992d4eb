.. ---------------------------------------------------------------------------
.. sizing.rst   Sizing study (written by python -m bohqa sizing-datasheet)
.. ---------------------------------------------------------------------------

============
Sizing Study
============

The sizing step takes every kit number from the tables and every limit from the copied limits file. Both
stages of a slice are unit slices of the slice tables, scaled in width, so their transfer, transconductance, gate
levels and device capacitances all come from the tables of each corner. For every pair of table densities a
Nelder-Mead search in the log of the two widths, R_int and R_out raises the least margin of the rows that these move,
each next least row at a tenth of the weight of the one before, and the best pair whose ladders keep their room at
every corner is kept. The R_int taper is then chosen by the same score at every code, and the design is checked on
the schematic in rounds (sections 6 to 9 of each kit). The gain range and steps come from the QA model of the first stage with each
slice's own coupling ratio. The bandwidth, peaking and noise of every code come from a nodal model of the whole path,
solved per frequency, in which every first-stage device sits at its own operating point for the code (found from
the device tables with each pair's tail current and R_int), every recombination stage at zero input, and every
resistor with its body, the 100 fF load and a reserve of 30 fF per output and 10 fF per first-stage node. Its noise
holds every device's drain noise and every resistor's thermal noise, averaged over linear frequency. The THD comes
from both stages in the time domain, each first-stage gate driven by its charge and the interstage coupling taking
out each slice's mean. Each bias resistor is drawn at tt for its coupling capacitor alone, and that one value serves
every corner. The ladder's dV_31/V_R is the least common ratio of doc/ladder.rst raised by 20%, and each
ladder's skew is the one share of each slice's offset that leaves its taps the most room at every corner, with the
centre tap free to move inside the headroom window of its tail (from where the tail's output conductance has doubled
up to where the pair keeps the least drain room of the tables). The supply current carries 0.6 mA for the bias core,
1.0 mA for the VCM buffer and three ladder branches at code 31 as budgets. sizing.json keeps the raw figures of the
models, and nothing measured on the schematic enters them. The schematic check at the end of each kit's section
measures the sized path with the kit's devices, resistors and MIM capacitors.

1  SKY130 at 1.8 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

1.1  Chosen values
------------------

The table below gives the design that the search chose.

=================================  ==============================
Item                               Value
=================================  ==============================
First stage                        5 uA/um, 6.62 unit slices
Recombination stage                20 uA/um, 3.85 unit slices
R_int, centre and outermost slice  2322 and 3019 ohm (taper -0.3)
R_out                              1320 ohm
C_c and R_b                        200 fF, 1.17 Mohm
C_i and R_bi                       150 fF, 1.56 Mohm
dV_31/V_R                          0.513
Ladder skew, N and P               0.276, 0.637
=================================  ==============================

1.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit. The margin of gain_monotonic is taken against the 0.05 dB designed step and that of gain_monotonic_spec against the specification's least step, both in percent of the designed step, and the margin of ladder_span is in percent of VDD.

=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  gain_monotonic_spec  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
tt       +15.8       +194.3          +294.3               +94.9      +84.0  +71.6  +59.2           +12.0
ss_cold  +15.9       +197.4          +297.4               +70.2      +73.4  +77.7  +59.7           +3.2
ss_hot   +15.8       +202.0          +302.0               +54.0      +85.3  +68.2  +59.2           +3.2
ff_cold  +15.9       +189.7          +289.7               +155.1     +70.3  +73.2  +59.3           +16.3
ff_hot   +15.6       +222.5          +322.5               +125.2     +72.2  +62.3  +58.7           +2.6
sf       +15.8       +195.4          +295.4               +96.4      +83.6  +71.8  +59.2           +8.9
fs       +15.8       +193.2          +293.2               +93.5      +84.2  +71.2  +59.2           +7.9
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       14.29   -3.10    0.147  1.95  0.48  4.26   4.89
ss_cold  17.52   0.29     0.149  1.70  0.80  3.35   4.84
ss_hot   14.86   -2.60    0.151  1.54  0.44  4.76   4.89
ff_cold  13.27   -4.01    0.145  2.55  0.89  4.02   4.88
ff_hot   10.82   -6.61    0.161  2.25  0.83  5.65   4.96
sf       14.30   -3.06    0.148  1.96  0.49  4.23   4.89
fs       14.18   -3.21    0.147  1.94  0.47  4.32   4.89
=======  ======  =======  =====  ====  ====  =====  ======

1.4  Ladder law and headroom
----------------------------

Each string has (N-1)/2 steps above its centre tap of 0.276 (N) and 0.637 (P) of the step resistance R_u, and as many below of the rest. R_u is 3064 ohm at tt in res_high_po 1.41 um wide, drawn for 50 uA a string at code 31, and the unit current follows I_u = (dV_31/V_R)·V_R,replica/(31·R_u,replica), the replica resistor matched to R_u. The table below gives, per corner, the centre tap of each first-stage pair in V, its tail voltage in V and the trim of its tail reference that keeps the tables' tail current there, then R_u in ohm, I_u in uA and the room left at code 31 between each ladder and the supply less both compliances, in mV. A centre stays at the tables' gate level unless its ladder needs it moved, and never leaves the headroom window of its tail.

=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
Corner   V_Bn   Tail n  Trim n  V_Bp   Tail p  Trim p  R_u   I_u    Room n  Room p
=======  =====  ======  ======  =====  ======  ======  ====  =====  ======  ======
tt       1.033  0.250   0.999   0.742  0.250   0.998   3064  1.613  +217    +225
ss_cold  1.117  0.247   0.998   0.430  0.195   1.005   3367  1.275  +96     +52
ss_hot   1.032  0.245   0.999   0.629  0.250   0.998   3599  1.586  +96     +53
ff_cold  1.024  0.250   1.000   0.872  0.250   0.998   2567  1.639  +322    +376
ff_hot   1.031  0.311   0.989   0.990  0.380   0.989   2743  2.078  +96     +52
sf       0.973  0.250   1.000   0.663  0.250   0.996   3064  1.604  +161    +236
fs       1.094  0.250   0.999   0.819  0.250   0.999   3064  1.627  +257    +142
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
loads                  231    drawn bodies
ladder strings         298    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  39774  stretch row 40000, margin +1%
=====================  =====  =============================

1.6  Rounds on the schematic
----------------------------

The sizing ran 1 round in 452 s wall (``build/sky130/sizing.json``, written by ``python -m bohqa size``). Each round searches with the corrections of the rounds before it, runs the schematic at the three least predicted margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold. Where the schematic gives less margin than the raw prediction at a point, the next round scales that row's figure at that corner by their ratio, each code taking the ratio of the nearest code run, and the corrections column gives these ratios by corner, row and code. A design is accepted when every row meets its limit at every point run, THD and bandwidth with 5% of their limit to spare. The design of each round below gives the density and multiplier of each stage, R_int of the centre slice and R_out in ohm and the taper, the least schematic margin is in percent of the limit after the share to spare, and the time is that of the search and the schematic in seconds.

=====  ===============================  ===========  ====  ============================  ======  ========
Round  Design                           Corrections  Runs  Least schematic margin        Result  Time
=====  ===============================  ===========  ====  ============================  ======  ========
1      5/6.6, 2322, 20/3.8, 1320, -0.3  none         29    gain_range ss_cold 31, +10.1  passed  439 + 10
=====  ===============================  ===========  ====  ============================  ======  ========

1.7  Least schematic margin of every row
----------------------------------------

The table below gives, for the design of the last round, each row's least margin on the schematic in percent of its limit after the share to spare (gain_monotonic in designed steps), with its corner and code, its schematic and raw predicted figure, and the count of points at which the row was judged (``build/sky130/sizing.json``).

==============  ======  =======  ====  =========  =========  ======
Row             Margin  Corner   Code  Schematic  Predicted  Points
==============  ======  =======  ====  =========  =========  ======
gain_range      +10.1   ss_cold  31    17.62      18.54      5
gain_monotonic  +216.5  ff_cold  0     0.1082     0.1449     8
bandwidth       +49.2   ss_hot   0     1.542      1.54       20
thd             +75.3   ff_hot   0     0.5909     0.8332     9
noise           +69.6   ff_hot   0     4.556      5.65       7
==============  ======  =======  ====  =========  =========  ======

1.8  Rows each variable moves
-----------------------------

The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio move it, and raises the least margin of the other rows, each next least row weighted by 0.1 of the one before. The table below gives the shift of each row's least margin, in points of percent, when each variable of the accepted design moves by 0.05 (its log for sizes, its value for the taper) (``build/sky130/sizing.json``).

===========  ===============================================================================
Variable     Rows moved
===========  ===============================================================================
multiplier1  gain_range -0.03, bandwidth -0.17, supply_current -0.41, noise +1.37, thd -1.30
r_int        gain_range -0.03, bandwidth -3.66, noise +1.08, thd -1.29
multiplier2  bandwidth -1.02, supply_current -0.94, noise +0.42, thd +1.15
r_out        bandwidth -2.63, noise +0.01, thd +1.26
taper        gain_range -0.93, bandwidth +1.87, noise -0.51, thd -1.04
===========  ===============================================================================

1.9  R_int taper
----------------

R_int of slice i is R_int·(1 - t·|i|/7), so a positive taper t lowers the gain of the outer slices and a negative one raises it. The sizing tries each taper below on the design of its last round, scored at every code as the search scores a design, and keeps the best, the one that spreads the QA model's gain steps least on a tie. The table gives the greatest spread of the steps over the corners (largest step less least step) in dB, the least gain range in dB, the least accepted THD margin and the least accepted margin in percent (``build/sky130/sizing.json``). The chosen taper is -0.3.

=====  ===========  ===========  ==========  ==========================
Taper  Step spread  Least range  THD margin  Least margin
=====  ===========  ===========  ==========  ==========================
-0.3   1.005        18.50        +65.3       +2.6 (ladder_span, ff_hot)
-0.2   0.984        18.20        +63.2       +2.6 (ladder_span, ff_hot)
-0.1   0.961        17.88        +60.7       +2.6 (ladder_span, ff_hot)
+0.0   0.936        17.53        +57.8       +2.6 (ladder_span, ff_hot)
+0.1   0.909        17.16        +54.3       +2.6 (ladder_span, ff_hot)
+0.2   0.879        16.77        +50.2       +2.6 (ladder_span, ff_hot)
+0.3   0.846        16.34        +42.3       +2.1 (gain_range, ss_hot)
=====  ===========  ===========  ==========  ==========================

1.10  Prediction against the schematic
--------------------------------------

The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes 0, 1, 2, 4, 8, 16, 24, 31, on the schematic of the sized path with the kit's devices, resistors and MIM capacitors, from ``make pathcheck`` (``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``). The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie within 20% of the schematic and gives the largest difference of each figure, as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in tests/cases/misses.csv.

=========  ==========  =======  ==============
Figure     Within      Largest  At
=========  ==========  =======  ==============
gain       224 of 224  -6.9%    ss_hot code 0
bandwidth  223 of 224  -20.4%   ff_hot code 31
noise      185 of 224  +30.4%   ff_cold code 0
=========  ==========  =======  ==============

1.11  Every code at ff_cold
---------------------------

The table below gives every code at ff_cold, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  =====  =====  =====  =====  ====  ====  =====  =====
Code  Gain   Sch    BW     Sch    Peak  Sch   Noise  Sch
====  =====  =====  =====  =====  ====  ====  =====  =====
0     13.27  13.14  2.55   2.87   0.04  0.06  4.02   3.08*
1     13.15  13.03  2.56   2.88   0.04  0.06  4.06   3.11*
2     12.83  12.71  2.60   2.91   0.04  0.06  4.17   3.22*
3     12.31  12.18  2.68   2.99   0.04  0.06  4.38   3.41*
4     11.60  11.44  2.83   3.12   0.05  0.06  4.71   3.70*
5     10.73  10.54  3.05   3.34   0.05  0.06  5.15   4.11*
6     9.76   9.54   3.37   3.66   0.05  0.06  5.70   4.62*
7     8.75   8.48   3.75   4.06   0.09  0.06  6.35   5.21*
8     7.75   7.44   4.17   4.52   0.32  0.14  7.06   5.87*
9     6.78   6.46   4.61   5.01   0.69  0.37  7.82   6.57
10    5.88   5.54   5.03   5.49   1.10  0.70  8.58   7.29
11    5.05   4.69   5.43   5.96   1.55  1.06  9.35   8.01
12    4.27   3.92   5.81   6.42   1.99  1.44  10.13  8.73
13    3.56   3.20   6.17   6.86   2.42  1.82  10.88  9.44
14    2.91   2.53   6.51   7.28   2.84  2.20  11.62  10.15
15    2.30   1.91   6.83   7.68   3.24  2.56  12.35  10.85
16    1.73   1.34   7.14   8.07   3.62  2.92  13.07  11.54
17    1.18   0.80   7.44   8.45   4.01  3.26  13.79  12.22
18    0.68   0.29   7.73   8.82   4.36  3.59  14.48  12.89
19    0.21   -0.19  8.00   9.17   4.70  3.91  15.16  13.56
20    -0.24  -0.64  8.26   9.52   5.03  4.22  15.82  14.21
21    -0.66  -1.07  8.52   9.86   5.35  4.51  16.48  14.86
22    -1.07  -1.48  8.77   10.19  5.65  4.80  17.12  15.50
23    -1.45  -1.86  9.01   10.51  5.95  5.08  17.76  16.12
24    -1.83  -2.24  9.25   10.84  6.23  5.34  18.40  16.74
25    -2.18  -2.59  9.48   11.15  6.51  5.60  19.02  17.36
26    -2.52  -2.93  9.71   11.46  6.78  5.85  19.62  17.96
27    -2.84  -3.26  9.93   11.76  7.03  6.10  20.21  18.56
28    -3.15  -3.57  10.14  12.06  7.28  6.33  20.80  19.15
29    -3.45  -3.87  10.34  12.36  7.52  6.56  21.37  19.74
30    -3.73  -4.17  10.54  12.65  7.75  6.78  21.93  20.32
31    -4.01  -4.45  10.74  12.95  7.97  7.00  22.48  20.89
====  =====  =====  =====  =====  ====  ====  =====  =====

1.12  THD
---------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     0.86 / 0.53  0.83 / 0.59  0.46 / 0.32  0.48 / 0.32  0.30 / 0.21  0.28 / 0.26  0.47 / 0.32
1     0.87 / 0.54  0.83 / 0.59  0.46 / 0.32  0.48 / 0.32  0.30 / 0.21  0.29 / 0.26  0.47 / 0.32
2     0.88 / 0.55  0.83 / 0.60  0.47 / 0.33  0.49 / 0.33  0.30 / 0.22  0.29 / 0.27  0.48 / 0.33
4     0.87 / 0.57  0.74 / 0.55  0.46 / 0.33  0.47 / 0.34  0.29 / 0.22  0.27 / 0.26  0.46 / 0.33
8     0.42 / 0.21  0.34 / 0.19  0.23 / 0.12  0.24 / 0.13  0.19 / 0.12  0.14 / 0.14  0.23 / 0.13
16    0.27 / 0.09  0.15 / 0.13  0.27 / 0.08  0.29 / 0.08  0.39 / 0.21  0.21 / 0.15  0.28 / 0.08
24    0.28 / 0.10  0.14 / 0.19  0.37 / 0.15  0.39 / 0.16  0.66 / 0.45  0.36 / 0.28  0.38 / 0.16
31    0.28 / 0.14  0.15 / 0.31  0.39 / 0.17  0.41 / 0.18  0.80 / 0.58  0.44 / 0.43  0.41 / 0.18
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

1.13  Peaking
-------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_cold for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          7.97     10.74  3.62     7.14   2.551
tail nodes at 50%           5.61     9.90   1.88     6.39   2.551
tail nodes at 0%            1.29     6.86   0.05     4.25   2.551
no first-stage C_gd         8.43     11.31  3.91     7.51   2.595
first-stage C_gs to ground  6.22     10.65  2.14     6.82   2.551
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 8.0 to 1.3 dB, and without the first stage's C_gd
it grows to 8.4 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 6.2 dB, against 7.0 dB on the
schematic, so the split of the gate capacitance sets the model's peaking as much as the tail node does. Halving the tail-node capacitance would need a shorter or narrower
tail, and the tails are 1 um long at low density because a tail that gives way as the tail node rises with the
input leaves the clipped slices more residual gain (T-6 of doc/design_review.rst), which costs the gain range at
code 31. The peaking raises the bandwidth of the low-gain codes far above the bandwidth row, which code 0 sets, so
no binding row gains from reducing it.

1.14  Noise
-----------

The table below splits the code-0 input noise of the nodal model at ff_hot, the corner of the greatest predicted noise, by source, each averaged over linear frequency as the total is, in nV/rtHz and in percent of the total power.

===================  =====  =====
Source               Noise  Share
===================  =====  =====
recombination pairs  3.89   47
first-stage pairs    2.83   25
R_int                2.19   15
R_bi                 1.61   8
R_b                  0.96   3
R_out                0.68   1
first-stage tails    0.00   0
recombination tails  0.00   0
total                5.65   100
===================  =====  =====

1.15  Run time
--------------

The path check took 41 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.6 s each on average) and 56 thd runs (3.6 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 1.9 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

2  SG13G2 at 1.2 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

=================================  =============================
Item                               Value
=================================  =============================
First stage                        1.25 uA/um, 40.96 unit slices
Recombination stage                20 uA/um, 6.56 unit slices
R_int, centre and outermost slice  939 and 1221 ohm (taper -0.3)
R_out                              2459 ohm
C_c and R_b                        200 fF, 1.67 Mohm
C_i and R_bi                       150 fF, 2.23 Mohm
dV_31/V_R                          0.514
Ladder skew, N and P               0.257, 0.557
=================================  =============================

2.2  Margins
------------

The table below gives each row's least margin at each corner, in percent of its limit. The margin of gain_monotonic is taken against the 0.05 dB designed step and that of gain_monotonic_spec against the specification's least step, both in percent of the designed step, and the margin of ladder_span is in percent of VDD.

=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
Corner   gain_range  gain_monotonic  gain_monotonic_spec  bandwidth  thd    noise  supply_current  ladder_span
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========
tt       +13.7       +223.2          +323.2               +34.8      +70.5  +78.5  +41.0           +10.5
ss_cold  +14.1       +205.3          +305.3               +32.7      +68.3  +84.6  +42.9           +3.1
ss_hot   +14.2       +222.6          +322.6               +37.6      +56.4  +72.8  +40.7           +3.1
ff_cold  +13.9       +222.5          +322.5               +37.7      +72.7  +81.8  +40.8           +14.9
ff_hot   +13.5       +236.0          +336.0               +40.9      +68.0  +67.6  +38.6           +2.5
sf       +13.7       +222.1          +322.1               +33.8      +71.3  +78.6  +41.2           +8.6
fs       +13.7       +223.0          +323.0               +35.2      +70.3  +78.7  +40.7           +7.8
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       12.30   -4.96    0.162  1.35  0.88  3.22   7.09
ss_cold  13.94   -3.24    0.153  1.33  0.95  2.32   6.85
ss_hot   9.72    -7.49    0.161  1.38  1.31  4.07   7.11
ff_cold  13.46   -3.82    0.161  1.38  0.82  2.74   7.10
ff_hot   10.04   -7.32    0.168  1.41  0.96  4.87   7.37
sf       12.42   -4.87    0.161  1.34  0.86  3.21   7.05
fs       12.39   -4.86    0.162  1.35  0.89  3.19   7.12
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

=====================  =====  ===============================
Item                   Area   Source
=====================  =====  ===============================
input capacitors       8776   drawn bodies
gate resistors         21023  drawn bodies
interstage capacitors  6674   drawn bodies
interstage resistors   28031  drawn bodies
loads                  298    drawn bodies
ladder strings         480    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  79802  stretch row 40000, margin -100%
=====================  =====  ===============================

2.6  Rounds on the schematic
----------------------------

The sizing ran 1 round in 477 s wall (``build/sg13g2/sizing.json``, written by ``python -m bohqa size``). Each round searches with the corrections of the rounds before it, runs the schematic at the three least predicted margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold. Where the schematic gives less margin than the raw prediction at a point, the next round scales that row's figure at that corner by their ratio, each code taking the ratio of the nearest code run, and the corrections column gives these ratios by corner, row and code. A design is accepted when every row meets its limit at every point run, THD and bandwidth with 5% of their limit to spare. The design of each round below gives the density and multiplier of each stage, R_int of the centre slice and R_out in ohm and the taper, the least schematic margin is in percent of the limit after the share to spare, and the time is that of the search and the schematic in seconds.

=====  ==================================  ===========  ====  ==========================  ======  ========
Round  Design                              Corrections  Runs  Least schematic margin      Result  Time
=====  ==================================  ===========  ====  ==========================  ======  ========
1      1.25/41.0, 939, 20/6.6, 2459, -0.3  none         28    gain_range ss_hot 31, +8.0  passed  459 + 15
=====  ==================================  ===========  ====  ==========================  ======  ========

2.7  Least schematic margin of every row
----------------------------------------

The table below gives, for the design of the last round, each row's least margin on the schematic in percent of its limit after the share to spare (gain_monotonic in designed steps), with its corner and code, its schematic and raw predicted figure, and the count of points at which the row was judged (``build/sg13g2/sizing.json``).

==============  ======  =======  ====  =========  =========  ======
Row             Margin  Corner   Code  Schematic  Predicted  Points
==============  ======  =======  ====  =========  =========  ======
gain_range      +8.0    ss_hot   31    17.28      18.27      5
gain_monotonic  +229.0  ss_cold  0     0.1145     0.1526     7
bandwidth       +21.7   ss_cold  0     1.267      1.327      19
thd             +12.9   ss_hot   3     2.464      1.296      9
noise           +67.5   ff_hot   0     4.882      4.866      7
==============  ======  =======  ====  =========  =========  ======

2.8  Rows each variable moves
-----------------------------

The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio move it, and raises the least margin of the other rows, each next least row weighted by 0.1 of the one before. The table below gives the shift of each row's least margin, in points of percent, when each variable of the accepted design moves by 0.05 (its log for sizes, its value for the taper) (``build/sg13g2/sizing.json``).

===========  ===============================================================================
Variable     Rows moved
===========  ===============================================================================
multiplier1  gain_range -0.15, bandwidth -0.24, supply_current -0.67, thd +4.05, noise +0.91
r_int        gain_range -0.09, bandwidth -3.34, thd +3.98, noise +1.01
multiplier2  bandwidth -0.17, supply_current -1.72, thd -0.15, noise +0.33
r_out        bandwidth -0.47, thd +0.59
taper        gain_range -0.83, bandwidth +1.69, thd -1.96, noise -0.48
===========  ===============================================================================

2.9  R_int taper
----------------

R_int of slice i is R_int·(1 - t·|i|/7), so a positive taper t lowers the gain of the outer slices and a negative one raises it. The sizing tries each taper below on the design of its last round, scored at every code as the search scores a design, and keeps the best, the one that spreads the QA model's gain steps least on a tie. The table gives the greatest spread of the steps over the corners (largest step less least step) in dB, the least gain range in dB, the least accepted THD margin and the least accepted margin in percent (``build/sg13g2/sizing.json``). The chosen taper is -0.3.

=====  ===========  ===========  ==========  ==========================
Taper  Step spread  Least range  THD margin  Least margin
=====  ===========  ===========  ==========  ==========================
-0.3   1.030        18.16        +51.4       +2.5 (ladder_span, ff_hot)
-0.2   1.009        17.90        +47.4       +2.5 (ladder_span, ff_hot)
-0.1   0.987        17.61        +42.8       +2.5 (ladder_span, ff_hot)
+0.0   0.963        17.30        +37.2       +2.5 (ladder_span, ff_hot)
+0.1   0.936        16.96        +30.6       +2.5 (ladder_span, ff_hot)
+0.2   0.907        16.60        +22.5       +2.5 (ladder_span, ff_hot)
+0.3   0.874        16.20        +12.6       +1.3 (gain_range, ff_hot)
=====  ===========  ===========  ==========  ==========================

2.10  Prediction against the schematic
--------------------------------------

The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes 0, 1, 2, 4, 8, 16, 24, 31, on the schematic of the sized path with the kit's devices, resistors and MIM capacitors, from ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``). The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie within 20% of the schematic and gives the largest difference of each figure, as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in tests/cases/misses.csv.

=========  ==========  =======  ==============
Figure     Within      Largest  At
=========  ==========  =======  ==============
gain       224 of 224  -13.7%   ss_hot code 0
bandwidth  224 of 224  -18.2%   ff_hot code 31
noise      224 of 224  +11.4%   ss_hot code 0
=========  ==========  =======  ==============

2.11  Every code at ff_hot
--------------------------

The table below gives every code at ff_hot, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  =====  =====  =====  =====  ====  ====  =====  =====
Code  Gain   Sch    BW     Sch    Peak  Sch   Noise  Sch
====  =====  =====  =====  =====  ====  ====  =====  =====
0     10.04  9.57   1.41   1.48   0.02  0.02  4.87   4.88
1     9.92   9.45   1.42   1.48   0.02  0.02  4.93   4.95
2     9.55   9.06   1.44   1.51   0.02  0.02  5.12   5.16
3     8.95   8.44   1.49   1.55   0.02  0.02  5.46   5.53
4     8.14   7.60   1.58   1.63   0.02  0.02  5.95   6.06
5     7.20   6.62   1.71   1.75   0.02  0.02  6.57   6.74
6     6.18   5.57   1.88   1.93   0.02  0.03  7.31   7.55
7     5.15   4.51   2.11   2.17   0.03  0.03  8.13   8.46
8     4.15   3.49   2.37   2.45   0.13  0.03  9.00   9.42
9     3.20   2.53   2.65   2.77   0.33  0.14  9.91   10.42
10    2.33   1.64   2.94   3.11   0.58  0.35  10.82  11.43
11    1.52   0.82   3.25   3.48   0.85  0.61  11.74  12.43
12    0.77   0.07   3.57   3.86   1.12  0.89  12.66  13.43
13    0.07   -0.62  3.89   4.26   1.39  1.18  13.58  14.41
14    -0.57  -1.26  4.22   4.67   1.64  1.47  14.49  15.37
15    -1.16  -1.85  4.55   5.08   1.85  1.75  15.41  16.32
16    -1.71  -2.40  4.87   5.50   2.05  2.02  16.31  17.26
17    -2.23  -2.91  5.21   5.93   2.22  2.28  17.23  18.19
18    -2.72  -3.40  5.54   6.36   2.36  2.51  18.15  19.11
19    -3.18  -3.85  5.87   6.79   2.48  2.73  19.07  20.02
20    -3.61  -4.28  6.21   7.23   2.59  2.92  19.99  20.93
21    -4.02  -4.69  6.54   7.67   2.67  3.10  20.91  21.83
22    -4.41  -5.07  6.88   8.11   2.74  3.25  21.86  22.74
23    -4.79  -5.44  7.23   8.55   2.80  3.39  22.81  23.66
24    -5.15  -5.79  7.57   9.00   2.86  3.50  23.76  24.58
25    -5.50  -6.13  7.93   9.45   2.91  3.60  24.73  25.50
26    -5.83  -6.45  8.28   9.91   2.95  3.69  25.70  26.44
27    -6.15  -6.76  8.64   10.38  2.98  3.76  26.68  27.38
28    -6.46  -7.06  9.00   10.86  3.00  3.82  27.69  28.33
29    -6.75  -7.35  9.35   11.33  3.01  3.88  28.70  29.30
30    -7.04  -7.63  9.72   11.82  3.03  3.93  29.71  30.27
31    -7.32  -7.90  10.08  12.33  3.04  3.97  30.74  31.25
====  =====  =====  =====  =====  ====  ====  =====  =====

2.12  THD
---------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     0.77 / 0.80  0.95 / 1.13  0.85 / 1.19  0.81 / 1.19  0.85 / 1.77  1.27 / 2.41  0.84 / 1.20
1     0.78 / 0.81  0.95 / 1.14  0.85 / 1.20  0.82 / 1.21  0.86 / 1.79  1.28 / 2.42  0.85 / 1.21
2     0.81 / 0.86  0.96 / 1.16  0.88 / 1.24  0.85 / 1.24  0.91 / 1.83  1.31 / 2.45  0.88 / 1.25
4     0.77 / 0.90  0.85 / 1.14  0.83 / 1.26  0.80 / 1.26  0.92 / 1.90  1.21 / 2.44  0.82 / 1.26
8     0.11 / 0.27  0.17 / 0.51  0.15 / 0.72  0.14 / 0.71  0.16 / 1.38  0.31 / 1.89  0.15 / 0.72
16    0.35 / 0.34  0.38 / 0.36  0.34 / 0.29  0.33 / 0.28  0.33 / 0.96  0.40 / 1.47  0.34 / 0.29
24    0.37 / 0.43  0.42 / 0.81  0.36 / 0.56  0.35 / 0.55  0.32 / 0.99  0.40 / 1.80  0.36 / 0.57
31    0.35 / 0.54  0.37 / 1.08  0.29 / 0.91  0.28 / 0.89  0.24 / 1.23  0.43 / 2.12  0.29 / 0.91
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

2.13  Peaking
-------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_hot for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          3.04     10.08  2.05     4.87   1.409
tail nodes at 50%           1.29     9.66   0.57     4.24   1.409
tail nodes at 0%            0.38     8.98   0.02     2.92   1.409
no first-stage C_gd         6.09     6.41   3.89     4.81   1.475
first-stage C_gs to ground  0.37     9.16   0.02     3.64   1.409
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 3.0 to 0.4 dB, and without the first stage's C_gd
it grows to 6.1 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 0.4 dB, against 4.0 dB on the
schematic, so the split of the gate capacitance sets the model's peaking as much as the tail node does. Halving the tail-node capacitance would need a shorter or narrower
tail, and the tails are 1 um long at low density because a tail that gives way as the tail node rises with the
input leaves the clipped slices more residual gain (T-6 of doc/design_review.rst), which costs the gain range at
code 31. The peaking raises the bandwidth of the low-gain codes far above the bandwidth row, which code 0 sets, so
no binding row gains from reducing it.

2.14  Noise
-----------

The table below splits the code-0 input noise of the nodal model at ff_hot, the corner of the greatest predicted noise, by source, each averaged over linear frequency as the total is, in nV/rtHz and in percent of the total power.

===================  =====  =====
Source               Noise  Share
===================  =====  =====
recombination pairs  3.29   46
R_bi                 2.16   20
R_int                1.93   16
first-stage pairs    1.83   14
R_b                  0.98   4
R_out                0.43   1
recombination tails  0.00   0
first-stage tails    0.00   0
total                4.87   100
===================  =====  =====

2.15  Run time
--------------

The path check took 52 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.7 s each on average) and 56 thd runs (4.7 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 2.5 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

3  Bench time
=============

The block's ac and thd benches of both kits project to 4.5 minutes on 8 cores from the path checks above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
