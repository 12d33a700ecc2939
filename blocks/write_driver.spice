.subckt write_driver din en pch wbl wblb vdd vss

* DATA COMPLEMENT
Xndinb dinb din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ one NAND input, speed not critical
Xpdinb dinb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ balanced edges

* SELECT GATES
* hib low pulls wbl up, lob low pulls wblb up, so each side is driven both ways during the window
Xnhia hib en hix vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ half width on the long enable line; the drivers lead the word line by 0.5 ns
Xnhib hix din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ series pair
Xphia hib en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half width on the long enable line
Xphib hib din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ parallel pull-up
Xnloa lob en lox vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 $ half width on the long enable line; the drivers lead the word line by 0.5 ns
Xnlob lox dinb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ series pair
Xploa lob en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ half width on the long enable line
Xplob lob dinb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ parallel pull-up

* PULL-DOWN GATE INVERTERS
Xnpdl gpdl lob vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one 0.84 um gate
Xppdl gpdl lob vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ equal edges are not needed, the drivers lead the word line by 0.5 ns
Xnpdr gpdr hib vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one 0.84 um gate
Xppdr gpdr hib vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same on the complement

* BITLINE DRIVERS
Xnwbl wbl gpdl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ holds wbl near 52 mV under a written cell's 49.5 uA at tt, which draws 15% less from the rail than against a 2.5 um pull-down
Xnwblb wblb gpdr vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ same on the complement
Xpwbl wbl hib vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the high side against the flipping cell
Xpwblb wblb lob vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same on the complement

* PRECHARGE
Xpchl wbl pch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ restores 30 fF within 1.5 ns at ss_cold, 5 ns before the next window
Xpchr wblb pch vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ same on the complement

.ends write_driver
