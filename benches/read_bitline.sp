Read bitline that must stay high, one column of the core beside a written row
.include $ROOT/blocks/input_latch.spice
.include $ROOT/blocks/ctrl.spice
.include $ROOT/benches/array_rail.spice

* TIMING
* Row 1's cell in column 14 is written from 0 to 1 in the first cycle, which leaves its read
* stack's middle node low, and read in the second while row 0 is written. The read's charge
* sharing with that node and the fall of its own write bitline both pull RBL down, as in the
* macro's deepest read.
.param per={1/fclk} tedge=2n tstop={tedge+2*per}
.param tpin={tedge+0.3n}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vladder ladder_src 0 {vref_ladder}
rladder ladder_src vref_ladder 50
vvssm vssm_src 0 {vref_vssm}

* CLOCK AND PINS
* Pins change 0.3 ns after the first edge, as the macro bench drives them. Row 1 is written
* and row 2 read in the first cycle, row 0 written and row 1 read in the second.
vclk clk_src 0 pwl(0 0 {tedge} 0 {tedge+100p} {vdd} {tedge+per/2} {vdd} {tedge+per/2+100p} 0
+ {tedge+per} 0 {tedge+per+100p} {vdd} {tedge+1.5*per} {vdd} {tedge+1.5*per+100p} 0)
rclk clk_src clk 100
vwen wen 0 {vdd}
vren ren 0 {vdd}
vassist assist 0 {vdd}
vown own 0 0
vwaddr3 waddr3 0 0
vwaddr2 waddr2 0 0
vwaddr1 waddr1 0 0
vwaddr0 waddr0 0 pwl(0 {vdd} {tpin} {vdd} {tpin+100p} 0)
vraddr3 raddr3 0 0
vraddr2 raddr2 0 0
vraddr1 raddr1 0 pwl(0 {vdd} {tpin} {vdd} {tpin+100p} 0)
vraddr0 raddr0 0 pwl(0 0 {tpin} 0 {tpin+100p} {vdd})
vdin15 din15_src 0 pwl(0 0 {tpin} 0 {tpin+100p} {vdd})
rdin15 din15_src din15 100
vdin14 din14_src 0 pwl(0 {vdd} {tpin} {vdd} {tpin+100p} 0)
rdin14 din14_src din14 100
vdin13 din13_src 0 pwl(0 0 {tpin} 0 {tpin+100p} {vdd})
rdin13 din13_src din13 100
vdin12 din12 0 0
vdinlow dinlow 0 0

* CONTROL
xctrl clk wen ren waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0
+ din15 din14 din13 din12 dinlow dinlow dinlow dinlow dinlow dinlow dinlow dinlow dinlow dinlow dinlow dinlow
+ assist railbc own rrbl wa3 wa2 wa1 wa0 ra3 ra2 ra1 ra0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ wwl_en rwl_en wd_en wpch rpch strobe winc rail vdd 0 ctrl

* CONTROL WIRES
* As the macro routes them, each a pi section
rwa0 wa0 wap0 20 $ wire, 20 um
cwa0n wa0 0 2.0f $ wire
cwa0f wap0 0 2.0f $ wire
rwa1 wa1 wap1 20 $ wire, 20 um
cwa1n wa1 0 2.0f $ wire
cwa1f wap1 0 2.0f $ wire
rwa2 wa2 wap2 20 $ wire, 20 um
cwa2n wa2 0 2.0f $ wire
cwa2f wap2 0 2.0f $ wire
rwa3 wa3 wap3 20 $ wire, 20 um
cwa3n wa3 0 2.0f $ wire
cwa3f wap3 0 2.0f $ wire
rra0 ra0 rap0 20 $ wire, 20 um
cra0n ra0 0 2.0f $ wire
cra0f rap0 0 2.0f $ wire
rra1 ra1 rap1 20 $ wire, 20 um
cra1n ra1 0 2.0f $ wire
cra1f rap1 0 2.0f $ wire
rra2 ra2 rap2 20 $ wire, 20 um
cra2n ra2 0 2.0f $ wire
cra2f rap2 0 2.0f $ wire
rra3 ra3 rap3 20 $ wire, 20 um
cra3n ra3 0 2.0f $ wire
cra3f rap3 0 2.0f $ wire
rwwl_en wwl_en wwl_enp 63 $ wire, 66 um
cwwl_enn wwl_en 0 6.6f $ wire
cwwl_enf wwl_enp 0 6.6f $ wire
rrwl_en rwl_en rwl_enp 63 $ wire, 66 um
crwl_enn rwl_en 0 6.6f $ wire
crwl_enf rwl_enp 0 6.6f $ wire
rwinc winc win 40 $ wire, 40 um
cwincn winc 0 4.0f $ wire
cwincf win 0 4.0f $ wire
rrailb railb railbc 40 $ wire, 40 um
crailbn railb 0 4.0f $ wire
crailbf railbc 0 4.0f $ wire
rd12 d12 dp12 35.1 $ wire, 36.9 um
cdn12 d12 0 1.85f $ wire
cdf12 dp12 0 1.85f $ wire
rd13 d13 dp13 37.8 $ wire, 39.8 um
cdn13 d13 0 1.99f $ wire
cdf13 dp13 0 1.99f $ wire
rd14 d14 dp14 40.5 $ wire, 42.6 um
cdn14 d14 0 2.13f $ wire
cdf14 dp14 0 2.13f $ wire
rd15 d15 dp15 43.2 $ wire, 45.4 um
cdn15 d15 0 2.27f $ wire
cdf15 dp15 0 2.27f $ wire

* COLUMN LINES
* Columns 0 to 11 are one pi section of the line with the gates of their blocks folded at its
* middle, and columns 12 to 15 are wired column by column as the macro is.
rstrobe_m strobe strobe_m 16.2 $ wire, columns 0 to 5
cstrobe_m strobe_m 0 6.84f $ wire, columns 0 to 11
rstrobe_e strobe_m strobe11 16.2 $ wire, columns 6 to 11
xfstp vdd strobe_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=12 $ strobe inverters of 12 senses
xfstn 0 strobe_m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ strobe inverters and transmission gates of 12 senses
xffp2 vdd strobe_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=12 $ clocked feedback of 12 senses
rstrobe12 strobe11 strobe12 2.7 $ wire
cstrobe12 strobe12 0 0.57f $ wire
rstrobe13 strobe12 strobe13 2.7 $ wire
cstrobe13 strobe13 0 0.57f $ wire
rstrobe14 strobe13 strobe14 2.7 $ wire
cstrobe14 strobe14 0 0.57f $ wire
rstrobe15 strobe14 strobe15 2.7 $ wire
cstrobe15 strobe15 0 0.57f $ wire
rrpch_m rpch rpch_m 16.2 $ wire, columns 0 to 5
crpch_m rpch_m 0 6.84f $ wire, columns 0 to 11
rrpch_e rpch_m rpch11 16.2 $ wire, columns 6 to 11
xfpre vdd rpch_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=12 $ precharge gates of 12 senses
rrpch12 rpch11 rpch12 2.7 $ wire
crpch12 rpch12 0 0.57f $ wire
rrpch13 rpch12 rpch13 2.7 $ wire
crpch13 rpch13 0 0.57f $ wire
rrpch14 rpch13 rpch14 2.7 $ wire
crpch14 rpch14 0 0.57f $ wire
rrpch15 rpch14 rpch15 2.7 $ wire
crpch15 rpch15 0 0.57f $ wire
rwd_en_m wd_en wd_en_m 16.2 $ wire, columns 0 to 5
cwd_en_m wd_en_m 0 6.84f $ wire, columns 0 to 11
rwd_en_e wd_en_m wd_en11 16.2 $ wire, columns 6 to 11
xfenn 0 wd_en_m 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0588 pd=1.42 ps=0.7 m=24 $ select gates of 12 write drivers
xfenp vdd wd_en_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=24 $ select gates of 12 write drivers
rwd_en12 wd_en11 wd_en12 2.7 $ wire
cwd_en12 wd_en12 0 0.57f $ wire
rwd_en13 wd_en12 wd_en13 2.7 $ wire
cwd_en13 wd_en13 0 0.57f $ wire
rwd_en14 wd_en13 wd_en14 2.7 $ wire
cwd_en14 wd_en14 0 0.57f $ wire
rwd_en15 wd_en14 wd_en15 2.7 $ wire
cwd_en15 wd_en15 0 0.57f $ wire
rwpch_m wpch wpch_m 16.2 $ wire, columns 0 to 5
cwpch_m wpch_m 0 6.84f $ wire, columns 0 to 11
rwpch_e wpch_m wpch11 16.2 $ wire, columns 6 to 11
xfwpch vdd wpch_m vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=24 $ precharge gates of 12 write drivers
rwpch12 wpch11 wpch12 2.7 $ wire
cwpch12 wpch12 0 0.57f $ wire
rwpch13 wpch12 wpch13 2.7 $ wire
cwpch13 wpch13 0 0.57f $ wire
rwpch14 wpch13 wpch14 2.7 $ wire
cwpch14 wpch14 0 0.57f $ wire
rwpch15 wpch14 wpch15 2.7 $ wire
cwpch15 wpch15 0 0.57f $ wire

* WORD LINES
xwdec wap3 wap2 wap1 wap0 wwl_enp wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vdd 0 wl_driver
xrdec rap3 rap2 rap1 rap0 rwl_enp rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 wl_driver

* Row 1 reaches the core past columns 0 to 11, folded at their middle as the array folds it.
rrwl1_m rwl1 rwl1_m 9 $ wire, to the middle of columns 0 to 11
crwl1_m rwl1_m 0 9.84f $ wire, columns 0 to 11
rrwl1_e rwl1_m rwl1_e 9 $ wire, on to column 12
xfr1 0 rwl1_m 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12 $ read access gates of 12 cells

* Row 0 is written. Its cells in columns 0 to 11 sit at the middle of the word line.
rwwl0_m wwl0 wwl0_m 9 $ wire, to the middle of columns 0 to 11
cwwl0_m wwl0_m 0 13.8f $ wire, columns 0 to 11
rwwl0_e wwl0_m wwl0_e 9 $ wire, on to column 12
xfw0 0 wwl0_m 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=12 $ pass gates of 12 cells on their high side

* REPLICA READ COLUMN
* As in the array, every driver gate is tied high, and row 1's stack is at its word line's far end.
xrepd0 repmid0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa0 rrbl rwl0 repmid0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd1 repmid1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa1 rrbl rwl1_e repmid1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd2 repmid2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa2 rrbl rwl2 repmid2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd3 repmid3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa3 rrbl rwl3 repmid3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd4 repmid4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa4 rrbl rwl4 repmid4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd5 repmid5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa5 rrbl rwl5 repmid5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd6 repmid6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa6 rrbl rwl6 repmid6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd7 repmid7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa7 rrbl rwl7 repmid7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd8 repmid8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa8 rrbl rwl8 repmid8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd9 repmid9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa9 rrbl rwl9 repmid9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd10 repmid10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa10 rrbl rwl10 repmid10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd11 repmid11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa11 rrbl rwl11 repmid11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd12 repmid12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa12 rrbl rwl12 repmid12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd13 repmid13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa13 rrbl rwl13 repmid13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd14 repmid14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa14 rrbl rwl14 repmid14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd15 repmid15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepa15 rrbl rwl15 repmid15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
crrbl rrbl 0 15.5f $ wire

* CORE, ROWS 0 TO 3 AND COLUMNS 12 TO 15
* Column 14 is the one judged. Its neighbours on both sides sit inside the drawn core, where
* the macro's read bitlines dip deepest. The core's rail port is on row 0's strap at column
* 14, 0.9 ohm from the right-hand vertical strap and 8.6 ohm from the left.
xcore wbl15 wbl14 wbl13 wbl12 wblb15 wblb14 wblb13 wblb12 wwl3 wwl2 wwl1 wwl0_e
+ rbl15 rbl14 rbl13 rbl12 rwl3 rwl2 rwl1_e rwl0 vdd vssm_core 0 core4x4
rcore rail vssm_core 0.8 $ wire

* COLUMN 14, ROWS 4 TO 15
* Every cell stores 0, so its read driver is on and its access device leaks most onto RBL.
xr4c14 wbl14 wblb14 wwl4 rbl14 rwl4 vdd vr7 0 bitcell
xr5c14 wbl14 wblb14 wwl5 rbl14 rwl5 vdd vr7 0 bitcell
xr6c14 wbl14 wblb14 wwl6 rbl14 rwl6 vdd vr7 0 bitcell
xr7c14 wbl14 wblb14 wwl7 rbl14 rwl7 vdd vr7 0 bitcell
xr8c14 wbl14 wblb14 wwl8 rbl14 rwl8 vdd vr7 0 bitcell
xr9c14 wbl14 wblb14 wwl9 rbl14 rwl9 vdd vr7 0 bitcell
xr10c14 wbl14 wblb14 wwl10 rbl14 rwl10 vdd vr7 0 bitcell
xr11c14 wbl14 wblb14 wwl11 rbl14 rwl11 vdd vr7 0 bitcell
xr12c14 wbl14 wblb14 wwl12 rbl14 rwl12 vdd vr7 0 bitcell
xr13c14 wbl14 wblb14 wwl13 rbl14 rwl13 vdd vr7 0 bitcell
xr14c14 wbl14 wblb14 wwl14 rbl14 rwl14 vdd vr7 0 bitcell
xr15c14 wbl14 wblb14 wwl15 rbl14 rwl15 vdd s14 0 bitcell

* NEIGHBOUR COLUMNS, ROWS 4 TO 15
* Folded as the array folds them, read stacks on and pass gates half to each storage level.
xfra12 rbl12 0 fmid12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12
xfrd12 fmid12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=12
xfra13 rbl13 0 fmid13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12
xfrd13 fmid13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=12
xfra15 rbl15 0 fmid15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=12
xfrd15 fmid15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=12
xfwbll12 wbl12 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh12 wbl12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl12 wblb12 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh12 wblb12 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwbll13 wbl13 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh13 wbl13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl13 wblb13 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh13 wblb13 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwbll15 wbl15 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblh15 wbl15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbl15 wblb15 0 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6
xfwblbh15 wblb15 0 vdd 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=6

* BITLINE WIRE
* Rows 4 to 15, as the array carries it outside the core
cwbl12 wbl12 0 13.0f $ wire
cwblb12 wblb12 0 12.5f $ wire
crbl12 rbl12 0 11.6f $ wire
cwbl13 wbl13 0 13.0f $ wire
cwblb13 wblb13 0 12.5f $ wire
crbl13 rbl13 0 11.6f $ wire
cwbl14 wbl14 0 13.0f $ wire
cwblb14 wblb14 0 12.5f $ wire
crbl14 rbl14 0 11.6f $ wire
cwbl15 wbl15 0 13.0f $ wire
cwblb15 wblb15 0 12.5f $ wire
crbl15 rbl15 0 11.6f $ wire

* COLUMN BLOCKS
xwd12 dp12 wd_en12 wpch12 wbl12 wblb12 vdd 0 write_driver
xwd13 dp13 wd_en13 wpch13 wbl13 wblb13 vdd 0 write_driver
xwd14 dp14 wd_en14 wpch14 wbl14 wblb14 vdd 0 write_driver
xwd15 dp15 wd_en15 wpch15 wbl15 wblb15 vdd 0 write_driver
xrs12 rbl12 rpch12 strobe12 dout12 vdd 0 read_sense
xrs13 rbl13 rpch13 strobe13 dout13 vdd 0 read_sense
xrs14 rbl14 rpch14 strobe14 dout14 vdd 0 read_sense
xrs15 rbl15 rpch15 strobe15 dout15 vdd 0 read_sense
cdout12 dout12 0 10f
cdout13 dout13 0 10f
cdout14 dout14 0 10f
cdout15 dout15 0 10f

* RAIL
xvssm vref_ladder code5 code4 code3 code2 code1 code0 win trim vreg rail railb vdd 0 vssm_gen
vtrim trim 0 0
vc5 code5 0 0
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* Rows 1 to 14 hang their strap and cells on the vertical straps as 31 fF a row, as the rail
* bench does. Row 0's strap and cells are the core and the written cells below.
xrail rail vl7 vr7 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 array_rail row=31f
xleakl vdd vl7 vl7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=120 $ off pull-downs of rows 0 to 14
xleakr vdd vr7 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=120 $ off pull-downs of rows 0 to 14

* WRITTEN ROW 0, COLUMNS 0 TO 11
* Each cell's low node sits between its pull-down and its pass gate to a bitline held low by
* a copy of the write driver's pull-down, as in the rail bench, on row 0's strap.
rrow0 rail row0 2 $ wire, row 0 strap to the middle of columns 0 to 11
crow0 row0 0 14.4f $ wire, row 0 strap over columns 0 to 11
xpd0 row0 vdd n0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg0 n0 wwl0_m wlow0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow0 wlow0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow0 wlow0 0 25f $ wire, bitline
xpd1 row0 vdd n1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg1 n1 wwl0_m wlow1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow1 wlow1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow1 wlow1 0 25f $ wire, bitline
xpd2 row0 vdd n2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg2 n2 wwl0_m wlow2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow2 wlow2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow2 wlow2 0 25f $ wire, bitline
xpd3 row0 vdd n3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg3 n3 wwl0_m wlow3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow3 wlow3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow3 wlow3 0 25f $ wire, bitline
xpd4 row0 vdd n4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg4 n4 wwl0_m wlow4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow4 wlow4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow4 wlow4 0 25f $ wire, bitline
xpd5 row0 vdd n5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg5 n5 wwl0_m wlow5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow5 wlow5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow5 wlow5 0 25f $ wire, bitline
xpd6 row0 vdd n6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg6 n6 wwl0_m wlow6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow6 wlow6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow6 wlow6 0 25f $ wire, bitline
xpd7 row0 vdd n7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg7 n7 wwl0_m wlow7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow7 wlow7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow7 wlow7 0 25f $ wire, bitline
xpd8 row0 vdd n8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg8 n8 wwl0_m wlow8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow8 wlow8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow8 wlow8 0 25f $ wire, bitline
xpd9 row0 vdd n9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg9 n9 wwl0_m wlow9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow9 wlow9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow9 wlow9 0 25f $ wire, bitline
xpd10 row0 vdd n10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg10 n10 wwl0_m wlow10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow10 wlow10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow10 wlow10 0 25f $ wire, bitline
xpd11 row0 vdd n11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg11 n11 wwl0_m wlow11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwlow11 wlow11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwlow11 wlow11 0 25f $ wire, bitline

* SENSE TRIP
* A spare sense stage has its bitline ramped up over the first half of the run and down over
* the second, and the trip is the mean of the two crossings of its inverter, which cancels the
* inverter's lag. A DC sweep would cost about 0.8 s a point with the whole bench in it.
vtrip trip_rbl 0 pwl(0 {0.55*vdd} {tstop/2} {0.75*vdd} {tstop} {0.55*vdd})
vtrip_pch trip_pch 0 {vdd}
xtrip trip_rbl trip_pch 0 trip_dout vdd 0 read_sense

* CELL CONTENTS
* Row 0 holds 1 0 1 0 in columns 12 to 15 and every other cell holds 0. The nodesets steer the
* operating points of the code search the same way.
.ic v(xcore.xr0c0_q)={vdd} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd}
.ic v(xcore.xr0c2_q)={vdd} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd}
.ic v(xcore.xr1c0_q)=0 v(xcore.xr1c0_qb)={vdd} v(xcore.xr1c1_q)=0 v(xcore.xr1c1_qb)={vdd}
.ic v(xcore.xr1c2_q)=0 v(xcore.xr1c2_qb)={vdd} v(xcore.xr1c3_q)=0 v(xcore.xr1c3_qb)={vdd}
.ic v(xcore.xr2c0_q)=0 v(xcore.xr2c0_qb)={vdd} v(xcore.xr2c1_q)=0 v(xcore.xr2c1_qb)={vdd}
.ic v(xcore.xr2c2_q)=0 v(xcore.xr2c2_qb)={vdd} v(xcore.xr2c3_q)=0 v(xcore.xr2c3_qb)={vdd}
.ic v(xcore.xr3c0_q)=0 v(xcore.xr3c0_qb)={vdd} v(xcore.xr3c1_q)=0 v(xcore.xr3c1_qb)={vdd}
.ic v(xcore.xr3c2_q)=0 v(xcore.xr3c2_qb)={vdd} v(xcore.xr3c3_q)=0 v(xcore.xr3c3_qb)={vdd}
.ic v(xr4c14.q)=0 v(xr4c14.qb)={vdd} v(xr5c14.q)=0 v(xr5c14.qb)={vdd} v(xr6c14.q)=0 v(xr6c14.qb)={vdd}
.ic v(xr7c14.q)=0 v(xr7c14.qb)={vdd} v(xr8c14.q)=0 v(xr8c14.qb)={vdd} v(xr9c14.q)=0 v(xr9c14.qb)={vdd}
.ic v(xr10c14.q)=0 v(xr10c14.qb)={vdd} v(xr11c14.q)=0 v(xr11c14.qb)={vdd} v(xr12c14.q)=0 v(xr12c14.qb)={vdd}
.ic v(xr13c14.q)=0 v(xr13c14.qb)={vdd} v(xr14c14.q)=0 v(xr14c14.qb)={vdd} v(xr15c14.q)=0 v(xr15c14.qb)={vdd}
.nodeset v(xcore.xr0c0_q)={vdd} v(xcore.xr0c0_qb)=0 v(xcore.xr0c1_q)=0 v(xcore.xr0c1_qb)={vdd}
.nodeset v(xcore.xr0c2_q)={vdd} v(xcore.xr0c2_qb)=0 v(xcore.xr0c3_q)=0 v(xcore.xr0c3_qb)={vdd}
.nodeset v(xcore.xr1c0_q)=0 v(xcore.xr1c0_qb)={vdd} v(xcore.xr1c1_q)=0 v(xcore.xr1c1_qb)={vdd}
.nodeset v(xcore.xr1c2_q)=0 v(xcore.xr1c2_qb)={vdd} v(xcore.xr1c3_q)=0 v(xcore.xr1c3_qb)={vdd}
.nodeset v(xcore.xr2c0_q)=0 v(xcore.xr2c0_qb)={vdd} v(xcore.xr2c1_q)=0 v(xcore.xr2c1_qb)={vdd}
.nodeset v(xcore.xr2c2_q)=0 v(xcore.xr2c2_qb)={vdd} v(xcore.xr2c3_q)=0 v(xcore.xr2c3_qb)={vdd}
.nodeset v(xcore.xr3c0_q)=0 v(xcore.xr3c0_qb)={vdd} v(xcore.xr3c1_q)=0 v(xcore.xr3c1_qb)={vdd}
.nodeset v(xcore.xr3c2_q)=0 v(xcore.xr3c2_qb)={vdd} v(xcore.xr3c3_q)=0 v(xcore.xr3c3_qb)={vdd}
.nodeset v(xr4c14.q)=0 v(xr4c14.qb)={vdd} v(xr5c14.q)=0 v(xr5c14.qb)={vdd} v(xr6c14.q)=0 v(xr6c14.qb)={vdd}
.nodeset v(xr7c14.q)=0 v(xr7c14.qb)={vdd} v(xr8c14.q)=0 v(xr8c14.qb)={vdd} v(xr9c14.q)=0 v(xr9c14.qb)={vdd}
.nodeset v(xr10c14.q)=0 v(xr10c14.qb)={vdd} v(xr11c14.q)=0 v(xr11c14.qb)={vdd} v(xr12c14.q)=0 v(xr12c14.qb)={vdd}
.nodeset v(xr13c14.q)=0 v(xr13c14.qb)={vdd} v(xr14c14.q)=0 v(xr14c14.qb)={vdd} v(xr15c14.q)=0 v(xr15c14.qb)={vdd}

.csparam vsupply={vdd} vreference={vref_vssm} tend={tstop}
.option klu bypass=1 pivrel=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* CODE SEARCH
* Smallest code whose static rail, with the replica row on, lies above the reference, as the
* trim search finds it. The code is left set and trim dropped for the run.
alter vtrim dc = $&vsupply
set lo = 0
set hi = 63
let last = 0
repeat 7
  if $lo < $hi
    let mid = floor(($lo + $hi)/2)
  else
    let mid = $lo
  end
  let rest = mid
  let b5 = floor(rest/32)
  let rest = rest - 32*b5
  let b4 = floor(rest/16)
  let rest = rest - 16*b4
  let b3 = floor(rest/8)
  let rest = rest - 8*b3
  let b2 = floor(rest/4)
  let rest = rest - 4*b2
  let b1 = floor(rest/2)
  let b0 = rest - 2*b1
  let x5 = b5*vsupply
  let x4 = b4*vsupply
  let x3 = b3*vsupply
  let x2 = b2*vsupply
  let x1 = b1*vsupply
  let x0 = b0*vsupply
  alter vc5 dc = x5
  alter vc4 dc = x4
  alter vc3 dc = x3
  alter vc2 dc = x2
  alter vc1 dc = x1
  alter vc0 dc = x0
  if $lo < $hi
    op
    if v(rail) > vreference
      set hi = "$&mid"
    else
      let up = mid + 1
      set lo = "$&up"
    end
    destroy all
  end
end
echo "trim_code = $lo"
alter vtrim dc = 0

* TWO CYCLES
save v(clk) v(vdd) v(rwl1) v(strobe) v(rbl14) v(rail) v(trip_rbl) v(xtrip.so)
tran 10p $&tend 0 20p
wrdata read_bitline_wave.dat v(clk) v(vdd) v(rwl1) v(strobe) v(rbl14) v(rail) v(trip_rbl) v(xtrip.so)
.endc
.end
