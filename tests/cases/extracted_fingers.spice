* extracted_fingers.spice   four fingers, a dummy and a capacitor
.subckt pair vss g a b
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=5 l=0.5
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=3 pd=12 as=1 ps=6 w=5 l=0.5
X2 a g b vss sky130_fd_pr__nfet_01v8
+ ad=2 pd=10 as=4 ps=20 w=5 l=0.5
X3 a b g vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=5 l=0.5
X4 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=1.5k pd=3.2k as=0 ps=0 w=5 l=0.5
X5 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 w=7 l=0.5
C0 a vss 1.5f
.ends pair
