.. ---------------------------------------------------------------------------
.. qa_pair.rst   Complementary tailed pair, SKY130 datasheet
.. ---------------------------------------------------------------------------

===========================================
Complementary tailed pair (qa_pair), SKY130
===========================================

The complementary tailed pair is the stage that every QA-VGA slice is built from. On each side an NMOS and a PMOS take the same signal at separate DC gate levels and drive one output node. The two NMOS share a footer current source and the two PMOS share a header current source, so each half clips at its own tail current and the stage compresses at every corner. Two variants are drawn: ``qa_pair_s1`` for the first stage and ``qa_pair_s2``, twice as wide, for the recombination stage. Their sizes are starting values in ``tests/cases/qa_pair_sky130.json`` until the sizing step exists.

1 Ports
=======

The ports below are labelled on metal 2 in the top cell.

=========  =========  ==========================================
Port       Direction  Description
=========  =========  ==========================================
``gnp``    input      NMOS gate, side a (drives ``outn``)
``gnn``    input      NMOS gate, side b (drives ``outp``)
``gpp``    input      PMOS gate, side a (drives ``outn``)
``gpn``    input      PMOS gate, side b (drives ``outp``)
``outp``   output     drain node of side b
``outn``   output     drain node of side a
``vbn``    input      footer gate, mirrored from the bias core
``vbp``    input      header gate, mirrored from the bias core
``vdd``    supply     1.8 V, also the n-well of the PMOS ring
``vss``    supply     ground, also the substrate ring
=========  =========  ==========================================

2 Devices
=========

The table gives the total width of each device in um, at the length shown. Every pair device is split into two units of two fingers, and every tail device into four fingers.

=============  ======  ===========  ===========
Device         L (um)  qa_pair_s1   qa_pair_s2
=============  ======  ===========  ===========
NMOS pair      0.15    2.0          4.0
PMOS pair      0.15    4.0          8.0
NMOS footer    0.50    4.0          8.0
PMOS header    0.50    8.0          16.0
=============  ======  ===========  ===========

3 Layout
========

The layout is drawn by the project's own ``klayout.db`` primitives. Each pair is placed as one ABBA row on continuous diffusion with a shorted dummy gate at each end, and its tail device is placed as a second row in the same guard ring, also with a dummy at each end. The NMOS rows sit in a p+ substrate ring tied to ``vss``, and the PMOS rows sit in an n+ ring in n-well tied to ``vdd``. Sources and drains rise on metal 1 to horizontal metal 2 buses, gates are gathered on local-interconnect bars, and the two output buses of the NMOS and PMOS halves are joined by metal 3 straps. The layout structure check (``python -m bohqa check-structure``) asserts the dummies, the common centroid and a closed ring of the right type around every row.

The figures below come from ``signoff run signoff/qavga_sky130.toml`` with ``parasitics = "rc"``, in which DRC, LVS and extraction with wire resistance pass for both variants and for the size cells of section 5.

==============  ===========  ===========
Figure          qa_pair_s1   qa_pair_s2
==============  ===========  ===========
Area (um2)      258.9        304.7
Wiring (fF)     47.7         55.5
==============  ===========  ===========

4 Characterisation
==================

The testbench ``benches/qa_pair_sky130.sp`` mirrors both tails from 10 uA references and sets each gate level from a diode-connected pair device standing on 0.25 V, so each tail keeps 0.25 V across it. Each output is loaded by 2 kohm to VCM and 100 fF to ground, and the input is applied to both gates of a side. The bench has no row in the specification, so ``signoff run`` does not run it. The table below was made by ``make characterise-sky130``, which runs ``signoff sim signoff/qavga_sky130.toml pair --corner CORNER`` at every corner on the netlists extracted with wire resistance and capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     s1 IDD (uA)  s1 gain dB   s1 BW (GHz)  s2 IDD (uA)  s2 gain dB   s2 BW (GHz)
=========  ===========  ===========  ===========  ===========  ===========  ===========
tt         34.6         -2.61        0.754        62.0         3.12         0.781
ss_cold    34.3         -1.58        0.748        61.5         4.50         0.774
ss_hot     34.4         -3.83        0.737        63.3         2.31         0.751
ff_cold    34.5         -1.42        0.778        59.5         3.74         0.823
ff_hot     35.2         -3.47        0.762        63.1         1.97         0.789
sf         33.9         -2.50        0.756        62.7         3.04         0.783
fs         35.2         -2.80        0.752        61.2         3.17         0.780
=========  ===========  ===========  ===========  ===========  ===========  ===========

Against the capacitance-only extraction of the same layouts, the wire resistance lowers the bandwidth by 0.10 to 0.24% in ``qa_pair_s1`` and 0.34 to 0.60% in ``qa_pair_s2``. It also lowers the gain by 0.16 to 0.22 dB and the header current by 0.5 uA (s1) and 0.9 to 1.1 uA (s2) at every corner.

The load alone, 2 kohm with 100 fF, places the output pole at 0.796 GHz. The s1 bandwidth at tt of 0.754 GHz implies 106 fF at each output against 2 kohm, so at least 5 fF of drain and wiring capacitance per side. The true figure is higher, because the pair's own output conductance sits in parallel with the load and lowers the resistance at each output.

The header current is the supply current of the cell. It falls short of the 40 uA and 80 uA that the mirror ratios give, because the tails run at 0.25 V while the references run diode-connected. In ``qa_pair_s2`` the header also carries 11 to 19 uA less than the footer, and the difference flows from VCM through the loads (the output common mode sits 11 to 19 mV low). The bias core must balance the two tails, and the VCM buffer must absorb what remains.

5 Size cells
============

The generator must draw every size that the parameter reader accepts. Further cells of the SKY130 sign-off, built from ``tests/cases/sizes_sky130.json``, hold the sizes that once failed a check and the edges of what the reader takes. The first table lists the sizes that failed, with the fault each one showed. Its figures come from the same run as section 3.

=========================  ============  ===========  ==============================================
Cell                       Area (um2)    Wiring (fF)  Fault shown before the fix
=========================  ============  ===========  ==============================================
``qa_size_long_pair_n``    638.0         122.6        metal 1 strips 5 nm apart (met1.2)
``qa_size_tall_tail_n``    325.9         58.0         metal 1 strips 5 nm apart (met1.2)
``qa_size_wide_pair_n``    1192.5        163.6        metal 1 strips 5 nm apart (met1.2)
``qa_size_odd_length``     732.3         110.9        gate contacts off the 5 nm grid (x.1b)
``qa_size_tall_tail``      913.2         158.2        tail row read as vertical by the structure check
=========================  ============  ===========  ==============================================

The metal 1 fault came from the two rows that share a bus group from either side. Each row's source and drain strips ran to the farther of the two tail tracks, so the strips of both rows overlapped in height and met side by side wherever their pitches brought them within 5 nm. Each row now stops at its nearest track. The contact fault came from a gate whose length is an odd number of 5 nm steps, whose centre lies off the grid. Every contact centre is now snapped to the grid, and the canvas refuses any box off the grid. The structure check now takes the direction of a row from the spacing of its gates, because a row of a few wide fingers is taller than it is long.

The second table lists the edge cells, from the same run. The reader takes at most 32 fingers a unit, and the device tables will sweep lengths up to 1 um.

==========================  ============  ===========  ================================================
Cell                        Area (um2)    Wiring (fF)  Edge
==========================  ============  ===========  ================================================
``qa_size_least_width``     230.2         41.3         every finger 0.42 um wide, every length 0.15 um
``qa_size_longest_length``  907.2         134.4        every length 1 um
``qa_size_most_fingers``    1622.9        374.0        every unit 32 fingers
``qa_size_mixed_length``    326.3         56.1         pair at 0.15 um and 0.3 um, tails at 1 um and 0.5 um
==========================  ============  ===========  ================================================
