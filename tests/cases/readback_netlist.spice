* netlist for the read-back bench's transistor count: nested subcircuits, an m multiplier,
* a continuation line, a capacitor subcircuit and a bare M element

.subckt unit_nmos d g s b
Xm0 d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=2
.ends unit_nmos

.subckt pair a b g vss
Xleft a g vss vss unit_nmos
Xright b g vss vss
+ unit_nmos
Cpar a b 1f
.ends pair

.subckt memory_cell vdd vss bus hold cmp bp ap an nc f_n b_n h_n c_n
Xpair bus hold an vss pair
X1 d bp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.285 pd=2.57
+ as=0.285 ps=2.57 w=1 l=0.35
X2 g vss sky130_fd_pr__cap_mim_m3_1 l=13.08 w=13.08
M3 d g vss vss nfet_model w=1u l=1u
Cw0 an ap 4.3e-16
.ends memory_cell
