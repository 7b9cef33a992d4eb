.. ---------------------------------------------------------------------------
.. tables.rst   Kit tables per corner (written by python -m bohqa tables-datasheet)
.. ---------------------------------------------------------------------------

==========================
Kit Tables per Corner
==========================

The sizing step takes every kit number from these tables. Each kit and corner has one ngspice run,
``python -m bohqa tables --kit KIT --corner CORNER``, which loads the same model files, corner sections and
resistor and capacitor settings as the sign-off runs and runs every sweep of the corner in its control block.
``make tables`` runs all 14 in parallel, and this document is written from their output by
``python -m bohqa tables-datasheet``. Every figure below comes from those runs.


1  SKY130 at 1.8 V
==================

1.1  Devices
------------

The table below gives each core device at the least length (0.15 um), 8 um wide, at gm/ID = 10 /V and V_DS at half the corner's supply. I_D/W is in uA/um and f_T in GHz.

=======  ==========  ========  ===========  ==========  ========  ===========
Corner   NMOS I_D/W  NMOS f_T  NMOS gm/gds  PMOS I_D/W  PMOS f_T  PMOS gm/gds
=======  ==========  ========  ===========  ==========  ========  ===========
tt       21.34       27.62     18.1         4.06        6.04      8.2
ss_cold  26.60       33.31     19.9         5.85        8.42      10.3
ss_hot   13.87       18.37     20.5         2.27        3.62      10.7
ff_cold  33.41       41.96     16.3         5.88        8.33      6.2
ff_hot   19.43       25.15     17.7         2.00        3.15      6.3
sf       21.86       27.85     18.1         4.23        6.40      8.1
fs       21.40       27.46     18.1         3.75        5.59      8.3
=======  ==========  ========  ===========  ==========  ========  ===========

The run names every curve on which gm/ID rises again above its peak, and the lookup keeps to the falling part above the last rise. The rows below give the V_GS span of the rises and the largest rise per step, over every drain level and both table widths.

=======  =======================  ======  ===============  ==============  ========
Corner   Device                   L (um)  Bin              V_GS (V)        Rise (%)
=======  =======================  ======  ===============  ==============  ========
tt       sky130_fd_pr__pfet_01v8  0.15    pshort_model.32  0.250 to 0.650  2.9
tt       sky130_fd_pr__pfet_01v8  0.25    pshort_model.30  0.700 to 0.750  0.7
ss_cold  sky130_fd_pr__pfet_01v8  0.25    pshort_model.30  0.765 to 0.945  2.6
ss_cold  sky130_fd_pr__pfet_01v8  0.5     pshort_model.29  0.900 to 0.990  2.3
ss_cold  sky130_fd_pr__pfet_01v8  1       pshort_model.28  0.945 to 1.035  2.2
ss_hot   sky130_fd_pr__pfet_01v8  0.15    pshort_model.32  0.225 to 0.495  1.2
ff_cold  sky130_fd_pr__pfet_01v8  0.25    pshort_model.30  0.715 to 0.880  2.4
ff_cold  sky130_fd_pr__pfet_01v8  0.5     pshort_model.29  0.880 to 0.990  2.9
ff_cold  sky130_fd_pr__pfet_01v8  1       pshort_model.28  0.880 to 0.990  3.1
ff_hot   sky130_fd_pr__pfet_01v8  0.15    pshort_model.32  0.110 to 0.385  1.6
sf       sky130_fd_pr__pfet_01v8  0.15    pshort_model.32  0.300 to 0.750  2.9
sf       sky130_fd_pr__pfet_01v8  0.25    pshort_model.30  0.750 to 0.850  0.6
fs       sky130_fd_pr__pfet_01v8  0.15    pshort_model.32  0.150 to 0.550  3.0
fs       sky130_fd_pr__pfet_01v8  0.25    pshort_model.30  0.600 to 0.700  0.7
=======  =======================  ======  ===============  ==============  ========

1.2  Slice transfer
-------------------

The table below gives the first-stage slice at unit width (1 um NMOS and 2 um PMOS per side) at the budget density, where each NMOS pair device carries 10 uA per um of its width at zero input. V_R is the output span over the peak incremental gain, in mV. The peak slice transconductance is in uS per um of NMOS width, and the two tail currents together are in uA.

=======  =====  =======  =====
Corner   V_R    gm peak  Tails
=======  =====  =======  =====
tt       362.8  214.8    38.1
ss_cold  317.4  244.2    37.8
ss_hot   417.8  186.7    38.1
ff_cold  313.0  248.3    37.9
ff_hot   408.3  191.6    38.3
sf       360.2  216.5    38.1
fs       366.7  212.4    38.1
=======  =====  =======  =====

1.3  Pass gate
--------------

The table below gives the on-resistance in ohm of a pass gate of W_n = 10 um and W_p = 20 um at the least length, at the DC levels of the plan's ladder study.

=======  ======  =====  ======  ======  ======
Corner   0.45 V  0.6 V  0.75 V  0.9 V   1.05 V
=======  ======  =====  ======  ======  ======
tt       114     151    247     657     900
ss_cold  158     332    2.6 k   78.1 k  5.9 k
ss_hot   208     342    907     1.6 k   709
ff_cold  54      64     83      132     338
ff_hot   110     127    152     183     231
sf       106     137    212     504     1.3 k
fs       122     167    296     760     636
=======  ======  =====  ======  ======  ======

The greatest off leakage of either terminal at the hot fast corner is 7.23 pA, at ff_hot and a level of 0.00 V.

1.4  Passives
-------------

The table below gives the sheet resistance in ohm per square and the body capacitance in fF/um2 of each resistor 1.41 um wide, and the MIM capacitance in fF/um2.

=======  =================  ================  ==================  =================  =====
Corner   res_high_po sheet  res_high_po body  res_xhigh_po sheet  res_xhigh_po body  MIM
=======  =================  ================  ==================  =================  =====
tt       325                0.106             2083                0.102              2.000
ss_cold  356                0.127             2395                0.121              2.230
ss_hot   383                0.127             2395                0.121              2.230
ff_cold  271                0.085             1770                0.082              1.780
ff_hot   291                0.085             1770                0.082              1.780
sf       325                0.106             2083                0.102              2.000
fs       325                0.106             2083                0.102              2.000
=======  =================  ================  ==================  =================  =====

2  SG13G2 at 1.2 V
==================

2.1  Devices
------------

The table below gives each core device at the least length (0.13 um), 8 um wide, at gm/ID = 10 /V and V_DS at half the corner's supply. I_D/W is in uA/um and f_T in GHz.

=======  ==========  ========  ===========  ==========  ========  ===========
Corner   NMOS I_D/W  NMOS f_T  NMOS gm/gds  PMOS I_D/W  PMOS f_T  PMOS gm/gds
=======  ==========  ========  ===========  ==========  ========  ===========
tt       20.81       25.94     17.6         10.61       13.99     17.3
ss_cold  24.93       30.42     19.8         12.97       16.94     15.5
ss_hot   14.51       19.54     14.5         7.34        10.36     17.3
ff_cold  25.49       29.76     21.0         14.08       17.56     17.5
ff_hot   14.09       18.50     15.5         7.86        10.74     19.3
sf       21.19       26.65     18.1         10.83       14.11     17.4
fs       21.12       25.97     17.6         10.56       14.07     17.1
=======  ==========  ========  ===========  ==========  ========  ===========

On this kit gm/ID falls with V_GS above its peak on every curve of every corner.

2.2  Slice transfer
-------------------

The table below gives the first-stage slice at unit width (1 um NMOS and 2 um PMOS per side) at the budget density, where each NMOS pair device carries 10 uA per um of its width at zero input. V_R is the output span over the peak incremental gain, in mV. The peak slice transconductance is in uS per um of NMOS width, and the two tail currents together are in uA.

=======  =====  =======  =====
Corner   V_R    gm peak  Tails
=======  =====  =======  =====
tt       344.1  243.4    39.0
ss_cold  310.7  261.6    37.6
ss_hot   387.9  213.5    39.2
ff_cold  317.4  267.8    39.1
ff_hot   390.3  221.0    40.7
sf       341.1  244.2    38.8
fs       343.8  245.0    39.3
=======  =====  =======  =====

2.3  Pass gate
--------------

The table below gives the on-resistance in ohm of a pass gate of W_n = 10 um and W_p = 20 um at the least length, at the DC levels of the plan's ladder study.

=======  =====  =====  =====  ======  =====
Corner   0.3 V  0.4 V  0.5 V  0.6 V   0.7 V
=======  =====  =====  =====  ======  =====
tt       108    154    256    474     551
ss_cold  206    448    1.9 k  16.1 k  1.6 k
ss_hot   198    331    712    1.3 k   737
ff_cold  72     92     126    185     241
ff_hot   93     109    131    154     174
sf       114    168    291    508     488
fs       102    140    223    418     599
=======  =====  =====  =====  ======  =====

The greatest off leakage of either terminal at the hot fast corner is 3.23 nA, at ff_hot and a level of 0.00 V.

2.4  Passives
-------------

The table below gives the sheet resistance in ohm per square and the body capacitance in fF/um2 of each resistor 2 um wide, and the MIM capacitance in fF/um2.

=======  ==========  =========  ===========  ==========  =====
Corner   rppd sheet  rppd body  rhigh sheet  rhigh body  MIM
=======  ==========  =========  ===========  ==========  =====
tt       258         0.115      1417         0.115       1.500
ss_cold  282         0.115      2060         0.115       1.650
ss_hot   290         0.115      1407         0.115       1.651
ff_cold  230         0.115      1236         0.115       1.350
ff_hot   237         0.115      844          0.115       1.351
sf       258         0.115      1417         0.115       1.500
fs       258         0.115      1417         0.115       1.500
=======  ==========  =========  ===========  ==========  =====

3  Checks against a second simulation
=====================================

Every kind of figure in these tables is compared at one point with a separate ngspice deck or a hand
calculation, in the tests listed below. Each second deck loads the same models as the table run, so only the
circuit differs. The device tables are also compared with ``signoff sim`` of ``benches/device_KIT.sp``, and V_R
with the large-signal limit of the table run's own tail currents and transconductances.

==========================================  =======================================================  =========  ======================================================================
Figure                                      Compared with                                            Tolerance  Test in tests/
==========================================  =======================================================  =========  ======================================================================
I_D of one device at ss_cold                signoff sim of the device bench                          0.5%       test_tables.py::test_drain_current_matches_signoff_sim_at_ss_cold
g_m and g_ds at one bias                    finite differences of I_D in a second deck               2%         test_tables.py::test_conductances_match_finite_differences
C_gg, C_dd and drain noise at one bias      one device alone at 10 MHz, with its own noise run       2%         test_tables.py::test_capacitances_and_noise_match_a_single_device_deck
Trip current of a 2/4 um inverter           separate deck at tt and ss_cold                          5%         test_tables.py::test_inverter_trip_current_matches_a_separate_deck
V_R of one slice                            span over peak gain of the slice alone in a second deck  0.1%       test_tables_slice.py::test_v_r_matches_a_second_deck
V_R against the operating point             2(I_tail,n + I_tail,p)/(g_m,n + g_m,p) of the same run   10%        test_tables_slice.py::test_v_r_follows_the_operating_point
Pass-gate on-resistance                     V/I of a separate deck                                   2%         test_tables_passgate.py::test_on_resistance_matches_a_hand_deck
Pass-gate leakage at SG13G2 ff_hot          the off gate in a separate deck                          5%         test_tables_passgate.py::test_leakage_matches_a_hand_deck
Sheet resistance, body and MIM capacitance  the model cards' own terms                               5%         test_tables_passgate.py::test_KIT_passive_terms_follow_the_model_cards
==========================================  =======================================================  =========  ======================================================================
