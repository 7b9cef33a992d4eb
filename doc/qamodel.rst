.. ---------------------------------------------------------------------------
.. qamodel.rst   QA gain model against a slice array (written by python -m bohqa qamodel-datasheet)
.. ---------------------------------------------------------------------------

=====================================
QA Gain Model against a Slice Array
=====================================

The QA model sums 15 slice transfers, each shifted by its offset and scaled by its own gain, and gives
the small-signal gain against the ladder step dV. Here it is fed only from the slice tables of each corner (the
transfer of one unit slice at 10 uA/um, sampled over a fine and a coarse sweep) and set against a bench
of 15 such slices drawn by the netlist writer, whose outputs sum into one shared load and whose gates take the
offsets +i·dV/2 and -i·dV/2 from sources in the bench. The bench sweeps dV from 0 to 1.5 V_R in 31
points at tt, ss_cold and ff_hot on both kits, and the check passes when the model is within 1 dB at
every point. ``make qamodel`` runs the six checks, and this document is written from their output by
``python -m bohqa qamodel-datasheet``.

1  SKY130 at 1.8 V
==================

1.1  tt
-------

The table below gives every third step of ``python -m bohqa qamodel --kit sky130 --corner tt``, with V_R = 362.8 mV from the slice table. The worst difference is -0.156 dB at 1.50 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.2148     0.2148  -0.002
54.4     0.15      0.0935     0.0943  +0.075
108.8    0.30      0.0479     0.0481  +0.040
163.3    0.45      0.0324     0.0325  +0.028
217.7    0.60      0.0243     0.0243  +0.022
272.1    0.75      0.0194     0.0194  -0.020
326.5    0.90      0.0170     0.0168  -0.081
381.0    1.05      0.0159     0.0157  -0.124
435.4    1.20      0.0154     0.0152  -0.144
489.8    1.35      0.0152     0.0149  -0.154
544.2    1.50      0.0151     0.0148  -0.156
=======  ========  =========  ======  ===============

1.2  ss_cold
------------

The table below gives every third step of ``python -m bohqa qamodel --kit sky130 --corner ss_cold``, with V_R = 317.4 mV from the slice table. The worst difference is -0.148 dB at 1.45 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.2443     0.2442  -0.002
47.6     0.15      0.1062     0.1070  +0.071
95.2     0.30      0.0543     0.0545  +0.037
142.8    0.45      0.0367     0.0368  +0.025
190.4    0.60      0.0276     0.0277  +0.020
238.0    0.75      0.0220     0.0220  -0.016
285.6    0.90      0.0191     0.0190  -0.080
333.2    1.05      0.0179     0.0177  -0.122
380.8    1.20      0.0174     0.0171  -0.140
428.5    1.35      0.0172     0.0169  -0.147
476.1    1.50      0.0171     0.0168  -0.148
=======  ========  =========  ======  ===============

1.3  ff_hot
-----------

The table below gives every third step of ``python -m bohqa qamodel --kit sky130 --corner ff_hot``, with V_R = 408.3 mV from the slice table. The worst difference is -0.160 dB at 1.45 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.1917     0.1916  -0.001
61.2     0.15      0.0834     0.0841  +0.080
122.5    0.30      0.0429     0.0431  +0.045
183.7    0.45      0.0289     0.0290  +0.030
245.0    0.60      0.0219     0.0219  +0.016
306.2    0.75      0.0177     0.0177  -0.016
367.5    0.90      0.0155     0.0154  -0.070
428.7    1.05      0.0144     0.0142  -0.117
490.0    1.20      0.0139     0.0137  -0.143
551.2    1.35      0.0136     0.0134  -0.157
612.5    1.50      0.0135     0.0132  -0.159
=======  ========  =========  ======  ===============

1.4  End points
---------------

The table below sets the simulated gain at dV = 0 against N·A and the simulated gain at the step nearest dV = V_R against A, where A is the peak transconductance of the slice table on the shared load. The gain at V_R stays above A because each clipped slice keeps a small residual gain.

=======  =========  ======  ===========  ======
Corner   Gain at 0  N·A     Gain at V_R  A
=======  =========  ======  ===========  ======
tt       0.2148     0.2148  0.0162       0.0143
ss_cold  0.2443     0.2442  0.0182       0.0163
ff_hot   0.1917     0.1916  0.0147       0.0128
=======  =========  ======  ===========  ======

2  SG13G2 at 1.2 V
==================

2.1  tt
-------

The table below gives every third step of ``python -m bohqa qamodel --kit sg13g2 --corner tt``, with V_R = 344.1 mV from the slice table. The worst difference is -0.144 dB at 1.15 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.2435     0.2434  -0.001
51.6     0.15      0.1043     0.1051  +0.067
103.2    0.30      0.0549     0.0550  +0.018
154.8    0.45      0.0374     0.0374  -0.003
206.4    0.60      0.0276     0.0276  +0.010
258.0    0.75      0.0217     0.0216  -0.048
309.6    0.90      0.0192     0.0190  -0.114
361.3    1.05      0.0183     0.0180  -0.140
412.9    1.20      0.0179     0.0176  -0.144
464.5    1.35      0.0176     0.0173  -0.140
516.1    1.50      0.0175     0.0172  -0.136
=======  ========  =========  ======  ===============

2.2  ss_cold
------------

The table below gives every third step of ``python -m bohqa qamodel --kit sg13g2 --corner ss_cold``, with V_R = 310.7 mV from the slice table. The worst difference is -0.154 dB at 1.10 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.2616     0.2616  -0.002
46.6     0.15      0.1115     0.1124  +0.069
93.2     0.30      0.0585     0.0586  +0.013
139.8    0.45      0.0399     0.0399  -0.006
186.4    0.60      0.0291     0.0291  +0.022
233.0    0.75      0.0227     0.0225  -0.053
279.6    0.90      0.0203     0.0200  -0.133
326.2    1.05      0.0195     0.0191  -0.153
372.8    1.20      0.0191     0.0188  -0.152
419.4    1.35      0.0189     0.0186  -0.148
466.0    1.50      0.0187     0.0184  -0.146
=======  ========  =========  ======  ===============

2.3  ff_hot
-----------

The table below gives every third step of ``python -m bohqa qamodel --kit sg13g2 --corner ff_hot``, with V_R = 390.3 mV from the slice table. The worst difference is -0.134 dB at 1.25 V_R.

=======  ========  =========  ======  ===============
dV (mV)  dV / V_R  Simulated  Model   Difference (dB)
=======  ========  =========  ======  ===============
0.0      0.00      0.2211     0.2210  -0.001
58.5     0.15      0.0956     0.0963  +0.064
117.1    0.30      0.0502     0.0503  +0.021
175.6    0.45      0.0342     0.0342  +0.001
234.2    0.60      0.0253     0.0253  +0.006
292.7    0.75      0.0201     0.0200  -0.041
351.3    0.90      0.0176     0.0174  -0.097
409.8    1.05      0.0167     0.0164  -0.125
468.4    1.20      0.0162     0.0160  -0.134
526.9    1.35      0.0160     0.0157  -0.133
585.4    1.50      0.0158     0.0156  -0.130
=======  ========  =========  ======  ===============

2.4  End points
---------------

The table below sets the simulated gain at dV = 0 against N·A and the simulated gain at the step nearest dV = V_R against A, where A is the peak transconductance of the slice table on the shared load. The gain at V_R stays above A because each clipped slice keeps a small residual gain.

=======  =========  ======  ===========  ======
Corner   Gain at 0  N·A     Gain at V_R  A
=======  =========  ======  ===========  ======
tt       0.2435     0.2434  0.0185       0.0162
ss_cold  0.2616     0.2616  0.0197       0.0174
ff_hot   0.2211     0.2210  0.0169       0.0147
=======  =========  ======  ===========  ======
