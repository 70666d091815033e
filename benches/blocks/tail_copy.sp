* copy of a stage tail on ph5's tail node, whose current (-i(etcopy)) stands for the stage's: the
* drawn cell's devices are renumbered by extraction and cannot be probed by name
xtcopy tcopy vbn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
etcopy tcopy 0 xph5.tail 0 1
