* two-finger device with its drain and source swapped between fingers, a
* lone finger on other nets, two MIM units and a wire capacitor
.subckt pair a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.55 pd=10.62 as=0.825 ps=5.33 w=5 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=1.55 ps=10.62 w=5 l=0.15
X2 a vdd b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=1 l=0.15
X3 a vss sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 vdd a vss sky130_fd_pr__res_high_po_0p35 l=24
Cw0 a b 1.5e-16
.ends pair
