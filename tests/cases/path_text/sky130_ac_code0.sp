* written by bench() of bohqa/path.py at commit d39f6af from tests/cases/sizing_example_sky130.json, tt corner and tt passive table
* qavga_path ac bench, sky130 tt, code 0
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option seed=1
.temp 27.0
.param vdd=1.8
.option klu noopiter

.subckt qavga_stage1 gnp gnn gpp gpn outp outn vbn vbp vdd vss
XMNA outn gnp tailn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8 m=1
XMNB outp gnn tailn vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=8 m=1
XMPA outn gpp tailp vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 m=1
XMPB outp gpn tailp vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 m=1
XMNT tailn vbn vss vss sky130_fd_pr__nfet_01v8 W=128 L=1 nf=8 m=1
XMPT tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=1 nf=8 m=1
.ends qavga_stage1
.subckt qavga_stage2 gnp gnn gpp gpn outp outn vbn vbp vdd vss
XMNA outn gnp tailn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 m=1
XMNB outp gnn tailn vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=4 m=1
XMPA outn gpp tailp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 m=1
XMPB outp gpn tailp vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=4 m=1
XMNT tailn vbn vss vss sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 m=1
XMPT tailp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=4 m=1
.ends qavga_stage2
.subckt qavga_path inp inn outp outn vcm tn_m7 tn_m6 tn_m5 tn_m4 tn_m3 tn_m2 tn_m1 tn_p0 tn_p1 tn_p2 tn_p3 tn_p4 tn_p5 tn_p6 tn_p7 tp_m7 tp_m6 tp_m5 tp_m4 tp_m3 tp_m2 tp_m1 tp_p0 tp_p1 tp_p2 tp_p3 tp_p4 tp_p5 tp_p6 tp_p7 vg2n vg2p vbn1 vbp1 vbn2 vbp2 vdd vss
* slice -7
Xcc1na_m7 g1na_m7 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m7 tn_m7 g1na_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m7 g1nb_m7 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m7 tn_p7 g1nb_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m7 g1pa_m7 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m7 tp_m7 g1pa_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m7 g1pb_m7 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m7 tp_p7 g1pb_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m7 g1na_m7 g1nb_m7 g1pa_m7 g1pb_m7 midp_m7 midn_m7 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m7 midp_m7 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m7 midn_m7 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m7 midp_m7 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m7 midn_m7 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m7 g2na_m7 midp_m7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m7 vg2n g2na_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m7 g2nb_m7 midn_m7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m7 vg2n g2nb_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m7 g2pa_m7 midp_m7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m7 vg2p g2pa_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m7 g2pb_m7 midn_m7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m7 vg2p g2pb_m7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m7 g2na_m7 g2nb_m7 g2pa_m7 g2pb_m7 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -6
Xcc1na_m6 g1na_m6 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m6 tn_m6 g1na_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m6 g1nb_m6 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m6 tn_p6 g1nb_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m6 g1pa_m6 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m6 tp_m6 g1pa_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m6 g1pb_m6 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m6 tp_p6 g1pb_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m6 g1na_m6 g1nb_m6 g1pa_m6 g1pb_m6 midp_m6 midn_m6 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m6 midp_m6 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m6 midn_m6 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m6 midp_m6 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m6 midn_m6 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m6 g2na_m6 midp_m6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m6 vg2n g2na_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m6 g2nb_m6 midn_m6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m6 vg2n g2nb_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m6 g2pa_m6 midp_m6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m6 vg2p g2pa_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m6 g2pb_m6 midn_m6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m6 vg2p g2pb_m6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m6 g2na_m6 g2nb_m6 g2pa_m6 g2pb_m6 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -5
Xcc1na_m5 g1na_m5 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m5 tn_m5 g1na_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m5 g1nb_m5 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m5 tn_p5 g1nb_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m5 g1pa_m5 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m5 tp_m5 g1pa_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m5 g1pb_m5 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m5 tp_p5 g1pb_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m5 g1na_m5 g1nb_m5 g1pa_m5 g1pb_m5 midp_m5 midn_m5 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m5 midp_m5 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m5 midn_m5 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m5 midp_m5 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m5 midn_m5 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m5 g2na_m5 midp_m5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m5 vg2n g2na_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m5 g2nb_m5 midn_m5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m5 vg2n g2nb_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m5 g2pa_m5 midp_m5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m5 vg2p g2pa_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m5 g2pb_m5 midn_m5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m5 vg2p g2pb_m5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m5 g2na_m5 g2nb_m5 g2pa_m5 g2pb_m5 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -4
Xcc1na_m4 g1na_m4 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m4 tn_m4 g1na_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m4 g1nb_m4 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m4 tn_p4 g1nb_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m4 g1pa_m4 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m4 tp_m4 g1pa_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m4 g1pb_m4 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m4 tp_p4 g1pb_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m4 g1na_m4 g1nb_m4 g1pa_m4 g1pb_m4 midp_m4 midn_m4 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m4 midp_m4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m4 midn_m4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m4 midp_m4 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m4 midn_m4 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m4 g2na_m4 midp_m4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m4 vg2n g2na_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m4 g2nb_m4 midn_m4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m4 vg2n g2nb_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m4 g2pa_m4 midp_m4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m4 vg2p g2pa_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m4 g2pb_m4 midn_m4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m4 vg2p g2pb_m4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m4 g2na_m4 g2nb_m4 g2pa_m4 g2pb_m4 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -3
Xcc1na_m3 g1na_m3 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m3 tn_m3 g1na_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m3 g1nb_m3 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m3 tn_p3 g1nb_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m3 g1pa_m3 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m3 tp_m3 g1pa_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m3 g1pb_m3 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m3 tp_p3 g1pb_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m3 g1na_m3 g1nb_m3 g1pa_m3 g1pb_m3 midp_m3 midn_m3 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m3 midp_m3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m3 midn_m3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m3 midp_m3 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m3 midn_m3 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m3 g2na_m3 midp_m3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m3 vg2n g2na_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m3 g2nb_m3 midn_m3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m3 vg2n g2nb_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m3 g2pa_m3 midp_m3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m3 vg2p g2pa_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m3 g2pb_m3 midn_m3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m3 vg2p g2pb_m3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m3 g2na_m3 g2nb_m3 g2pa_m3 g2pb_m3 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -2
Xcc1na_m2 g1na_m2 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m2 tn_m2 g1na_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m2 g1nb_m2 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m2 tn_p2 g1nb_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m2 g1pa_m2 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m2 tp_m2 g1pa_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m2 g1pb_m2 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m2 tp_p2 g1pb_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m2 g1na_m2 g1nb_m2 g1pa_m2 g1pb_m2 midp_m2 midn_m2 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m2 midp_m2 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m2 midn_m2 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m2 midp_m2 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m2 midn_m2 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m2 g2na_m2 midp_m2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m2 vg2n g2na_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m2 g2nb_m2 midn_m2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m2 vg2n g2nb_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m2 g2pa_m2 midp_m2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m2 vg2p g2pa_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m2 g2pb_m2 midn_m2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m2 vg2p g2pb_m2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m2 g2na_m2 g2nb_m2 g2pa_m2 g2pb_m2 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -1
Xcc1na_m1 g1na_m1 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_m1 tn_m1 g1na_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_m1 g1nb_m1 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_m1 tn_p1 g1nb_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_m1 g1pa_m1 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_m1 tp_m1 g1pa_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_m1 g1pb_m1 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_m1 tp_p1 g1pb_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_m1 g1na_m1 g1nb_m1 g1pa_m1 g1pb_m1 midp_m1 midn_m1 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m1 midp_m1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_m1 midn_m1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_m1 midp_m1 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_m1 midn_m1 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_m1 g2na_m1 midp_m1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_m1 vg2n g2na_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_m1 g2nb_m1 midn_m1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_m1 vg2n g2nb_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_m1 g2pa_m1 midp_m1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_m1 vg2p g2pa_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_m1 g2pb_m1 midn_m1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_m1 vg2p g2pb_m1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_m1 g2na_m1 g2nb_m1 g2pa_m1 g2pb_m1 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +0
Xcc1na_p0 g1na_p0 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p0 tn_p0 g1na_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p0 g1nb_p0 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p0 tn_p0 g1nb_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p0 g1pa_p0 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p0 tp_p0 g1pa_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p0 g1pb_p0 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p0 tp_p0 g1pb_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p0 g1na_p0 g1nb_p0 g1pa_p0 g1pb_p0 midp_p0 midn_p0 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p0 midp_p0 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p0 midn_p0 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p0 midp_p0 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p0 midn_p0 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p0 g2na_p0 midp_p0 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p0 vg2n g2na_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p0 g2nb_p0 midn_p0 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p0 vg2n g2nb_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p0 g2pa_p0 midp_p0 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p0 vg2p g2pa_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p0 g2pb_p0 midn_p0 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p0 vg2p g2pb_p0 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p0 g2na_p0 g2nb_p0 g2pa_p0 g2pb_p0 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +1
Xcc1na_p1 g1na_p1 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p1 tn_p1 g1na_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p1 g1nb_p1 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p1 tn_m1 g1nb_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p1 g1pa_p1 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p1 tp_p1 g1pa_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p1 g1pb_p1 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p1 tp_m1 g1pb_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p1 g1na_p1 g1nb_p1 g1pa_p1 g1pb_p1 midp_p1 midn_p1 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p1 midp_p1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p1 midn_p1 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p1 midp_p1 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p1 midn_p1 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p1 g2na_p1 midp_p1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p1 vg2n g2na_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p1 g2nb_p1 midn_p1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p1 vg2n g2nb_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p1 g2pa_p1 midp_p1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p1 vg2p g2pa_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p1 g2pb_p1 midn_p1 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p1 vg2p g2pb_p1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p1 g2na_p1 g2nb_p1 g2pa_p1 g2pb_p1 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +2
Xcc1na_p2 g1na_p2 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p2 tn_p2 g1na_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p2 g1nb_p2 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p2 tn_m2 g1nb_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p2 g1pa_p2 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p2 tp_p2 g1pa_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p2 g1pb_p2 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p2 tp_m2 g1pb_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p2 g1na_p2 g1nb_p2 g1pa_p2 g1pb_p2 midp_p2 midn_p2 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p2 midp_p2 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p2 midn_p2 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p2 midp_p2 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p2 midn_p2 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p2 g2na_p2 midp_p2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p2 vg2n g2na_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p2 g2nb_p2 midn_p2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p2 vg2n g2nb_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p2 g2pa_p2 midp_p2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p2 vg2p g2pa_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p2 g2pb_p2 midn_p2 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p2 vg2p g2pb_p2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p2 g2na_p2 g2nb_p2 g2pa_p2 g2pb_p2 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +3
Xcc1na_p3 g1na_p3 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p3 tn_p3 g1na_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p3 g1nb_p3 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p3 tn_m3 g1nb_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p3 g1pa_p3 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p3 tp_p3 g1pa_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p3 g1pb_p3 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p3 tp_m3 g1pb_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p3 g1na_p3 g1nb_p3 g1pa_p3 g1pb_p3 midp_p3 midn_p3 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p3 midp_p3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p3 midn_p3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p3 midp_p3 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p3 midn_p3 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p3 g2na_p3 midp_p3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p3 vg2n g2na_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p3 g2nb_p3 midn_p3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p3 vg2n g2nb_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p3 g2pa_p3 midp_p3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p3 vg2p g2pa_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p3 g2pb_p3 midn_p3 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p3 vg2p g2pb_p3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p3 g2na_p3 g2nb_p3 g2pa_p3 g2pb_p3 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +4
Xcc1na_p4 g1na_p4 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p4 tn_p4 g1na_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p4 g1nb_p4 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p4 tn_m4 g1nb_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p4 g1pa_p4 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p4 tp_p4 g1pa_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p4 g1pb_p4 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p4 tp_m4 g1pb_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p4 g1na_p4 g1nb_p4 g1pa_p4 g1pb_p4 midp_p4 midn_p4 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p4 midp_p4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p4 midn_p4 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p4 midp_p4 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p4 midn_p4 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p4 g2na_p4 midp_p4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p4 vg2n g2na_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p4 g2nb_p4 midn_p4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p4 vg2n g2nb_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p4 g2pa_p4 midp_p4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p4 vg2p g2pa_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p4 g2pb_p4 midn_p4 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p4 vg2p g2pb_p4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p4 g2na_p4 g2nb_p4 g2pa_p4 g2pb_p4 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +5
Xcc1na_p5 g1na_p5 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p5 tn_p5 g1na_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p5 g1nb_p5 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p5 tn_m5 g1nb_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p5 g1pa_p5 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p5 tp_p5 g1pa_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p5 g1pb_p5 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p5 tp_m5 g1pb_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p5 g1na_p5 g1nb_p5 g1pa_p5 g1pb_p5 midp_p5 midn_p5 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p5 midp_p5 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p5 midn_p5 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p5 midp_p5 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p5 midn_p5 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p5 g2na_p5 midp_p5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p5 vg2n g2na_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p5 g2nb_p5 midn_p5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p5 vg2n g2nb_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p5 g2pa_p5 midp_p5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p5 vg2p g2pa_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p5 g2pb_p5 midn_p5 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p5 vg2p g2pb_p5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p5 g2na_p5 g2nb_p5 g2pa_p5 g2pb_p5 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +6
Xcc1na_p6 g1na_p6 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p6 tn_p6 g1na_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p6 g1nb_p6 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p6 tn_m6 g1nb_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p6 g1pa_p6 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p6 tp_p6 g1pa_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p6 g1pb_p6 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p6 tp_m6 g1pb_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p6 g1na_p6 g1nb_p6 g1pa_p6 g1pb_p6 midp_p6 midn_p6 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p6 midp_p6 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p6 midn_p6 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p6 midp_p6 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p6 midn_p6 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p6 g2na_p6 midp_p6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p6 vg2n g2na_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p6 g2nb_p6 midn_p6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p6 vg2n g2nb_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p6 g2pa_p6 midp_p6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p6 vg2p g2pa_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p6 g2pb_p6 midn_p6 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p6 vg2p g2pb_p6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p6 g2na_p6 g2nb_p6 g2pa_p6 g2pb_p6 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +7
Xcc1na_p7 g1na_p7 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1na_p7 tn_p7 g1na_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1nb_p7 g1nb_p7 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1nb_p7 tn_m7 g1nb_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pa_p7 g1pa_p7 inp sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pa_p7 tp_p7 g1pa_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xcc1pb_p7 g1pb_p7 inn sky130_fd_pr__cap_mim_m3_1 w=9.85001 l=9.85001
Xrb1pb_p7 tp_m7 g1pb_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=135.605
Xs1_p7 g1na_p7 g1nb_p7 g1pa_p7 g1pb_p7 midp_p7 midn_p7 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p7 midp_p7 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xrintn_p7 midn_p7 vcm vss sky130_fd_pr__res_high_po w=1.41 l=3.13541
Xreserve_midp_p7 midp_p7 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xreserve_midn_p7 midn_p7 vss sky130_fd_pr__cap_mim_m3_1 w=2.08977 l=2.08977
Xcc2na_p7 g2na_p7 midp_p7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2na_p7 vg2n g2na_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2nb_p7 g2nb_p7 midn_p7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2nb_p7 vg2n g2nb_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pa_p7 g2pa_p7 midp_p7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pa_p7 vg2p g2pa_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xcc2pb_p7 g2pb_p7 midn_p7 sky130_fd_pr__cap_mim_m3_1 w=8.51039 l=8.51039
Xrb2pb_p7 vg2p g2pb_p7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=271.181
Xs2_p7 g2na_p7 g2nb_p7 g2pa_p7 g2pb_p7 outp outn vbn2 vbp2 vdd vss qavga_stage2
* output
Xroutp outp vcm vss sky130_fd_pr__res_high_po w=1.41 l=0.964398
Xroutn outn vcm vss sky130_fd_pr__res_high_po w=1.41 l=0.964398
Xreserve_outp outp vss sky130_fd_pr__cap_mim_m3_1 w=3.72458 l=3.72458
Xreserve_outn outn vss sky130_fd_pr__cap_mim_m3_1 w=3.72458 l=3.72458
.ends qavga_path

vvdd vdd 0 {vdd}
vvcm vcm 0 0.9
vvg2n vg2n 0 1.0797
vvg2p vg2p 0 0.6861
vtn_m7 tn_m7 0 1.0797
vtn_m6 tn_m6 0 1.0797
vtn_m5 tn_m5 0 1.0797
vtn_m4 tn_m4 0 1.0797
vtn_m3 tn_m3 0 1.0797
vtn_m2 tn_m2 0 1.0797
vtn_m1 tn_m1 0 1.0797
vtn_p0 tn_p0 0 1.0797
vtn_p1 tn_p1 0 1.0797
vtn_p2 tn_p2 0 1.0797
vtn_p3 tn_p3 0 1.0797
vtn_p4 tn_p4 0 1.0797
vtn_p5 tn_p5 0 1.0797
vtn_p6 tn_p6 0 1.0797
vtn_p7 tn_p7 0 1.0797
vtp_m7 tp_m7 0 0.6861
vtp_m6 tp_m6 0 0.6861
vtp_m5 tp_m5 0 0.6861
vtp_m4 tp_m4 0 0.6861
vtp_m3 tp_m3 0 0.6861
vtp_m2 tp_m2 0 0.6861
vtp_m1 tp_m1 0 0.6861
vtp_p0 tp_p0 0 0.6861
vtp_p1 tp_p1 0 0.6861
vtp_p2 tp_p2 0 0.6861
vtp_p3 tp_p3 0 0.6861
vtp_p4 tp_p4 0 0.6861
vtp_p5 tp_p5 0 0.6861
vtp_p6 tp_p6 0 0.6861
vtp_p7 tp_p7 0 0.6861
irefn1 vdd vbn1 0.00016
Xrefn1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_01v8 W=128 L=1 nf=8 m=1
irefp1 vbp1 0 0.00016
Xrefp1 vbp1 vbp1 vdd vdd sky130_fd_pr__pfet_01v8 W=256 L=1 nf=8 m=1
irefn2 vdd vbn2 8e-05
Xrefn2 vbn2 vbn2 0 0 sky130_fd_pr__nfet_01v8 W=64 L=1 nf=4 m=1
irefp2 vbp2 0 8e-05
Xrefp2 vbp2 vbp2 vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=1 nf=4 m=1
vin in 0 dc 0 ac 1
einp inp 0 in 0 0.5
einn inn 0 in 0 -0.5
cloadp outp 0 1e-13
cloadn outn 0 1e-13
xpath inp inn outp outn vcm tn_m7 tn_m6 tn_m5 tn_m4 tn_m3 tn_m2 tn_m1 tn_p0 tn_p1 tn_p2 tn_p3 tn_p4 tn_p5 tn_p6 tn_p7 tp_m7 tp_m6 tp_m5 tp_m4 tp_m3 tp_m2 tp_m1 tp_p0 tp_p1 tp_p2 tp_p3 tp_p4 tp_p5 tp_p6 tp_p7 vg2n vg2p vbn1 vbp1 vbn2 vbp2 vdd 0 qavga_path

.control
ac dec 40 1e+07 1e+11
let out_ac = v(outp) - v(outn)
let out_mag = mag(out_ac)
let gain = out_mag[0]
let gain_db = db(gain)
let phase_deg = 180 / pi * ph(out_ac[0])
let corner_level = gain / sqrt(2)
meas ac f3db when out_mag=$&corner_level fall=1
let bw_ghz = f3db / 1e9
let peak_gain = vecmax(out_mag)
let peak_ghz = vecmax(real(frequency) * (out_mag ge peak_gain)) / 1e9
print gain_db
print gain
print bw_ghz
print phase_deg
print peak_gain
print peak_ghz
option sparse
noise v(outp,outn) vin dec 80 1e+06 1e+09
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
setplot noise2
let vn_in_nv = 1e9 * inoise_total / sqrt(9.99e+08)
print vn_in_nv
echo bohqa-tables-done
.endc
.end
