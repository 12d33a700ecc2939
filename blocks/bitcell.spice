* Area estimate under logic rules: 4.2 um along the word lines by 2.6 um along the
* bitlines, 10.9 um2 (6T core in two diffusion strips, read stack on a third).
.subckt bitcell wbl wblb wwl rbl rwl vdd vssm vss

* STORAGE
xpul q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ 10 mV sigma, off leakage 7 pA at ff_hot against 3.7 nA at l=0.15
xpur qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ 10 mV sigma, off leakage 7 pA at ff_hot against 3.7 nA at l=0.15
xpdl q qb vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ 13.5 mV sigma; l=0.3 cuts the written row's current by 40% for 10 to 110 mV of write margin
xpdr qb q vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ 13.5 mV sigma; l=0.3 cuts the written row's current by 40% for 10 to 110 mV of write margin

* WRITE PORT
xpgl wbl wwl q vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ same length as the pull-down, so the write ratio holds
xpgr wblb wwl qb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ same length as the pull-down, so the write ratio holds

* READ STACK
xrd mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 $ 13.5 mV sigma, a third of the minimum-length leakage at VSSM
xra rbl rwl mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 $ 27 mV sigma, full drain on RBL
.ends bitcell
