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
     - Tables test that compares the 2/4 um trip current at tt and ss_cold
       with a separate ngspice deck within 5% (build step 3, gm/ID,
       slice-transfer, V_R and pass-gate tables, not yet built).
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
     - ``ac`` bench at ss_cold on the schematic before layout (build step 6,
       benches on the schematic and prediction check). Sizing test that
       recomputes τ at one point in closed form (build step 5, sizing and
       netlist writer). Neither is built yet.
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
     - Slice-transfer tables at all seven corners with that assertion (build
       step 3, tables). ``gain_step_min_db`` at every corner on the ``ac``
       bench (build step 6, benches on the schematic). Neither is built yet.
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
     - Sizing test of the window at all corners, with unequal corners in
       both orders (build step 5, sizing and netlist writer). ``ac`` bench
       at every corner (build step 6, benches on the schematic). Neither is
       built yet.
   * - DR-6
     - At SG13G2 ss_cold a 10/20 um pass gate is 16 kohm at 0.6 V, and at
       ff_hot each terminal leaks 1.5 to 2 nA. The product does not depend on
       width, so no R_u meets both the on-resistance and the leakage rule.
       The on-resistance rule alone asks for an R_u of 68 kohm, about
       49,000 um² of rppd.
     - high
     - Two ladders are used, with the NMOS gate level placed above and the
       PMOS gate level below the dead zone at every corner, which the tailed
       pair allows. The tool checks R_on at every tap voltage at ss_cold and
       the carry conditions with ff_hot leakage.
     - Ladder check, as product code with a test case just past each carry
       condition (build step 5, sizing and netlist writer, on the pass-gate
       tables of build step 3, not yet built).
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
     - ``ac`` bench printing the gain at 10 MHz and 100 MHz at code 0 (build
       step 6, benches on the schematic, not yet built). The coupling cells
       follow in build step 7.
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
     - Those ``[[fault]]`` entries (build step 8, whole block, extraction
       and faults), on the per-slice QA model and its check (build step 4,
       QA model with per-slice gains). Neither is built yet.
   * - DR-11
     - Opening the MSB segment of the ladder step next to the centre drops
       the gain 9 dB at code 16 and keeps every later step a drop, so only
       THD fails.
     - medium
     - The planted fault opens the LSB segment of the N-ladder step next to
       the centre tap. Every odd code then runs on the centre slice alone,
       so the gain rises from code 1 to code 2, and the odd codes need about
       0.45 Vppd from one slice.
     - Two ``[[fault]]`` entries against ``gain_monotonic`` and ``thd``
       (build step 8, whole block, extraction and faults), with the catch
       first confirmed on the schematic benches (build step 6). Neither is
       built yet.


2  Open Coverage
================

None of the tests, benches or fault entries in the table exists yet. Until
each one lands, its finding stands in ``signoff/pending``, which lists every
row, cell, bench and fault not yet built. The entries for DR-9 against
``spec:bandwidth`` and DR-10 against ``spec:gain_monotonic`` stay there as
known misses with their argument after the faults are added.
