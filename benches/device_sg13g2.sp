* device_sg13g2.sp -- drain current of one core device of each type at one bias
* ---------------------------------------------------------------------------
* The bias is point 20 of 37 on the gate and 10 of 19 on the drain of the
* device tables, so the same figure stands in the table of every corner.
* A bench must hold one of the signed-off cells, so qa_pair_s1 sits beside
* the devices with every input at mid-supply, and is not measured.

.param vgate  = {vdd*20/36}
.param vdrain = {vdd*10/18}

vdd  vdd  0 {vdd}

* ---------------------------------------------------------------- nmos
vgn  gn   0   {vgate}
vdn  dn   0   {vdrain}
xn   dn   gn  0   0    sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* ---------------------------------------------------------------- pmos
vgp  gp   vdd {-vgate}
vdp  dp   vdd {-vdrain}
xp   dp   gp  vdd vdd  sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* ---------------------------------------------------------------- cell
vmid mid  0   {vdd/2}
xcell mid mid mid mid mid mid mid mid vdd 0 qa_pair_s1

.control
op
let id_n_ua = -i(vdn) * 1e6
let id_p_ua = i(vdp) * 1e6
echo "id_n_ua = $&id_n_ua"
echo "id_p_ua = $&id_p_ua"
.endc
.end
