Scrivet periphery testbench

.param tc='1/fclk' t0=2n tedge=0.1n thold=0.3n tsetup=0.6n

* SUPPLIES
Vdd vdd 0 'vdd'
* stand-in for the raised array rail during the window
Vssm vssm 0 'vref_vssm'

* CLOCK
Vclk clks 0 pulse(0 'vdd' 't0' 'tedge' 'tedge' '0.5*tc-tedge' 'tc')
Rclk clks clk 100

* INPUTS
* Each cycle's inputs arrive just after the previous rising edge, except one cycle whose
* inputs arrive shortly before its own edge.
Vwen wens 0 pwl(0 '1*vdd' 't0+1*tc+thold' '1*vdd' 't0+1*tc+thold+tedge' '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd')
Rwen wens wen 100
Vown owns 0 pwl(0 '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd' 't0+4*tc-tsetup' '1*vdd' 't0+4*tc-tsetup+tedge' '0*vdd')
Rown owns own 100
Vren rens 0 pwl(0 '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rren rens ren 100
Vwaddr3 waddr3s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd')
Rwaddr3 waddr3s waddr3 100
Vwaddr2 waddr2s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd')
Rwaddr2 waddr2s waddr2 100
Vwaddr1 waddr1s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd')
Rwaddr1 waddr1s waddr1 100
Vwaddr0 waddr0s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd')
Rwaddr0 waddr0s waddr0 100
Vraddr3 raddr3s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+1*tc+thold' '1*vdd' 't0+1*tc+thold+tedge' '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd' 't0+4*tc-tsetup' '1*vdd' 't0+4*tc-tsetup+tedge' '0*vdd')
Rraddr3 raddr3s raddr3 100
Vraddr2 raddr2s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+1*tc+thold' '1*vdd' 't0+1*tc+thold+tedge' '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd' 't0+4*tc-tsetup' '1*vdd' 't0+4*tc-tsetup+tedge' '0*vdd')
Rraddr2 raddr2s raddr2 100
Vraddr1 raddr1s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+1*tc+thold' '1*vdd' 't0+1*tc+thold+tedge' '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd' 't0+4*tc-tsetup' '1*vdd' 't0+4*tc-tsetup+tedge' '0*vdd')
Rraddr1 raddr1s raddr1 100
Vraddr0 raddr0s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+1*tc+thold' '1*vdd' 't0+1*tc+thold+tedge' '0*vdd' 't0+2*tc+thold' '0*vdd' 't0+2*tc+thold+tedge' '1*vdd' 't0+4*tc-tsetup' '1*vdd' 't0+4*tc-tsetup+tedge' '0*vdd')
Rraddr0 raddr0s raddr0 100
Vdin15 din15s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin15 din15s din15 100
Vdin14 din14s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin14 din14s din14 100
Vdin13 din13s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin13 din13s din13 100
Vdin12 din12s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin12 din12s din12 100
Vdin11 din11s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin11 din11s din11 100
Vdin10 din10s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin10 din10s din10 100
Vdin9 din9s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin9 din9s din9 100
Vdin8 din8s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin8 din8s din8 100
Vdin7 din7s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin7 din7s din7 100
Vdin6 din6s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin6 din6s din6 100
Vdin5 din5s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin5 din5s din5 100
Vdin4 din4s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin4 din4s din4 100
Vdin3 din3s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin3 din3s din3 100
Vdin2 din2s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin2 din2s din2 100
Vdin1 din1s 0 pwl(0 '0*vdd' 't0+0*tc+thold' '0*vdd' 't0+0*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd' 't0+4*tc-tsetup' '0*vdd' 't0+4*tc-tsetup+tedge' '1*vdd')
Rdin1 din1s din1 100
Vdin0 din0s 0 pwl(0 '1*vdd' 't0+0*tc+thold' '1*vdd' 't0+0*tc+thold+tedge' '0*vdd' 't0+1*tc+thold' '0*vdd' 't0+1*tc+thold+tedge' '1*vdd' 't0+2*tc+thold' '1*vdd' 't0+2*tc+thold+tedge' '0*vdd')
Rdin0 din0s din0 100
Vassist assists 0 'vdd'
Rassist assists assist 100

* DEVICES UNDER TEST
Xctrl clk wen ren waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 assist 0 own rrbl wa3 wa2 wa1 wa0 ra3 ra2 ra1 ra0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wwl_en rwl_en wd_en wpch rpch strobe win vssm vdd 0 ctrl
Xwwl wa3 wa2 wa1 wa0 wwl_en wwl15 wwl14 wwl13 wwl12 wwl11 wwl10 wwl9 wwl8 wwl7 wwl6 wwl5 wwl4 wwl3 wwl2 wwl1 wwl0 vdd 0 wl_driver
Xrwl ra3 ra2 ra1 ra0 rwl_en rwl15 rwl14 rwl13 rwl12 rwl11 rwl10 rwl9 rwl8 rwl7 rwl6 rwl5 rwl4 rwl3 rwl2 rwl1 rwl0 vdd 0 wl_driver
Xwd0 d0 wd_en wpch wbl0 wblb0 vdd 0 write_driver
Xwd1 d1 wd_en wpch wbl1 wblb1 vdd 0 write_driver
Xwd2 d2 wd_en wpch wbl2 wblb2 vdd 0 write_driver
Xwd3 d3 wd_en wpch wbl3 wblb3 vdd 0 write_driver
Xwd4 d4 wd_en wpch wbl4 wblb4 vdd 0 write_driver
Xwd5 d5 wd_en wpch wbl5 wblb5 vdd 0 write_driver
Xwd6 d6 wd_en wpch wbl6 wblb6 vdd 0 write_driver
Xwd7 d7 wd_en wpch wbl7 wblb7 vdd 0 write_driver
Xwd8 d8 wd_en wpch wbl8 wblb8 vdd 0 write_driver
Xwd9 d9 wd_en wpch wbl9 wblb9 vdd 0 write_driver
Xwd10 d10 wd_en wpch wbl10 wblb10 vdd 0 write_driver
Xwd11 d11 wd_en wpch wbl11 wblb11 vdd 0 write_driver
Xwd12 d12 wd_en wpch wbl12 wblb12 vdd 0 write_driver
Xwd13 d13 wd_en wpch wbl13 wblb13 vdd 0 write_driver
Xwd14 d14 wd_en wpch wbl14 wblb14 vdd 0 write_driver
Xwd15 d15 wd_en wpch wbl15 wblb15 vdd 0 write_driver

* GLOBAL CONTROL WIRES (64 um across the columns, 40 um along the rows)
Cwd_en wd_en 0 13f
Cwpch wpch 0 13f
Crpch rpch 0 13f
Cstrobe strobe 0 13f
Cwwl_en wwl_en 0 8f
Crwl_en rwl_en 0 8f
Cwin win 0 10f

* WRITTEN CELL STAND-IN
* Pass gates to the bitlines, and pull-downs to the raised rail whose gates follow the
* opposite bitline, so the grounded side draws the cell current of a write.
.subckt wcell wbl wblb wwl vssm
Xpgl wbl wwl q 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpgr wblb wwl qb 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpdl q wblb vssm 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpdr qb wbl vssm 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends wcell

* WRITE ROWS 0 AND 15 (4 um and 0.8 fF a cell pitch)
Rw0_0 wwl0 wwl0_0 4
Cw0_0 wwl0_0 0 0.875f
Xwc0_0 wbl0 wblb0 wwl0_0 vssm wcell
Rw0_1 wwl0_0 wwl0_1 4
Cw0_1 wwl0_1 0 0.875f
Xwc0_1 wbl1 wblb1 wwl0_1 vssm wcell
Rw0_2 wwl0_1 wwl0_2 4
Cw0_2 wwl0_2 0 0.875f
Xwc0_2 wbl2 wblb2 wwl0_2 vssm wcell
Rw0_3 wwl0_2 wwl0_3 4
Cw0_3 wwl0_3 0 0.875f
Xwc0_3 wbl3 wblb3 wwl0_3 vssm wcell
Rw0_4 wwl0_3 wwl0_4 4
Cw0_4 wwl0_4 0 0.875f
Xwc0_4 wbl4 wblb4 wwl0_4 vssm wcell
Rw0_5 wwl0_4 wwl0_5 4
Cw0_5 wwl0_5 0 0.875f
Xwc0_5 wbl5 wblb5 wwl0_5 vssm wcell
Rw0_6 wwl0_5 wwl0_6 4
Cw0_6 wwl0_6 0 0.875f
Xwc0_6 wbl6 wblb6 wwl0_6 vssm wcell
Rw0_7 wwl0_6 wwl0_7 4
Cw0_7 wwl0_7 0 0.875f
Xwc0_7 wbl7 wblb7 wwl0_7 vssm wcell
Rw0_8 wwl0_7 wwl0_8 4
Cw0_8 wwl0_8 0 0.875f
Xwc0_8 wbl8 wblb8 wwl0_8 vssm wcell
Rw0_9 wwl0_8 wwl0_9 4
Cw0_9 wwl0_9 0 0.875f
Xwc0_9 wbl9 wblb9 wwl0_9 vssm wcell
Rw0_10 wwl0_9 wwl0_10 4
Cw0_10 wwl0_10 0 0.875f
Xwc0_10 wbl10 wblb10 wwl0_10 vssm wcell
Rw0_11 wwl0_10 wwl0_11 4
Cw0_11 wwl0_11 0 0.875f
Xwc0_11 wbl11 wblb11 wwl0_11 vssm wcell
Rw0_12 wwl0_11 wwl0_12 4
Cw0_12 wwl0_12 0 0.875f
Xwc0_12 wbl12 wblb12 wwl0_12 vssm wcell
Rw0_13 wwl0_12 wwl0_13 4
Cw0_13 wwl0_13 0 0.875f
Xwc0_13 wbl13 wblb13 wwl0_13 vssm wcell
Rw0_14 wwl0_13 wwl0_14 4
Cw0_14 wwl0_14 0 0.875f
Xwc0_14 wbl14 wblb14 wwl0_14 vssm wcell
Rw0_15 wwl0_14 wwl0_15 4
Cw0_15 wwl0_15 0 0.875f
Xwc0_15 wbl15 wblb15 wwl0_15 vssm wcell
Rw15_0 wwl15 wwl15_0 4
Cw15_0 wwl15_0 0 0.875f
Xwc15_0 wbl0 wblb0 wwl15_0 vssm wcell
Rw15_1 wwl15_0 wwl15_1 4
Cw15_1 wwl15_1 0 0.875f
Xwc15_1 wbl1 wblb1 wwl15_1 vssm wcell
Rw15_2 wwl15_1 wwl15_2 4
Cw15_2 wwl15_2 0 0.875f
Xwc15_2 wbl2 wblb2 wwl15_2 vssm wcell
Rw15_3 wwl15_2 wwl15_3 4
Cw15_3 wwl15_3 0 0.875f
Xwc15_3 wbl3 wblb3 wwl15_3 vssm wcell
Rw15_4 wwl15_3 wwl15_4 4
Cw15_4 wwl15_4 0 0.875f
Xwc15_4 wbl4 wblb4 wwl15_4 vssm wcell
Rw15_5 wwl15_4 wwl15_5 4
Cw15_5 wwl15_5 0 0.875f
Xwc15_5 wbl5 wblb5 wwl15_5 vssm wcell
Rw15_6 wwl15_5 wwl15_6 4
Cw15_6 wwl15_6 0 0.875f
Xwc15_6 wbl6 wblb6 wwl15_6 vssm wcell
Rw15_7 wwl15_6 wwl15_7 4
Cw15_7 wwl15_7 0 0.875f
Xwc15_7 wbl7 wblb7 wwl15_7 vssm wcell
Rw15_8 wwl15_7 wwl15_8 4
Cw15_8 wwl15_8 0 0.875f
Xwc15_8 wbl8 wblb8 wwl15_8 vssm wcell
Rw15_9 wwl15_8 wwl15_9 4
Cw15_9 wwl15_9 0 0.875f
Xwc15_9 wbl9 wblb9 wwl15_9 vssm wcell
Rw15_10 wwl15_9 wwl15_10 4
Cw15_10 wwl15_10 0 0.875f
Xwc15_10 wbl10 wblb10 wwl15_10 vssm wcell
Rw15_11 wwl15_10 wwl15_11 4
Cw15_11 wwl15_11 0 0.875f
Xwc15_11 wbl11 wblb11 wwl15_11 vssm wcell
Rw15_12 wwl15_11 wwl15_12 4
Cw15_12 wwl15_12 0 0.875f
Xwc15_12 wbl12 wblb12 wwl15_12 vssm wcell
Rw15_13 wwl15_12 wwl15_13 4
Cw15_13 wwl15_13 0 0.875f
Xwc15_13 wbl13 wblb13 wwl15_13 vssm wcell
Rw15_14 wwl15_13 wwl15_14 4
Cw15_14 wwl15_14 0 0.875f
Xwc15_14 wbl14 wblb14 wwl15_14 vssm wcell
Rw15_15 wwl15_14 wwl15_15 4
Cw15_15 wwl15_15 0 0.875f
Xwc15_15 wbl15 wblb15 wwl15_15 vssm wcell

* OTHER WRITE ROWS
Xwl1 0 wwl1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl1 wwl1 0 14f
Xwl2 0 wwl2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl2 wwl2 0 14f
Xwl3 0 wwl3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl3 wwl3 0 14f
Xwl4 0 wwl4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl4 wwl4 0 14f
Xwl5 0 wwl5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl5 wwl5 0 14f
Xwl6 0 wwl6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl6 wwl6 0 14f
Xwl7 0 wwl7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl7 wwl7 0 14f
Xwl8 0 wwl8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl8 wwl8 0 14f
Xwl9 0 wwl9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl9 wwl9 0 14f
Xwl10 0 wwl10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl10 wwl10 0 14f
Xwl11 0 wwl11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl11 wwl11 0 14f
Xwl12 0 wwl12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl12 wwl12 0 14f
Xwl13 0 wwl13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl13 wwl13 0 14f
Xwl14 0 wwl14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=32
Cwl14 wwl14 0 14f

* BITLINES (14 idle cells and 50 um of wire)
Xjwbl0 wbl0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl0 wbl0 0 10f
Xjwblb0 wblb0 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb0 wblb0 0 10f
Xjwbl1 wbl1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl1 wbl1 0 10f
Xjwblb1 wblb1 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb1 wblb1 0 10f
Xjwbl2 wbl2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl2 wbl2 0 10f
Xjwblb2 wblb2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb2 wblb2 0 10f
Xjwbl3 wbl3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl3 wbl3 0 10f
Xjwblb3 wblb3 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb3 wblb3 0 10f
Xjwbl4 wbl4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl4 wbl4 0 10f
Xjwblb4 wblb4 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb4 wblb4 0 10f
Xjwbl5 wbl5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl5 wbl5 0 10f
Xjwblb5 wblb5 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb5 wblb5 0 10f
Xjwbl6 wbl6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl6 wbl6 0 10f
Xjwblb6 wblb6 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb6 wblb6 0 10f
Xjwbl7 wbl7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl7 wbl7 0 10f
Xjwblb7 wblb7 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb7 wblb7 0 10f
Xjwbl8 wbl8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl8 wbl8 0 10f
Xjwblb8 wblb8 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb8 wblb8 0 10f
Xjwbl9 wbl9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl9 wbl9 0 10f
Xjwblb9 wblb9 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb9 wblb9 0 10f
Xjwbl10 wbl10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl10 wbl10 0 10f
Xjwblb10 wblb10 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb10 wblb10 0 10f
Xjwbl11 wbl11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl11 wbl11 0 10f
Xjwblb11 wblb11 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb11 wblb11 0 10f
Xjwbl12 wbl12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl12 wbl12 0 10f
Xjwblb12 wblb12 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb12 wblb12 0 10f
Xjwbl13 wbl13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl13 wbl13 0 10f
Xjwblb13 wblb13 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb13 wblb13 0 10f
Xjwbl14 wbl14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl14 wbl14 0 10f
Xjwblb14 wblb14 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb14 wblb14 0 10f
Xjwbl15 wbl15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwbl15 wbl15 0 10f
Xjwblb15 wblb15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Cwblb15 wblb15 0 10f

* READ ROWS 0 AND 15
* Column 15's cells store 0 and discharge rbl15. The replica stack sits past column 15.
Rr0_0 rwl0 rwl0_0 4
Cr0_0 rwl0_0 0 0.875f
Xra0_0 0 rwl0_0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_1 rwl0_0 rwl0_1 4
Cr0_1 rwl0_1 0 0.875f
Xra0_1 0 rwl0_1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_2 rwl0_1 rwl0_2 4
Cr0_2 rwl0_2 0 0.875f
Xra0_2 0 rwl0_2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_3 rwl0_2 rwl0_3 4
Cr0_3 rwl0_3 0 0.875f
Xra0_3 0 rwl0_3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_4 rwl0_3 rwl0_4 4
Cr0_4 rwl0_4 0 0.875f
Xra0_4 0 rwl0_4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_5 rwl0_4 rwl0_5 4
Cr0_5 rwl0_5 0 0.875f
Xra0_5 0 rwl0_5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_6 rwl0_5 rwl0_6 4
Cr0_6 rwl0_6 0 0.875f
Xra0_6 0 rwl0_6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_7 rwl0_6 rwl0_7 4
Cr0_7 rwl0_7 0 0.875f
Xra0_7 0 rwl0_7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_8 rwl0_7 rwl0_8 4
Cr0_8 rwl0_8 0 0.875f
Xra0_8 0 rwl0_8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_9 rwl0_8 rwl0_9 4
Cr0_9 rwl0_9 0 0.875f
Xra0_9 0 rwl0_9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_10 rwl0_9 rwl0_10 4
Cr0_10 rwl0_10 0 0.875f
Xra0_10 0 rwl0_10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_11 rwl0_10 rwl0_11 4
Cr0_11 rwl0_11 0 0.875f
Xra0_11 0 rwl0_11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_12 rwl0_11 rwl0_12 4
Cr0_12 rwl0_12 0 0.875f
Xra0_12 0 rwl0_12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_13 rwl0_12 rwl0_13 4
Cr0_13 rwl0_13 0 0.875f
Xra0_13 0 rwl0_13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_14 rwl0_13 rwl0_14 4
Cr0_14 rwl0_14 0 0.875f
Xra0_14 0 rwl0_14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_15 rwl0_14 rwl0_15 4
Cr0_15 rwl0_15 0 0.875f
Xra0_15 rbl15 rwl0_15 m0_15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd0_15 m0_15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr0_16 rwl0_15 rwl0_16 4
Cr0_16 rwl0_16 0 0.875f
Xra0_16 rrbl rwl0_16 m0_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd0_16 m0_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_0 rwl15 rwl15_0 4
Cr15_0 rwl15_0 0 0.875f
Xra15_0 0 rwl15_0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_1 rwl15_0 rwl15_1 4
Cr15_1 rwl15_1 0 0.875f
Xra15_1 0 rwl15_1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_2 rwl15_1 rwl15_2 4
Cr15_2 rwl15_2 0 0.875f
Xra15_2 0 rwl15_2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_3 rwl15_2 rwl15_3 4
Cr15_3 rwl15_3 0 0.875f
Xra15_3 0 rwl15_3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_4 rwl15_3 rwl15_4 4
Cr15_4 rwl15_4 0 0.875f
Xra15_4 0 rwl15_4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_5 rwl15_4 rwl15_5 4
Cr15_5 rwl15_5 0 0.875f
Xra15_5 0 rwl15_5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_6 rwl15_5 rwl15_6 4
Cr15_6 rwl15_6 0 0.875f
Xra15_6 0 rwl15_6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_7 rwl15_6 rwl15_7 4
Cr15_7 rwl15_7 0 0.875f
Xra15_7 0 rwl15_7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_8 rwl15_7 rwl15_8 4
Cr15_8 rwl15_8 0 0.875f
Xra15_8 0 rwl15_8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_9 rwl15_8 rwl15_9 4
Cr15_9 rwl15_9 0 0.875f
Xra15_9 0 rwl15_9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_10 rwl15_9 rwl15_10 4
Cr15_10 rwl15_10 0 0.875f
Xra15_10 0 rwl15_10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_11 rwl15_10 rwl15_11 4
Cr15_11 rwl15_11 0 0.875f
Xra15_11 0 rwl15_11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_12 rwl15_11 rwl15_12 4
Cr15_12 rwl15_12 0 0.875f
Xra15_12 0 rwl15_12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_13 rwl15_12 rwl15_13 4
Cr15_13 rwl15_13 0 0.875f
Xra15_13 0 rwl15_13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_14 rwl15_13 rwl15_14 4
Cr15_14 rwl15_14 0 0.875f
Xra15_14 0 rwl15_14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_15 rwl15_14 rwl15_15 4
Cr15_15 rwl15_15 0 0.875f
Xra15_15 rbl15 rwl15_15 m15_15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd15_15 m15_15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Rr15_16 rwl15_15 rwl15_16 4
Cr15_16 rwl15_16 0 0.875f
Xra15_16 rrbl rwl15_16 m15_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd15_16 m15_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OTHER READ ROWS
Xrl1 0 rwl1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl1 rwl1 0 14f
Xra1_16 rrbl rwl1 m1_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd1_16 m1_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl2 0 rwl2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl2 rwl2 0 14f
Xra2_16 rrbl rwl2 m2_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd2_16 m2_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl3 0 rwl3 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl3 rwl3 0 14f
Xra3_16 rrbl rwl3 m3_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd3_16 m3_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl4 0 rwl4 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl4 rwl4 0 14f
Xra4_16 rrbl rwl4 m4_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd4_16 m4_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl5 0 rwl5 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl5 rwl5 0 14f
Xra5_16 rrbl rwl5 m5_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd5_16 m5_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl6 0 rwl6 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl6 rwl6 0 14f
Xra6_16 rrbl rwl6 m6_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd6_16 m6_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl7 0 rwl7 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl7 rwl7 0 14f
Xra7_16 rrbl rwl7 m7_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd7_16 m7_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl8 0 rwl8 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl8 rwl8 0 14f
Xra8_16 rrbl rwl8 m8_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd8_16 m8_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl9 0 rwl9 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl9 rwl9 0 14f
Xra9_16 rrbl rwl9 m9_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd9_16 m9_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl10 0 rwl10 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl10 rwl10 0 14f
Xra10_16 rrbl rwl10 m10_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd10_16 m10_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl11 0 rwl11 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl11 rwl11 0 14f
Xra11_16 rrbl rwl11 m11_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd11_16 m11_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl12 0 rwl12 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl12 rwl12 0 14f
Xra12_16 rrbl rwl12 m12_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd12_16 m12_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl13 0 rwl13 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl13 rwl13 0 14f
Xra13_16 rrbl rwl13 m13_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd13_16 m13_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrl14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=16
Crl14 rwl14 0 14f
Xra14_16 rrbl rwl14 m14_16 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrd14_16 m14_16 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* READ BITLINES (50 um of wire)
Crrbl rrbl 0 10f
Crbl15 rbl15 0 10f
Xjrbl15 rbl15 0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=14
Xpcrbl15 rbl15 rpch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpcload vdd rpch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15

* STROBE AND ASSIST LOADS
Xsl0 strobe 0 0 vdd vdd sl0 sky130_fd_sc_hd__inv_1
Xsl1 strobe 0 0 vdd vdd sl1 sky130_fd_sc_hd__inv_1
Xsl2 strobe 0 0 vdd vdd sl2 sky130_fd_sc_hd__inv_1
Xsl3 strobe 0 0 vdd vdd sl3 sky130_fd_sc_hd__inv_1
Xsl4 strobe 0 0 vdd vdd sl4 sky130_fd_sc_hd__inv_1
Xsl5 strobe 0 0 vdd vdd sl5 sky130_fd_sc_hd__inv_1
Xsl6 strobe 0 0 vdd vdd sl6 sky130_fd_sc_hd__inv_1
Xsl7 strobe 0 0 vdd vdd sl7 sky130_fd_sc_hd__inv_1
Xsl8 strobe 0 0 vdd vdd sl8 sky130_fd_sc_hd__inv_1
Xsl9 strobe 0 0 vdd vdd sl9 sky130_fd_sc_hd__inv_1
Xsl10 strobe 0 0 vdd vdd sl10 sky130_fd_sc_hd__inv_1
Xsl11 strobe 0 0 vdd vdd sl11 sky130_fd_sc_hd__inv_1
Xsl12 strobe 0 0 vdd vdd sl12 sky130_fd_sc_hd__inv_1
Xsl13 strobe 0 0 vdd vdd sl13 sky130_fd_sc_hd__inv_1
Xsl14 strobe 0 0 vdd vdd sl14 sky130_fd_sc_hd__inv_1
Xsl15 strobe 0 0 vdd vdd sl15 sky130_fd_sc_hd__inv_1
Xwinload 0 win 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6


* MEASUREMENTS
.param te0='t0+0.5*tedge'
.meas tran wwl_rise trig v(clk) val='vdd/2' rise=1 targ v(wwl15_15) val='vdd/2' rise=1
.meas tran wwl_rise_ns param='wwl_rise*1e9'
.meas tran wwl_rise_setup trig v(clk) val='vdd/2' rise=5 targ v(wwl15_15) val='vdd/2' rise=2
.meas tran wwl_rise_setup_ns param='wwl_rise_setup*1e9'
.meas tran wwl_from_en trig v(wwl_en) val='vdd/2' rise=1 targ v(wwl15_15) val='vdd/2' rise=1
.meas tran wwl_from_en_ns param='wwl_from_en*1e9'
.meas tran rwl_from_en trig v(rwl_en) val='vdd/2' rise=1 targ v(rwl0_16) val='vdd/2' rise=1
.meas tran rwl_from_en_ns param='rwl_from_en*1e9'
.meas tran write_window trig v(wwl15_15) val='vdd/2' rise=1 targ v(wwl15_15) val='vdd/2' fall=1
.meas tran write_window_ns param='write_window*1e9'
.meas tran rwl_rise trig v(clk) val='vdd/2' rise=1 targ v(rwl0_16) val='vdd/2' rise=1
.meas tran rwl_rise_ns param='rwl_rise*1e9'
.meas tran strobe_delay trig v(clk) val='vdd/2' rise=1 targ v(strobe) val='vdd/2' rise=1
.meas tran strobe_ns param='strobe_delay*1e9'
.meas tran strobe_width trig v(strobe) val='vdd/2' rise=1 targ v(strobe) val='vdd/2' fall=1
.meas tran strobe_width_ns param='strobe_width*1e9'
.meas tran rbl_resolve trig v(clk) val='vdd/2' rise=1 targ v(rbl15) val='0.6*vdd' fall=1
.meas tran rbl_lead_ns param='(strobe_delay-rbl_resolve)*1e9'
.meas tran wpch_before_wden trig v(wpch) val='vdd/2' rise=1 targ v(wd_en) val='vdd/2' rise=1
.meas tran wpch_lead_ns param='wpch_before_wden*1e9'
.meas tran wden_after_wwl trig v(wwl15_15) val='vdd/2' fall=1 targ v(wd_en) val='vdd/2' fall=1
.meas tran wden_lag_ns param='wden_after_wwl*1e9'
.meas tran wpch_after_wden trig v(wd_en) val='vdd/2' fall=1 targ v(wpch) val='vdd/2' fall=1
.meas tran wpch_lag_ns param='wpch_after_wden*1e9'
.meas tran rpch_after_strobe trig v(strobe) val='vdd/2' fall=1 targ v(rpch) val='vdd/2' fall=1
.meas tran rpch_lag_ns param='rpch_after_strobe*1e9'
.meas tran write_end trig v(wpch) val='vdd/2' fall=1 targ v(clk) val='vdd/2' fall=1
.meas tran read_end trig v(rpch) val='vdd/2' fall=1 targ v(clk) val='vdd/2' fall=1
.meas tran write_end_margin_ns param='write_end*1e9'
.meas tran read_end_margin_ns param='read_end*1e9'
.meas tran window_end_margin_ns param='min(write_end,read_end)*1e9'
.meas tran bitline_low find v(wblb15) when v(wwl15_15)='vdd/2' fall=1
.meas tran bitline_low_mv param='bitline_low*1e3'
.meas tran wwl_wen_low max v(wwl15_15) from='te0+2*tc' to='te0+3*tc'
.meas tran wwl_wen_low_v param='wwl_wen_low'
.meas tran wwl_own_high max v(wwl15_15) from='te0+3*tc' to='te0+4*tc'
.meas tran wwl_own_high_v param='wwl_own_high'
.meas tran win_idle max v(win) from='te0+2*tc' to='te0+4*tc'
.meas tran win_idle_v param='win_idle'
.meas tran strobe_ren_low max v(strobe) from='te0+3*tc' to='te0+4*tc'
.meas tran strobe_ren_low_v param='strobe_ren_low'
.meas tran wrong_row_a max v(wwl0_15) from='te0' to='te0+tc'
.meas tran wrong_row_b max v(wwl15_15) from='te0+tc' to='te0+2*tc'
.meas tran wrong_row_c max v(wwl0_15) from='te0+4*tc' to='te0+5*tc'
.meas tran wrong_row_max_v param='max(max(wrong_row_a,wrong_row_b),wrong_row_c)'
.meas tran wwl_pulses_blocked_cycles param='(wwl_wen_low<0.5*vdd)+(wwl_own_high<0.5*vdd)'
.meas tran strobe_blocked_cycles param='strobe_ren_low<0.5*vdd'

.tran 10p 'te0+5*tc'
.option method=gear
.save v(clk) v(wwl15_15) v(wwl0_15) v(rwl0_16) v(strobe) v(rbl15) v(rrbl) v(wpch) v(wd_en) v(rpch) v(wblb15) v(wbl15) v(win) v(wwl_en) v(rwl_en)
.control
set num_threads=1
.endc
.end
