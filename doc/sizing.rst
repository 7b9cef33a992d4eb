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
corner, and the best pair is kept. The gain range and steps come from the QA model of the first stage with each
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

====================  ============================
Item                  Value
====================  ============================
First stage           2.5 uA/um, 22.16 unit slices
Recombination stage   5 uA/um, 4.20 unit slices
R_int (every slice)   1119 ohm
R_out                 2132 ohm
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
tt       +9.7        +204.1          +304.1               +37.3      +46.1  +64.5  +67.3           +15.9
ss_cold  +9.8        +200.4          +300.4               +24.2      +23.0  +74.0  +67.7           +7.2
ss_hot   +9.4        +208.1          +308.1               +7.3       +44.7  +58.8  +67.3           +7.2
ff_cold  +10.0       +199.2          +299.2               +81.0      +8.3   +68.6  +67.4           +19.7
ff_hot   +9.4        +223.6          +323.6               +54.0      +7.3   +47.5  +66.7           +5.9
sf       +9.7        +205.3          +305.3               +38.2      +45.5  +64.8  +67.3           +12.6
fs       +9.7        +202.9          +302.9               +36.4      +47.1  +63.9  +67.3           +11.5
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

1.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       9.91    -6.67    0.152  1.37  1.62  5.33   3.93
ss_cold  13.29   -3.11    0.150  1.24  2.31  3.91   3.88
ss_hot   10.53   -6.09    0.154  1.07  1.66  6.18   3.93
ff_cold  9.17    -7.31    0.150  1.81  2.75  4.71   3.92
ff_hot   5.69    -10.87   0.162  1.54  2.78  7.88   3.99
sf       9.95    -6.60    0.153  1.38  1.63  5.29   3.93
fs       9.80    -6.74    0.151  1.36  1.59  5.41   3.93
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
loads                  70     drawn bodies
ladder strings         259    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  39614  stretch row 40000, margin +1%
=====================  =====  =============================

1.6  Prediction against the schematic
-------------------------------------

The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes 0, 1, 2, 4, 8, 16, 24, 31, on the schematic of the sized path with the kit's devices, resistors and MIM capacitors, from ``make pathcheck`` (``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``). The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie within 20% of the schematic and gives the largest difference of each figure, as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in tests/cases/misses.csv.

=========  ==========  =======  ==============
Figure     Within      Largest  At
=========  ==========  =======  ==============
gain       224 of 224  -8.3%    ss_cold code 0
bandwidth  201 of 224  -41.6%   ff_hot code 31
noise      183 of 224  +30.6%   ss_cold code 0
=========  ==========  =======  ==============

1.7  Every code at ff_hot
-------------------------

The table below gives every code at ff_hot, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  ======  ======  ====  ======  ====  ====  =====  =====
Code  Gain    Sch     BW    Sch     Peak  Sch   Noise  Sch
====  ======  ======  ====  ======  ====  ====  =====  =====
0     5.69    5.83    1.54  1.74    0.04  0.05  7.88   6.55*
1     5.57    5.69    1.55  1.75    0.04  0.05  7.99   6.65*
2     5.19    5.29    1.58  1.77    0.04  0.05  8.32   6.96
3     4.60    4.65    1.64  1.82    0.04  0.05  8.87   7.48
4     3.84    3.84    1.75  1.90    0.04  0.05  9.63   8.21
5     2.96    2.91    1.90  2.03    0.04  0.05  10.57  9.11
6     2.03    1.93    2.10  2.20    0.04  0.05  11.65  10.16
7     1.09    0.96    2.36  2.44    0.04  0.05  12.82  11.31
8     0.19    0.02    2.65  2.73    0.12  0.05  14.06  12.53
9     -0.68   -0.86   2.95  3.07    0.33  0.05  15.31  13.79
10    -1.49   -1.69   3.26  3.44    0.63  0.06  16.58  15.07
11    -2.25   -2.45   3.57  3.83    0.98  0.13  17.84  16.35
12    -2.95   -3.17   3.86  4.24    1.35  0.30  19.07  17.63
13    -3.60   -3.83   4.14  4.66    1.73  0.51  20.26  18.89
14    -4.22   -4.45   4.43  5.09    2.11  0.76  21.46  20.14
15    -4.80   -5.03   4.69  5.52    2.49  1.03  22.64  21.37
16    -5.34   -5.57   4.96  5.95    2.85  1.30  23.79  22.58
17    -5.85   -6.08   5.21  6.40    3.21  1.58  24.91  23.77
18    -6.33   -6.56   5.45  6.85*   3.56  1.85  26.00  24.95
19    -6.78   -7.02   5.69  7.30*   3.89  2.12  27.07  26.10
20    -7.21   -7.45   5.91  7.76*   4.21  2.39  28.11  27.24
21    -7.62   -7.86   6.14  8.23*   4.52  2.65  29.14  28.36
22    -8.01   -8.25   6.35  8.71*   4.82  2.90  30.15  29.46
23    -8.38   -8.63   6.56  9.20*   5.11  3.15  31.13  30.55
24    -8.73   -8.98   6.76  9.70*   5.38  3.40  32.09  31.62
25    -9.07   -9.33   6.96  10.22*  5.65  3.63  33.04  32.67
26    -9.39   -9.66   7.15  10.75*  5.91  3.87  33.98  33.71
27    -9.71   -9.97   7.33  11.30*  6.14  4.09  34.92  34.73
28    -10.02  -10.28  7.51  11.87*  6.37  4.31  35.88  35.75
29    -10.31  -10.57  7.69  12.47*  6.60  4.52  36.82  36.74
30    -10.60  -10.86  7.87  13.09*  6.81  4.73  37.76  37.73
31    -10.87  -11.13  8.03  13.75*  7.00  4.94  38.71  38.70
====  ======  ======  ====  ======  ====  ====  =====  =====

1.8  THD
--------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     2.73 / 1.81  2.78 / 2.22  1.52 / 1.03  1.55 / 1.03  0.98 / 0.56  0.94 / 0.66  1.52 / 1.03
1     2.74 / 1.82  2.77 / 2.22  1.52 / 1.03  1.55 / 1.03  0.98 / 0.56  0.95 / 0.66  1.52 / 1.03
2     2.75 / 1.85  2.72 / 2.20  1.53 / 1.05  1.55 / 1.05  0.98 / 0.57  0.95 / 0.67  1.52 / 1.05
4     2.67 / 1.81  2.48 / 2.00  1.47 / 1.02  1.49 / 1.01  0.98 / 0.57  0.90 / 0.64  1.47 / 1.01
8     2.03 / 1.13  1.72 / 1.15  1.21 / 0.65  1.24 / 0.66  1.03 / 0.49  0.80 / 0.45  1.22 / 0.65
16    1.63 / 0.51  1.22 / 0.36  1.45 / 0.64  1.50 / 0.67  1.84 / 0.97  1.27 / 0.71  1.48 / 0.65
24    1.58 / 0.42  1.16 / 0.25  1.58 / 0.69  1.62 / 0.74  2.25 / 1.32  1.56 / 0.93  1.61 / 0.72
31    1.57 / 0.38  1.15 / 0.47  1.59 / 0.68  1.63 / 0.74  2.31 / 1.36  1.66 / 1.02  1.62 / 0.71
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

1.9  Peaking
------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_hot for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sky130 --sizing build/sky130/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          7.00     8.03   2.85     4.96   1.540
tail nodes at 50%           5.11     7.44   1.49     4.43   1.540
tail nodes at 0%            2.12     5.85   0.06     3.25   1.540
no first-stage C_gd         7.65     8.71   3.22     5.38   1.552
first-stage C_gs to ground  3.33     7.31   0.16     3.99   1.540
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 7.0 to 2.1 dB, and without the first stage's C_gd
it grows to 7.6 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 3.3 dB, against 4.9 dB on the
schematic, so the split of the gate capacitance sets the model's peaking as much as the tail node does. Halving the tail-node capacitance would need a shorter or narrower
tail, and the tails are 1 um long at low density because a tail that gives way as the tail node rises with the
input leaves the clipped slices more residual gain (T-6 of doc/design_review.rst), which costs the gain range at
code 31. The peaking raises the bandwidth of the low-gain codes far above the bandwidth row, which code 0 sets, so
no binding row gains from reducing it.

1.10  Noise
-----------

The table below splits the code-0 input noise of the nodal model at ff_hot, the corner of the greatest predicted noise, by source, each averaged over linear frequency as the total is, in nV/rtHz and in percent of the total power.

===================  =====  =====
Source               Noise  Share
===================  =====  =====
recombination pairs  6.67   72
R_bi                 2.22   8
first-stage pairs    2.05   7
R_int                2.02   7
R_out                1.88   6
R_b                  0.95   1
recombination tails  0.00   0
first-stage tails    0.00   0
total                7.88   100
===================  =====  =====

1.11  Run time
--------------

The path check took 50 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.5 s each on average) and 56 thd runs (5.1 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 2.6 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

2  SG13G2 at 1.2 V
==================

``python -m bohqa size`` finds a design that meets every row at every corner, and the figures below come from its ``sizing.json``.

2.1  Chosen values
------------------

The table below gives the design that the search chose.

====================  =============================
Item                  Value
====================  =============================
First stage           1.25 uA/um, 24.83 unit slices
Recombination stage   10 uA/um, 9.08 unit slices
R_int (every slice)   1017 ohm
R_out                 3088 ohm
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
tt       +9.3        +222.8          +322.8               +13.8      +18.8  +69.2  +55.7           +10.5
ss_cold  +10.0       +209.4          +309.4               +11.0      +27.0  +78.6  +57.1           +3.1
ss_hot   +9.5        +220.5          +320.5               +13.8      +4.1   +61.1  +55.6           +3.1
ff_cold  +9.6        +223.3          +323.3               +17.0      +18.0  +73.9  +55.6           +14.9
ff_hot   +8.7        +231.0          +331.0               +17.8      +2.9   +52.0  +54.0           +2.5
sf       +9.3        +221.7          +321.7               +12.7      +21.4  +69.3  +55.9           +8.6
fs       +9.3        +222.9          +322.9               +14.2      +18.7  +69.6  +55.5           +7.8
=======  ==========  ==============  ===================  =========  =====  =====  ==============  ===========

2.3  Predictions
----------------

The table below gives the predicted figures, with the nodal model's gain in dB at codes 0 and 31, the QA model's least step in dB, the least bandwidth in GHz and the greatest THD in percent over the codes, the code-0 noise in nV/rtHz and the supply current in mA with the budgets of the undrawn cells.

=======  ======  =======  =====  ====  ====  =====  ======
Corner   Gain 0  Gain 31  Step   BW    THD   Noise  Supply
=======  ======  =======  =====  ====  ====  =====  ======
tt       9.03    -7.83    0.161  1.14  2.44  4.62   5.31
ss_cold  11.24   -5.66    0.155  1.11  2.19  3.21   5.14
ss_hot   7.26    -9.51    0.160  1.14  2.88  5.84   5.33
ff_cold  9.86    -7.04    0.162  1.17  2.46  3.92   5.32
ff_hot   6.44    -10.37   0.166  1.18  2.91  7.19   5.52
sf       9.15    -7.74    0.161  1.13  2.36  4.61   5.29
fs       9.13    -7.73    0.161  1.14  2.44  4.57   5.33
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
loads                  290    drawn bodies
ladder strings         480    drawn bodies
slices                 6000   budget of the plan
ladders and dac        3000   budget of the plan
bias vcm routing       6000   budget of the plan
total                  79794  stretch row 40000, margin -99%
=====================  =====  ==============================

2.6  Prediction against the schematic
-------------------------------------

The path check runs the ac bench with ``.noise`` at every code and corner and the thd bench at codes 0, 1, 2, 4, 8, 16, 24, 31, on the schematic of the sized path with the kit's devices, resistors and MIM capacitors, from ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``). The bench drives the ladder taps, gate levels and tail references with sources, because the DACs, ladders and bias core are not drawn yet, and it adds the reserve as capacitors. The table below counts the raw predictions of sizing.json that lie within 20% of the schematic and gives the largest difference of each figure, as the prediction's ratio to the schematic less one (the gain's in amplitude). Each miss stands in tests/cases/misses.csv.

=========  ==========  =======  ===============
Figure     Within      Largest  At
=========  ==========  =======  ===============
gain       224 of 224  +12.1%   ff_cold code 14
bandwidth  221 of 224  -21.0%   ff_hot code 31
noise      224 of 224  +9.7%    ss_hot code 0
=========  ==========  =======  ===============

2.7  Every code at ff_hot
-------------------------

The table below gives every code at ff_hot, the corner of the largest difference, from the same run: the 10 MHz gain in dB, the bandwidth in GHz, the peaking above the 10 MHz gain in dB and the input noise in nV/rtHz averaged over 1 MHz to 1 GHz, each as model then schematic. A star marks a figure outside the tolerance.

====  ======  ======  ====  =====  ====  ====  =====  =====
Code  Gain    Sch     BW    Sch    Peak  Sch   Noise  Sch
====  ======  ======  ====  =====  ====  ====  =====  =====
0     6.44    5.84    1.18  1.26   0.02  0.02  7.19   7.22
1     6.31    5.70    1.18  1.27   0.02  0.02  7.29   7.33
2     5.91    5.27    1.21  1.29   0.02  0.02  7.61   7.68
3     5.27    4.60    1.25  1.32   0.02  0.02  8.15   8.27
4     4.44    3.74    1.31  1.38   0.02  0.02  8.90   9.09
5     3.50    2.75    1.41  1.48   0.02  0.03  9.84   10.12
6     2.50    1.72    1.53  1.60   0.02  0.03  10.93  11.32
7     1.51    0.70    1.70  1.77   0.02  0.03  12.11  12.63
8     0.56    -0.27   1.88  1.97   0.02  0.03  13.35  14.00
9     -0.33   -1.17   2.10  2.20   0.06  0.03  14.62  15.40
10    -1.15   -2.01   2.32  2.45   0.18  0.04  15.89  16.81
11    -1.91   -2.78   2.55  2.73   0.36  0.14  17.16  18.21
12    -2.62   -3.49   2.80  3.02   0.57  0.30  18.43  19.59
13    -3.28   -4.14   3.04  3.32   0.80  0.50  19.69  20.95
14    -3.89   -4.75   3.29  3.64   1.02  0.72  20.93  22.29
15    -4.45   -5.31   3.54  3.96   1.23  0.95  22.16  23.61
16    -4.98   -5.84   3.79  4.29   1.43  1.18  23.37  24.91
17    -5.48   -6.33   4.05  4.63   1.61  1.41  24.59  26.19
18    -5.94   -6.80   4.30  4.98   1.77  1.63  25.82  27.45
19    -6.38   -7.23   4.56  5.33   1.91  1.84  27.04  28.70
20    -6.80   -7.65   4.81  5.68   2.02  2.05  28.26  29.94
21    -7.19   -8.04   5.06  6.04   2.12  2.23  29.48  31.17
22    -7.57   -8.42   5.32  6.40   2.21  2.41  30.73  32.40
23    -7.93   -8.77   5.59  6.77   2.28  2.56  31.98  33.63
24    -8.28   -9.12   5.86  7.14   2.34  2.70  33.25  34.86
25    -8.61   -9.44   6.13  7.52   2.38  2.83  34.53  36.09
26    -8.94   -9.76   6.41  7.90   2.43  2.94  35.81  37.34
27    -9.24   -10.06  6.69  8.30   2.46  3.03  37.09  38.59
28    -9.54   -10.35  6.98  8.70   2.49  3.11  38.39  39.85
29    -9.83   -10.63  7.27  9.11*  2.51  3.17  39.68  41.13
30    -10.11  -10.91  7.56  9.52*  2.53  3.23  40.98  42.41
31    -10.37  -11.17  7.86  9.95*  2.54  3.28  42.29  43.71
====  ======  ======  ====  =====  ====  ====  =====  =====

2.8  THD
--------

The table below gives the THD in percent at each code of the thd bench, as model / schematic, from the same run. The model drives each first-stage gate by its charge, so that a gate whose slice clips loses its Miller load and takes more of the input, and it takes the recombination stage from the slice tables. The requirements hold only gain, bandwidth and noise to the 20%, so THD is printed without a tolerance, and the schematic's figure alone is judged against the limit.

====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
Code  ff_cold      ff_hot       fs           sf           ss_cold      ss_hot       tt
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========
0     2.41 / 2.23  2.91 / 2.91  2.41 / 2.16  2.32 / 2.16  2.09 / 2.04  2.87 / 3.02  2.41 / 2.19
1     2.43 / 2.26  2.91 / 2.92  2.43 / 2.18  2.34 / 2.19  2.12 / 2.06  2.88 / 3.03  2.43 / 2.21
2     2.46 / 2.32  2.87 / 2.92  2.44 / 2.22  2.36 / 2.22  2.18 / 2.13  2.87 / 3.05  2.44 / 2.25
4     2.26 / 2.20  2.53 / 2.59  2.22 / 2.09  2.15 / 2.09  2.07 / 2.11  2.59 / 2.88  2.22 / 2.11
8     1.00 / 0.86  1.22 / 1.23  1.01 / 0.95  0.96 / 0.94  0.89 / 1.10  1.26 / 1.78  1.00 / 0.96
16    0.17 / 0.30  0.22 / 0.44  0.19 / 0.15  0.19 / 0.15  0.19 / 0.44  0.28 / 1.02  0.19 / 0.15
24    0.17 / 0.47  0.21 / 1.41  0.22 / 0.51  0.21 / 0.51  0.25 / 0.45  0.31 / 1.52  0.22 / 0.53
31    0.23 / 0.66  0.31 / 2.21  0.32 / 1.19  0.32 / 1.18  0.35 / 0.68  0.34 / 2.25  0.33 / 1.21
====  ===========  ===========  ===========  ===========  ===========  ===========  ===========

2.9  Peaking
------------

The low-gain codes peak above their 10 MHz gain. The table below gives the nodal model at ff_hot for code 31 and code 16 (peaking in dB and bandwidth in GHz) and the code-0 bandwidth in GHz, with the capacitance from each first-stage tail node to ground (the tail's drain and the pair's source junctions) scaled, and with the first stage's C_gd left out, from ``bohqa.percode.peaking_study`` on the sizing and tables of ``make pathcheck`` (``python -m bohqa path-check --kit sg13g2 --sizing build/sg13g2/sizing.json``).

==========================  =======  =====  =======  =====  =====
First stage                 Peak 31  BW 31  Peak 16  BW 16  BW 0
==========================  =======  =====  =======  =====  =====
tail nodes at 100%          2.54     7.86   1.43     3.79   1.178
tail nodes at 50%           0.56     7.30   0.14     3.12   1.178
tail nodes at 0%            0.02     6.34   0.02     1.93   1.178
no first-stage C_gd         5.22     5.40   2.87     3.88   1.190
first-stage C_gs to ground  0.02     6.66   0.02     2.53   1.178
==========================  =======  =====  =======  =====  =====

A clipped slice's first-stage tail node carries the capacitance of its 1 um tail and of the pair's
source junctions. Above g_m/(2 pi C) of the conducting device that capacitance holds the tail node still, so the
conducting device drives its middle node again and the clipped slices add gain that rises with frequency. Without
that capacitance the peaking of code 31 falls from 2.5 to 0.0 dB, and without the first stage's C_gd
it grows to 5.2 dB, because the gate-drain feed-through is against the gain path. The tables hold no C_gb
apart from C_gs, so the model puts all of C_gg less C_gd of each first-stage device between its gate and the tail
node. With that capacitance to ground instead the peaking reads 0.0 dB, against 3.3 dB on the
schematic, so the split of the gate capacitance sets the model's peaking as much as the tail node does. Halving the tail-node capacitance would need a shorter or narrower
tail, and the tails are 1 um long at low density because a tail that gives way as the tail node rises with the
input leaves the clipped slices more residual gain (T-6 of doc/design_review.rst), which costs the gain range at
code 31. The peaking raises the bandwidth of the low-gain codes far above the bandwidth row, which code 0 sets, so
no binding row gains from reducing it.

2.10  Noise
-----------

The table below splits the code-0 input noise of the nodal model at ff_hot, the corner of the greatest predicted noise, by source, each averaged over linear frequency as the total is, in nV/rtHz and in percent of the total power.

===================  =====  =====
Source               Noise  Share
===================  =====  =====
recombination pairs  5.06   49
R_bi                 3.30   21
R_int                3.03   18
first-stage pairs    2.15   9
R_b                  0.97   2
R_out                0.68   1
recombination tails  0.00   0
first-stage tails    0.00   0
total                7.19   100
===================  =====  =====

2.11  Run time
--------------

The path check took 43 s of wall time on 8 workers, one ngspice thread each, for 224 ac runs with ``.noise`` (0.5 s each on average) and 56 thd runs (4.0 s each). The block's ac and thd benches take every code at every corner, 224 runs of each, which at these times project to 2.1 minutes on 8 cores before the bias core, ladders and extraction add to the deck.

3  Bench time
=============

The block's ac and thd benches of both kits project to 4.7 minutes on 8 cores from the path checks above, within half of the 60-minute CI limit. Extraction will add to it, and the per-bench budget is measured again on the extracted block.
