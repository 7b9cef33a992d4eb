.. ---------------------------------------------------------------------------
.. design_review.rst   Design review findings and their coverage
.. ---------------------------------------------------------------------------

====================
QA-VGA Design Review
====================

The ``qavga`` block is a quantized-analog VGA of complementary tailed-pair
slices biased from tapped resistor ladders, planned for SKY130 and SG13G2. Its
plan was reviewed once before design work, with only the requirements, the
plan and the locked specification as input, and each finding that rested on a
kit number was checked against a short ngspice run. The plan was then changed,
and no limit or corner moved.

The changed plan was tested further before sizing was built. A
transistor-level study of the 15-slice signal path at all seven corners of
both kits, with ideal ladder taps, bias currents and VCM, gave DR-12 to DR-20.
A second review of the changed ladder gave DR-21 to DR-23, a measurement of
the THD bench cost gave DR-24 and DR-25, and a transistor-level run of the
code DAC and its strings on SG13G2 gave DR-26 and DR-27. After DR-12 the code
sets the ladder current through a binary-weighted current DAC with its
switches beside the rails, and the ladders are fixed resistor strings. Again
no limit or corner moved.

A further review after the sizing landed, with its schematic check and a
measurement of the V_GS-difference replica at all seven corners of both kits,
gave DR-28 to DR-32, and a study of the laws that can make the centre levels
gave DR-33. Their figures are those of that review and study, whose decks are
not part of this repository, and the checks named under each finding will
measure them again.


1  Findings
===========

The table below gives every finding with its failing case, its severity, the
fix and the test or run that will cover it. Build steps are numbered and named
as in the build order of the plan.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The first table of inverter currents was taken with the output
       shorted, so it gave the PMOS saturation current. At the trip point a
       2/4 um inverter draws 2.1 uA at SKY130 ss_cold, not 6.1 uA, and the
       spread to ff_hot is 86 times, not 43.
     - medium
     - The table is regenerated from diode-connected inverters.
     - ``tests/test_tables.py::test_inverter_trip_current_matches_a_separate_deck``
       solves the trip point of the 2/4 um inverter from the two device
       tables at tt and ss_cold on both kits and compares it with a separate
       ngspice deck within 5%. It is built and passes.
   * - DR-2
     - R_out/2 = 800 ohm into 100 fF alone gives 80 ps (1.99 GHz) before any
       drain or wire capacitance. A self-biased recombination inverter that
       carries the current for 400 mVppd at ss_cold density adds a drain
       term 0.1 V·c_dd/j of 120 to 190 ps on SKY130, so no R_out reaches
       1 GHz at ss_cold.
     - high
     - Stage current density is set by mirrors through the tails, not by the
       trip point. The output budget is
       τ = (R_out/2)(C_L + C_wire + C_body) + 0.1 V·c_dd/j with R_out/2 near
       500 ohm.
     - ``tests/test_sizing.py::test_output_time_constant_in_closed_form``
       recomputes the output time constant of the sizing at one point
       within 2%. The path check (``make pathcheck``, ``doc/sizing.rst``)
       runs the ac bench of the sized path at all 32 codes at every
       corner, ss_cold included, and reads at least 1.11 GHz (SKY130,
       ss_hot) and 1.07 GHz (SG13G2, ss_cold), both at code 0. This is
       built. The ``ac`` bench of the block (build step 10) is not built
       yet.
   * - DR-3
     - With only a PMOS header the NMOS half of a pair is unbounded and the
       slices expand. At SKY130 ss_cold a first-stage pair has a gain of 1.52
       at zero offset, 1.80 at 80 mV and 3.39 at 240 mV, so code 1 is
       0.12 dB above code 0 and ``gain_monotonic`` fails. At tt an offset
       slice keeps 0.53 of its slope at 0.3 V, and 16 dB then needs ladder
       taps at −0.24 V and 1.86 V.
     - high
     - Every stage is a complementary tailed pair with an NMOS footer and a
       PMOS header, both saturated at every corner. The tool asserts that
       each slice's incremental gain peaks at zero offset at every corner.
     - The slice-transfer tables assert the compression at all seven
       corners of both kits, and a slice that fails stops the table run
       (``bohqa/tables/slice.py``, ``tests/test_tables_slice.py``). This is
       built. ``gain_step_min_db`` at every corner on the ``ac`` bench (build
       step 6, benches on the schematic) is not built yet.
   * - DR-4
     - With VCM held, the centre taps of clipped slices draw 0.77 mA at
       ΔV = 0.1 V and 1.41 mA at 0.2 V, against at most 210 uA from a
       headered replica. VCM sags 100 mV, the output common mode sits 150 mV
       high and the low-gain end moves 1.6 dB, close to the 20% prediction
       tolerance.
     - high
     - The tails remove most of this current. VCM is driven by a buffer
       sized for the worst centre-tap current at every code and corner, and
       the buffer current is counted in the supply budget.
     - ``supply`` bench printing VCM and the output common mode at codes 0
       and 31, with the project's own check of their window (build step 6,
       benches on the schematic, not yet built). The buffer itself is drawn
       in build step 7 (ladder, bias core and coupling cells).
   * - DR-5
     - ΔV_31/V_R moves at least 1.9 times over the corners under a fixed
       ``ibias`` law, and 5 to 14 times under a replica law. Compressing
       slices need it between about 0.84 (16 dB range) and about 3.7 (flat
       steps), and THD at code 31 narrows that window from above. A flat
       step prints a few ten-thousandths of a dB of either sign, which fails
       the 0 dB limit.
     - high
     - One bias law serves the tails and the ladder, chosen to keep the
       movement inside the window. The least step is designed to 0.05 dB,
       and the ladder span is checked against headroom at every corner.
     - ``bohqa/ladder.py`` finds the window of dV_31/V_R at all seven
       corners from the slice tables and the QA model, and
       ``tests/test_ladder.py`` picks its bounding corners with unequal
       corners in every order (``doc/ladder.rst``). The sizing holds one
       ratio 20% above the least of them at every corner, because at 12%
       the SG13G2 schematic gave 15.7 dB; the path check now gives at least
       18.98 dB (SKY130) and 17.96 dB (SG13G2) at every corner
       (``doc/sizing.rst``). This is built. The ``ac`` bench of the block
       (build step 10) is not built yet.
   * - DR-6
     - At SG13G2 ss_cold a 10/20 um pass gate is 16 kohm at 0.6 V, and at
       ff_hot each terminal leaks 1.5 to 2 nA. The product does not depend on
       width, so no R_u meets both the on-resistance and the leakage rule.
       The on-resistance rule alone asks for an R_u of 68 kohm, about
       49,000 um² of rppd.
     - high
     - The first fix, two ladders with their gate levels on either side of
       the dead zone, did not hold (DR-12). It is replaced by the code DAC
       with its switches beside the rails and fixed resistor strings, so no
       switch sits at a tap.
     - The pass-gate tables hold the on-resistance and leakage data of this
       finding at every corner of both kits (``bohqa/tables/passgate.py``,
       ``tests/test_tables_passgate.py``). This is built. The ladder check of
       DR-12 covers the replacement (build step 5, sizing and netlist
       writer) and is not built yet.
   * - DR-7
     - One 20 ns transient of a block-sized SKY130 schematic takes 42 s, and
       1.4 s without the 434 unit resistors of the ladder. The THD row alone
       is 224 transients per kit, which means at least 79 minutes on eight
       cores and over five hours on two, against the 60-minute CI limit.
     - high
     - Each ladder segment is one resistor body, and THD uses the shortest
       coherent window. A command bench runs one corner's codes in a worker
       pool bounded by count. CI aims at 25 minutes on eight cores, and a
       measured per-bench time budget is kept in ``doc/``.
     - CI printing the time of each sign-off run, and the per-bench budget
       table measured on each kit's extracted netlist (build step 8, whole
       block, extraction and faults, not yet built).
   * - DR-8
     - A high-pass corner below 1 MHz at the fast corners needs R_b near
       1 Mohm. In res_high_po that is 880 um per resistor, and the body
       capacitance of about 120 fF puts the 10 MHz gain 0.9 dB low.
     - medium
     - R_b is drawn in res_xhigh_po on SKY130 and rhigh on SG13G2, with its
       body capacitance in the high-pass budget. SG13G2 is expected to miss
       the area stretch row, which is printed and gates nothing.
     - The sizing draws R_b for a high-pass corner below 1 MHz at the
       lowest-resistance corner with its body included, and its 10 MHz
       gain carries the corner's attenuation (``bohqa/sizing.py``); the
       schematic check runs the path with the kit's resistor and MIM
       models. This is built. The ``ac`` bench printing the gain at 10 MHz
       and 100 MHz at code 0 (build step 6) and the coupling cells (build
       step 7) are not built yet.
   * - DR-9
     - Both loads are resistive, so cutting the recombination devices to a
       quarter width removes drain, gate and Miller capacitance. At tt the
       bandwidth rises from 0.92 GHz to 1.51 GHz, and at ss_cold the output
       pole from 1.20 GHz to 1.61 GHz. ``spec:bandwidth`` cannot catch this
       fault in a correct design.
     - high for the faults check
     - The entry stays as named, with this argument, as a known miss in
       ``signoff/pending``. A second entry applies the same patch in the
       netlist writer, so the prediction test sees the gain fall by about
       6 dB against ``sizing.json``.
     - Both ``[[fault]]`` entries (build step 8, whole block, extraction and
       faults), with the catch first confirmed on the schematic benches
       (build step 6). Neither is built yet.
   * - DR-10
     - The gain is a sum of positive slice terms that each fall with their
       offset, so any permutation of R_int keeps every step a drop. In a
       tapered design, swapping the centre slice with slice +7 leaves the
       least step at 0.18 dB and raises the code-31 gain by only 1.35 dB.
     - high for the faults check
     - The entry stays as a known miss with this argument. The QA model
       takes per-slice A_i and V_R,i, and a further entry uses the QA-model
       check with a tolerance below 1 dB, or ``spec:gain_range`` where a
       closed-form calculation shows that the shift exceeds the margin.
     - The per-slice QA model (``bohqa/qamodel.py``) and its check against
       a simulated slice array (``bohqa/qacheck.py``, within 1 dB at tt,
       ss_cold and ff_hot on both kits) are built, and
       ``tests/test_qamodel.py`` shows that swapping the centre slice with
       slice +7 moves the gain at the largest step. The ``[[fault]]``
       entries wait on the block (build step 8).
   * - DR-11
     - Opening the MSB segment of the ladder step next to the centre drops
       the gain 9 dB at code 16 and keeps every later step a drop, so only
       THD fails.
     - medium
     - The first fix opened the LSB segment of the N-ladder step next to the
       centre tap. With the code moved into the ladder current (DR-12) there
       are no switched segments, so the fault is planted twice instead. The
       bit-1 segment of the code DAC, which is mirrored into both strings
       (DR-23), is opened in layout against ``gain_monotonic`` and ``thd``.
       One fixed step resistor of the N-ladder next to the centre is opened
       in layout against ``gain_range``, ``gain_monotonic`` and ``thd``.
     - The ``[[fault]]`` entries of both patches (build step 8, whole block,
       extraction and faults), each catch first confirmed on the schematic
       benches (build step 6). An entry that cannot catch stays listed as a
       known miss with its run. None is built yet.

   * - DR-12
     - The two-ladder fix of DR-6 does not hold. The taps of each ladder must
       span about 2.9·V_R around their centre, which places them across the
       pass-gate dead zone on both kits (0.5 to 0.7 V on SG13G2, 0.75 to 1.05 V on
       SKY130). A 10/20 um pass gate measures 16.7 kohm at 0.60 V at SG13G2
       ss_cold and 78 kohm at 0.90 V at SKY130 ss_cold.
     - high
     - The code sets the ladder current through a 5-bit binary-weighted current
       DAC with its switches beside the rails, and the ladders are fixed resistor
       strings. This departs from the switched segments of the requirements,
       and the README states it.
     - The sizing writes the step resistance, the unit current at every
       corner and each ladder's room at code 31 into ``sizing.json``
       (``doc/sizing.rst``), and the path check drives the taps of every
       code by sources at every corner. The ladder check of the DAC switch
       and compliance conditions at every code (build step 8, once the DAC
       is drawn) and the ``ac`` bench of the block (build step 10) are not
       built yet.
   * - DR-13
     - The SG13G2 ladder does not fit 1.08 V at ss_hot. The span for 16 dB
       there is 0.70 V, and with 0.15 V of compliance at each rail a symmetric
       ladder misses by 12 to 135 mV, depending on the first-stage density.
     - high
     - Each ladder is skewed toward its open rail, and the DAC reaches within
       about 0.08 V of its rail. The sizing prints the least span margin with its
       corner.
     - ``bohqa/ladder.py`` gives the span margin of each ladder at every
       corner against the supply and both compliances
       (``doc/ladder.rst``). The sizing chooses one skew per ladder and
       places each corner's centre tap inside the headroom window of its
       tail, read from a tail-voltage sweep of the slice tables, nearest
       the tables' gate level that keeps the least room. With fixed
       centres the best SG13G2 design missed by 8.5% of VDD; with the
       windows and a 1.25 uA/um first stage both kits fit, with 116 mV
       (SKY130) and 33 mV (SG13G2) of least room (``tests/test_sizing.py``
       holds cases just past the margin and the windows in both orders).
       This is built. The ``ac`` bench at ss_hot (build step 6) is not
       built yet.
   * - DR-14
     - The window of DR-5 was stated in the wrong units. With V_R as the
       output span over the peak incremental gain, 16 dB falls at ΔV_31/V_R of
       about 0.42 at all seven corners of both kits, not 0.84, and the 0.05 dB
       least step at about 1.1 to 1.3.
     - medium
     - The window is restated in the plan with V_R defined that way.
     - The QA model check covers both end points, dV = 0 and the step
       nearest V_R, on both kits at three corners, and ``bohqa/ladder.py``
       finds 16 dB at dV_31/V_R of 0.424 to 0.444 and the 0.05 dB least
       step lost at 1.03 to 1.34, at every corner of both kits and every
       table density (``doc/ladder.rst``), and the sizing takes its ratio
       from that window. This is built.
   * - DR-15
     - A constant ladder current, a bandgap voltage over a matched resistor
       and a PTAT current over a fixed resistor all need a ΔV_31 at the slow
       corners that the span cannot hold. A replica of V_R keeps ΔV_31/V_R flat on
       both kits.
     - high
     - The DAC unit current follows a replica of V_R.
     - The sizing holds dV_31/V_R at one value over all seven corners and
       writes the law I_u = (dV_31/V_R)·V_R/(31·R_u) with R_u from a
       matched resistor, and ``tests/test_sizing.py`` checks 31·I_u·R_u
       against the ratio times V_R. This is built. The ``ac`` bench at
       every corner once the bias core exists (build steps 6 and 7) is not
       built yet.
   * - DR-16
     - A short THD window reads high, because the interstage coupling has a
       time constant near 300 ns. At SKY130 ff_hot code 31 an 80 ns window gave
       2.92% THD and a 400 ns window 2.55%.
     - medium
     - The ``thd`` bench starts from a settled state.
     - ``tests/test_path.py::test_thd_window_twice_as_long_agrees`` runs
       the schematic THD bench at SKY130 tt code 31 with one and two
       periods and holds them within 0.1 points. This is built for the
       schematic path. The ``thd`` bench of the block (build step 6) is
       not built yet.
   * - DR-17
     - Code 0 sets the THD row, and it trades against bandwidth at the slow
       corners. On SG13G2 a 16 uA first stage failed code-0 THD at ss_hot with
       3.24%, and one three times larger at the same density passed with
       1.59%.
     - high
     - The sizing raises gain-bandwidth with narrow recombination devices and a
       larger first stage, and prints the margin of both rows at every
       corner.
     - The sizing predicts both rows at every code and corner and prints
       their margins, and the path check measures them at every corner
       (``doc/sizing.rst``). The search now holds the ladder room as a
       constraint and raises every other row, so it no longer stops raising
       THD once THD passes the ladder room, and the sizing checks its design
       on the schematic at its worst points (``tests/test_rounds.py``). Both
       kits meet both rows at every point of the path check and of the
       sizing's round, SKY130 with at least 1.32 GHz and at most 1.03% THD,
       and SG13G2 with at least 1.19 GHz and at most 2.22% THD
       (``make pathcheck``).
   * - DR-18
     - The interstage coupling adds 60 capacitors and 60 bias resistors near
       2 Mohm on each kit, which the area budget left out.
     - medium
     - The area table holds them, and both kits are expected to miss the area
       stretch row, which gates nothing.
     - The sizing's area table gives every item of the plan's table, drawn
       bodies as lower bounds and the undrawn items at the plan's budgets:
       39,739 um2 on SKY130 and 79,755 um2 on SG13G2 against the 40,000
       um2 stretch row (``doc/sizing.rst``). The area figure of every
       sign-off run of the block (build step 8) is not built yet.
   * - DR-19
     - The noise figure depends on how it is averaged. Over linear frequency
       the worst code-0 noise was 6.6 nV/rtHz on SKY130, and averaged per decade
       26.6 nV/rtHz at ff_hot, because R_b noise near 1 MHz dominates.
     - medium
     - The ``noise`` bench integrates the density over linear frequency, as the
       specification's row states.
     - The nodal model of the sizing averages the input noise over linear
       frequency, and
       ``tests/test_smallsignal.py::test_noise_of_a_flat_and_a_flicker_density_averages_over_linear_frequency``
       checks that average against the closed form of a white and a 1/f
       density within 1%. The path check runs ``.noise`` at every code and
       corner, and ``tests/test_path.py`` checks its figure against a
       trapezoid over linear frequency of the same run's spectrum within
       2%. This is built. The ``noise`` bench of the block (build step 10)
       is not built yet.
   * - DR-20
     - Header and footer mirrors differing by about 4% put the output common
       mode 20 to 40 mV above VCM on SG13G2, where the recombination PMOS window at
       ss_hot is a few millivolts wide.
     - medium
     - A common-mode loop balances the recombination tails.
     - The schematic check sets both recombination tails to their mean by
       trims of their references, standing in for the loop; without them
       the SG13G2 output sat 0.19 V below VCM at ff_hot and code-0 THD
       read 4.98%. The common-mode loop and the ``supply`` bench window
       check of the output common mode at every corner (build steps 6 and
       7) are not built yet.
   * - DR-21
     - THD from a settled state does not fit the CI. The ``thd`` row is 448
       transients for both kits, a 400 ns settled run took 155 s on the SKY130
       schematic, and even unsettled short windows are 33 minutes on eight cores
       before extraction.
     - high
     - The settled state is set by calculation from a 15 ns pre-run and an
       initial condition, the window stays at one or two periods, the bench uses
       the sparse solver and the coarsest accurate step, and the per-run cost is
       measured on an extracted slice before layout.
     - The schematic THD run from the settled start costs 5.1 s on SKY130
       and 4.0 s on SG13G2 on one ngspice thread with the kit's resistor
       models and 8 runs at a time, and with the ac runs the block's ac and
       thd benches of both kits project to 4.7 minutes on 8 workers
       (``doc/sizing.rst``). The DR-16 window check is written.
       The cost on an extracted slice and on the block (build steps 10 and
       12) is not measured yet.
   * - DR-22
     - SKY130 bandwidth at ss_hot has no layout reserve. The one sized point
       reached 1.05 GHz at ss_hot on the schematic, and fell to 0.90 GHz with
       30 fF on each output and 10 fF on each first-stage node.
     - high
     - The sizing carries that reserve and must show a point meeting bandwidth
       with it at ss_cold and ss_hot before layout. R_int and the interstage
       capacitors sit in the slice column.
     - The sizing carries the reserve in the nodal model, and the path check
       adds it as capacitors and reads at least 1.11 GHz (SKY130) and
       1.07 GHz (SG13G2) over every code and corner (``doc/sizing.rst``).
       This is built. The extracted ``ac`` bench (build step 12) is not
       built yet.
   * - DR-23
     - With a DAC per ladder, opening a bit of the N-ladder's DAC leaves the
       P-ladder on the full code, so the step from code 1 to 2 stays a drop. Where
       the PMOS half carries the larger share of the gain the fault is missed at
       every code (least step +0.004 dB in a tanh QA sum).
     - medium
     - One code DAC serves the block and is mirrored into both strings, so an
       open bit moves both ladders alike. The fault entry prints its catch margin,
       and the open fixed-step entry is confirmed on the schematic at both code
       ends, against ``gain_range`` as well.
     - The DAC-bit and fixed-step ``[[fault]]`` entries (build step 8), each
       catch first confirmed on the schematic benches (build step 6). Not built
       yet.
   * - DR-24
     - The high-value resistor bodies load the coupled gates. With the kit's
       rhigh and rppd models in place of ideal resistors, the SG13G2 100 MHz output
       fell from 400 to 341 mVppd at the same input, about 1.4 dB, from about
       29 fF of body capacitance on each 1 Mohm rhigh.
     - high
     - The sizing computes every coupling ratio and pole with the kit's resistor
       bodies, and its schematic check uses the kit's resistor models.
     - The passive tables give the body capacitance of every resistor at
       every corner (``bohqa/tables/passive.py``), and a 1 Mohm rhigh 0.5
       um wide carries 29.5 fF in them at tt. The sizing computes every
       coupling ratio and pole with those bodies, and the schematic check
       uses the kit's resistor and MIM models. This is built. The coupling
       cells (build step 7) are not drawn yet.
   * - DR-25
     - The settled THD start took the mean of each first-stage output. A sine
       that starts at zero phase also leaves charge on the input coupling
       capacitors, and the first-stage gates shift by up to 9 mV at SKY130
       code 31.
     - medium
     - The settled start uses each coupled gate's own mean.
     - The schematic THD bench sets each coupled gate from its own mean
       before the window (``bohqa/benches.py``), and the DR-16 window check
       runs on it. The long-run check of T-8 is not built yet.
   * - DR-26
     - The string source needs more room than planned at 125 C. The mirrored
       source at the top of each SG13G2 string delivered 3.9% less than the DAC at
       0.145 V from VDD at ss_hot, so the span fell to 880 mV against 915 mV.
     - high
     - The sizing takes 0.15 V of compliance at the source end, and the bias
       core carries a trim of the unit current.
     - The ladder check of span and compliance at every corner (build step 5),
       and the ``ac`` bench's gain range at ss_hot (build step 6). Not built
       yet.
   * - DR-27
     - Off DAC cells leak at SG13G2 ff_hot. Each off cell leaked 9 nA, 1.1%
       of its unit current, which left 0.39 LSB of ΔV at code 0, so code 1 read
       37% above its ideal step.
     - medium
     - The ladder check holds the summed off-cell leakage against the least step
       at ff_hot, and the unit current is chosen with that margin.
     - The ladder check with a case just past the leakage condition (build
       step 5). Not built yet.
   * - DR-28
     - No circuit makes the per-corner centre levels. To fit the ladders the
       sizing moved the SG13G2 V_BN by −88 mV at ss_cold and +106 mV at
       ff_hot from the replica level, and V_BP by +87 mV and −100 mV, against
       33 mV of ladder room. The SKY130 V_BP moves −158 mV at ff_hot against
       116 mV of room. A replica held at a fixed tail voltage gives the
       replica level, so one end of a ladder runs more than 50 mV past its
       compliance.
     - high
     - The centre levels follow a law that a circuit builds from the
       corner's own quantities, and the sizing places them by that law alone
       and checks the span again.
     - The window check of the bias core at every corner and the ladder
       check of the span with the core's levels. Not built yet. The sizing
       still places each centre freely inside its tail's headroom window.
   * - DR-29
     - The unit-current band is one-sided. The ±8% band came from the lower
       edge of the window, while the upper edge is the ladder room over the
       span, about +4% on SG13G2 at ss_hot and ff_hot, and a fixed +6% trim
       over-corrects wherever the string source does not compress (string
       to DAC ratio 0.978 to 0.995 at ff_hot). Over seven corners V_R/ΔV_GS
       moves by 1.067 (SKY130) and 1.039 (SG13G2) for a PMOS replica at J
       and 4J, and by 1.10 to 1.17 for the other replicas measured. With
       ΔV_GS of 59 to 89 mV on SG13G2, 2 mV of offset costs 3%.
     - high
     - A PMOS replica at J and 4J, a band of −8% and + the least room over
       the span, a compliance replica in place of the fixed 6%, and a
       30-sample run of the core.
     - The tracking check of the bias core per corner with its mismatch run,
       and the ladder check of the span. Not built yet.
   * - DR-30
     - Schematic rounds would calibrate the prediction test away. With the
       quarter-width fault patched into the writer alone, a sizing that
       corrects its model from the schematic sees about 6 dB less gain,
       corrects by that ratio and predicts the faulty gain, so the DR-9
       catch is lost, and the gm/ID sort fault is partly absorbed too. A
       fixed count of rounds can also stop on a design that was never run.
     - high
     - ``sizing.json`` keeps the raw model output, which the prediction
       check and its faults read alone. Corrections change acceptance
       margins only, and the rounds end when the last design passes on the
       schematic, with a refusal at a cap.
     - ``sizing.json`` keeps the raw output of the nodal and THD models.
       ``tests/test_prediction_fault.py`` applies the quarter-width patch
       ``tests/faults/recomb_quarter_width_writer.patch`` to a copy of the
       package, runs the SKY130 example at tt code 0, and finds a gain miss
       of 3.1 dB (+43%) against the raw prediction, while the unpatched
       writer passes. The plan's "about 6 dB" is a listed miss (P-4). The
       same patch through the rounds of the sizing leaves the raw gains of
       the file equal to the unpatched model's and about 3.6 dB above the patched
       schematic (``tests/test_prediction_fault.py``), and the round loop
       stops at its cap with a refusal on a stand-in schematic that never
       meets the row (``tests/test_rounds.py``).
   * - DR-31
     - No step takes the sizing back to the block. The schematic check of
       the sizing runs on ideal taps, gate levels and tail references, while
       the bias core, the DAC compression and 0.39 LSB of off-cell leakage at
       ff_hot come later. SG13G2 already reads 3.05% THD at ss_hot code 0 on
       the ideal path, and an open ladder step drives taps to a rail before
       the VCM buffer and loop exist.
     - high
     - Build step 5 stays open until each kit has a point that meets every
       binding row on the schematic at all seven corners, and from build
       step 10 the sizing's check and every fault run on the block
       schematic.
     - The block benches of build step 10 and the fault entries confirmed
       there. Not built yet. On the ideal-source path both kits now have a
       point that meets every binding row at every code and corner of the
       path check (DR-17), so build step 5's condition holds on that path.
   * - DR-32
     - Noise is predicted at every code but measured at code 0 only, while
       the requirements hold gain, bandwidth and noise to 20% at every code.
     - medium
     - The path check runs ``.noise`` at every code and the block's noise
       bench prints every code. The noise row stays at code 0.
     - The path check runs ``.noise`` at all 32 codes at every corner on
       both kits and sets every predicted noise figure against it with the
       20% of the requirements (``make pathcheck``, ``doc/sizing.rst``):
       183 of 224 within on SKY130 (P-3) and 224 of 224 on SG13G2. This is
       built. The noise bench of the block prints every code from build
       step 10, which is not built yet.
   * - DR-33
     - The SG13G2 ladder room is bounded at 33 mV, and only a level law with
       a reference reaches it. No centre leaves more room than
       (VDD − 0.19 V − span)/2, which is 33.0 mV at SG13G2 ss_hot. The plain
       replica level leaves −63 mV at ss_cold and ff_hot on SG13G2 and 13 mV
       on SKY130. A law of the replica level plus terms in VDD and ΔV_31
       reached 32.5 mV at ss_hot, about 12.5 mV short of covering offsets
       above 20 mV, and no law without a reference kept positive room on
       SG13G2. On SKY130 a replica with its tail held at a fixed fraction of
       VDD kept 42 mV without a reference.
     - high
     - The sizing holds the ladder room net of the level law's error and
       its 3σ offset as a constraint. Where SG13G2 lacks room it trades the
       ratio's margin above the window (0.499 instead of 0.514 gives 24 mV
       more room), the compliances, or both, and gain range keeps its own
       margin. The SG13G2 bias core builds a law with VDD and ΔV_31 terms.
     - The window and room check of the bias core at seven corners with its
       30-sample run, and the ladder check of the span. Not built yet.


2  Findings of the Table Runs
=============================

The table runs of build step 3 (``make tables``) gave the findings below. Each rests on those runs and on the second simulations of
``tests/test_tables.py`` and ``tests/test_tables_passgate.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - T-1
     - The SKY130 slow and fast corner models shift the threshold by an
       amount that falls with the instance's total width, not its finger
       width. At ss_cold the current per finger of a diode-connected NMOS at
       0.756 V is 18% higher with two fingers than with one, and 31% higher
       with eight. At tt it does not change. A table of single 1 um fingers
       put the DR-1 trip current at SKY130 ss_cold 14% low.
     - medium
     - The device tables sweep every length at one and at eight fingers of
       1 um, and the lookup takes the total width and interpolates in 1/W.
     - The DR-1 test at SKY130 ss_cold, which now agrees within 1.5%.
   * - T-2
     - On SKY130 the gm/ID of the pfet_01v8 rises again above its peak, by
       up to 2.9% per step, at 0.15 um at tt and at 0.25 to 1 um at ss_cold
       (bins pshort_model.28 to .32). A gm/ID lookup there has two answers.
     - medium
     - The table run names each such curve with its bin in
       ``device_breaks.csv`` and prints it, and the lookup keeps to the
       falling part of the curve above the last rise, so a query in the
       broken part is refused.
     - ``tests/test_tables.py::test_sky130_pmos_break_at_tt_and_lookup_on_the_falling_branch``
       builds the SKY130 tables at tt, finds the break of the PMOS at
       0.15 um and checks that a lookup of a gm/ID inside its V_GS span
       returns the falling branch. ``test_device_table_run_names_breaks``
       checks the columns of ``device_breaks.csv``,
       ``test_a_rise_above_the_peak_is_named_and_a_falling_curve_is_not``
       the naming of a break on made-up curves, and
       ``test_lookup_refuses_a_query_outside_the_table`` the refusal of a
       query outside the table.
   * - T-3
     - The plan states that the SKY130 10/20 um pass gate measures
       100 kohm at 0.85 V and 299 kohm at 0.90 V at ss_cold. The pass-gate
       table gives 31.8 kohm and 78.1 kohm, with a peak of 79.0 kohm at
       0.911 V, which agrees with the plan's own table (78 kohm at 0.90 V).
     - low
     - None needed, because the dead zone that moved the code into the
       ladder current (DR-12) stands at either value.
     - The pass-gate table at every corner.
   * - T-4
     - DR-8 puts a 1 Mohm res_high_po at 880 um and about 120 fF. The
       passive table at tt gives a 0.35 um wide body of 1004 um and 35 fF.
     - low
     - None needed, because R_b is drawn in res_xhigh_po and the sizing
       takes every body capacitance from the passive tables.
     - The passive table at every corner.
   * - T-5
     - A fully steered slice swings its output current from
       −(I_tail,n + I_tail,p) to +(I_tail,n + I_tail,p), so V_R is
       2(I_tail,n + I_tail,p)/(g_m,n + g_m,p), twice the first estimate.
       Against the doubled form the table agrees within 2.3% on SKY130 at
       tt and 8.1% on SG13G2 at ss_cold at 10 uA/um, and against the first
       form it is about 50% off.
     - low
     - The check compares the table with the doubled form.
     - ``test_tables_slice.py::test_v_r_follows_the_operating_point``
       compares the table with the doubled form at the run's own operating
       point, and ``test_tables_slice.py::test_v_r_matches_a_second_deck``
       with a separate one-slice deck.
   * - T-6
     - Clipped slices keep 0.5 to 3% of their peak gain, because the tail
       node rises with the input and the tail current grows with it. Across
       14 clipped slices this adds gain at code 31, and the span read from
       the transfer depends on the width of the sweep.
     - medium
     - The slice tables use 1 um tails at low density, which halves the
       effect against 0.5 um tails. A coarse second sweep to ±6 V measures
       the residual gain out to the inputs that the outer slices of the
       array see at 1.5 V_R, and the QA model takes it from the table. With
       the residual slope of the ±0.6 V sweep held constant beyond it, the
       model read up to 1.6 dB high on SG13G2. At the step nearest V_R the
       array gain is 13% above A on both kits.
     - The QA model check, within 0.16 dB at every step on both kits at
       tt, ss_cold and ff_hot (``doc/qamodel.rst``).
   * - T-7
     - On SG13G2 the conducting pair device of the slice-table pair leaves
       saturation inside the sweep at every corner, at |vid| = 0.12 V at
       ss_hot and 20 uA/um, well before the slice clips at 0.405 V. The
       compression holds at every corner all the same. On SKY130 every
       device stays saturated, with 76 mV of least margin.
     - medium
     - The tail voltage is 0.275 V against the bench's 0.325 V, which keeps
       the pair and the header saturated at zero input. Keeping the pair
       saturated over the whole sweep needs a lower tail voltage or VCM,
       which the sizing step chooses.
     - The sizing keeps each first-stage tail inside a headroom window:
       down to where the tail's output conductance has doubled, and up to
       where the pair keeps the least drain room that the tables gave the
       worst corner (``tests/test_sizing.py``). A check that the
       conducting pair device stays saturated over the whole sweep is not
       built yet.
   * - T-8
     - The settled THD start as the plan words it, one pre-run of 15 ns,
       leaves about 3 mV on the active recombination gates, because the
       middle nodes move with the first-stage gate error by the slice's
       gain over a whole cycle. At SKY130 tt code 31 it read 4.377%
       against about 4.098% from a 2500 ns run from the operating point,
       and a window twice as long agreed with it within 0.004 points.
     - high for the thd bench
     - The bench runs a second 15 ns pre-run for the interstage gates after
       the first-stage gates are set, and then agrees with the long run
       within 0.033 points at the three points tried. The DR-16 check of a
       window twice as long cannot see this error, so a long run from the
       operating point is the check that can.
     - ``tests/test_path.py`` holds the window check. The long-run check,
       once per kit, is not built yet.

3  Findings of the Per-Code Prediction
=====================================

The nodal model of the path and the path check over every code and corner
(build step 6) gave the findings below. Each rests on ``make pathcheck`` and
on the tests named in it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - P-1
     - The low-gain codes peak because of the first-stage tail nodes, not
       because of C_gd. A clipped pair's tail node carries its 1 um tail and
       the source junctions, and above g_m/(2 pi C) of the conducting
       device that capacitance holds the node still, so the conducting
       device drives its middle node again. In the nodal model at ff_hot the
       code-31 peaking falls from 7.0 to 2.1 dB (SKY130) and from 2.5 to
       0.0 dB (SG13G2) without it, and grows without the first stage's
       C_gd, whose feed-through is against the gain path. The tables hold
       no C_gb apart from C_gs, so the model puts all of C_gg less C_gd
       between gate and tail node. With it to ground instead the model
       reads 3.3 dB (SKY130) and 0.0 dB (SG13G2) against 4.9 and 3.3 dB on
       the schematic, so that split sets the model's peaking as much as the
       tail node does.
     - low
     - None needed. The bandwidth row is set by code 0, and the peaking
       lifts the low-gain codes to 5 to 14 GHz. A smaller tail-node
       capacitance would need shorter or narrower tails, which leave the
       clipped slices more residual gain (T-6) and cost gain range.
     - ``tests/test_smallsignal.py::test_peaking_of_the_low_gain_code_is_set_by_the_first_stage_tail_nodes``
       and the peaking tables of ``doc/sizing.rst``.
   * - P-2
     - Driving each first-stage gate by its charge, so that its share of the
       input follows the slope of its slice through C_gd, moved the THD
       model of the previous sizing's designs by less than 8% on SG13G2 and
       1.2% on SKY130 against the fixed ratio, because C_gd is 17 fF and
       1.6 fF against 220 to 270 fF of gate capacitance and the first
       stage's gain is 0.6 to 1.1. It does not explain the schematic's 2.21
       to 2.25% at SG13G2 code 31 (ff_hot, ss_hot), where the model reads
       0.31 to 0.34%. The model leaves the tail nodes at AC ground and the
       C_gs fixed, and the outer gates swing about 0.66 V from their taps
       on a 1.2 V supply.
     - medium
     - The THD model is printed beside the schematic without a tolerance,
       and only the schematic's figure is judged against the limit. The
       sizing's rounds on the schematic take over the THD acceptance (R-1).
     - ``tests/test_largesignal.py`` and the THD tables of
       ``doc/sizing.rst``.
   * - P-3
     - SKY130 draws the body of res_xhigh_po as a behavioural resistor, to
       which ngspice gives no thermal noise, so on the schematic R_b and
       R_bi add about 2 uV of 416 uV of output noise at tt code 0 of the
       example sizing, against about 150 uV in the nodal model. The model's
       device noise of both stages also reads about 20% above the schematic
       at that point, while the SG13G2 example agrees within 4% in total. Its tables are swept with each source on
       its bulk, and the pair devices sit with their sources about 0.25 V
       above their bulk, where the circuit needs 37 mV more V_GS for the
       same current (SKY130 tt). On SKY130, 41 of 224 noise predictions
       missed by more than 20% in the sizing of the per-code prediction,
       by up to +31% at ss_cold code 0, and 29 of 224 miss for the design
       of the schematic rounds, by up to +30% at ff_cold code 0.
     - medium
     - The model keeps the thermal noise of every resistor, because the
       drawn poly body has it. The misses stand in
       ``tests/cases/misses.csv``. The SKY130 noise bench of the block reads
       low by the bias resistors' share, which its datasheet must state.
     - ``tests/test_smallsignal.py::test_noise_agrees_with_the_schematic``
       (SKY130 a listed miss, SG13G2 within 10%) and the path check.
       Device tables with the source off its bulk are not built yet.
   * - P-4
     - The quarter-width recombination fault lowers the SKY130 tt code-0 gain
       of the example sizing by 3.1 dB, not about 6 dB as the plan expects,
       because its recombination pair runs in moderate inversion (g_m/I_D of
       12.9 and 9.7 per volt) rather than in the square law.
     - low
     - None needed, because 3.1 dB (+43% in amplitude) is well past the
       20% of the prediction check.
     - ``tests/test_prediction_fault.py``, with the 6 dB figure a listed
       miss.
   * - P-5
     - The nodal model reads the bandwidth of the highest codes at the fast
       corners low, by up to 42% at SKY130 ff_hot code 31 (8.0 against
       13.7 GHz) and 21% on SG13G2 in the sizing of the per-code
       prediction. For the designs of the schematic rounds it reads 20%
       low at SKY130 ff_hot code 31 (9.3 against 11.7 GHz) and 18% on
       SG13G2. These codes sit at 5 to 14 GHz, where
       the model's lumped resistor bodies, its equal source and drain
       junctions, its split of the gate capacitance (P-1) and its
       quasi-static devices are weakest.
     - low
     - None needed for the rows, which code 0 sets near 1.3 to 1.5 GHz. The
       misses stand in ``tests/cases/misses.csv``.
     - The path check.

4  Findings of the Schematic Rounds
===================================

The sizing's rounds on the schematic (build step 6, second half) gave the
findings below. Each rests on ``make sizing`` runs in the work tree, whose
records are in the ``rounds`` of each sizing file, and on the tests named in
it.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 29 25

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The THD model reads the schematic low on SG13G2, by a factor that
       moves with the corner, the code and the design. For the accepted
       design the schematic reads 1.07 to 3.02 times the model (ff_hot
       code 31 to ss_cold code 0), and 0.64 to 2.82 times on SKY130. A work-
       tree run with an earlier rule, whose corrections were taken per row
       and corner, applied a code-31 ratio of 2.7 to code 0, drove the
       SG13G2 first stage from 41 to 103 unit slices and R_out to 15 kohm,
       and was refused after three rounds with 15.34 dB of range at ss_cold
       (its record was not kept).
     - high
     - Each point is corrected by its own ratio, and every other code of
       the row and corner takes the correction of the nearest code run.
     - ``tests/test_rounds.py::test_a_code_takes_the_correction_of_the_nearest_code_the_lower_on_a_tie``
       and the least schematic margin tables of ``doc/sizing.rst``.
   * - R-2
     - The QA model's gain range reads 4 to 6% above the schematic on both
       kits (schematic over model 0.942 to 0.957 on SKY130 and 0.938 to
       0.955 on SG13G2 for the accepted designs), and more as the first
       stage grows (0.907 in the refused run of R-1). In a work-tree run
       with an earlier rule, a taper chosen for the most even steps down to
       2% of range margin read 15.66 dB at SKY130 ss_cold on the schematic,
       and the second round passed with a smaller taper.
     - medium
     - The rounds correct the range per corner, and the taper is chosen by
       the search's own score (R-3).
     - ``tests/test_rounds.py`` and the rounds of ``doc/sizing.rst``.
   * - R-3
     - The taper of plan section 1.3 buys little evenness. Lowering the
       outer slices' R_int by 10% narrows the spread of the gain steps by
       about 0.03 dB (0.94 to 0.91 dB on SKY130, 0.96 to 0.93 dB on SG13G2)
       and costs about 0.35 dB of range and 3.5 (SKY130) to 5.9 (SG13G2)
       points of THD margin. Raising it instead buys range and THD and costs
       bandwidth and evenness. SKY130 takes the greatest raise tried (t =
       -1.0, the outermost R_int twice the centre's), where its range and
       bandwidth margins meet, and SG13G2 takes -0.8, past which bandwidth
       becomes its least row.
     - low
     - The sizing scores the taper with the other rows, and the study
       prints the spread, the range and the THD margin of every taper.
     - The taper tables of ``doc/sizing.rst`` and
       ``tests/test_largesignal.py`` for the per-slice THD model.

5  Open Coverage
================

The tables of build step 3 cover DR-1 in full and part of DR-3, DR-6 and
DR-24, the QA model check of build step 4 covers T-6 and part of DR-10
and DR-14, and the per-code prediction and the schematic rounds of build
step 6 cover part of DR-2, DR-17, DR-19, DR-22, DR-30 and DR-32, as the
tables say. The other tests, benches and fault entries do not
exist yet. Until each one lands, its finding stands in ``signoff/pending``, which lists every
row, cell, bench and fault not yet built. The entries for DR-9 against
``spec:bandwidth`` and DR-10 against ``spec:gain_monotonic`` stay there as
known misses with their argument after the faults are added, and so does the
DAC-bit entry against ``thd`` unless the schematic bench shows a catch.
