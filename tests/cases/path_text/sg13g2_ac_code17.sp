* written by bench() of bohqa/path.py at commit d39f6af from tests/cases/sizing_example_sg13g2.json, tt corner and tt passive table
* qavga_path ac bench, sg13g2 tt, code 17
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1
.temp 27.0
.param vdd=1.2
.option klu noopiter

.subckt qavga_stage1 gnp gnn gpp gpn outp outn vbn vbp vdd vss
XMNA outn gnp tailn vss sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XMNB outp gnn tailn vss sg13_lv_nmos w=8u l=0.13u ng=8 m=1
XMPA outn gpp tailp vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMPB outp gpn tailp vdd sg13_lv_pmos w=16u l=0.13u ng=8 m=1
XMNT tailn vbn vss vss sg13_lv_nmos w=128u l=1u ng=8 m=1
XMPT tailp vbp vdd vdd sg13_lv_pmos w=256u l=1u ng=8 m=1
.ends qavga_stage1
.subckt qavga_stage2 gnp gnn gpp gpn outp outn vbn vbp vdd vss
XMNA outn gnp tailn vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XMNB outp gnn tailn vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1
XMPA outn gpp tailp vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMPB outp gpn tailp vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1
XMNT tailn vbn vss vss sg13_lv_nmos w=64u l=1u ng=4 m=1
XMPT tailp vbp vdd vdd sg13_lv_pmos w=128u l=1u ng=4 m=1
.ends qavga_stage2
.subckt qavga_path inp inn outp outn vcm tn_m7 tn_m6 tn_m5 tn_m4 tn_m3 tn_m2 tn_m1 tn_p0 tn_p1 tn_p2 tn_p3 tn_p4 tn_p5 tn_p6 tn_p7 tp_m7 tp_m6 tp_m5 tp_m4 tp_m3 tp_m2 tp_m1 tp_p0 tp_p1 tp_p2 tp_p3 tp_p4 tp_p5 tp_p6 tp_p7 vg2n vg2p vbn1 vbp1 vbn2 vbp2 vdd vss
* slice -7
Xcc1na_m7 g1na_m7 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m7 tn_m7 g1na_m7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m7 g1nb_m7 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m7 tn_p7 g1nb_m7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m7 g1pa_m7 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m7 tp_m7 g1pa_m7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m7 g1pb_m7 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m7 tp_p7 g1pb_m7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m7 g1na_m7 g1nb_m7 g1pa_m7 g1pb_m7 midp_m7 midn_m7 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m7 midp_m7 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m7 midn_m7 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m7 midp_m7 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m7 midn_m7 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m7 g2na_m7 midp_m7 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m7 vg2n g2na_m7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m7 g2nb_m7 midn_m7 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m7 vg2n g2nb_m7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m7 g2pa_m7 midp_m7 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m7 vg2p g2pa_m7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m7 g2pb_m7 midn_m7 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m7 vg2p g2pb_m7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m7 g2na_m7 g2nb_m7 g2pa_m7 g2pb_m7 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -6
Xcc1na_m6 g1na_m6 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m6 tn_m6 g1na_m6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m6 g1nb_m6 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m6 tn_p6 g1nb_m6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m6 g1pa_m6 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m6 tp_m6 g1pa_m6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m6 g1pb_m6 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m6 tp_p6 g1pb_m6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m6 g1na_m6 g1nb_m6 g1pa_m6 g1pb_m6 midp_m6 midn_m6 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m6 midp_m6 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m6 midn_m6 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m6 midp_m6 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m6 midn_m6 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m6 g2na_m6 midp_m6 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m6 vg2n g2na_m6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m6 g2nb_m6 midn_m6 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m6 vg2n g2nb_m6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m6 g2pa_m6 midp_m6 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m6 vg2p g2pa_m6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m6 g2pb_m6 midn_m6 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m6 vg2p g2pb_m6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m6 g2na_m6 g2nb_m6 g2pa_m6 g2pb_m6 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -5
Xcc1na_m5 g1na_m5 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m5 tn_m5 g1na_m5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m5 g1nb_m5 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m5 tn_p5 g1nb_m5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m5 g1pa_m5 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m5 tp_m5 g1pa_m5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m5 g1pb_m5 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m5 tp_p5 g1pb_m5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m5 g1na_m5 g1nb_m5 g1pa_m5 g1pb_m5 midp_m5 midn_m5 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m5 midp_m5 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m5 midn_m5 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m5 midp_m5 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m5 midn_m5 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m5 g2na_m5 midp_m5 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m5 vg2n g2na_m5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m5 g2nb_m5 midn_m5 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m5 vg2n g2nb_m5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m5 g2pa_m5 midp_m5 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m5 vg2p g2pa_m5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m5 g2pb_m5 midn_m5 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m5 vg2p g2pb_m5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m5 g2na_m5 g2nb_m5 g2pa_m5 g2pb_m5 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -4
Xcc1na_m4 g1na_m4 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m4 tn_m4 g1na_m4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m4 g1nb_m4 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m4 tn_p4 g1nb_m4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m4 g1pa_m4 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m4 tp_m4 g1pa_m4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m4 g1pb_m4 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m4 tp_p4 g1pb_m4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m4 g1na_m4 g1nb_m4 g1pa_m4 g1pb_m4 midp_m4 midn_m4 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m4 midp_m4 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m4 midn_m4 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m4 midp_m4 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m4 midn_m4 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m4 g2na_m4 midp_m4 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m4 vg2n g2na_m4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m4 g2nb_m4 midn_m4 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m4 vg2n g2nb_m4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m4 g2pa_m4 midp_m4 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m4 vg2p g2pa_m4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m4 g2pb_m4 midn_m4 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m4 vg2p g2pb_m4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m4 g2na_m4 g2nb_m4 g2pa_m4 g2pb_m4 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -3
Xcc1na_m3 g1na_m3 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m3 tn_m3 g1na_m3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m3 g1nb_m3 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m3 tn_p3 g1nb_m3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m3 g1pa_m3 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m3 tp_m3 g1pa_m3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m3 g1pb_m3 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m3 tp_p3 g1pb_m3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m3 g1na_m3 g1nb_m3 g1pa_m3 g1pb_m3 midp_m3 midn_m3 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m3 midp_m3 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m3 midn_m3 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m3 midp_m3 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m3 midn_m3 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m3 g2na_m3 midp_m3 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m3 vg2n g2na_m3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m3 g2nb_m3 midn_m3 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m3 vg2n g2nb_m3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m3 g2pa_m3 midp_m3 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m3 vg2p g2pa_m3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m3 g2pb_m3 midn_m3 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m3 vg2p g2pb_m3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m3 g2na_m3 g2nb_m3 g2pa_m3 g2pb_m3 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -2
Xcc1na_m2 g1na_m2 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m2 tn_m2 g1na_m2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m2 g1nb_m2 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m2 tn_p2 g1nb_m2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m2 g1pa_m2 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m2 tp_m2 g1pa_m2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m2 g1pb_m2 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m2 tp_p2 g1pb_m2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m2 g1na_m2 g1nb_m2 g1pa_m2 g1pb_m2 midp_m2 midn_m2 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m2 midp_m2 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m2 midn_m2 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m2 midp_m2 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m2 midn_m2 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m2 g2na_m2 midp_m2 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m2 vg2n g2na_m2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m2 g2nb_m2 midn_m2 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m2 vg2n g2nb_m2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m2 g2pa_m2 midp_m2 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m2 vg2p g2pa_m2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m2 g2pb_m2 midn_m2 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m2 vg2p g2pb_m2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m2 g2na_m2 g2nb_m2 g2pa_m2 g2pb_m2 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice -1
Xcc1na_m1 g1na_m1 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_m1 tn_m1 g1na_m1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_m1 g1nb_m1 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_m1 tn_p1 g1nb_m1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_m1 g1pa_m1 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_m1 tp_m1 g1pa_m1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_m1 g1pb_m1 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_m1 tp_p1 g1pb_m1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_m1 g1na_m1 g1nb_m1 g1pa_m1 g1pb_m1 midp_m1 midn_m1 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_m1 midp_m1 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_m1 midn_m1 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_m1 midp_m1 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_m1 midn_m1 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_m1 g2na_m1 midp_m1 cap_cmim w=9.94681u l=9.94681u
Xrb2na_m1 vg2n g2na_m1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_m1 g2nb_m1 midn_m1 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_m1 vg2n g2nb_m1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_m1 g2pa_m1 midp_m1 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_m1 vg2p g2pa_m1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_m1 g2pb_m1 midn_m1 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_m1 vg2p g2pb_m1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_m1 g2na_m1 g2nb_m1 g2pa_m1 g2pb_m1 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +0
Xcc1na_p0 g1na_p0 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p0 tn_p0 g1na_p0 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p0 g1nb_p0 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p0 tn_p0 g1nb_p0 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p0 g1pa_p0 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p0 tp_p0 g1pa_p0 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p0 g1pb_p0 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p0 tp_p0 g1pb_p0 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p0 g1na_p0 g1nb_p0 g1pa_p0 g1pb_p0 midp_p0 midn_p0 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p0 midp_p0 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p0 midn_p0 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p0 midp_p0 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p0 midn_p0 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p0 g2na_p0 midp_p0 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p0 vg2n g2na_p0 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p0 g2nb_p0 midn_p0 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p0 vg2n g2nb_p0 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p0 g2pa_p0 midp_p0 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p0 vg2p g2pa_p0 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p0 g2pb_p0 midn_p0 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p0 vg2p g2pb_p0 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p0 g2na_p0 g2nb_p0 g2pa_p0 g2pb_p0 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +1
Xcc1na_p1 g1na_p1 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p1 tn_p1 g1na_p1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p1 g1nb_p1 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p1 tn_m1 g1nb_p1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p1 g1pa_p1 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p1 tp_p1 g1pa_p1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p1 g1pb_p1 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p1 tp_m1 g1pb_p1 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p1 g1na_p1 g1nb_p1 g1pa_p1 g1pb_p1 midp_p1 midn_p1 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p1 midp_p1 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p1 midn_p1 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p1 midp_p1 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p1 midn_p1 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p1 g2na_p1 midp_p1 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p1 vg2n g2na_p1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p1 g2nb_p1 midn_p1 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p1 vg2n g2nb_p1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p1 g2pa_p1 midp_p1 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p1 vg2p g2pa_p1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p1 g2pb_p1 midn_p1 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p1 vg2p g2pb_p1 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p1 g2na_p1 g2nb_p1 g2pa_p1 g2pb_p1 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +2
Xcc1na_p2 g1na_p2 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p2 tn_p2 g1na_p2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p2 g1nb_p2 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p2 tn_m2 g1nb_p2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p2 g1pa_p2 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p2 tp_p2 g1pa_p2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p2 g1pb_p2 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p2 tp_m2 g1pb_p2 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p2 g1na_p2 g1nb_p2 g1pa_p2 g1pb_p2 midp_p2 midn_p2 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p2 midp_p2 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p2 midn_p2 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p2 midp_p2 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p2 midn_p2 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p2 g2na_p2 midp_p2 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p2 vg2n g2na_p2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p2 g2nb_p2 midn_p2 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p2 vg2n g2nb_p2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p2 g2pa_p2 midp_p2 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p2 vg2p g2pa_p2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p2 g2pb_p2 midn_p2 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p2 vg2p g2pb_p2 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p2 g2na_p2 g2nb_p2 g2pa_p2 g2pb_p2 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +3
Xcc1na_p3 g1na_p3 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p3 tn_p3 g1na_p3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p3 g1nb_p3 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p3 tn_m3 g1nb_p3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p3 g1pa_p3 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p3 tp_p3 g1pa_p3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p3 g1pb_p3 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p3 tp_m3 g1pb_p3 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p3 g1na_p3 g1nb_p3 g1pa_p3 g1pb_p3 midp_p3 midn_p3 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p3 midp_p3 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p3 midn_p3 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p3 midp_p3 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p3 midn_p3 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p3 g2na_p3 midp_p3 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p3 vg2n g2na_p3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p3 g2nb_p3 midn_p3 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p3 vg2n g2nb_p3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p3 g2pa_p3 midp_p3 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p3 vg2p g2pa_p3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p3 g2pb_p3 midn_p3 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p3 vg2p g2pb_p3 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p3 g2na_p3 g2nb_p3 g2pa_p3 g2pb_p3 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +4
Xcc1na_p4 g1na_p4 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p4 tn_p4 g1na_p4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p4 g1nb_p4 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p4 tn_m4 g1nb_p4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p4 g1pa_p4 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p4 tp_p4 g1pa_p4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p4 g1pb_p4 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p4 tp_m4 g1pb_p4 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p4 g1na_p4 g1nb_p4 g1pa_p4 g1pb_p4 midp_p4 midn_p4 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p4 midp_p4 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p4 midn_p4 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p4 midp_p4 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p4 midn_p4 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p4 g2na_p4 midp_p4 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p4 vg2n g2na_p4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p4 g2nb_p4 midn_p4 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p4 vg2n g2nb_p4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p4 g2pa_p4 midp_p4 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p4 vg2p g2pa_p4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p4 g2pb_p4 midn_p4 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p4 vg2p g2pb_p4 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p4 g2na_p4 g2nb_p4 g2pa_p4 g2pb_p4 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +5
Xcc1na_p5 g1na_p5 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p5 tn_p5 g1na_p5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p5 g1nb_p5 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p5 tn_m5 g1nb_p5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p5 g1pa_p5 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p5 tp_p5 g1pa_p5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p5 g1pb_p5 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p5 tp_m5 g1pb_p5 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p5 g1na_p5 g1nb_p5 g1pa_p5 g1pb_p5 midp_p5 midn_p5 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p5 midp_p5 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p5 midn_p5 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p5 midp_p5 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p5 midn_p5 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p5 g2na_p5 midp_p5 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p5 vg2n g2na_p5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p5 g2nb_p5 midn_p5 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p5 vg2n g2nb_p5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p5 g2pa_p5 midp_p5 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p5 vg2p g2pa_p5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p5 g2pb_p5 midn_p5 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p5 vg2p g2pb_p5 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p5 g2na_p5 g2nb_p5 g2pa_p5 g2pb_p5 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +6
Xcc1na_p6 g1na_p6 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p6 tn_p6 g1na_p6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p6 g1nb_p6 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p6 tn_m6 g1nb_p6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p6 g1pa_p6 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p6 tp_p6 g1pa_p6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p6 g1pb_p6 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p6 tp_m6 g1pb_p6 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p6 g1na_p6 g1nb_p6 g1pa_p6 g1pb_p6 midp_p6 midn_p6 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p6 midp_p6 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p6 midn_p6 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p6 midp_p6 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p6 midn_p6 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p6 g2na_p6 midp_p6 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p6 vg2n g2na_p6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p6 g2nb_p6 midn_p6 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p6 vg2n g2nb_p6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p6 g2pa_p6 midp_p6 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p6 vg2p g2pa_p6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p6 g2pb_p6 midn_p6 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p6 vg2p g2pb_p6 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p6 g2na_p6 g2nb_p6 g2pa_p6 g2pb_p6 outp outn vbn2 vbp2 vdd vss qavga_stage2
* slice +7
Xcc1na_p7 g1na_p7 inp cap_cmim w=11.4938u l=11.4938u
Xrb1na_p7 tn_p7 g1na_p7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1nb_p7 g1nb_p7 inn cap_cmim w=11.4938u l=11.4938u
Xrb1nb_p7 tn_m7 g1nb_p7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pa_p7 g1pa_p7 inp cap_cmim w=11.4938u l=11.4938u
Xrb1pa_p7 tp_p7 g1pa_p7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xcc1pb_p7 g1pb_p7 inn cap_cmim w=11.4938u l=11.4938u
Xrb1pb_p7 tp_m7 g1pb_p7 vss rhigh w=0.5u l=308.725u b=0 m=1
Xs1_p7 g1na_p7 g1nb_p7 g1pa_p7 g1pb_p7 midp_p7 midn_p7 vbn1 vbp1 vdd vss qavga_stage1
Xrintp_p7 midp_p7 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xrintn_p7 midn_p7 vcm vss rppd w=2u l=7.46762u b=0 m=1
Xreserve_midp_p7 midp_p7 vss cap_cmim w=2.52921u l=2.52921u
Xreserve_midn_p7 midn_p7 vss cap_cmim w=2.52921u l=2.52921u
Xcc2na_p7 g2na_p7 midp_p7 cap_cmim w=9.94681u l=9.94681u
Xrb2na_p7 vg2n g2na_p7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2nb_p7 g2nb_p7 midn_p7 cap_cmim w=9.94681u l=9.94681u
Xrb2nb_p7 vg2n g2nb_p7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pa_p7 g2pa_p7 midp_p7 cap_cmim w=9.94681u l=9.94681u
Xrb2pa_p7 vg2p g2pa_p7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xcc2pb_p7 g2pb_p7 midn_p7 cap_cmim w=9.94681u l=9.94681u
Xrb2pb_p7 vg2p g2pb_p7 vss rhigh w=0.5u l=617.548u b=0 m=1
Xs2_p7 g2na_p7 g2nb_p7 g2pa_p7 g2pb_p7 outp outn vbn2 vbp2 vdd vss qavga_stage2
* output
Xroutp outp vcm vss rppd w=2u l=3.59838u b=0 m=1
Xroutn outn vcm vss rppd w=2u l=3.59838u b=0 m=1
Xreserve_outp outp vss cap_cmim w=4.41912u l=4.41912u
Xreserve_outn outn vss cap_cmim w=4.41912u l=4.41912u
.ends qavga_path

vvdd vdd 0 {vdd}
vvcm vcm 0 0.6
vvg2n vg2n 0 0.8538
vvg2p vg2p 0 0.3711
vtn_m7 tn_m7 0 0.556683871
vtn_m6 tn_m6 0 0.599129032
vtn_m5 tn_m5 0 0.641574194
vtn_m4 tn_m4 0 0.684019355
vtn_m3 tn_m3 0 0.726464516
vtn_m2 tn_m2 0 0.768909677
vtn_m1 tn_m1 0 0.811354839
vtn_p0 tn_p0 0 0.8538
vtn_p1 tn_p1 0 0.896245161
vtn_p2 tn_p2 0 0.938690323
vtn_p3 tn_p3 0 0.981135484
vtn_p4 tn_p4 0 1.02358065
vtn_p5 tn_p5 0 1.06602581
vtn_p6 tn_p6 0 1.10847097
vtn_p7 tn_p7 0 1.15091613
vtp_m7 tp_m7 0 0.073983871
vtp_m6 tp_m6 0 0.116429032
vtp_m5 tp_m5 0 0.158874194
vtp_m4 tp_m4 0 0.201319355
vtp_m3 tp_m3 0 0.243764516
vtp_m2 tp_m2 0 0.286209677
vtp_m1 tp_m1 0 0.328654839
vtp_p0 tp_p0 0 0.3711
vtp_p1 tp_p1 0 0.413545161
vtp_p2 tp_p2 0 0.455990323
vtp_p3 tp_p3 0 0.498435484
vtp_p4 tp_p4 0 0.540880645
vtp_p5 tp_p5 0 0.583325806
vtp_p6 tp_p6 0 0.625770968
vtp_p7 tp_p7 0 0.668216129
irefn1 vdd vbn1 0.00016
Xrefn1 vbn1 vbn1 0 0 sg13_lv_nmos w=128u l=1u ng=8 m=1
irefp1 vbp1 0 0.00016
Xrefp1 vbp1 vbp1 vdd vdd sg13_lv_pmos w=256u l=1u ng=8 m=1
irefn2 vdd vbn2 8e-05
Xrefn2 vbn2 vbn2 0 0 sg13_lv_nmos w=64u l=1u ng=4 m=1
irefp2 vbp2 0 8e-05
Xrefp2 vbp2 vbp2 vdd vdd sg13_lv_pmos w=128u l=1u ng=4 m=1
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
