.subckt input_latch d g gb q vdd vss

* INPUT STAGE
* Clocked inverter, open while g is high. The gate pair is shared by every latch of ctrl, so no
* latch carries its own clock inverters.
Xpin1 pin d vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.0896 pd=1.86 ps=0.92 $ series pair, 1.5x n
Xpin2 x gb pin vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.0896 as=0.1856 pd=0.92 ps=1.86 $ series pair
Xnin2 x g nin vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ minimum, setup has half a cycle
Xnin1 nin d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 $ minimum

* OUTPUT
Xpout q x vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 20 fF of line within 0.2 ns
Xnout q x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 20 fF of line within 0.2 ns

* FEEDBACK
Xpfb1 pfb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ keeper, minimum
Xpfb2 x g pfb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 $ keeper, minimum
Xnfb2 x gb nfb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ keeper, minimum
Xnfb1 nfb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0588 as=0.1218 pd=0.7 ps=1.42 $ keeper, minimum

.ends input_latch
