.. ---------------------------------------------------------------------------
.. qa_pair_sg13g2.rst   Complementary tailed pair, SG13G2 datasheet
.. ---------------------------------------------------------------------------

===========================================
Complementary tailed pair (qa_pair), SG13G2
===========================================

The complementary tailed pair is the stage that every QA-VGA slice is built from. On each side an NMOS and a PMOS take the same signal at separate DC gate levels and drive one output node. The two NMOS share a footer current source and the two PMOS share a header current source, so each half clips at its own tail current and the stage compresses at every corner. Two variants are drawn, ``qa_pair_s1`` for the first stage and ``qa_pair_s2``, twice as wide, for the recombination stage. This sheet covers the SG13G2 cells at 1.2 V. Their sizes are starting values in ``tests/cases/qa_pair_sg13g2.json`` until the sizing step exists.

1 Ports
=======

The ports below are labelled on metal 2 in the top cell, in the same order as in the schematic netlists ``build/sg13g2/qa_pair_s1.spice`` and ``qa_pair_s2.spice``.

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
``vdd``    supply     1.2 V, also the NWell of the PMOS ring
``vss``    supply     ground, also the substrate ring
=========  =========  ==========================================

2 Devices
=========

All devices are the kit's low-voltage ``sg13_lv_nmos`` and ``sg13_lv_pmos``. The table gives the total width of each device in um, at the length shown. Every pair device is split into two units of two fingers, and every tail device into four fingers.

=============  ======  ===========  ===========
Device         L (um)  qa_pair_s1   qa_pair_s2
=============  ======  ===========  ===========
NMOS pair      0.13    2.0          4.0
PMOS pair      0.13    4.0          8.0
NMOS footer    0.50    4.0          8.0
PMOS header    0.50    8.0          16.0
=============  ======  ===========  ===========

3 Layout
========

Each row is one PCell of the kit's ``SG13_dev`` library, ``nmos`` or ``pmos``, whose ``ng`` counts every finger of the row including a dummy at each end. The PCell is flattened into the row cell, and the generator adds the gate contacts, the poly pads that tie each dummy to its outer source strip, the metal 1 risers, the metal 2 buses, the metal 3 straps that join the output buses of the two halves, and the tap rings. The NMOS rows sit in a p+ substrate ring with pSD, tied to ``vss``, and the PMOS rows sit in an n+ ring in NWell, tied to ``vdd``. The pairs are placed ABBA as on SKY130, each with its tail device as a second row in the same ring. The PCells' pins and labels are dropped after flattening, and so is the PMOS Substrate pin shape, because Magic reads that shape as a substrate cut.

The figures below come from ``signoff run signoff/qavga_sg13g2.toml`` with ``parasitics = "rc"``, in which DRC, LVS and extraction with wire resistance pass for both variants and for the size cells of section 5. The wiring capacitance is read from the run's ``build/signoff/qavga_sg13g2/report.json``.

==============  ===========  ===========
Figure          qa_pair_s1   qa_pair_s2
==============  ===========  ===========
Area (um2)      291.2        342.1
Wiring (fF)     35.3         38.9
==============  ===========  ===========

4 Characterisation
==================

The testbench ``benches/qa_pair_sg13g2.sp`` follows the SKY130 bench. Both tails are mirrored from 10 uA references, and each gate level is set by a diode-connected replica of a pair device at the cell's current density, standing on a fixed tail voltage. Each output is loaded by 2 kohm to VCM and 100 fF to ground, and the input is applied to both gates of a side. The 0.25 V tail voltage of the SKY130 bench leaves the headers short of saturation at 125 C on a 1.2 V supply, so this bench uses 0.325 V. That value gives the PMOS header and the PMOS pair about the same margin to saturation at ss_hot, where VCM is only 0.54 V and the cell's margins are least. The bench has no row in the specification, so ``signoff run`` does not run it. The table below was made by ``make characterise-sg13g2``, which runs ``signoff sim signoff/qavga_sg13g2.toml pair --corner CORNER`` at every corner on the netlists extracted with wire resistance and capacitance.

=========  ===========  ===========  ===========  ===========  ===========  ===========
Corner     s1 IDD (uA)  s1 gain dB   s1 BW (GHz)  s2 IDD (uA)  s2 gain dB   s2 BW (GHz)
=========  ===========  ===========  ===========  ===========  ===========  ===========
tt         37.9         -1.12        0.736        72.9         4.38         0.767
ss_cold    37.4         -0.55        0.742        72.3         5.07         0.779
ss_hot     37.8         -2.45        0.743        73.0         2.98         0.782
ff_cold    38.1         -0.22        0.733        72.6         5.26         0.759
ff_hot     38.5         -1.97        0.732        73.6         3.41         0.758
sf         38.1         -1.09        0.735        72.9         4.48         0.765
fs         37.8         -1.07        0.737        72.8         4.38         0.767
=========  ===========  ===========  ===========  ===========  ===========  ===========

Against the capacitance-only extraction of the same layouts, the wire resistance moves the bandwidth by no more than 0.11% at any corner, and the gain by no more than 0.05 dB.

The load alone, 2 kohm with 100 fF, places the output pole at 0.796 GHz. The s1 bandwidth at tt of 0.736 GHz implies 108 fF at each output against 2 kohm, so at least 8 fF of drain and wiring capacitance per side. The true figure is higher, because the pair's own output conductance sits in parallel with the load and lowers the resistance at each output.

The same runs give the output common mode against VCM, in the table below.

=========  ============  ============
Corner     s1 OCM (mV)   s2 OCM (mV)
=========  ============  ============
tt         1.0           -5.8
ss_cold    2.0           -8.1
ss_hot     1.3           -5.4
ff_cold    0.6           -5.7
ff_hot     -0.1          -4.8
sf         1.6           -6.2
fs         0.4           -5.5
=========  ============  ============

With 2 kohm on each side, every millivolt of common-mode offset is 1 uA that the loads carry between the two tails. The header current is the supply current of the cell. It is 37.4 to 38.5 uA in ``qa_pair_s1`` and 72.3 to 73.6 uA in ``qa_pair_s2``, short of the 40 uA and 80 uA that the mirror ratios give, because the tails stand on the bench's tail voltage while the references run diode-connected. In ``qa_pair_s1`` the header carries at most 2.0 uA more than the footer. In ``qa_pair_s2`` the footer carries 4.8 to 8.1 uA more than the header, and the output common mode sits the same number of millivolts low. The s2 tail fingers are twice as wide as the 1 um and 2 um reference devices, and in the kit's model the NMOS current per um at a fixed bias rises with finger width while the PMOS current falls. The bias core must balance the two tails, and the VCM buffer must absorb what remains.

The schematic netlists give every device the finger count that the layout draws, so the schematic and the extracted cell differ only by their wiring. At tt, ``signoff sim signoff/qavga_sg13g2.toml pair --corner tt --schematic`` gives supply currents 0.08 uA (s1) and 0.26 uA (s2) above the extracted run of section 4 and output common modes within 0.15 mV of it, and bandwidths of 0.830 GHz and 0.867 GHz for s1 and s2 against 0.736 GHz and 0.767 GHz extracted. The wiring therefore costs about 11% of the bandwidth in both variants, nearly all of it by its capacitance.

5 Size cells
============

The generator must draw every size that the parameter reader accepts. Further cells of the SG13G2 sign-off, built from ``tests/cases/sizes_sg13g2.json``, hold the sizes that once failed a check and the edges of what the reader takes. The table below lists them, with figures from the same run as section 3.

==============================  ============  ===========  ====================================================
Cell                            Area (um2)    Wiring (fF)  Why it is kept
==============================  ============  ===========  ====================================================
``qa_size_odd_length``          1030.9        114.4        gate contacts off the 5 nm grid (drc)
``qa_size_narrow_odd_length``   658.0         82.8         gate contacts off the 5 nm grid (drc)
``qa_size_long_pair_n``         711.5         85.4         met1.2 on SKY130
``qa_size_tall_tail_n``         371.0         41.2         met1.2 on SKY130, tail row read as vertical
``qa_size_wide_pair_n``         1269.3        119.7        met1.2 on SKY130
``qa_size_least_width``         266.4         32.5         every finger 0.15 um wide, every length 0.13 um
``qa_size_longest_length``      970.5         92.0         every length 1 um
``qa_size_most_fingers``        1759.0        291.5        every unit 32 fingers
``qa_size_mixed_length``        367.5         40.3         pair at 0.13 um and 0.3 um, tails at 1 um and 0.5 um
==============================  ============  ===========  ====================================================

The first two came from a draw of random valid sizes and failed DRC, because a gate whose length is an odd number of 5 nm steps placed its gate contact off the grid. The generator now snaps every contact centre to the grid, and the canvas refuses any box off the grid. The next three are the sizes that failed on SKY130, drawn with the same placement code. The reader takes at most 32 fingers a unit, and the device tables will sweep lengths up to 1 um.

Note that the kit's PCells draw no contacts on a finger under 0.3 um whose width is not a multiple of 10 nm. The parameter reader refuses such a finger on SG13G2, and the row generator stops with an error if a PCell returns a strip without contacts.
