.subckt ctrl clk wen ren waddr3 waddr2 waddr1 waddr0 raddr3 raddr2 raddr1 raddr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 assist railb own rrbl wa3 wa2 wa1 wa0 ra3 ra2 ra1 ra0 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 wwl_en rwl_en wd_en wpch rpch strobe win vssm vdd vss

* CLOCK
Xclkinv clk vss vss vdd vdd clkb sky130_fd_sc_hd__inv_1

* INPUT LATCH GATE
* The latches reopen only when CLK is low and the word-line replica has fallen, so a late
* write word line never sees the next address or data.
Xlgate clk repfar vss vss vdd vdd lgate sky130_fd_sc_hd__nor2_4 $ 27 latch gates, the lgateb inverter and 60 um of wire
* lgateb rises within one small stage of the falling lgate. Until it does, a low input could
* still pull a latch node up, so this skew is the latches' hold time.
Xlgateb lgate vss vss vdd vdd lgateb sky130_fd_sc_hd__inv_4 $ 27 latch gates and 60 um of wire
clgate lgate vss 6f $ wire, 60 um
clgateb lgateb vss 6f $ wire, 60 um

* INPUT LATCHES
Xllwen wen lgate lgateb lwen vdd vss input_latch
Xllown own lgate lgateb lown vdd vss input_latch
Xllren ren lgate lgateb lren vdd vss input_latch
Xlwa3 waddr3 lgate lgateb wa3 vdd vss input_latch
Xlwa2 waddr2 lgate lgateb wa2 vdd vss input_latch
Xlwa1 waddr1 lgate lgateb wa1 vdd vss input_latch
Xlwa0 waddr0 lgate lgateb wa0 vdd vss input_latch
Xlra3 raddr3 lgate lgateb ra3 vdd vss input_latch
Xlra2 raddr2 lgate lgateb ra2 vdd vss input_latch
Xlra1 raddr1 lgate lgateb ra1 vdd vss input_latch
Xlra0 raddr0 lgate lgateb ra0 vdd vss input_latch
Xld15 din15 lgate lgateb d15 vdd vss input_latch
Xld14 din14 lgate lgateb d14 vdd vss input_latch
Xld13 din13 lgate lgateb d13 vdd vss input_latch
Xld12 din12 lgate lgateb d12 vdd vss input_latch
Xld11 din11 lgate lgateb d11 vdd vss input_latch
Xld10 din10 lgate lgateb d10 vdd vss input_latch
Xld9 din9 lgate lgateb d9 vdd vss input_latch
Xld8 din8 lgate lgateb d8 vdd vss input_latch
Xld7 din7 lgate lgateb d7 vdd vss input_latch
Xld6 din6 lgate lgateb d6 vdd vss input_latch
Xld5 din5 lgate lgateb d5 vdd vss input_latch
Xld4 din4 lgate lgateb d4 vdd vss input_latch
Xld3 din3 lgate lgateb d3 vdd vss input_latch
Xld2 din2 lgate lgateb d2 vdd vss input_latch
Xld1 din1 lgate lgateb d1 vdd vss input_latch
Xld0 din0 lgate lgateb d0 vdd vss input_latch

* WRITE QUALIFIER
Xwenb lwen vss vss vdd vdd lwenb sky130_fd_sc_hd__inv_1
Xwr lwenb lown vss vss vdd vdd wr sky130_fd_sc_hd__nor2_1

* WRITE WINDOW
* With ASSIST high the word-line enable waits for railb, so the array switch has joined the
* rail to VREG before a written cell pulls on it. win leads and carries the same stop.
Xwcore clk wr stopn vss vss vdd vdd wcoreb sky130_fd_sc_hd__nand3_2
Xassistb assist vss vss vdd vdd assistb sky130_fd_sc_hd__inv_1
Xready railb assist vss vss vdd vdd ready sky130_fd_sc_hd__nand2_1
Xwwlg clk wr stopn ready vss vss vdd vdd wwlb sky130_fd_sc_hd__nand4_2
Xwwlen wwlb vss vss vdd vdd wwl_en sky130_fd_sc_hd__inv_8 $ 16 row NAND3 gates, replica and 40 um of wire
Xstop clkb stopn vss vss vdd vdd stop sky130_fd_sc_hd__nor2_1
Xstopn wset stop vss vss vdd vdd stopn sky130_fd_sc_hd__nor2_1

* WORD-LINE REPLICA
* Same NAND3 and driver as a row of the word-line driver, on the gates and wire of one row
Xnrepa repb wwl_en repm1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ row NAND3 copy
Xnrepb repm1 vdd repm2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ row NAND3 copy
Xnrepc repm2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ row NAND3 copy
Xprepa repb wwl_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ row NAND3 copy
Xprepb repb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ row NAND3 copy, held off
Xprepc repb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ row NAND3 copy, held off
Xnrepd repwl repb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ row driver copy
Xprepd repwl repb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ row driver copy
rrepw0 repwl repmid 12 $ wire, columns 0 to 7 at 1.5 ohm a cell
crepw0 repmid vss 9.2f $ wire, 23 um
Xnrepmid vss repmid vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=16 $ pass gates of eight cells
rrepw1 repmid repfar 12 $ wire, columns 8 to 15 at 1.5 ohm a cell
crepw1 repfar vss 9.2f $ wire, 23 um
Xnrepfar vss repfar vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=14 $ pass gates of seven cells, the replica cell is the eighth

* WRITE REPLICA CELL
* A column-15 cell on the raised rail, written to 1 by a copy of the column driver in every
* write and cleared while CLK is low. Its flip ends the write window, so the window follows
* the corner instead of a delay sized for sf_cold.
Xrepwd vdd wd_en wpch rwbl rwblb vdd vss write_driver
Xrpul repq repqb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ bitcell copy
Xrpur repqb repq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 $ bitcell copy
Xrpdl repq repqb vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ bitcell copy
Xrpdr repqb repq vssm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ bitcell copy
Xrpgl rwbl repfar repq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ bitcell copy
Xrpgr rwblb repfar repqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ bitcell copy
Xrclr repq clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ four times the pull-up, clears within the low phase
Xnrwbl rwbl vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=15 $ junctions of the other 15 cells
Xnrwblb rwblb vss vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=15 $ junctions of the other 15 cells
crwbl rwbl vss 17.3f $ wire, 66 um of bitline
crwblb rwblb vss 16.6f $ wire, 66 um of bitline

* WINDOW END
Xwdone repq vss vss vdd vdd wset sky130_fd_sc_hd__dlygate4sd1_1 $ slack for cells slower than the replica

* DRIVER ENABLE AND PRECHARGE RELEASE
* wd_en opens with the window, ahead of the word line that waits for railb, so each bitline
* pair carries its data before the row's cells see it. The precharge is held off until a
* delayed copy of the stop, so the bitlines are released before the drivers pull and
* restored only after they let go.
Xwdpre wcoreb vss vss vdd vdd wdpre sky130_fd_sc_hd__inv_2
Xwden wdpre vss vss vdd vdd wd_en sky130_fd_sc_hd__buf_4 $ 64 small driver gates and 45 um of wire
Xstopd stop vss vss vdd vdd stopd sky130_fd_sc_hd__dlygate4sd3_1
Xstopdb stopd vss vss vdd vdd stopdb sky130_fd_sc_hd__inv_1
Xwpchn clk wr stopdb vss vss vdd vdd wpchb sky130_fd_sc_hd__nand3_2
Xwpch wpchb vss vss vdd vdd wpch sky130_fd_sc_hd__inv_4 $ 32 small precharge gates and 64 um of wire, not timing critical

* ASSIST WINDOW
Xwin wcoreb assistb vss vss vdd vdd win sky130_fd_sc_hd__nor2_4 $ array switch gate of the rail regulator and 40 um of wire

* READ WINDOW
Xrcore clk lren rstopn vss vss vdd vdd rcoreb sky130_fd_sc_hd__nand3_2
Xrwlen rcoreb vss vss vdd vdd rwl_en sky130_fd_sc_hd__inv_4 $ 16 row NAND3 gates and 40 um of wire, 2 ns of access slack at ss_cold
Xrstop clkb rstopn vss vss vdd vdd rstop sky130_fd_sc_hd__nor2_1
Xrstopn rsense rstop vss vss vdd vdd rstopn sky130_fd_sc_hd__nor2_1

* REPLICA BITLINE
Xprrbl rrbl rpch vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ restores 30 fF well inside the low phase
* The sense inverter trips near 0.4 VDD, below the column senses, so every column has resolved
* before the strobe fires.
Xnrsense rsense rrbl vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong pull-down sets the low trip
Xprsense rsense rrbl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up sets the low trip

* STROBE PULSE
Xsdly rstop vss vss vdd vdd sdone sky130_fd_sc_hd__dlygate4sd3_1 $ sets the strobe width
Xspre rstopn sdone vss vss vdd vdd spre sky130_fd_sc_hd__nor2_2
Xstrobe spre vss vss vdd vdd strobe sky130_fd_sc_hd__buf_4 $ 16 DOUT latch clocks and 64 um of wire

* READ PRECHARGE RELEASE
Xrdone sdone vss vss vdd vdd rdone sky130_fd_sc_hd__buf_2 $ keeps the precharge off until the strobe has fallen
Xrdoneb rdone vss vss vdd vdd rdoneb sky130_fd_sc_hd__inv_1
Xrpchn clk lren rdoneb vss vss vdd vdd rpchb sky130_fd_sc_hd__nand3_2
Xrpch rpchb vss vss vdd vdd rpch sky130_fd_sc_hd__inv_4 $ 16 small precharge gates, replica and 64 um of wire, not timing critical

.ends ctrl
