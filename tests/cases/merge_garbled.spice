* written for tests/test_merge.py: a transistor line with a parameter that cannot be read
.subckt pair a b g s
X0 a g b s sky130_fd_pr__nfet_01v8 w=1 l=0.15 garbled
.ends pair
