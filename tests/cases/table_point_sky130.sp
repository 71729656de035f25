* Table point check on SKY130: one bias point of each device, away from the grid
vg g 0 0.6125
vd d 0 0.45
vb b 0 -0.45
xn1 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2
xn2 d g 0 b sky130_fd_pr__nfet_g5v0d10v5 w=5 l=3

* PMOS at VSG 0.9125 V, VSD 0.45 V, VBS 0.45 V
vgp gp 0 -0.9125
vdp dp 0 -0.45
vbp bp 0 0.45
xp1 dp gp 0 bp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2

* Diode-connected native at 100 nA and VSB 0.45 V
ind 0 nd 100n
xd1 nd nd 0 b sky130_fd_pr__nfet_05v0_nvt w=3 l=5

.control
op
let n1_id = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]
let n1_gm = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let n1_gds = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let n1_cgg = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let n2_id = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[id]
let n2_gm = @m.xn2.msky130_fd_pr__nfet_g5v0d10v5[gm]
let p1_id = abs(@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[id])
let p1_gm = abs(@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gm])
let p1_gds = abs(@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[gds])
let p1_cgg = abs(@m.xp1.msky130_fd_pr__pfet_g5v0d10v5[cgg])
let d1_vgs = v(nd)
print n1_id n1_gm n1_gds n1_cgg n2_id n2_gm p1_id p1_gm p1_gds p1_cgg d1_vgs
.endc
.end
