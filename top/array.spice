.subckt array wbl15 wbl14 wbl13 wbl12 wbl11 wbl10 wbl9 wbl8 wbl7 wbl6 wbl5 wbl4 wbl3 wbl2 wbl1 wbl0 wblb15 wblb14 wblb13 wblb12 wblb11 wblb10 wblb9 wblb8 wblb7 wblb6 wblb5 wblb4 wblb3 wblb2 wblb1 wblb0 wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 rbl15 rbl14 rbl13 rbl12 rbl11 rbl10 rbl9 rbl8 rbl7 rbl6 rbl5 rbl4 rbl3 rbl2 rbl1 rbl0 rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 rrbl vdd vssm vss

* CORE, ROWS 0 TO 3 AND COLUMNS 12 TO 15
* The core has one rail port, taken where its own strap meets row 0 at column 14.
xcore wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 wwl3_e wwl2_e wwl1_e wwl0_12 rbl15 rbl14 rbl13 rbl12 rwl3_e rwl2_e rwl1_e rwl0_12 vdd vssm0_14 vss core4x4

* ROW 0
xr0c0 wbl0 wblb0 wwl0_0 rbl0 rwl0_0 vdd vssm0_0 vss bitcell
xr0c1 wbl1 wblb1 wwl0_1 rbl1 rwl0_1 vdd vssm0_1 vss bitcell
xr0c2 wbl2 wblb2 wwl0_2 rbl2 rwl0_2 vdd vssm0_2 vss bitcell
xr0c3 wbl3 wblb3 wwl0_3 rbl3 rwl0_3 vdd vssm0_3 vss bitcell
xr0c4 wbl4 wblb4 wwl0_4 rbl4 rwl0_4 vdd vssm0_4 vss bitcell
xr0c5 wbl5 wblb5 wwl0_5 rbl5 rwl0_5 vdd vssm0_5 vss bitcell
xr0c6 wbl6 wblb6 wwl0_6 rbl6 rwl0_6 vdd vssm0_6 vss bitcell
xr0c7 wbl7 wblb7 wwl0_7 rbl7 rwl0_7 vdd vssm0_7 vss bitcell
xr0c8 wbl8 wblb8 wwl0_8 rbl8 rwl0_8 vdd vssm0_8 vss bitcell
xr0c9 wbl9 wblb9 wwl0_9 rbl9 rwl0_9 vdd vssm0_9 vss bitcell
xr0c10 wbl10 wblb10 wwl0_10 rbl10 rwl0_10 vdd vssm0_10 vss bitcell
xr0c11 wbl11 wblb11 wwl0_11 rbl11 rwl0_11 vdd vssm0_11 vss bitcell

* ROW 1
xr1c0 wbl0 wblb0 wwl1_0 rbl0 rwl1_0 vdd vssm1_0 vss bitcell
xr1c1 wbl1 wblb1 wwl1_1 rbl1 rwl1_1 vdd vssm1_1 vss bitcell
xr1c2 wbl2 wblb2 wwl1_2 rbl2 rwl1_2 vdd vssm1_2 vss bitcell
xr1c3 wbl3 wblb3 wwl1_3 rbl3 rwl1_3 vdd vssm1_3 vss bitcell
xr1c4 wbl4 wblb4 wwl1_4 rbl4 rwl1_4 vdd vssm1_4 vss bitcell
xr1c5 wbl5 wblb5 wwl1_5 rbl5 rwl1_5 vdd vssm1_5 vss bitcell
xr1c6 wbl6 wblb6 wwl1_6 rbl6 rwl1_6 vdd vssm1_6 vss bitcell
xr1c7 wbl7 wblb7 wwl1_7 rbl7 rwl1_7 vdd vssm1_7 vss bitcell
xr1c8 wbl8 wblb8 wwl1_8 rbl8 rwl1_8 vdd vssm1_8 vss bitcell
xr1c9 wbl9 wblb9 wwl1_9 rbl9 rwl1_9 vdd vssm1_9 vss bitcell
xr1c10 wbl10 wblb10 wwl1_10 rbl10 rwl1_10 vdd vssm1_10 vss bitcell
xr1c11 wbl11 wblb11 wwl1_11 rbl11 rwl1_11 vdd vssm1_11 vss bitcell

* ROW 15
xr15c0 wbl0 wblb0 wwl15_0 rbl0 rwl15_0 vdd vssm15_0 vss bitcell
xr15c1 wbl1 wblb1 wwl15_1 rbl1 rwl15_1 vdd vssm15_1 vss bitcell
xr15c2 wbl2 wblb2 wwl15_2 rbl2 rwl15_2 vdd vssm15_2 vss bitcell
xr15c3 wbl3 wblb3 wwl15_3 rbl3 rwl15_3 vdd vssm15_3 vss bitcell
xr15c4 wbl4 wblb4 wwl15_4 rbl4 rwl15_4 vdd vssm15_4 vss bitcell
xr15c5 wbl5 wblb5 wwl15_5 rbl5 rwl15_5 vdd vssm15_5 vss bitcell
xr15c6 wbl6 wblb6 wwl15_6 rbl6 rwl15_6 vdd vssm15_6 vss bitcell
xr15c7 wbl7 wblb7 wwl15_7 rbl7 rwl15_7 vdd vssm15_7 vss bitcell
xr15c8 wbl8 wblb8 wwl15_8 rbl8 rwl15_8 vdd vssm15_8 vss bitcell
xr15c9 wbl9 wblb9 wwl15_9 rbl9 rwl15_9 vdd vssm15_9 vss bitcell
xr15c10 wbl10 wblb10 wwl15_10 rbl10 rwl15_10 vdd vssm15_10 vss bitcell
xr15c11 wbl11 wblb11 wwl15_11 rbl11 rwl15_11 vdd vssm15_11 vss bitcell
xr15c12 wbl12 wblb12 wwl15_12 rbl12 rwl15_12 vdd vssm15_12 vss bitcell
xr15c13 wbl13 wblb13 wwl15_13 rbl13 rwl15_13 vdd vssm15_13 vss bitcell
xr15c14 wbl14 wblb14 wwl15_14 rbl14 rwl15_14 vdd vssm15_14 vss bitcell
xr15c15 wbl15 wblb15 wwl15_15 rbl15 rwl15_15 vdd vssm15_15 vss bitcell

* COLUMN 15
xr4c15 wbl15 wblb15 wwl4_e rbl15 rwl4_e vdd vssmr4 vss bitcell
xr5c15 wbl15 wblb15 wwl5_e rbl15 rwl5_e vdd vssmr5 vss bitcell
xr6c15 wbl15 wblb15 wwl6_e rbl15 rwl6_e vdd vssmr6 vss bitcell
xr7c15 wbl15 wblb15 wwl7_e rbl15 rwl7_e vdd vssmr7 vss bitcell
xr8c15 wbl15 wblb15 wwl8_e rbl15 rwl8_e vdd vssmr8 vss bitcell
xr9c15 wbl15 wblb15 wwl9_e rbl15 rwl9_e vdd vssmr9 vss bitcell
xr10c15 wbl15 wblb15 wwl10_e rbl15 rwl10_e vdd vssmr10 vss bitcell
xr11c15 wbl15 wblb15 wwl11_e rbl15 rwl11_e vdd vssmr11 vss bitcell
xr12c15 wbl15 wblb15 wwl12_e rbl15 rwl12_e vdd vssmr12 vss bitcell
xr13c15 wbl15 wblb15 wwl13_e rbl15 rwl13_e vdd vssmr13 vss bitcell
xr14c15 wbl15 wblb15 wwl14_e rbl15 rwl14_e vdd vssmr14 vss bitcell

* REPLICA READ COLUMN
* Every driver gate is tied high, so rrbl falls whenever a read word line rises. Each stack
* sits beyond column 15, at the far end of its word line.
xrepd0 repmid0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa0 rrbl rwl0_12 repmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd1 repmid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa1 rrbl rwl1_e repmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd2 repmid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa2 rrbl rwl2_e repmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd3 repmid3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa3 rrbl rwl3_e repmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd4 repmid4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa4 rrbl rwl4_e repmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd5 repmid5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa5 rrbl rwl5_e repmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd6 repmid6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa6 rrbl rwl6_e repmid6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd7 repmid7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa7 rrbl rwl7_e repmid7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd8 repmid8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa8 rrbl rwl8_e repmid8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd9 repmid9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa9 rrbl rwl9_e repmid9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd10 repmid10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa10 rrbl rwl10_e repmid10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd11 repmid11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa11 rrbl rwl11_e repmid11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd12 repmid12 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa12 rrbl rwl12_e repmid12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd13 repmid13 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa13 rrbl rwl13_e repmid13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd14 repmid14 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa14 rrbl rwl14_e repmid14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd15 repmid15 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa15 rrbl rwl15_15 repmid15 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13

* FOLDED ROW LOADS
* Gates of the cells left out, on a grounded channel, so the word line sees their full gate charge.
* They sit at the middle of their row's word line.
xfw2 vss wwl2_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=12 $ 12 cells, the pass gates on the high side
xfr2 vss rwl2_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ 12 cells, read access gates
xfw3 vss wwl3_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=12 $ 12 cells, the pass gates on the high side
xfr3 vss rwl3_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ 12 cells, read access gates
xfw4 vss wwl4_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr4 vss rwl4_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw5 vss wwl5_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr5 vss rwl5_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw6 vss wwl6_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr6 vss rwl6_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw7 vss wwl7_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr7 vss rwl7_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw8 vss wwl8_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr8 vss rwl8_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw9 vss wwl9_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr9 vss rwl9_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw10 vss wwl10_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr10 vss rwl10_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw11 vss wwl11_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr11 vss rwl11_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw12 vss wwl12_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr12 vss rwl12_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw13 vss wwl13_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr13 vss rwl13_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates
xfw14 vss wwl14_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=30 $ 15 cells, two pass gates each
xfr14 vss rwl14_m vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ 15 cells, read access gates

* FOLDED COLUMN LOADS
* Half the off pass gates lead to a low storage node (on vssm) and half to a high one (vdd).
* Folded read stacks all hold their driver on, the state that leaks most onto RBL.
xfwbll0 wbl0 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh0 wbl0 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl0 wblb0 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh0 wblb0 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra0 rbl0 vss fmid0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd0 fmid0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll1 wbl1 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh1 wbl1 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl1 wblb1 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh1 wblb1 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra1 rbl1 vss fmid1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd1 fmid1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll2 wbl2 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh2 wbl2 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl2 wblb2 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh2 wblb2 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra2 rbl2 vss fmid2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd2 fmid2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll3 wbl3 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh3 wbl3 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl3 wblb3 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh3 wblb3 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra3 rbl3 vss fmid3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd3 fmid3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll4 wbl4 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh4 wbl4 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl4 wblb4 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh4 wblb4 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra4 rbl4 vss fmid4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd4 fmid4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll5 wbl5 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh5 wbl5 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl5 wblb5 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh5 wblb5 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra5 rbl5 vss fmid5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd5 fmid5 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll6 wbl6 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh6 wbl6 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl6 wblb6 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh6 wblb6 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra6 rbl6 vss fmid6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd6 fmid6 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll7 wbl7 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh7 wbl7 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl7 wblb7 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh7 wblb7 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra7 rbl7 vss fmid7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd7 fmid7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll8 wbl8 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh8 wbl8 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl8 wblb8 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh8 wblb8 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra8 rbl8 vss fmid8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd8 fmid8 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll9 wbl9 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh9 wbl9 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl9 wblb9 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh9 wblb9 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra9 rbl9 vss fmid9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd9 fmid9 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll10 wbl10 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh10 wbl10 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl10 wblb10 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh10 wblb10 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra10 rbl10 vss fmid10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd10 fmid10 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
xfwbll11 wbl11 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblh11 wbl11 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl11 wblb11 vss vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfwblbh11 wblb11 vss vdd vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfra11 rbl11 vss fmid11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=13
xfrd11 fmid11 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=13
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
* Each folded row hangs its cells on the vertical straps at its row, half on each side: the
* off pull-down and off pull-up of each cell, and the gate of its on pull-down.
xfpdoffl2 vdd vssml2 vssml2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfpuoffl2 vssml2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
xfpdoffr2 vdd vssmr2 vssmr2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfpuoffr2 vssmr2 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
xfpdoffl3 vdd vssml3 vssml3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfpuoffl3 vssml3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
xfpdoffr3 vdd vssmr3 vssmr3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfpuoffr3 vssmr3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=6
xfpdoffl4 vdd vssml4 vssml4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl4 vssml4 vdd vssml4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl4 vssml4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr4 vdd vssmr4 vssmr4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr4 vssmr4 vdd vssmr4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr4 vssmr4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl5 vdd vssml5 vssml5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl5 vssml5 vdd vssml5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl5 vssml5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr5 vdd vssmr5 vssmr5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr5 vssmr5 vdd vssmr5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr5 vssmr5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl6 vdd vssml6 vssml6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl6 vssml6 vdd vssml6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl6 vssml6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr6 vdd vssmr6 vssmr6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr6 vssmr6 vdd vssmr6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr6 vssmr6 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl7 vdd vssml7 vssml7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl7 vssml7 vdd vssml7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl7 vssml7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr7 vdd vssmr7 vssmr7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr7 vssmr7 vdd vssmr7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr7 vssmr7 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl8 vdd vssml8 vssml8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl8 vssml8 vdd vssml8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl8 vssml8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr8 vdd vssmr8 vssmr8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr8 vssmr8 vdd vssmr8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr8 vssmr8 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl9 vdd vssml9 vssml9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl9 vssml9 vdd vssml9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl9 vssml9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr9 vdd vssmr9 vssmr9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr9 vssmr9 vdd vssmr9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr9 vssmr9 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl10 vdd vssml10 vssml10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl10 vssml10 vdd vssml10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl10 vssml10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr10 vdd vssmr10 vssmr10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr10 vssmr10 vdd vssmr10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr10 vssmr10 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl11 vdd vssml11 vssml11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl11 vssml11 vdd vssml11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl11 vssml11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr11 vdd vssmr11 vssmr11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr11 vssmr11 vdd vssmr11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr11 vssmr11 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl12 vdd vssml12 vssml12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl12 vssml12 vdd vssml12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl12 vssml12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr12 vdd vssmr12 vssmr12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr12 vssmr12 vdd vssmr12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr12 vssmr12 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl13 vdd vssml13 vssml13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl13 vssml13 vdd vssml13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl13 vssml13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr13 vdd vssmr13 vssmr13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr13 vssmr13 vdd vssmr13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr13 vssmr13 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7
xfpdoffl14 vdd vssml14 vssml14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpdonl14 vssml14 vdd vssml14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=8
xfpuoffl14 vssml14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=8
xfpdoffr14 vdd vssmr14 vssmr14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpdonr14 vssmr14 vdd vssmr14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=7
xfpuoffr14 vssmr14 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=7

* WRITE CURRENT OF FOLDED ROWS 2 AND 3
* These rows are written through the ports, so their folded cells draw a written row's rail
* current, from the rail through the on pull-down and the pass gate into the low bitline.
xfwdl2 fwnl2 vdd vssml2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ on pull-downs, half the row on each side
xfwal2 fwnl2 wwl2_m fwb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ pass gates to the low bitlines
xfwdr2 fwnr2 vdd vssmr2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ on pull-downs, half the row on each side
xfwar2 fwnr2 wwl2_m fwb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ pass gates to the low bitlines
xfwdl3 fwnl3 vdd vssml3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ on pull-downs, half the row on each side
xfwal3 fwnl3 wwl3_m fwb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ pass gates to the low bitlines
xfwdr3 fwnr3 vdd vssmr3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ on pull-downs, half the row on each side
xfwar3 fwnr3 wwl3_m fwb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6 $ pass gates to the low bitlines
rfwb fwb vss 12.5 $ the pull-downs of twelve write drivers in parallel

* RAIL STRAPS
* Each real row runs a metal1 strap, 0.59 ohm and 1.2 fF a cell pitch as drawn, into the two
* metal2 vertical straps, 0.32 ohm and 0.83 fF a row pitch. The switch and the footer join both
* vertical straps at row 0, where the comparator senses the rail.
rvl1 vssm vssml1 0.32 $ wire
cvl1 vssml1 vss 0.83f $ wire
rvl2 vssml1 vssml2 0.32 $ wire
cvl2 vssml2 vss 0.83f $ wire
rvl3 vssml2 vssml3 0.32 $ wire
cvl3 vssml3 vss 0.83f $ wire
rvl4 vssml3 vssml4 0.32 $ wire
cvl4 vssml4 vss 0.83f $ wire
rvl5 vssml4 vssml5 0.32 $ wire
cvl5 vssml5 vss 0.83f $ wire
rvl6 vssml5 vssml6 0.32 $ wire
cvl6 vssml6 vss 0.83f $ wire
rvl7 vssml6 vssml7 0.32 $ wire
cvl7 vssml7 vss 0.83f $ wire
rvl8 vssml7 vssml8 0.32 $ wire
cvl8 vssml8 vss 0.83f $ wire
rvl9 vssml8 vssml9 0.32 $ wire
cvl9 vssml9 vss 0.83f $ wire
rvl10 vssml9 vssml10 0.32 $ wire
cvl10 vssml10 vss 0.83f $ wire
rvl11 vssml10 vssml11 0.32 $ wire
cvl11 vssml11 vss 0.83f $ wire
rvl12 vssml11 vssml12 0.32 $ wire
cvl12 vssml12 vss 0.83f $ wire
rvl13 vssml12 vssml13 0.32 $ wire
cvl13 vssml13 vss 0.83f $ wire
rvl14 vssml13 vssml14 0.32 $ wire
cvl14 vssml14 vss 0.83f $ wire
rvl15 vssml14 vssml15 0.32 $ wire
cvl15 vssml15 vss 0.83f $ wire
rvr1 vssm vssmr1 0.32 $ wire
cvr1 vssmr1 vss 0.83f $ wire
rvr2 vssmr1 vssmr2 0.32 $ wire
cvr2 vssmr2 vss 0.83f $ wire
rvr3 vssmr2 vssmr3 0.32 $ wire
cvr3 vssmr3 vss 0.83f $ wire
rvr4 vssmr3 vssmr4 0.32 $ wire
cvr4 vssmr4 vss 0.83f $ wire
rvr5 vssmr4 vssmr5 0.32 $ wire
cvr5 vssmr5 vss 0.83f $ wire
rvr6 vssmr5 vssmr6 0.32 $ wire
cvr6 vssmr6 vss 0.83f $ wire
rvr7 vssmr6 vssmr7 0.32 $ wire
cvr7 vssmr7 vss 0.83f $ wire
rvr8 vssmr7 vssmr8 0.32 $ wire
cvr8 vssmr8 vss 0.83f $ wire
rvr9 vssmr8 vssmr9 0.32 $ wire
cvr9 vssmr9 vss 0.83f $ wire
rvr10 vssmr9 vssmr10 0.32 $ wire
cvr10 vssmr10 vss 0.83f $ wire
rvr11 vssmr10 vssmr11 0.32 $ wire
cvr11 vssmr11 vss 0.83f $ wire
rvr12 vssmr11 vssmr12 0.32 $ wire
cvr12 vssmr12 vss 0.83f $ wire
rvr13 vssmr12 vssmr13 0.32 $ wire
cvr13 vssmr13 vss 0.83f $ wire
rvr14 vssmr13 vssmr14 0.32 $ wire
cvr14 vssmr14 vss 0.83f $ wire
rvr15 vssmr14 vssmr15 0.32 $ wire
cvr15 vssmr15 vss 0.83f $ wire
rs0_l vssm vssm0_0 0.3 $ wire
rs0_1 vssm0_0 vssm0_1 0.59 $ wire
rs0_2 vssm0_1 vssm0_2 0.59 $ wire
rs0_3 vssm0_2 vssm0_3 0.59 $ wire
rs0_4 vssm0_3 vssm0_4 0.59 $ wire
rs0_5 vssm0_4 vssm0_5 0.59 $ wire
rs0_6 vssm0_5 vssm0_6 0.59 $ wire
rs0_7 vssm0_6 vssm0_7 0.59 $ wire
rs0_8 vssm0_7 vssm0_8 0.59 $ wire
rs0_9 vssm0_8 vssm0_9 0.59 $ wire
rs0_10 vssm0_9 vssm0_10 0.59 $ wire
rs0_11 vssm0_10 vssm0_11 0.59 $ wire
rs0_12 vssm0_11 vssm0_12 0.59 $ wire
rs0_13 vssm0_12 vssm0_13 0.59 $ wire
rs0_14 vssm0_13 vssm0_14 0.59 $ wire
rs0_15 vssm0_14 vssm0_15 0.59 $ wire
rs0_r vssm0_15 vssm 0.3 $ wire
cs0_0 vssm0_0 vss 1.2f $ wire
cs0_1 vssm0_1 vss 1.2f $ wire
cs0_2 vssm0_2 vss 1.2f $ wire
cs0_3 vssm0_3 vss 1.2f $ wire
cs0_4 vssm0_4 vss 1.2f $ wire
cs0_5 vssm0_5 vss 1.2f $ wire
cs0_6 vssm0_6 vss 1.2f $ wire
cs0_7 vssm0_7 vss 1.2f $ wire
cs0_8 vssm0_8 vss 1.2f $ wire
cs0_9 vssm0_9 vss 1.2f $ wire
cs0_10 vssm0_10 vss 1.2f $ wire
cs0_11 vssm0_11 vss 1.2f $ wire
rs1_l vssml1 vssm1_0 0.3 $ wire
rs1_1 vssm1_0 vssm1_1 0.59 $ wire
rs1_2 vssm1_1 vssm1_2 0.59 $ wire
rs1_3 vssm1_2 vssm1_3 0.59 $ wire
rs1_4 vssm1_3 vssm1_4 0.59 $ wire
rs1_5 vssm1_4 vssm1_5 0.59 $ wire
rs1_6 vssm1_5 vssm1_6 0.59 $ wire
rs1_7 vssm1_6 vssm1_7 0.59 $ wire
rs1_8 vssm1_7 vssm1_8 0.59 $ wire
rs1_9 vssm1_8 vssm1_9 0.59 $ wire
rs1_10 vssm1_9 vssm1_10 0.59 $ wire
rs1_11 vssm1_10 vssm1_11 0.59 $ wire
rs1_r vssm1_11 vssmr1 2.66 $ wire, on over the core's columns 12 to 15, whose cells sit on the core's own strap
cs1_0 vssm1_0 vss 1.2f $ wire
cs1_1 vssm1_1 vss 1.2f $ wire
cs1_2 vssm1_2 vss 1.2f $ wire
cs1_3 vssm1_3 vss 1.2f $ wire
cs1_4 vssm1_4 vss 1.2f $ wire
cs1_5 vssm1_5 vss 1.2f $ wire
cs1_6 vssm1_6 vss 1.2f $ wire
cs1_7 vssm1_7 vss 1.2f $ wire
cs1_8 vssm1_8 vss 1.2f $ wire
cs1_9 vssm1_9 vss 1.2f $ wire
cs1_10 vssm1_10 vss 1.2f $ wire
cs1_11 vssm1_11 vss 1.2f $ wire
rs15_l vssml15 vssm15_0 0.3 $ wire
rs15_1 vssm15_0 vssm15_1 0.59 $ wire
rs15_2 vssm15_1 vssm15_2 0.59 $ wire
rs15_3 vssm15_2 vssm15_3 0.59 $ wire
rs15_4 vssm15_3 vssm15_4 0.59 $ wire
rs15_5 vssm15_4 vssm15_5 0.59 $ wire
rs15_6 vssm15_5 vssm15_6 0.59 $ wire
rs15_7 vssm15_6 vssm15_7 0.59 $ wire
rs15_8 vssm15_7 vssm15_8 0.59 $ wire
rs15_9 vssm15_8 vssm15_9 0.59 $ wire
rs15_10 vssm15_9 vssm15_10 0.59 $ wire
rs15_11 vssm15_10 vssm15_11 0.59 $ wire
rs15_12 vssm15_11 vssm15_12 0.59 $ wire
rs15_13 vssm15_12 vssm15_13 0.59 $ wire
rs15_14 vssm15_13 vssm15_14 0.59 $ wire
rs15_15 vssm15_14 vssm15_15 0.59 $ wire
rs15_r vssm15_15 vssmr15 0.3 $ wire
cs15_0 vssm15_0 vss 1.2f $ wire
cs15_1 vssm15_1 vss 1.2f $ wire
cs15_2 vssm15_2 vss 1.2f $ wire
cs15_3 vssm15_3 vss 1.2f $ wire
cs15_4 vssm15_4 vss 1.2f $ wire
cs15_5 vssm15_5 vss 1.2f $ wire
cs15_6 vssm15_6 vss 1.2f $ wire
cs15_7 vssm15_7 vss 1.2f $ wire
cs15_8 vssm15_8 vss 1.2f $ wire
cs15_9 vssm15_9 vss 1.2f $ wire
cs15_10 vssm15_10 vss 1.2f $ wire
cs15_11 vssm15_11 vss 1.2f $ wire
cs15_12 vssm15_12 vss 1.2f $ wire
cs15_13 vssm15_13 vss 1.2f $ wire
cs15_14 vssm15_14 vss 1.2f $ wire
cs15_15 vssm15_15 vss 1.2f $ wire
csl2 vssml2 vss 7.2f $ wire, half the row's strap
csr2 vssmr2 vss 7.2f $ wire, half the row's strap
csl3 vssml3 vss 7.2f $ wire, half the row's strap
csr3 vssmr3 vss 7.2f $ wire, half the row's strap
csl4 vssml4 vss 9.6f $ wire, half the row's strap
csr4 vssmr4 vss 9.6f $ wire, half the row's strap
csl5 vssml5 vss 9.6f $ wire, half the row's strap
csr5 vssmr5 vss 9.6f $ wire, half the row's strap
csl6 vssml6 vss 9.6f $ wire, half the row's strap
csr6 vssmr6 vss 9.6f $ wire, half the row's strap
csl7 vssml7 vss 9.6f $ wire, half the row's strap
csr7 vssmr7 vss 9.6f $ wire, half the row's strap
csl8 vssml8 vss 9.6f $ wire, half the row's strap
csr8 vssmr8 vss 9.6f $ wire, half the row's strap
csl9 vssml9 vss 9.6f $ wire, half the row's strap
csr9 vssmr9 vss 9.6f $ wire, half the row's strap
csl10 vssml10 vss 9.6f $ wire, half the row's strap
csr10 vssmr10 vss 9.6f $ wire, half the row's strap
csl11 vssml11 vss 9.6f $ wire, half the row's strap
csr11 vssmr11 vss 9.6f $ wire, half the row's strap
csl12 vssml12 vss 9.6f $ wire, half the row's strap
csr12 vssmr12 vss 9.6f $ wire, half the row's strap
csl13 vssml13 vss 9.6f $ wire, half the row's strap
csr13 vssmr13 vss 9.6f $ wire, half the row's strap
csl14 vssml14 vss 9.6f $ wire, half the row's strap
csr14 vssmr14 vss 9.6f $ wire, half the row's strap

* WORD LINES
* Metal1 at 1.5 ohm a cell pitch, with 1.15 fF (write) and 0.82 fF (read) a cell as the drawn
* core extracts. Real rows are wired cell by cell. A folded row has its
* loads at the middle of its cells and its real cells at the far end.
rwwl0_0 wwl0 wwl0_0 1.5 $ wire
cwwl0_0 wwl0_0 vss 1.15f $ wire
rwwl0_1 wwl0_0 wwl0_1 1.5 $ wire
cwwl0_1 wwl0_1 vss 1.15f $ wire
rwwl0_2 wwl0_1 wwl0_2 1.5 $ wire
cwwl0_2 wwl0_2 vss 1.15f $ wire
rwwl0_3 wwl0_2 wwl0_3 1.5 $ wire
cwwl0_3 wwl0_3 vss 1.15f $ wire
rwwl0_4 wwl0_3 wwl0_4 1.5 $ wire
cwwl0_4 wwl0_4 vss 1.15f $ wire
rwwl0_5 wwl0_4 wwl0_5 1.5 $ wire
cwwl0_5 wwl0_5 vss 1.15f $ wire
rwwl0_6 wwl0_5 wwl0_6 1.5 $ wire
cwwl0_6 wwl0_6 vss 1.15f $ wire
rwwl0_7 wwl0_6 wwl0_7 1.5 $ wire
cwwl0_7 wwl0_7 vss 1.15f $ wire
rwwl0_8 wwl0_7 wwl0_8 1.5 $ wire
cwwl0_8 wwl0_8 vss 1.15f $ wire
rwwl0_9 wwl0_8 wwl0_9 1.5 $ wire
cwwl0_9 wwl0_9 vss 1.15f $ wire
rwwl0_10 wwl0_9 wwl0_10 1.5 $ wire
cwwl0_10 wwl0_10 vss 1.15f $ wire
rwwl0_11 wwl0_10 wwl0_11 1.5 $ wire
cwwl0_11 wwl0_11 vss 1.15f $ wire
rwwl0_12 wwl0_11 wwl0_12 1.5 $ wire
rwwl15_0 wwl15 wwl15_0 1.5 $ wire
cwwl15_0 wwl15_0 vss 1.15f $ wire
rwwl15_1 wwl15_0 wwl15_1 1.5 $ wire
cwwl15_1 wwl15_1 vss 1.15f $ wire
rwwl15_2 wwl15_1 wwl15_2 1.5 $ wire
cwwl15_2 wwl15_2 vss 1.15f $ wire
rwwl15_3 wwl15_2 wwl15_3 1.5 $ wire
cwwl15_3 wwl15_3 vss 1.15f $ wire
rwwl15_4 wwl15_3 wwl15_4 1.5 $ wire
cwwl15_4 wwl15_4 vss 1.15f $ wire
rwwl15_5 wwl15_4 wwl15_5 1.5 $ wire
cwwl15_5 wwl15_5 vss 1.15f $ wire
rwwl15_6 wwl15_5 wwl15_6 1.5 $ wire
cwwl15_6 wwl15_6 vss 1.15f $ wire
rwwl15_7 wwl15_6 wwl15_7 1.5 $ wire
cwwl15_7 wwl15_7 vss 1.15f $ wire
rwwl15_8 wwl15_7 wwl15_8 1.5 $ wire
cwwl15_8 wwl15_8 vss 1.15f $ wire
rwwl15_9 wwl15_8 wwl15_9 1.5 $ wire
cwwl15_9 wwl15_9 vss 1.15f $ wire
rwwl15_10 wwl15_9 wwl15_10 1.5 $ wire
cwwl15_10 wwl15_10 vss 1.15f $ wire
rwwl15_11 wwl15_10 wwl15_11 1.5 $ wire
cwwl15_11 wwl15_11 vss 1.15f $ wire
rwwl15_12 wwl15_11 wwl15_12 1.5 $ wire
cwwl15_12 wwl15_12 vss 1.15f $ wire
rwwl15_13 wwl15_12 wwl15_13 1.5 $ wire
cwwl15_13 wwl15_13 vss 1.15f $ wire
rwwl15_14 wwl15_13 wwl15_14 1.5 $ wire
cwwl15_14 wwl15_14 vss 1.15f $ wire
rwwl15_15 wwl15_14 wwl15_15 1.5 $ wire
cwwl15_15 wwl15_15 vss 1.15f $ wire
rwwl1_0 wwl1 wwl1_0 1.5 $ wire
cwwl1_0 wwl1_0 vss 1.15f $ wire
rwwl1_1 wwl1_0 wwl1_1 1.5 $ wire
cwwl1_1 wwl1_1 vss 1.15f $ wire
rwwl1_2 wwl1_1 wwl1_2 1.5 $ wire
cwwl1_2 wwl1_2 vss 1.15f $ wire
rwwl1_3 wwl1_2 wwl1_3 1.5 $ wire
cwwl1_3 wwl1_3 vss 1.15f $ wire
rwwl1_4 wwl1_3 wwl1_4 1.5 $ wire
cwwl1_4 wwl1_4 vss 1.15f $ wire
rwwl1_5 wwl1_4 wwl1_5 1.5 $ wire
cwwl1_5 wwl1_5 vss 1.15f $ wire
rwwl1_6 wwl1_5 wwl1_6 1.5 $ wire
cwwl1_6 wwl1_6 vss 1.15f $ wire
rwwl1_7 wwl1_6 wwl1_7 1.5 $ wire
cwwl1_7 wwl1_7 vss 1.15f $ wire
rwwl1_8 wwl1_7 wwl1_8 1.5 $ wire
cwwl1_8 wwl1_8 vss 1.15f $ wire
rwwl1_9 wwl1_8 wwl1_9 1.5 $ wire
cwwl1_9 wwl1_9 vss 1.15f $ wire
rwwl1_10 wwl1_9 wwl1_10 1.5 $ wire
cwwl1_10 wwl1_10 vss 1.15f $ wire
rwwl1_11 wwl1_10 wwl1_11 1.5 $ wire
cwwl1_11 wwl1_11 vss 1.15f $ wire
rwwl1_12 wwl1_11 wwl1_e 1.5 $ wire
rwwl2_m wwl2 wwl2_m 9 $ wire, to the middle of columns 0 to 11
cwwl2_m wwl2_m vss 13.8f $ wire, columns 0 to 11
rwwl2_e wwl2_m wwl2_e 9 $ wire, on to column 12
rwwl3_m wwl3 wwl3_m 9 $ wire, to the middle of columns 0 to 11
cwwl3_m wwl3_m vss 13.8f $ wire, columns 0 to 11
rwwl3_e wwl3_m wwl3_e 9 $ wire, on to column 12
rwwl4_m wwl4 wwl4_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl4_m wwl4_m vss 16.1f $ wire, columns 0 to 13
rwwl4_e wwl4_m wwl4_e 11.25 $ wire, on to column 15
cwwl4_e wwl4_e vss 2.3f $ wire, columns 14 and 15
rwwl5_m wwl5 wwl5_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl5_m wwl5_m vss 16.1f $ wire, columns 0 to 13
rwwl5_e wwl5_m wwl5_e 11.25 $ wire, on to column 15
cwwl5_e wwl5_e vss 2.3f $ wire, columns 14 and 15
rwwl6_m wwl6 wwl6_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl6_m wwl6_m vss 16.1f $ wire, columns 0 to 13
rwwl6_e wwl6_m wwl6_e 11.25 $ wire, on to column 15
cwwl6_e wwl6_e vss 2.3f $ wire, columns 14 and 15
rwwl7_m wwl7 wwl7_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl7_m wwl7_m vss 16.1f $ wire, columns 0 to 13
rwwl7_e wwl7_m wwl7_e 11.25 $ wire, on to column 15
cwwl7_e wwl7_e vss 2.3f $ wire, columns 14 and 15
rwwl8_m wwl8 wwl8_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl8_m wwl8_m vss 16.1f $ wire, columns 0 to 13
rwwl8_e wwl8_m wwl8_e 11.25 $ wire, on to column 15
cwwl8_e wwl8_e vss 2.3f $ wire, columns 14 and 15
rwwl9_m wwl9 wwl9_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl9_m wwl9_m vss 16.1f $ wire, columns 0 to 13
rwwl9_e wwl9_m wwl9_e 11.25 $ wire, on to column 15
cwwl9_e wwl9_e vss 2.3f $ wire, columns 14 and 15
rwwl10_m wwl10 wwl10_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl10_m wwl10_m vss 16.1f $ wire, columns 0 to 13
rwwl10_e wwl10_m wwl10_e 11.25 $ wire, on to column 15
cwwl10_e wwl10_e vss 2.3f $ wire, columns 14 and 15
rwwl11_m wwl11 wwl11_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl11_m wwl11_m vss 16.1f $ wire, columns 0 to 13
rwwl11_e wwl11_m wwl11_e 11.25 $ wire, on to column 15
cwwl11_e wwl11_e vss 2.3f $ wire, columns 14 and 15
rwwl12_m wwl12 wwl12_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl12_m wwl12_m vss 16.1f $ wire, columns 0 to 13
rwwl12_e wwl12_m wwl12_e 11.25 $ wire, on to column 15
cwwl12_e wwl12_e vss 2.3f $ wire, columns 14 and 15
rwwl13_m wwl13 wwl13_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl13_m wwl13_m vss 16.1f $ wire, columns 0 to 13
rwwl13_e wwl13_m wwl13_e 11.25 $ wire, on to column 15
cwwl13_e wwl13_e vss 2.3f $ wire, columns 14 and 15
rwwl14_m wwl14 wwl14_m 11.25 $ wire, to the middle of columns 0 to 14
cwwl14_m wwl14_m vss 16.1f $ wire, columns 0 to 13
rwwl14_e wwl14_m wwl14_e 11.25 $ wire, on to column 15
cwwl14_e wwl14_e vss 2.3f $ wire, columns 14 and 15
rrwl0_0 rwl0 rwl0_0 1.5 $ wire
crwl0_0 rwl0_0 vss 0.82f $ wire
rrwl0_1 rwl0_0 rwl0_1 1.5 $ wire
crwl0_1 rwl0_1 vss 0.82f $ wire
rrwl0_2 rwl0_1 rwl0_2 1.5 $ wire
crwl0_2 rwl0_2 vss 0.82f $ wire
rrwl0_3 rwl0_2 rwl0_3 1.5 $ wire
crwl0_3 rwl0_3 vss 0.82f $ wire
rrwl0_4 rwl0_3 rwl0_4 1.5 $ wire
crwl0_4 rwl0_4 vss 0.82f $ wire
rrwl0_5 rwl0_4 rwl0_5 1.5 $ wire
crwl0_5 rwl0_5 vss 0.82f $ wire
rrwl0_6 rwl0_5 rwl0_6 1.5 $ wire
crwl0_6 rwl0_6 vss 0.82f $ wire
rrwl0_7 rwl0_6 rwl0_7 1.5 $ wire
crwl0_7 rwl0_7 vss 0.82f $ wire
rrwl0_8 rwl0_7 rwl0_8 1.5 $ wire
crwl0_8 rwl0_8 vss 0.82f $ wire
rrwl0_9 rwl0_8 rwl0_9 1.5 $ wire
crwl0_9 rwl0_9 vss 0.82f $ wire
rrwl0_10 rwl0_9 rwl0_10 1.5 $ wire
crwl0_10 rwl0_10 vss 0.82f $ wire
rrwl0_11 rwl0_10 rwl0_11 1.5 $ wire
crwl0_11 rwl0_11 vss 0.82f $ wire
rrwl0_12 rwl0_11 rwl0_12 1.5 $ wire
rrwl15_0 rwl15 rwl15_0 1.5 $ wire
crwl15_0 rwl15_0 vss 0.82f $ wire
rrwl15_1 rwl15_0 rwl15_1 1.5 $ wire
crwl15_1 rwl15_1 vss 0.82f $ wire
rrwl15_2 rwl15_1 rwl15_2 1.5 $ wire
crwl15_2 rwl15_2 vss 0.82f $ wire
rrwl15_3 rwl15_2 rwl15_3 1.5 $ wire
crwl15_3 rwl15_3 vss 0.82f $ wire
rrwl15_4 rwl15_3 rwl15_4 1.5 $ wire
crwl15_4 rwl15_4 vss 0.82f $ wire
rrwl15_5 rwl15_4 rwl15_5 1.5 $ wire
crwl15_5 rwl15_5 vss 0.82f $ wire
rrwl15_6 rwl15_5 rwl15_6 1.5 $ wire
crwl15_6 rwl15_6 vss 0.82f $ wire
rrwl15_7 rwl15_6 rwl15_7 1.5 $ wire
crwl15_7 rwl15_7 vss 0.82f $ wire
rrwl15_8 rwl15_7 rwl15_8 1.5 $ wire
crwl15_8 rwl15_8 vss 0.82f $ wire
rrwl15_9 rwl15_8 rwl15_9 1.5 $ wire
crwl15_9 rwl15_9 vss 0.82f $ wire
rrwl15_10 rwl15_9 rwl15_10 1.5 $ wire
crwl15_10 rwl15_10 vss 0.82f $ wire
rrwl15_11 rwl15_10 rwl15_11 1.5 $ wire
crwl15_11 rwl15_11 vss 0.82f $ wire
rrwl15_12 rwl15_11 rwl15_12 1.5 $ wire
crwl15_12 rwl15_12 vss 0.82f $ wire
rrwl15_13 rwl15_12 rwl15_13 1.5 $ wire
crwl15_13 rwl15_13 vss 0.82f $ wire
rrwl15_14 rwl15_13 rwl15_14 1.5 $ wire
crwl15_14 rwl15_14 vss 0.82f $ wire
rrwl15_15 rwl15_14 rwl15_15 1.5 $ wire
crwl15_15 rwl15_15 vss 0.82f $ wire
rrwl1_0 rwl1 rwl1_0 1.5 $ wire
crwl1_0 rwl1_0 vss 0.82f $ wire
rrwl1_1 rwl1_0 rwl1_1 1.5 $ wire
crwl1_1 rwl1_1 vss 0.82f $ wire
rrwl1_2 rwl1_1 rwl1_2 1.5 $ wire
crwl1_2 rwl1_2 vss 0.82f $ wire
rrwl1_3 rwl1_2 rwl1_3 1.5 $ wire
crwl1_3 rwl1_3 vss 0.82f $ wire
rrwl1_4 rwl1_3 rwl1_4 1.5 $ wire
crwl1_4 rwl1_4 vss 0.82f $ wire
rrwl1_5 rwl1_4 rwl1_5 1.5 $ wire
crwl1_5 rwl1_5 vss 0.82f $ wire
rrwl1_6 rwl1_5 rwl1_6 1.5 $ wire
crwl1_6 rwl1_6 vss 0.82f $ wire
rrwl1_7 rwl1_6 rwl1_7 1.5 $ wire
crwl1_7 rwl1_7 vss 0.82f $ wire
rrwl1_8 rwl1_7 rwl1_8 1.5 $ wire
crwl1_8 rwl1_8 vss 0.82f $ wire
rrwl1_9 rwl1_8 rwl1_9 1.5 $ wire
crwl1_9 rwl1_9 vss 0.82f $ wire
rrwl1_10 rwl1_9 rwl1_10 1.5 $ wire
crwl1_10 rwl1_10 vss 0.82f $ wire
rrwl1_11 rwl1_10 rwl1_11 1.5 $ wire
crwl1_11 rwl1_11 vss 0.82f $ wire
rrwl1_12 rwl1_11 rwl1_e 1.5 $ wire
rrwl2_m rwl2 rwl2_m 9 $ wire, to the middle of columns 0 to 11
crwl2_m rwl2_m vss 9.84f $ wire, columns 0 to 11
rrwl2_e rwl2_m rwl2_e 9 $ wire, on to column 12
rrwl3_m rwl3 rwl3_m 9 $ wire, to the middle of columns 0 to 11
crwl3_m rwl3_m vss 9.84f $ wire, columns 0 to 11
rrwl3_e rwl3_m rwl3_e 9 $ wire, on to column 12
rrwl4_m rwl4 rwl4_m 11.25 $ wire, to the middle of columns 0 to 14
crwl4_m rwl4_m vss 11.48f $ wire, columns 0 to 13
rrwl4_e rwl4_m rwl4_e 11.25 $ wire, on to column 15
crwl4_e rwl4_e vss 1.64f $ wire, columns 14 and 15
rrwl5_m rwl5 rwl5_m 11.25 $ wire, to the middle of columns 0 to 14
crwl5_m rwl5_m vss 11.48f $ wire, columns 0 to 13
rrwl5_e rwl5_m rwl5_e 11.25 $ wire, on to column 15
crwl5_e rwl5_e vss 1.64f $ wire, columns 14 and 15
rrwl6_m rwl6 rwl6_m 11.25 $ wire, to the middle of columns 0 to 14
crwl6_m rwl6_m vss 11.48f $ wire, columns 0 to 13
rrwl6_e rwl6_m rwl6_e 11.25 $ wire, on to column 15
crwl6_e rwl6_e vss 1.64f $ wire, columns 14 and 15
rrwl7_m rwl7 rwl7_m 11.25 $ wire, to the middle of columns 0 to 14
crwl7_m rwl7_m vss 11.48f $ wire, columns 0 to 13
rrwl7_e rwl7_m rwl7_e 11.25 $ wire, on to column 15
crwl7_e rwl7_e vss 1.64f $ wire, columns 14 and 15
rrwl8_m rwl8 rwl8_m 11.25 $ wire, to the middle of columns 0 to 14
crwl8_m rwl8_m vss 11.48f $ wire, columns 0 to 13
rrwl8_e rwl8_m rwl8_e 11.25 $ wire, on to column 15
crwl8_e rwl8_e vss 1.64f $ wire, columns 14 and 15
rrwl9_m rwl9 rwl9_m 11.25 $ wire, to the middle of columns 0 to 14
crwl9_m rwl9_m vss 11.48f $ wire, columns 0 to 13
rrwl9_e rwl9_m rwl9_e 11.25 $ wire, on to column 15
crwl9_e rwl9_e vss 1.64f $ wire, columns 14 and 15
rrwl10_m rwl10 rwl10_m 11.25 $ wire, to the middle of columns 0 to 14
crwl10_m rwl10_m vss 11.48f $ wire, columns 0 to 13
rrwl10_e rwl10_m rwl10_e 11.25 $ wire, on to column 15
crwl10_e rwl10_e vss 1.64f $ wire, columns 14 and 15
rrwl11_m rwl11 rwl11_m 11.25 $ wire, to the middle of columns 0 to 14
crwl11_m rwl11_m vss 11.48f $ wire, columns 0 to 13
rrwl11_e rwl11_m rwl11_e 11.25 $ wire, on to column 15
crwl11_e rwl11_e vss 1.64f $ wire, columns 14 and 15
rrwl12_m rwl12 rwl12_m 11.25 $ wire, to the middle of columns 0 to 14
crwl12_m rwl12_m vss 11.48f $ wire, columns 0 to 13
rrwl12_e rwl12_m rwl12_e 11.25 $ wire, on to column 15
crwl12_e rwl12_e vss 1.64f $ wire, columns 14 and 15
rrwl13_m rwl13 rwl13_m 11.25 $ wire, to the middle of columns 0 to 14
crwl13_m rwl13_m vss 11.48f $ wire, columns 0 to 13
rrwl13_e rwl13_m rwl13_e 11.25 $ wire, on to column 15
crwl13_e rwl13_e vss 1.64f $ wire, columns 14 and 15
rrwl14_m rwl14 rwl14_m 11.25 $ wire, to the middle of columns 0 to 14
crwl14_m rwl14_m vss 11.48f $ wire, columns 0 to 13
rrwl14_e rwl14_m rwl14_e 11.25 $ wire, on to column 15
crwl14_e rwl14_e vss 1.64f $ wire, columns 14 and 15

* BITLINE WIRE
* 1.08 fF (wbl), 1.04 fF (wblb) and 0.97 fF (rbl) a row as the drawn core extracts, less the
* rows inside the core. Wire resistance is left out, because a 66 um metal2 line adds well
* under a picosecond.
cwbl0 wbl0 vss 17.3f
cwblb0 wblb0 vss 16.6f
crbl0 rbl0 vss 15.5f
cwbl1 wbl1 vss 17.3f
cwblb1 wblb1 vss 16.6f
crbl1 rbl1 vss 15.5f
cwbl2 wbl2 vss 17.3f
cwblb2 wblb2 vss 16.6f
crbl2 rbl2 vss 15.5f
cwbl3 wbl3 vss 17.3f
cwblb3 wblb3 vss 16.6f
crbl3 rbl3 vss 15.5f
cwbl4 wbl4 vss 17.3f
cwblb4 wblb4 vss 16.6f
crbl4 rbl4 vss 15.5f
cwbl5 wbl5 vss 17.3f
cwblb5 wblb5 vss 16.6f
crbl5 rbl5 vss 15.5f
cwbl6 wbl6 vss 17.3f
cwblb6 wblb6 vss 16.6f
crbl6 rbl6 vss 15.5f
cwbl7 wbl7 vss 17.3f
cwblb7 wblb7 vss 16.6f
crbl7 rbl7 vss 15.5f
cwbl8 wbl8 vss 17.3f
cwblb8 wblb8 vss 16.6f
crbl8 rbl8 vss 15.5f
cwbl9 wbl9 vss 17.3f
cwblb9 wblb9 vss 16.6f
crbl9 rbl9 vss 15.5f
cwbl10 wbl10 vss 17.3f
cwblb10 wblb10 vss 16.6f
crbl10 rbl10 vss 15.5f
cwbl11 wbl11 vss 17.3f
cwblb11 wblb11 vss 16.6f
crbl11 rbl11 vss 15.5f
cwbl12 wbl12 vss 13.0f
cwblb12 wblb12 vss 12.5f
crbl12 rbl12 vss 11.6f
cwbl13 wbl13 vss 13.0f
cwblb13 wblb13 vss 12.5f
crbl13 rbl13 vss 11.6f
cwbl14 wbl14 vss 13.0f
cwblb14 wblb14 vss 12.5f
crbl14 rbl14 vss 11.6f
cwbl15 wbl15 vss 13.0f
cwblb15 wblb15 vss 12.5f
crbl15 rbl15 vss 11.6f
crrbl rrbl vss 15.5f
.ends array
