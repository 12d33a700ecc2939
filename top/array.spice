.subckt array wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0 wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 rrbl vdd vssm vss

* CORE, ROWS 0 TO 3 AND COLUMNS 12 TO 15
xcore wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 wwl3 wwl2 wwl1 wwl0 rbl15 rbl14 rbl13 rbl12 rwl3 rwl2 rwl1 rwl0 vdd vssm vss core4x4

* ROW 0
xr0c0 wbl0 wblb0 wwl0 rbl0 rwl0 vdd vssm vss bitcell
xr0c1 wbl1 wblb1 wwl0 rbl1 rwl0 vdd vssm vss bitcell
xr0c2 wbl2 wblb2 wwl0 rbl2 rwl0 vdd vssm vss bitcell
xr0c3 wbl3 wblb3 wwl0 rbl3 rwl0 vdd vssm vss bitcell
xr0c4 wbl4 wblb4 wwl0 rbl4 rwl0 vdd vssm vss bitcell
xr0c5 wbl5 wblb5 wwl0 rbl5 rwl0 vdd vssm vss bitcell
xr0c6 wbl6 wblb6 wwl0 rbl6 rwl0 vdd vssm vss bitcell
xr0c7 wbl7 wblb7 wwl0 rbl7 rwl0 vdd vssm vss bitcell
xr0c8 wbl8 wblb8 wwl0 rbl8 rwl0 vdd vssm vss bitcell
xr0c9 wbl9 wblb9 wwl0 rbl9 rwl0 vdd vssm vss bitcell
xr0c10 wbl10 wblb10 wwl0 rbl10 rwl0 vdd vssm vss bitcell
xr0c11 wbl11 wblb11 wwl0 rbl11 rwl0 vdd vssm vss bitcell

* ROW 15
xr15c0 wbl0 wblb0 wwl15 rbl0 rwl15 vdd vssm vss bitcell
xr15c1 wbl1 wblb1 wwl15 rbl1 rwl15 vdd vssm vss bitcell
xr15c2 wbl2 wblb2 wwl15 rbl2 rwl15 vdd vssm vss bitcell
xr15c3 wbl3 wblb3 wwl15 rbl3 rwl15 vdd vssm vss bitcell
xr15c4 wbl4 wblb4 wwl15 rbl4 rwl15 vdd vssm vss bitcell
xr15c5 wbl5 wblb5 wwl15 rbl5 rwl15 vdd vssm vss bitcell
xr15c6 wbl6 wblb6 wwl15 rbl6 rwl15 vdd vssm vss bitcell
xr15c7 wbl7 wblb7 wwl15 rbl7 rwl15 vdd vssm vss bitcell
xr15c8 wbl8 wblb8 wwl15 rbl8 rwl15 vdd vssm vss bitcell
xr15c9 wbl9 wblb9 wwl15 rbl9 rwl15 vdd vssm vss bitcell
xr15c10 wbl10 wblb10 wwl15 rbl10 rwl15 vdd vssm vss bitcell
xr15c11 wbl11 wblb11 wwl15 rbl11 rwl15 vdd vssm vss bitcell
xr15c12 wbl12 wblb12 wwl15 rbl12 rwl15 vdd vssm vss bitcell
xr15c13 wbl13 wblb13 wwl15 rbl13 rwl15 vdd vssm vss bitcell
xr15c14 wbl14 wblb14 wwl15 rbl14 rwl15 vdd vssm vss bitcell
xr15c15 wbl15 wblb15 wwl15 rbl15 rwl15 vdd vssm vss bitcell

* COLUMN 15
xr4c15 wbl15 wblb15 wwl4 rbl15 rwl4 vdd vssm vss bitcell
xr5c15 wbl15 wblb15 wwl5 rbl15 rwl5 vdd vssm vss bitcell
xr6c15 wbl15 wblb15 wwl6 rbl15 rwl6 vdd vssm vss bitcell
xr7c15 wbl15 wblb15 wwl7 rbl15 rwl7 vdd vssm vss bitcell
xr8c15 wbl15 wblb15 wwl8 rbl15 rwl8 vdd vssm vss bitcell
xr9c15 wbl15 wblb15 wwl9 rbl15 rwl9 vdd vssm vss bitcell
xr10c15 wbl15 wblb15 wwl10 rbl15 rwl10 vdd vssm vss bitcell
xr11c15 wbl15 wblb15 wwl11 rbl15 rwl11 vdd vssm vss bitcell
xr12c15 wbl15 wblb15 wwl12 rbl15 rwl12 vdd vssm vss bitcell
xr13c15 wbl15 wblb15 wwl13 rbl15 rwl13 vdd vssm vss bitcell
xr14c15 wbl15 wblb15 wwl14 rbl15 rwl14 vdd vssm vss bitcell

* REPLICA READ COLUMN
* Every driver gate is tied high, so rrbl falls whenever a read word line rises.
xrepd0 repmid0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa0 rrbl rwl0 repmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd1 repmid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa1 rrbl rwl1 repmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd2 repmid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa2 rrbl rwl2 repmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd3 repmid3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa3 rrbl rwl3 repmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd4 repmid4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa4 rrbl rwl4 repmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd5 repmid5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa5 rrbl rwl5 repmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd6 repmid6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa6 rrbl rwl6 repmid6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd7 repmid7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa7 rrbl rwl7 repmid7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd8 repmid8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa8 rrbl rwl8 repmid8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd9 repmid9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa9 rrbl rwl9 repmid9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd10 repmid10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa10 rrbl rwl10 repmid10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd11 repmid11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa11 rrbl rwl11 repmid11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd12 repmid12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa12 rrbl rwl12 repmid12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd13 repmid13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa13 rrbl rwl13 repmid13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd14 repmid14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa14 rrbl rwl14 repmid14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd15 repmid15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa15 rrbl rwl15 repmid15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* FOLDED ROW LOADS
* Gates of the cells left out, on a grounded channel, so the word line sees their full gate charge.
xfw1 vss wwl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=24 $ 12 cells, two pass gates each
xfr1 vss rwl1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ 12 cells, read access gates
xfw2 vss wwl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=24 $ 12 cells, two pass gates each
xfr2 vss rwl2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ 12 cells, read access gates
xfw3 vss wwl3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=24 $ 12 cells, two pass gates each
xfr3 vss rwl3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ 12 cells, read access gates
xfw4 vss wwl4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr4 vss rwl4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw5 vss wwl5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr5 vss rwl5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw6 vss wwl6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr6 vss rwl6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw7 vss wwl7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr7 vss rwl7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw8 vss wwl8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr8 vss rwl8 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw9 vss wwl9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr9 vss rwl9 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw10 vss wwl10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr10 vss rwl10 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw11 vss wwl11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr11 vss rwl11 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw12 vss wwl12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr12 vss rwl12 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw13 vss wwl13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr13 vss rwl13 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw14 vss wwl14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr14 vss rwl14 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates

* FOLDED COLUMN LOADS
* Half the off pass gates lead to a low storage node (on vssm) and half to a high one (vdd).
* Folded read stacks all hold their driver on, the state that leaks most onto RBL.
xfwbll0 wbl0 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh0 wbl0 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl0 wblb0 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh0 wblb0 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra0 rbl0 vss fmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd0 fmid0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll1 wbl1 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh1 wbl1 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl1 wblb1 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh1 wblb1 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra1 rbl1 vss fmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd1 fmid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll2 wbl2 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh2 wbl2 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl2 wblb2 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh2 wblb2 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra2 rbl2 vss fmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd2 fmid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll3 wbl3 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh3 wbl3 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl3 wblb3 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh3 wblb3 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra3 rbl3 vss fmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd3 fmid3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll4 wbl4 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh4 wbl4 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl4 wblb4 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh4 wblb4 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra4 rbl4 vss fmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd4 fmid4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll5 wbl5 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh5 wbl5 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl5 wblb5 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh5 wblb5 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra5 rbl5 vss fmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd5 fmid5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll6 wbl6 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh6 wbl6 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl6 wblb6 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh6 wblb6 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra6 rbl6 vss fmid6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd6 fmid6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll7 wbl7 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh7 wbl7 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl7 wblb7 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh7 wblb7 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra7 rbl7 vss fmid7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd7 fmid7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll8 wbl8 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh8 wbl8 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl8 wblb8 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh8 wblb8 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra8 rbl8 vss fmid8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd8 fmid8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll9 wbl9 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh9 wbl9 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl9 wblb9 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh9 wblb9 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra9 rbl9 vss fmid9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd9 fmid9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll10 wbl10 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh10 wbl10 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl10 wblb10 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh10 wblb10 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra10 rbl10 vss fmid10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd10 fmid10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll11 wbl11 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh11 wbl11 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbl11 wblb11 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh11 wblb11 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfra11 rbl11 vss fmid11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=14
xfrd11 fmid11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=14
xfwbll12 wbl12 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh12 wbl12 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfwblbl12 wblb12 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh12 wblb12 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfra12 rbl12 vss fmid12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=11
xfrd12 fmid12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=11
xfwbll13 wbl13 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh13 wbl13 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfwblbl13 wblb13 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh13 wblb13 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfra13 rbl13 vss fmid13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=11
xfrd13 fmid13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=11
xfwbll14 wbl14 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh14 wbl14 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfwblbl14 wblb14 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh14 wblb14 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=5
xfra14 rbl14 vss fmid14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=11
xfrd14 fmid14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=11

* FOLDED RAIL LOAD
* 201 cells left out: the off pull-down and off pull-up of each, and the gate of its on pull-down.
xfpdoff vdd vssm vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=201
xfpdon vssm vdd vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=201
xfpuoff vssm vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=201

* WIRE LOADS
* 4.2 um by 2.6 um cell pitch at 0.2 fF/um, less the lines inside the core. Wire
* resistance is left out, because a 67 um metal line adds well under a picosecond.
cwbl0 wbl0 vss 8.32f
cwblb0 wblb0 vss 8.32f
crbl0 rbl0 vss 8.32f
cwbl1 wbl1 vss 8.32f
cwblb1 wblb1 vss 8.32f
crbl1 rbl1 vss 8.32f
cwbl2 wbl2 vss 8.32f
cwblb2 wblb2 vss 8.32f
crbl2 rbl2 vss 8.32f
cwbl3 wbl3 vss 8.32f
cwblb3 wblb3 vss 8.32f
crbl3 rbl3 vss 8.32f
cwbl4 wbl4 vss 8.32f
cwblb4 wblb4 vss 8.32f
crbl4 rbl4 vss 8.32f
cwbl5 wbl5 vss 8.32f
cwblb5 wblb5 vss 8.32f
crbl5 rbl5 vss 8.32f
cwbl6 wbl6 vss 8.32f
cwblb6 wblb6 vss 8.32f
crbl6 rbl6 vss 8.32f
cwbl7 wbl7 vss 8.32f
cwblb7 wblb7 vss 8.32f
crbl7 rbl7 vss 8.32f
cwbl8 wbl8 vss 8.32f
cwblb8 wblb8 vss 8.32f
crbl8 rbl8 vss 8.32f
cwbl9 wbl9 vss 8.32f
cwblb9 wblb9 vss 8.32f
crbl9 rbl9 vss 8.32f
cwbl10 wbl10 vss 8.32f
cwblb10 wblb10 vss 8.32f
crbl10 rbl10 vss 8.32f
cwbl11 wbl11 vss 8.32f
cwblb11 wblb11 vss 8.32f
crbl11 rbl11 vss 8.32f
cwbl12 wbl12 vss 6.24f
cwblb12 wblb12 vss 6.24f
crbl12 rbl12 vss 6.24f
cwbl13 wbl13 vss 6.24f
cwblb13 wblb13 vss 6.24f
crbl13 rbl13 vss 6.24f
cwbl14 wbl14 vss 6.24f
cwblb14 wblb14 vss 6.24f
crbl14 rbl14 vss 6.24f
cwbl15 wbl15 vss 6.24f
cwblb15 wblb15 vss 6.24f
crbl15 rbl15 vss 6.24f
crrbl rrbl vss 8.32f
cwwl0 wwl0 vss 10.08f
crwl0 rwl0 vss 10.08f
cwwl1 wwl1 vss 10.08f
crwl1 rwl1 vss 10.08f
cwwl2 wwl2 vss 10.08f
crwl2 rwl2 vss 10.08f
cwwl3 wwl3 vss 10.08f
crwl3 rwl3 vss 10.08f
cwwl4 wwl4 vss 13.44f
crwl4 rwl4 vss 13.44f
cwwl5 wwl5 vss 13.44f
crwl5 rwl5 vss 13.44f
cwwl6 wwl6 vss 13.44f
crwl6 rwl6 vss 13.44f
cwwl7 wwl7 vss 13.44f
crwl7 rwl7 vss 13.44f
cwwl8 wwl8 vss 13.44f
crwl8 rwl8 vss 13.44f
cwwl9 wwl9 vss 13.44f
crwl9 rwl9 vss 13.44f
cwwl10 wwl10 vss 13.44f
crwl10 rwl10 vss 13.44f
cwwl11 wwl11 vss 13.44f
crwl11 rwl11 vss 13.44f
cwwl12 wwl12 vss 13.44f
crwl12 rwl12 vss 13.44f
cwwl13 wwl13 vss 13.44f
crwl13 rwl13 vss 13.44f
cwwl14 wwl14 vss 13.44f
crwl14 rwl14 vss 13.44f
cwwl15 wwl15 vss 13.44f
crwl15 rwl15 vss 13.44f
cvssm vssm vss 201.60f $ strap along all rows outside the core
.ends array
