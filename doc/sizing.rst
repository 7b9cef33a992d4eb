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
R_int, centre and outermost slice  2322 and 4645 ohm (taper -1.0)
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
tt       +26.2       +219.0          +319.0               +68.7      +88.7  +74.7  +59.2           +12.0
ss_cold  +26.2       +221.7          +321.7               +46.8      +89.4  +79.7  +59.7           +3.2
ss_hot   +26.5       +227.8          +327.8               +32.9      +93.3  +71.6  +59.2           +3.2
ff_cold  +26.0       +213.1          +313.1               +121.7     +76.3  +76.4  +59.3           +16.3
ff_hot   +26.1       +250.0          +350.0               +95.9      +72.2  +67.3  +58.7           +2.6
sf       +26.2       +220.1          +320.1               +69.8      +88.4  +74.9  +59.2           +8.9
fs       +26.2       +217.9          +317.9               +67.6      +88.9  +74.4  +59.2           +7.9
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       16.41   -2.42    0.160  1.69  0.34  3.79   4.89
ss_cold  19.62   0.97     0.161  1.47  0.32  3.05   4.84
ss_hot   17.03   -1.96    0.164  1.33  0.20  4.27   4.89
ff_cold  15.33   -3.32    0.157  2.22  0.71  3.53   4.88
ff_hot   12.96   -5.93    0.175  1.96  0.83  4.90   4.96
sf       16.42   -2.37    0.160  1.70  0.35  3.77   4.89
fs       16.31   -2.53    0.159  1.68  0.33  3.84   4.89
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
loads                  322    drawn bodies
ladder strings         298    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  39866  stretch row 40000, margin +0%
=====================  =====  =============================

1.6  Rounds on the schematic
----------------------------

The sizing ran 1 round in 462 s wall (``build/sky130/sizing.json``, written by ``python -m bohqa size``). Each round searches with the corrections of the rounds before it, runs the schematic at the three least predicted margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold. Where the schematic gives less margin than the raw prediction at a point, the next round scales that row's figure at that corner by their ratio, each code taking the ratio of the nearest code run, and the corrections column gives these ratios by corner, row and code. A design is accepted when every row meets its limit at every point run, THD and bandwidth with 5% of their limit to spare. The design of each round below gives the density and multiplier of each stage, R_int of the centre slice and R_out in ohm and the taper, the least schematic margin is in percent of the limit after the share to spare, and the time is that of the search and the schematic in seconds.

=====  ===============================  ===========  ====  ============================  ======  =======
Round  Design                           Corrections  Runs  Least schematic margin        Result  Time
=====  ===============================  ===========  ====  ============================  ======  =======
1      5/6.6, 2322, 20/3.8, 1320, -1.0  none         27    gain_range ff_cold 31, +18.6  passed  451 + 8
=====  ===============================  ===========  ====  ============================  ======  =======

1.7  Least schematic margin of every row
----------------------------------------

The table below gives, for the design of the last round, each row's least margin on the schematic in percent of its limit after the share to spare (gain_monotonic in designed steps), with its corner and code, its schematic and raw predicted figure, and the count of points at which the row was judged (``build/sky130/sizing.json``).

==============  ======  =======  ====  =========  =========  ======
Row             Margin  Corner   Code  Schematic  Predicted  Points
==============  ======  =======  ====  =========  =========  ======
gain_range      +18.6   ff_cold  31    18.98      20.16      5
gain_monotonic  +204.8  ff_cold  0     0.1024     0.1566     7
bandwidth       +27.3   ss_hot   0     1.323      1.329      19
thd             +60.7   ff_hot   31    1.029      0.8339     8
noise           +73.4   ff_hot   0     3.991      4.902      7
==============  ======  =======  ====  =========  =========  ======

1.8  Rows each variable moves
-----------------------------

The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio move it, and raises the least margin of the other rows, each next least row weighted by 0.1 of the one before. The table below gives the shift of each row's least margin, in points of percent, when each variable of the accepted design moves by 0.05 (its log for sizes, its value for the taper) (``build/sky130/sizing.json``).

===========  ===============================================================================
Variable     Rows moved
===========  ===============================================================================
multiplier1  gain_range -0.12, bandwidth -0.03, supply_current -0.41, thd +4.69, noise +1.10
r_int        gain_range -0.10, bandwidth -3.04, thd +4.70, noise +0.76
multiplier2  bandwidth -1.12, supply_current -0.94, thd +0.74, noise +0.30
r_out        bandwidth -1.63, thd +1.04
taper        gain_range -0.60, bandwidth +1.24, thd +1.65, noise -0.26
===========  ===============================================================================

1.9  R_int taper
----------------

R_int of slice i is R_int·(1 - t·|i|/7), so a positive taper t lowers the gain of the outer slices and a negative one raises it. The sizing tries each taper below on the design of its last round, scored at every code as the search scores a design, and keeps the best, the one that spreads the QA model's gain steps least on a tie. The table gives the greatest spread of the steps over the corners (largest step less least step) in dB, the least gain range in dB, the least accepted THD margin and the least accepted margin in percent (``build/sky130/sizing.json``). The chosen taper is -1.0.

=====  ===========  ===========  ==========  ==========================
Taper  Step spread  Least range  THD margin  Least margin
=====  ===========  ===========  ==========  ==========================
-1.0   1.114        20.16        +67.2       +2.6 (ladder_span, ff_hot)
-0.9   1.101        19.96        +70.6       +2.6 (ladder_span, ff_hot)
-0.8   1.088        19.76        +72.4       +2.6 (ladder_span, ff_hot)
-0.7   1.074        19.54        +71.3       +2.6 (ladder_span, ff_hot)
-0.6   1.059        19.30        +70.1       +2.6 (ladder_span, ff_hot)
-0.5   1.042        19.05        +68.7       +2.6 (ladder_span, ff_hot)
-0.4   1.024        18.78        +67.1       +2.6 (ladder_span, ff_hot)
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
gain       224 of 224  -6.8%    ss_hot code 0
bandwidth  223 of 224  -20.3%   ff_hot code 31
noise      195 of 224  +29.5%   ff_cold code 0
=========  ==========  =======  ==============

1.11  Every code at ff_cold
---------------------------

The table below gives every code at ff_cold, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  =====  =====  =====  =====  ====  ====  =====  =====
Code  Gain   Sch    BW     Sch    Peak  Sch   Noise  Sch
====  =====  =====  =====  =====  ====  ====  =====  =====
0     15.33  15.18  2.22   2.48   0.04  0.06  3.53   2.73*
1     15.21  15.07  2.23   2.49   0.04  0.06  3.56   2.76*
2     14.91  14.77  2.25   2.51   0.04  0.06  3.65   2.84*
3     14.40  14.25  2.31   2.56   0.04  0.06  3.81   3.01*
4     13.70  13.53  2.41   2.65   0.04  0.06  4.07   3.26*
5     12.82  12.63  2.60   2.82   0.04  0.06  4.45   3.62*
6     11.82  11.60  2.87   3.08   0.05  0.06  4.94   4.09*
7     10.75  10.48  3.22   3.44   0.05  0.06  5.53   4.67
8     9.67   9.35   3.63   3.89   0.23  0.09  6.20   5.34
9     8.59   8.25   4.07   4.37   0.60  0.31  6.94   6.06
10    7.58   7.21   4.50   4.87   1.07  0.66  7.70   6.81
11    6.64   6.25   4.92   5.35   1.58  1.08  8.48   7.58
12    5.76   5.37   5.32   5.82   2.09  1.53  9.27   8.35
13    4.96   4.56   5.70   6.27   2.59  1.97  10.04  9.12
14    4.23   3.81   6.04   6.71   3.06  2.41  10.79  9.88
15    3.55   3.12   6.38   7.12   3.52  2.82  11.53  10.63
16    2.90   2.48   6.70   7.52   3.96  3.23  12.26  11.37
17    2.30   1.88   7.02   7.91   4.38  3.62  12.99  12.10
18    1.74   1.32   7.31   8.29   4.78  3.99  13.70  12.81
19    1.22   0.80   7.59   8.65   5.16  4.34  14.38  13.52
20    0.74   0.30   7.86   9.00   5.52  4.68  15.05  14.22
21    0.28   -0.17  8.12   9.34   5.86  5.01  15.71  14.90
22    -0.16  -0.61  8.37   9.68   6.20  5.32  16.36  15.58
23    -0.58  -1.03  8.62   10.00  6.52  5.63  17.00  16.24
24    -0.99  -1.43  8.87   10.33  6.83  5.92  17.64  16.90
25    -1.37  -1.82  9.10   10.64  7.13  6.20  18.26  17.54
26    -1.74  -2.18  9.33   10.96  7.42  6.47  18.87  18.18
27    -2.08  -2.53  9.55   11.25  7.69  6.73  19.47  18.81
28    -2.41  -2.87  9.77   11.56  7.95  6.98  20.05  19.43
29    -2.73  -3.19  9.98   11.85  8.21  7.22  20.62  20.04
30    -3.03  -3.50  10.18  12.15  8.45  7.46  21.18  20.65
31    -3.32  -3.80  10.38  12.43  8.69  7.69  21.73  21.25
====  =====  =====  =====  =====  ====  ====  =====  =====

1.12  THD
---------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     0.62 / 0.33  0.57 / 0.36  0.33 / 0.20  0.35 / 0.20  0.23 / 0.15  0.20 / 0.19  0.34 / 0.20
1     0.62 / 0.33  0.57 / 0.36  0.33 / 0.20  0.35 / 0.20  0.22 / 0.15  0.20 / 0.19  0.34 / 0.20
2     0.62 / 0.34  0.56 / 0.36  0.33 / 0.21  0.35 / 0.21  0.22 / 0.15  0.20 / 0.19  0.34 / 0.21
4     0.59 / 0.35  0.48 / 0.34  0.31 / 0.22  0.32 / 0.22  0.21 / 0.15  0.18 / 0.19  0.31 / 0.21
8     0.13 / 0.08  0.07 / 0.05  0.07 / 0.04  0.07 / 0.05  0.09 / 0.07  0.04 / 0.08  0.07 / 0.05
16    0.32 / 0.48  0.42 / 0.54  0.12 / 0.24  0.11 / 0.22  0.13 / 0.07  0.06 / 0.10  0.11 / 0.23
24    0.56 / 0.71  0.68 / 0.82  0.22 / 0.32  0.21 / 0.30  0.26 / 0.14  0.07 / 0.18  0.21 / 0.30
31    0.71 / 0.87  0.83 / 1.03  0.33 / 0.41  0.32 / 0.38  0.32 / 0.21  0.12 / 0.33  0.32 / 0.39
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

1.13  Peaking
-------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_cold for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          8.69     10.38  3.96     6.70   2.217
tail nodes at 50%           6.26     9.56   2.16     5.99   2.217
tail nodes at 0%            1.80     6.69   0.06     4.04   2.217
no first-stage C_gd         9.19     10.94  4.28     7.07   2.264
first-stage C_gs to ground  6.87     10.29  2.44     6.39   2.217
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 8.7 to 1.8 dB, and without the first stage's C_gd
it grows to 9.2 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 6.9 dB, against 7.7 dB on the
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
recombination pairs  3.06   39
first-stage pairs    2.87   34
R_int                1.90   15
R_bi                 1.26   7
R_b                  0.97   4
R_out                0.53   1
first-stage tails    0.00   0
recombination tails  0.00   0
total                4.90   100
===================  =====  =====

1.15  Run time
--------------

The path check took 63 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.8 s each on average) and 56 thd runs (5.7 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 3.0 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

2  SG13G2 at 1.2 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

=================================  =============================
Item                               Value
=================================  =============================
First stage                        1.25 uA/um, 48.30 unit slices
Recombination stage                20 uA/um, 5.09 unit slices
R_int, centre and outermost slice  842 and 1515 ohm (taper -0.8)
R_out                              2401 ohm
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
tt       +19.6       +227.0          +327.0               +26.2      +71.2  +80.0  +45.9           +10.5
ss_cold  +19.6       +205.2          +305.2               +25.0      +72.9  +85.5  +47.6           +3.1
ss_hot   +20.5       +227.7          +327.7               +27.2      +60.7  +74.8  +45.7           +3.1
ff_cold  +19.7       +225.3          +325.3               +29.4      +70.4  +83.1  +45.8           +14.9
ff_hot   +20.0       +243.8          +343.8               +30.5      +66.3  +70.3  +43.7           +2.5
sf       +19.7       +225.9          +325.9               +25.2      +71.7  +80.1  +46.1           +8.6
fs       +19.6       +226.6          +326.6               +26.6      +71.1  +80.2  +45.6           +7.8
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       13.69   -4.36    0.163  1.26  0.86  2.99   6.49
ss_cold  15.29   -2.56    0.153  1.25  0.81  2.18   6.28
ss_hot   11.17   -6.91    0.164  1.27  1.18  3.78   6.52
ff_cold  14.82   -3.21    0.163  1.29  0.89  2.54   6.51
ff_hot   11.43   -6.87    0.172  1.30  1.01  4.45   6.75
sf       13.82   -4.27    0.163  1.25  0.85  2.98   6.46
fs       13.77   -4.26    0.163  1.27  0.87  2.97   6.52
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
loads                  326    drawn bodies
ladder strings         480    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  79829  stretch row 40000, margin -100%
=====================  =====  ===============================

2.6  Rounds on the schematic
----------------------------

The sizing ran 1 round in 501 s wall (``build/sg13g2/sizing.json``, written by ``python -m bohqa size``). Each round searches with the corrections of the rounds before it, runs the schematic at the three least predicted margins of every row and at codes 0 and 31 at ss_hot, ff_hot and ss_cold. Where the schematic gives less margin than the raw prediction at a point, the next round scales that row's figure at that corner by their ratio, each code taking the ratio of the nearest code run, and the corrections column gives these ratios by corner, row and code. A design is accepted when every row meets its limit at every point run, THD and bandwidth with 5% of their limit to spare. The design of each round below gives the density and multiplier of each stage, R_int of the centre slice and R_out in ohm and the taper, the least schematic margin is in percent of the limit after the share to spare, and the time is that of the search and the schematic in seconds.

=====  ==================================  ===========  ====  ============================  ======  ========
Round  Design                              Corrections  Runs  Least schematic margin        Result  Time
=====  ==================================  ===========  ====  ============================  ======  ========
1      1.25/48.3, 842, 20/5.1, 2401, -0.8  none         26    gain_range ss_cold 31, +12.2  passed  484 + 13
=====  ==================================  ===========  ====  ============================  ======  ========

2.7  Least schematic margin of every row
----------------------------------------

The table below gives, for the design of the last round, each row's least margin on the schematic in percent of its limit after the share to spare (gain_monotonic in designed steps), with its corner and code, its schematic and raw predicted figure, and the count of points at which the row was judged (``build/sg13g2/sizing.json``).

==============  ======  =======  ====  =========  =========  ======
Row             Margin  Corner   Code  Schematic  Predicted  Points
==============  ======  =======  ====  =========  =========  ======
gain_range      +12.2   ss_cold  31    17.96      19.14      5
gain_monotonic  +203.3  ss_cold  0     0.1016     0.1526     6
bandwidth       +14.2   ss_cold  2     1.192      1.252      18
thd             +23.3   ss_hot   0     2.151      0.7927     8
noise           +70.2   ff_hot   0     4.464      4.453      7
==============  ======  =======  ====  =========  =========  ======

2.8  Rows each variable moves
-----------------------------

The search holds the ladder room as a constraint, because only the first-stage density and the ladder ratio move it, and raises the least margin of the other rows, each next least row weighted by 0.1 of the one before. The table below gives the shift of each row's least margin, in points of percent, when each variable of the accepted design moves by 0.05 (its log for sizes, its value for the taper) (``build/sg13g2/sizing.json``).

===========  ===============================================================================
Variable     Rows moved
===========  ===============================================================================
multiplier1  gain_range -0.38, bandwidth -0.09, supply_current -0.79, thd +3.67, noise +0.71
r_int        gain_range -0.23, bandwidth -3.42, thd +3.56, noise +0.86
multiplier2  bandwidth +0.07, supply_current -1.33, thd -0.10, noise +0.33
r_out        bandwidth -0.68, thd +0.32
taper        gain_range -0.54, bandwidth +1.35, thd +2.29, noise -0.32
===========  ===============================================================================

2.9  R_int taper
----------------

R_int of slice i is R_int·(1 - t·|i|/7), so a positive taper t lowers the gain of the outer slices and a negative one raises it. The sizing tries each taper below on the design of its last round, scored at every code as the search scores a design, and keeps the best, the one that spreads the QA model's gain steps least on a tie. The table gives the greatest spread of the steps over the corners (largest step less least step) in dB, the least gain range in dB, the least accepted THD margin and the least accepted margin in percent (``build/sg13g2/sizing.json``). The chosen taper is -0.8.

=====  ===========  ===========  ==========  ==========================
Taper  Step spread  Least range  THD margin  Least margin
=====  ===========  ===========  ==========  ==========================
-1.0   1.123        19.44        +47.6       +2.5 (ladder_span, ff_hot)
-0.9   1.113        19.29        +51.5       +2.5 (ladder_span, ff_hot)
-0.8   1.101        19.14        +55.7       +2.5 (ladder_span, ff_hot)
-0.7   1.089        18.96        +60.3       +2.5 (ladder_span, ff_hot)
-0.6   1.075        18.77        +63.1       +2.5 (ladder_span, ff_hot)
-0.5   1.060        18.57        +60.8       +2.5 (ladder_span, ff_hot)
-0.4   1.044        18.36        +58.3       +2.5 (ladder_span, ff_hot)
-0.3   1.026        18.11        +55.2       +2.5 (ladder_span, ff_hot)
-0.2   1.006        17.85        +51.7       +2.5 (ladder_span, ff_hot)
-0.1   0.985        17.57        +47.5       +2.5 (ladder_span, ff_hot)
+0.0   0.961        17.26        +42.6       +2.5 (ladder_span, ff_hot)
+0.1   0.935        16.93        +36.7       +2.5 (ladder_span, ff_hot)
+0.2   0.906        16.58        +29.5       +2.5 (ladder_span, ff_hot)
+0.3   0.873        16.19        +20.7       +1.2 (gain_range, ff_hot)
=====  ===========  ===========  ==========  ==========================

2.10  Prediction against the schematic
--------------------------------------

The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes 0, 1, 2, 4, 8, 16, 24, 31, on the schematic of the sized path with the kit's devices, resistors and MIM capacitors, from ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``). The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie within 20% of the schematic and gives the largest difference of each figure, as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in tests/cases/misses.csv.

=========  ==========  =======  ==============
Figure     Within      Largest  At
=========  ==========  =======  ==============
gain       224 of 224  -13.5%   ss_hot code 0
bandwidth  224 of 224  -17.8%   ff_hot code 31
noise      224 of 224  +11.9%   ss_hot code 0
=========  ==========  =======  ==============

2.11  Every code at ff_hot
--------------------------

The table below gives every code at ff_hot, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  =====  =====  ====  =====  ====  ====  =====  =====
Code  Gain   Sch    BW    Sch    Peak  Sch   Noise  Sch
====  =====  =====  ====  =====  ====  ====  =====  =====
0     11.43  10.93  1.30  1.37   0.02  0.02  4.45   4.46
1     11.33  10.81  1.31  1.37   0.02  0.02  4.50   4.52
2     10.98  10.45  1.33  1.38   0.02  0.02  4.68   4.71
3     10.39  9.86   1.36  1.41   0.02  0.02  4.98   5.02
4     9.59   9.04   1.43  1.47   0.02  0.02  5.42   5.50
5     8.63   8.05   1.54  1.57   0.02  0.02  5.99   6.12
6     7.57   6.96   1.69  1.72   0.02  0.02  6.69   6.88
7     6.49   5.84   1.88  1.93   0.02  0.03  7.47   7.75
8     5.42   4.74   2.11  2.18   0.09  0.03  8.33   8.70
9     4.40   3.70   2.36  2.47   0.27  0.15  9.23   9.68
10    3.45   2.74   2.62  2.78   0.51  0.37  10.15  10.68
11    2.57   1.85   2.90  3.11   0.77  0.65  11.08  11.69
12    1.76   1.04   3.18  3.45   1.04  0.96  12.03  12.69
13    1.01   0.29   3.45  3.80   1.28  1.26  12.98  13.68
14    0.32   -0.39  3.73  4.16   1.50  1.56  13.93  14.65
15    -0.32  -1.03  4.01  4.52   1.69  1.84  14.88  15.62
16    -0.91  -1.62  4.29  4.89   1.86  2.11  15.84  16.57
17    -1.47  -2.16  4.57  5.26   2.00  2.34  16.80  17.52
18    -1.99  -2.68  4.86  5.64   2.12  2.56  17.77  18.46
19    -2.48  -3.16  5.14  6.01   2.22  2.75  18.75  19.41
20    -2.94  -3.61  5.43  6.39   2.30  2.91  19.74  20.35
21    -3.37  -4.04  5.72  6.78   2.37  3.05  20.72  21.30
22    -3.79  -4.44  6.02  7.16   2.43  3.17  21.72  22.26
23    -4.19  -4.83  6.33  7.54   2.48  3.28  22.74  23.22
24    -4.57  -5.20  6.63  7.93   2.51  3.36  23.78  24.19
25    -4.94  -5.55  6.94  8.32   2.52  3.43  24.84  25.18
26    -5.29  -5.89  7.24  8.71   2.53  3.49  25.91  26.17
27    -5.63  -6.21  7.56  9.11   2.53  3.54  27.00  27.18
28    -5.95  -6.52  7.88  9.51   2.54  3.57  28.10  28.20
29    -6.27  -6.82  8.19  9.92   2.53  3.61  29.22  29.24
30    -6.58  -7.12  8.52  10.34  2.53  3.63  30.37  30.29
31    -6.87  -7.40  8.84  10.76  2.53  3.65  31.53  31.36
====  =====  =====  ====  =====  ====  ====  =====  =====

2.12  THD
---------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     0.48 / 0.56  0.60 / 0.83  0.53 / 0.97  0.51 / 0.97  0.53 / 1.61  0.79 / 2.15  0.52 / 0.97
1     0.49 / 0.58  0.60 / 0.84  0.54 / 0.98  0.52 / 0.98  0.55 / 1.62  0.81 / 2.16  0.54 / 0.99
2     0.52 / 0.61  0.62 / 0.86  0.57 / 1.01  0.55 / 1.01  0.59 / 1.65  0.83 / 2.19  0.57 / 1.01
4     0.52 / 0.68  0.56 / 0.88  0.55 / 1.05  0.54 / 1.05  0.63 / 1.73  0.79 / 2.22  0.55 / 1.06
8     0.07 / 0.18  0.05 / 0.38  0.04 / 0.64  0.04 / 0.62  0.04 / 1.33  0.03 / 1.79  0.04 / 0.63
16    0.69 / 0.55  0.79 / 0.55  0.70 / 0.28  0.68 / 0.28  0.69 / 0.83  0.88 / 1.33  0.70 / 0.28
24    0.85 / 0.75  0.99 / 0.91  0.86 / 0.64  0.84 / 0.63  0.81 / 0.88  1.04 / 1.58  0.86 / 0.65
31    0.89 / 0.88  1.01 / 1.08  0.85 / 0.83  0.84 / 0.81  0.79 / 1.17  1.18 / 1.75  0.85 / 0.82
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

2.13  Peaking
-------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_hot for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          2.53     8.84   1.86     4.29   1.305
tail nodes at 50%           0.78     8.38   0.39     3.64   1.305
tail nodes at 0%            0.19     7.77   0.02     2.41   1.305
no first-stage C_gd         6.05     6.07   3.95     4.58   1.392
first-stage C_gs to ground  0.02     7.82   0.02     3.06   1.305
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 2.5 to 0.2 dB, and without the first stage's C_gd
it grows to 6.0 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 0.0 dB, against 3.7 dB on the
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
recombination pairs  3.11   49
R_bi                 1.80   16
first-stage pairs    1.76   16
R_int                1.62   13
R_b                  0.99   5
R_out                0.47   1
recombination tails  0.00   0
first-stage tails    0.00   0
total                4.45   100
===================  =====  =====

2.15  Run time
--------------

The path check took 43 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.6 s each on average) and 56 thd runs (3.9 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 2.1 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

3  Bench time
=============

The block's ac and thd benches of both kits project to 5.1 minutes on 8 cores from the path checks above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
