* qa_pair_sg13g2.sp -- complementary tailed pairs at their operating point
* ---------------------------------------------------------------------------
* Each tail stands on 0.325 V. At 1.08 V and 125 C that leaves the PMOS
* header and the PMOS pair about the same margin to saturation, the least of
* any device. Gate levels come from diode-connected replicas of the pair
* devices at the cell's current density, and the tails are mirrored from
* 10 uA references. The loads are 2 kohm per side to VCM with 100 fF per
* output.

.param vcm     = {vdd/2}
.param rload   = 2k
.param cload   = 100f
.param iref    = 10u
.param vtail   = 0.325

vdd  vdd  0 {vdd}
vss  vss  0 0
vcm  vcm  0 {vcm}

* ---------------------------------------------------------------- qa_pair_s1
ibn1   vdd  vbn1 {iref}
xbn1   vbn1 vbn1 vss vss  sg13_lv_nmos w=1u l=0.5u ng=1 m=1
ibp1   vbp1 vss  {iref}
xbp1   vbp1 vbp1 vdd vdd  sg13_lv_pmos w=2u l=0.5u ng=1 m=1

irn1   vdd  gn1  {iref}
xrn1   gn1  gn1  tn1 vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vrt1   tn1  vss  {vtail}
irp1   gp1  vss  {iref}
xrp1   gp1  gp1  tp1 vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vrh1   vdd  tp1  {vtail}

vinp1  gnp1 gn1 dc 0 ac  0.5
vinn1  gnn1 gn1 dc 0 ac -0.5
vipp1  gpp1 gp1 dc 0 ac  0.5
vipn1  gpn1 gp1 dc 0 ac -0.5
vdd1   vdd  vddc1 0
xs1    gnp1 gnn1 gpp1 gpn1 outp1 outn1 vbn1 vbp1 vddc1 vss qa_pair_s1
rlp1   outp1 vcm {rload}
rln1   outn1 vcm {rload}
clp1   outp1 0   {cload}
cln1   outn1 0   {cload}

* ---------------------------------------------------------------- qa_pair_s2
ibn2   vdd  vbn2 {iref}
xbn2   vbn2 vbn2 vss vss  sg13_lv_nmos w=1u l=0.5u ng=1 m=1
ibp2   vbp2 vss  {iref}
xbp2   vbp2 vbp2 vdd vdd  sg13_lv_pmos w=2u l=0.5u ng=1 m=1

irn2   vdd  gn2  {iref}
xrn2   gn2  gn2  tn2 vss  sg13_lv_nmos w=1u l=0.13u ng=1 m=1
vrt2   tn2  vss  {vtail}
irp2   gp2  vss  {iref}
xrp2   gp2  gp2  tp2 vdd  sg13_lv_pmos w=2u l=0.13u ng=1 m=1
vrh2   vdd  tp2  {vtail}

vinp2  gnp2 gn2 dc 0 ac  0.5
vinn2  gnn2 gn2 dc 0 ac -0.5
vipp2  gpp2 gp2 dc 0 ac  0.5
vipn2  gpn2 gp2 dc 0 ac -0.5
vdd2   vdd  vddc2 0
xs2    gnp2 gnn2 gpp2 gpn2 outp2 outn2 vbn2 vbp2 vddc2 vss qa_pair_s2
rlp2   outp2 vcm {rload}
rln2   outn2 vcm {rload}
clp2   outp2 0   {cload}
cln2   outn2 0   {cload}

.control
op
let s1_idd_ua = i(vdd1) * 1e6
let s2_idd_ua = i(vdd2) * 1e6
let s1_ocm_mv = ((v(outp1) + v(outn1)) / 2 - v(vcm)) * 1e3
let s2_ocm_mv = ((v(outp2) + v(outn2)) / 2 - v(vcm)) * 1e3
echo "s1_idd_ua = $&s1_idd_ua"
echo "s2_idd_ua = $&s2_idd_ua"
echo "s1_ocm_mv = $&s1_ocm_mv"
echo "s2_ocm_mv = $&s2_ocm_mv"

ac dec 20 1meg 20g
let s1_gain = abs(v(outp1) - v(outn1))
let s2_gain = abs(v(outp2) - v(outn2))
meas ac s1_gain_lf find s1_gain at=10meg
meas ac s2_gain_lf find s2_gain at=10meg
let s1_edge = s1_gain_lf / sqrt(2)
let s2_edge = s2_gain_lf / sqrt(2)
meas ac s1_bw when s1_gain=s1_edge fall=1
meas ac s2_bw when s2_gain=s2_edge fall=1
let s1_gain_db = 20 * log10(s1_gain_lf)
let s2_gain_db = 20 * log10(s2_gain_lf)
let s1_bw_ghz = s1_bw / 1e9
let s2_bw_ghz = s2_bw / 1e9
echo "s1_gain_db = $&s1_gain_db"
echo "s2_gain_db = $&s2_gain_db"
echo "s1_bw_ghz = $&s1_bw_ghz"
echo "s2_bw_ghz = $&s2_bw_ghz"
.endc
.end
