* extracted_garbled.spice   a finger without its width
.subckt pair vss g a b
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=10 as=4 ps=20 l=0.5
.ends pair
