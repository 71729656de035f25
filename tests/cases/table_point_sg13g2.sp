* Table point check on SG13G2: one bias point of each device, away from the grid
vg g 0 0.5125
vd d 0 0.45
vb b 0 -0.45
xn1 d g 0 b sg13_hv_nmos w=3u l=3u
xn2 d g 0 b sg13_hv_nmos w=5u l=2u

* lv PMOS at VSG 0.3125 V, VSD 0.45 V, VBS 0.45 V
vgp gp 0 -0.3125
vdp dp 0 -0.45
vbp bp 0 0.45
xp1 dp gp 0 bp sg13_lv_pmos w=3u l=1u

* Diode-connected lv NMOS at 100 nA and VSB 0.45 V
ind 0 nd 100n
xd1 nd nd 0 b sg13_lv_nmos w=3u l=3u

.control
op
let n1_id = @n.xn1.nsg13_hv_nmos[ids]
let n1_gm = @n.xn1.nsg13_hv_nmos[gm]
let n1_gds = @n.xn1.nsg13_hv_nmos[gds]
let n1_cgg = @n.xn1.nsg13_hv_nmos[cgg]
let n2_id = @n.xn2.nsg13_hv_nmos[ids]
let n2_gm = @n.xn2.nsg13_hv_nmos[gm]
let p1_id = abs(@n.xp1.nsg13_lv_pmos[ids])
let p1_gm = abs(@n.xp1.nsg13_lv_pmos[gm])
let p1_gds = abs(@n.xp1.nsg13_lv_pmos[gds])
let p1_cgg = abs(@n.xp1.nsg13_lv_pmos[cgg])
let d1_vgs = v(nd)
print n1_id n1_gm n1_gds n1_cgg n2_id n2_gm p1_id p1_gm p1_gds p1_cgg d1_vgs
.endc
.end
