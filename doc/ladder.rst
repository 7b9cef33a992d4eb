.. ---------------------------------------------------------------------------
.. ladder.rst   Ladder window and span (written by python -m bohqa ladder-datasheet)
.. ---------------------------------------------------------------------------

==========================
Ladder Window and Span
==========================

The code sets the ladder current, so dV grows in equal steps up to dV_31 at code 31, and with the DAC
unit current following a replica of V_R the ratio dV_31/V_R is the same at every corner. That ratio must give the
specified gain range at code 31 and a least step of 0.05 dB between neighbouring codes at every corner. Each
window below comes from the QA model of 15 equal first-stage slices, with the slice transfer of the slice tables
of each corner, so the recombination stage is taken as linear. The least ratio gives the range and the greatest
keeps the least step. At code 31 each ladder's taps spread over (N-1)/2 dV_31, which must fit in the supply less
0.15 V for the DAC string source and 0.04 V for the servo. The margin below is that room less the span,
at the least common ratio, so a skewed ladder with the whole margin can be placed where the headroom windows allow.
This document is written from the slice tables by ``python -m bohqa ladder-datasheet``. The sizing chooses the
density, the ratio and each ladder's skew, and moves each corner's centre tap inside its tail's headroom window,
so its margins (doc/sizing.rst) differ from the fixed-centre figures here.

1  SKY130 at 1.8 V, gain range of 16 dB
=======================================

1.1  First stage at 1.25 uA/um
------------------------------

Every corner takes dV_31/V_R from 0.426 (set by ff_hot) to 1.343 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.426. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       239  0.423        1.404           711   +899
ss_cold  207  0.422        1.343           617   +813
ss_hot   280  0.425        1.412           835   +595
ff_cold  198  0.421        1.377           590   +1200
ff_hot   288  0.426        1.441           857   +933
sf       238  0.423        1.405           711   +899
fs       239  0.423        1.401           713   +897
=======  ===  ===========  ==============  ====  ======

1.2  First stage at 2.5 uA/um
-----------------------------

Every corner takes dV_31/V_R from 0.426 (set by ff_hot) to 1.297 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.426. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       261  0.424        1.341           778   +832
ss_cold  227  0.423        1.297           676   +754
ss_hot   304  0.426        1.361           906   +524
ff_cold  219  0.422        1.338           653   +1137
ff_hot   308  0.426        1.405           918   +872
sf       260  0.424        1.345           776   +834
fs       262  0.424        1.337           782   +828
=======  ===  ===========  ==============  ====  ======

1.3  First stage at 5 uA/um
---------------------------

Every corner takes dV_31/V_R from 0.427 (set by ff_hot) to 1.254 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.427. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       299  0.426        1.286           894   +716
ss_cold  260  0.424        1.254           776   +654
ss_hot   345  0.427        1.300           1032  +398
ff_cold  255  0.424        1.260           761   +1029
ff_hot   345  0.427        1.338           1031  +759
sf       297  0.426        1.288           889   +721
fs       301  0.426        1.282           901   +709
=======  ===  ===========  ==============  ====  ======

1.4  First stage at 10 uA/um
----------------------------

Every corner takes dV_31/V_R from 0.430 (set by ff_hot) to 1.188 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.430. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       363  0.428        1.217           1092  +518
ss_cold  317  0.427        1.188           955   +475
ss_hot   418  0.429        1.230           1257  +173
ff_cold  313  0.427        1.202           942   +848
ff_hot   408  0.430        1.293           1228  +562
sf       360  0.428        1.218           1084  +526
fs       367  0.429        1.217           1103  +507
=======  ===  ===========  ==============  ====  ======

1.5  First stage at 20 uA/um
----------------------------

Every corner takes dV_31/V_R from 0.433 (set by ff_hot) to 1.115 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.433. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       472  0.432        1.149           1431  +179
ss_cold  421  0.429        1.115           1276  +154
ss_hot   546  0.432        1.124           1655  -225
ff_cold  409  0.430        1.149           1242  +548
ff_hot   516  0.433        1.197           1566  +224
sf       469  0.432        1.151           1422  +188
fs       477  0.431        1.151           1447  +163
=======  ===  ===========  ==============  ====  ======

2  SG13G2 at 1.2 V, gain range of 16 dB
=======================================

2.1  First stage at 1.25 uA/um
------------------------------

Every corner takes dV_31/V_R from 0.428 (set by ff_hot) to 1.272 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.428. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       198  0.422        1.337           594   +416
ss_cold  164  0.416        1.272           492   +398
ss_hot   229  0.425        1.327           687   +203
ff_cold  177  0.418        1.348           532   +598
ff_hot   241  0.428        1.386           723   +407
sf       197  0.422        1.335           591   +419
fs       197  0.422        1.336           590   +420
=======  ===  ===========  ==============  ====  ======

2.2  First stage at 2.5 uA/um
-----------------------------

Every corner takes dV_31/V_R from 0.432 (set by ff_hot) to 1.200 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.432. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       230  0.427        1.267           695   +315
ss_cold  196  0.422        1.200           593   +297
ss_hot   262  0.427        1.276           793   +97
ff_cold  209  0.425        1.267           631   +499
ff_hot   272  0.432        1.319           823   +307
sf       229  0.427        1.265           692   +318
fs       229  0.427        1.267           692   +318
=======  ===  ===========  ==============  ====  ======

2.3  First stage at 5 uA/um
---------------------------

Every corner takes dV_31/V_R from 0.436 (set by ff_hot) to 1.129 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.436. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       277  0.433        1.200           846   +164
ss_cold  243  0.428        1.129           742   +148
ss_hot   313  0.429        1.207           955   -65
ff_cold  254  0.434        1.210           775   +355
ff_hot   321  0.436        1.249           978   +152
sf       275  0.433        1.192           839   +171
fs       276  0.432        1.195           843   +167
=======  ===  ===========  ==============  ====  ======

2.4  First stage at 10 uA/um
----------------------------

Every corner takes dV_31/V_R from 0.441 (set by ff_cold) to 1.069 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.441. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       344  0.436        1.137           1061  -51
ss_cold  311  0.432        1.069           958   -68
ss_hot   388  0.432        1.143           1196  -306
ff_cold  317  0.441        1.136           979   +151
ff_hot   390  0.439        1.188           1204  -74
sf       341  0.436        1.135           1052  -42
fs       344  0.436        1.135           1060  -50
=======  ===  ===========  ==============  ====  ======

2.5  First stage at 20 uA/um
----------------------------

Every corner takes dV_31/V_R from 0.444 (set by ff_cold) to 1.025 (set by ss_cold). The table below gives each corner's window and the span and its margin at 0.444. V_R and the spans are in mV.

=======  ===  ===========  ==============  ====  ======
Corner   V_R  Least ratio  Greatest ratio  Span  Margin
=======  ===  ===========  ==============  ====  ======
tt       442  0.438        1.078           1373  -363
ss_cold  410  0.435        1.025           1273  -383
ss_hot   505  0.433        1.112           1568  -678
ff_cold  408  0.444        1.079           1267  -137
ff_hot   491  0.440        1.125           1527  -397
sf       438  0.437        1.077           1360  -350
fs       442  0.438        1.075           1374  -364
=======  ===  ===========  ==============  ====  ======
