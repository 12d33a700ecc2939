margins after trim: code search, writes at the macro's timing, write and hold margins
.include $ROOT/blocks/ctrl.spice
.include $ROOT/benches/array_rail.spice

* INPUT LATCHES
* Every input of ctrl is static in this bench, so each of its 27 latches passes its input and
* keeps only the gate load that it puts on lgate and lgateb (0.74 fF and 0.93 fF, the charge of
* one latch at tt). The latches would otherwise be 324 of the bench's devices.
.subckt input_latch d g gb q vdd vss
rpass d q 1k
cgate g vss 0.74f $ gate load
cgateb gb vss 0.93f $ gate load
.ends input_latch

* TIMING
* The code steps one trim clock after each rising edge and the comparator decides at the
* falling edge. The search, the writes and the margin run are three runs of one sample. The
* search starts settled at its start code, so its first decision comes half a trim clock in.
* Four writes are run. In 18-write runs at ss_cold and ff_hot the rail at mid-write repeated
* within 0.3 mV from the second write on, so more writes add nothing.
.param tck={1/ftrim} per={1/fclk} tcode=1n
.param nwrite=4 tfirst={per}
.param static=0 writing=0 code=0
.param tramp=120n
.param rdown=150 rup=1.5k rpre=3k

* CODE BITS OF THE WRITES AND THE MARGIN RUN
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit5={floor(code/32)-2*floor(code/64)}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vgnd vss 0 0
vladder ladder_src 0 {vref_ladder}
rladder ladder_src vref_ladder 50
vvref vref_src 0 {vref_vssm}
rvref vref_src vref_vssm 50

* TRIM CLOCK
* The clock starts high so that the operating point has the comparator in reset. The comparator
* samples the rail while the clock is high, and its 400 fF sampling capacitor lowers the rail of
* a write by a few millivolts against a write while it holds. The macro's trim clock runs on
* after the search, so the writes see both: the clock falls halfway through the second cycle,
* as it falls between the macro's fourth and fifth writes. It stays high in the margin run.
vtck tck_src 0 pulse({vdd} {vdd*static} {(1 - writing)*tck/2 + writing*(tfirst + 1.5*per)} 100p 100p {tck/2-100p} {tck})
rtck tck_src trim_clk 100
xcmpload cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1

* DECISION PROBE
* The trim logic reads the comparator at the next rising edge, so the search is judged
* just before it and a settling glitch after the decision is ignored.
vprobe probe 0 pulse(0 {vdd} {tck-2.5n} 100p 100p 1n {tck})
bseen seen 0 v='v(cmp)*v(probe)/vdd'

* SEARCH STATE
* These sources stand in for the trim logic. stopped latches the first decision that finds
* VSSM above the reference, and held keeps the time of it in microseconds.
bstop 0 stopped i='(v(seen) > 0.5*vdd && v(stopped) < 1) ? 1m : 0'
cstop stopped 0 1p
btime time_now 0 v='time*1e6'
bhold 0 held i='v(stopped) < 0.5 ? 1m*(v(time_now) - v(held)) : 0'
chold held 0 1p
bsearch search_src 0 v='(1 - static - writing)*vdd*(1 - min(1, v(stopped)))'
rsearch search_src trim 1k

* CODE PINS
* The search starts a few codes below the static code that the operating points find, at
* the code set on vstart, and counts up once a trim clock. Each pin follows its counter bit
* through a 1 ns track-and-hold that holds from the decision on. The writes and the margin
* run hold the code passed to them.
vstart start 0 0
bcount count 0 v='v(start) + max(0, floor((time - tcode)/tck))'
bk0 c0_count 0 v='vdd*(floor(v(count) + 0.5) - 2*floor((v(count) + 0.5)/2))'
bk1 c1_count 0 v='vdd*(floor((v(count) + 0.5)/2) - 2*floor((v(count) + 0.5)/4))'
bk2 c2_count 0 v='vdd*(floor((v(count) + 0.5)/4) - 2*floor((v(count) + 0.5)/8))'
bk3 c3_count 0 v='vdd*(floor((v(count) + 0.5)/8) - 2*floor((v(count) + 0.5)/16))'
bk4 c4_count 0 v='vdd*(floor((v(count) + 0.5)/16) - 2*floor((v(count) + 0.5)/32))'
bk5 c5_count 0 v='vdd*(floor((v(count) + 0.5)/32) - 2*floor((v(count) + 0.5)/64))'
bt0 0 c0_held i='v(stopped) < 0.5 ? 1m*(v(c0_count) - v(c0_held)) : 0'
bt1 0 c1_held i='v(stopped) < 0.5 ? 1m*(v(c1_count) - v(c1_held)) : 0'
bt2 0 c2_held i='v(stopped) < 0.5 ? 1m*(v(c2_count) - v(c2_held)) : 0'
bt3 0 c3_held i='v(stopped) < 0.5 ? 1m*(v(c3_count) - v(c3_held)) : 0'
bt4 0 c4_held i='v(stopped) < 0.5 ? 1m*(v(c4_count) - v(c4_held)) : 0'
bt5 0 c5_held i='v(stopped) < 0.5 ? 1m*(v(c5_count) - v(c5_held)) : 0'
ct0 c0_held 0 1p
ct1 c1_held 0 1p
ct2 c2_held 0 1p
ct3 c3_held 0 1p
ct4 c4_held 0 1p
ct5 c5_held 0 1p
bc0 c0_src 0 v='(static + writing)*bit0*vdd + (1 - static - writing)*v(c0_held)'
bc1 c1_src 0 v='(static + writing)*bit1*vdd + (1 - static - writing)*v(c1_held)'
bc2 c2_src 0 v='(static + writing)*bit2*vdd + (1 - static - writing)*v(c2_held)'
bc3 c3_src 0 v='(static + writing)*bit3*vdd + (1 - static - writing)*v(c3_held)'
bc4 c4_src 0 v='(static + writing)*bit4*vdd + (1 - static - writing)*v(c4_held)'
bc5 c5_src 0 v='(static + writing)*bit5*vdd + (1 - static - writing)*v(c5_held)'
rc0 c0_src code0 1k
rc1 c1_src code1 1k
rc2 c2_src code2 1k
rc3 c3_src code3 1k
rc4 c4_src code4 1k
rc5 c5_src code5 1k


* WRITES
* The writes start from the operating point at the trimmed code, with the footer on and VREG
* idle, as the macro's first writes find them after its idle cycles. Every write writes row 15
* and reads row 0 with ASSIST high, as the macro's checkerboard cycles do, and odd picks the
* data of every other write.
vclk clk_src 0 pulse(0 {vdd*writing} {tfirst} 100p 100p {per/2-100p} {per})
rclk clk_src clk 100
bodd odd 0 v='floor((time - tfirst)/per) - 2*floor((time - tfirst)/(2*per))'
vwen wen 0 {vdd}
vren ren 0 {vdd}
vown own 0 0
vassist assist 0 {vdd}

* CONTROL
* ctrl itself opens and ends every write: its word-line enable waits for railb as the footer
* lets go of the rail, and the word-line replica, its write replica cell on VSSM and the delay
* after it end the window. The written word line comes from the word-line driver, so the
* switch's lead over the word line and the pulse width follow the macro's own at every corner
* and sample. The address and data lines are static here, so their wires are left out.
xctrl clk wen ren vdd vdd vdd vdd vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss vss
+ assist railbc own rrbl wa3 wa2 wa1 wa0 ra3 ra2 ra1 ra0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ wwl_en rwl_en wd_en wpch rpch strobe winc vssm vdd vss ctrl
rwwl_en wwl_en wwl_enp 63 $ wire, 66 um
cwwl_enn wwl_en vss 6.6f $ wire
cwwl_enf wwl_enp vss 6.6f $ wire
rrwl_en rwl_en rwl_enp 63 $ wire, 66 um
crwl_enn rwl_en vss 6.6f $ wire
crwl_enf rwl_enp vss 6.6f $ wire
rwinc winc win 40 $ wire, 40 um
cwincn winc vss 4.0f $ wire
cwincf win vss 4.0f $ wire
rrailb railb railbc 40 $ wire, 40 um
crailbn railb vss 4.0f $ wire
crailbf railbc vss 4.0f $ wire
cwd_en wd_en vss 60f $ 64 enable gates of the write drivers and 45 um of wire
cwpch wpch vss 30f $ 32 precharge gates of the write drivers and 64 um of wire
crpch rpch vss 30f $ precharge gates of 16 read senses and 64 um of wire
cstrobe strobe vss 40f $ 16 DOUT latch clocks and 64 um of wire

* WORD-LINE DRIVERS
* Only row 15 is written and only row 0 is read, so each driver is the one row of wl_driver that
* fires: its NAND3 with both predecode lines high, its driver, and the enable gates of the other
* 15 rows. Against the whole block on the same enable wire and row load this copy switches within
* 3 ps at tt, ss_cold and ff_hot.
.subckt wl_row en wl vdd vss
xna wlb en m1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79
xnb m1 vdd m2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 $ predecode line high
xnc m2 vdd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 $ predecode line high
xpa wlb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13
xpb wlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ off, predecode line high
xpc wlb vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 $ off, predecode line high
xnd wl wlb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpd wl wlb vdd vdd sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnidle idleb en idlem vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.2175 as=0.2175 pd=1.79 ps=1.79 m=15 $ enable gates of the other rows
xpidle idleb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=15 $ enable gates of the other rows
xpidleon idleb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=15 $ pull-up of a low predecode line
.ends wl_row

xwrow wwl_enp wwl15 vdd vss wl_row
xrrow rwl_enp rwl0_drive vdd vss wl_row
rwwl0 wwl0 vss 100 $ idle write row 0, held low by its driver
rrwl15 rwl15 vss 100 $ idle read row 15, held low by its driver

* REPLICA READ COLUMN
* The stack on row 0 discharges rrbl in every read, which ends ctrl's read window.
xrepa0 rrbl rwl0 rrepm0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13
xrepd0 rrepm0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xrepaidle rrbl vss rrepmi vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=1.13 m=15 $ stacks of the other rows
xrepdidle rrepmi vdd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.2436 pd=1.13 ps=2.26 m=15 $ stacks of the other rows
crrbl rrbl vss 15.5f $ wire

* WRITE DRIVERS
* Each bitline follows ctrl's wd_en and wpch as the write driver does. The side that the data
* pulls low has a copy of the driver's pull-down, gate at VDD while selected, and the other side
* rup to VDD, with rpre of precharge while wpch is low. The low line floats from wd_en falling
* until the precharge, as in the macro. The copy, not a fixed resistor, sets the low line and
* with it the written row's current at every corner. The margin run holds the
* checkerboard through rdown, and the low-going line of columns 14 and 15 follows frac down from
* VDD.
bsel sel 0 v='max(0, min(1, (v(wd_en) - 0.3*vdd)/(0.4*vdd)))'
bpre pre 0 v='max(0, min(1, (0.7*vdd - v(wpch))/(0.4*vdd)))'
bzero even_zero 0 v='v(sel)*(1 - v(odd))'
bone even_one 0 v='v(sel)*v(odd)'
bgzero gate_zero 0 v='(1 - static)*vdd*v(even_zero)'
bgone gate_one 0 v='(1 - static)*vdd*v(even_one)'
vfrac frac 0 pwl(0 0 {tramp} 1)
bwbl0 wbl0 0 i='(1 - static)*((v(wbl0) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl0)/rdown'
xnwbl0 wbl0 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb0 wblb0 0 i='(1 - static)*((v(wblb0) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb0) - vdd)/rdown'
xnwblb0 wblb0 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl1 wbl1 0 i='(1 - static)*((v(wbl1) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl1) - vdd)/rdown'
xnwbl1 wbl1 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb1 wblb1 0 i='(1 - static)*((v(wblb1) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb1)/rdown'
xnwblb1 wblb1 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl2 wbl2 0 i='(1 - static)*((v(wbl2) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl2)/rdown'
xnwbl2 wbl2 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb2 wblb2 0 i='(1 - static)*((v(wblb2) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb2) - vdd)/rdown'
xnwblb2 wblb2 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl3 wbl3 0 i='(1 - static)*((v(wbl3) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl3) - vdd)/rdown'
xnwbl3 wbl3 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb3 wblb3 0 i='(1 - static)*((v(wblb3) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb3)/rdown'
xnwblb3 wblb3 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl4 wbl4 0 i='(1 - static)*((v(wbl4) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl4)/rdown'
xnwbl4 wbl4 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb4 wblb4 0 i='(1 - static)*((v(wblb4) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb4) - vdd)/rdown'
xnwblb4 wblb4 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl5 wbl5 0 i='(1 - static)*((v(wbl5) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl5) - vdd)/rdown'
xnwbl5 wbl5 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb5 wblb5 0 i='(1 - static)*((v(wblb5) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb5)/rdown'
xnwblb5 wblb5 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl6 wbl6 0 i='(1 - static)*((v(wbl6) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl6)/rdown'
xnwbl6 wbl6 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb6 wblb6 0 i='(1 - static)*((v(wblb6) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb6) - vdd)/rdown'
xnwblb6 wblb6 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl7 wbl7 0 i='(1 - static)*((v(wbl7) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl7) - vdd)/rdown'
xnwbl7 wbl7 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb7 wblb7 0 i='(1 - static)*((v(wblb7) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb7)/rdown'
xnwblb7 wblb7 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl8 wbl8 0 i='(1 - static)*((v(wbl8) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl8)/rdown'
xnwbl8 wbl8 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb8 wblb8 0 i='(1 - static)*((v(wblb8) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb8) - vdd)/rdown'
xnwblb8 wblb8 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl9 wbl9 0 i='(1 - static)*((v(wbl9) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl9) - vdd)/rdown'
xnwbl9 wbl9 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb9 wblb9 0 i='(1 - static)*((v(wblb9) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb9)/rdown'
xnwblb9 wblb9 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl10 wbl10 0 i='(1 - static)*((v(wbl10) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl10)/rdown'
xnwbl10 wbl10 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb10 wblb10 0 i='(1 - static)*((v(wblb10) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb10) - vdd)/rdown'
xnwblb10 wblb10 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl11 wbl11 0 i='(1 - static)*((v(wbl11) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl11) - vdd)/rdown'
xnwbl11 wbl11 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb11 wblb11 0 i='(1 - static)*((v(wblb11) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb11)/rdown'
xnwblb11 wblb11 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl12 wbl12 0 i='(1 - static)*((v(wbl12) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wbl12)/rdown'
xnwbl12 wbl12 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb12 wblb12 0 i='(1 - static)*((v(wblb12) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb12) - vdd)/rdown'
xnwblb12 wblb12 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl13 wbl13 0 i='(1 - static)*((v(wbl13) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl13) - vdd)/rdown'
xnwbl13 wbl13 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb13 wblb13 0 i='(1 - static)*((v(wblb13) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*v(wblb13)/rdown'
xnwblb13 wblb13 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl14 wbl14 0 i='(1 - static)*((v(wbl14) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*(v(wbl14) - vdd*(1 - v(frac)))/rdown'
xnwbl14 wbl14 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb14 wblb14 0 i='(1 - static)*((v(wblb14) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wblb14) - vdd)/rdown'
xnwblb14 wblb14 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwbl15 wbl15 0 i='(1 - static)*((v(wbl15) - vdd)*(v(even_zero)/rup + v(pre)/rpre)) + static*(v(wbl15) - vdd)/rdown'
xnwbl15 wbl15 gate_one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
bwblb15 wblb15 0 i='(1 - static)*((v(wblb15) - vdd)*(v(even_one)/rup + v(pre)/rpre)) + static*(v(wblb15) - vdd*(1 - v(frac)))/rdown'
xnwblb15 wblb15 gate_zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* BITLINES
* 25 fF for the wire and the other 15 pass gates.
cwbl0 wbl0 vss 25f
cwblb0 wblb0 vss 25f
cwbl1 wbl1 vss 25f
cwblb1 wblb1 vss 25f
cwbl2 wbl2 vss 25f
cwblb2 wblb2 vss 25f
cwbl3 wbl3 vss 25f
cwblb3 wblb3 vss 25f
cwbl4 wbl4 vss 25f
cwblb4 wblb4 vss 25f
cwbl5 wbl5 vss 25f
cwblb5 wblb5 vss 25f
cwbl6 wbl6 vss 25f
cwblb6 wblb6 vss 25f
cwbl7 wbl7 vss 25f
cwblb7 wblb7 vss 25f
cwbl8 wbl8 vss 25f
cwblb8 wblb8 vss 25f
cwbl9 wbl9 vss 25f
cwblb9 wblb9 vss 25f
cwbl10 wbl10 vss 25f
cwblb10 wblb10 vss 25f
cwbl11 wbl11 vss 25f
cwblb11 wblb11 vss 25f
cwbl12 wbl12 vss 25f
cwblb12 wblb12 vss 25f
cwbl13 wbl13 vss 25f
cwblb13 wblb13 vss 25f
cwbl14 wbl14 vss 25f
cwblb14 wblb14 vss 25f
cwbl15 wbl15 vss 25f
cwblb15 wblb15 vss 25f

* ROWS HELD IN THE MARGIN RUN
rwwl15 wwl15 wwl15_row {0.01 + 1e9*static}
rwwl15held vdd wwl15_row {0.01 + 1e9*(1 - static)}
cwwl15 wwl15_row vss 18.4f $ wire, 16 cell pitches
rrwl0 rwl0_drive rwl0 {0.01 + 1e9*static}
rrwl0held vdd rwl0 {0.01 + 1e9*(1 - static)}
crwl0 rwl0 vss 13.1f $ wire and the read gates of 12 folded cells

* READ BITLINES
* 5 kohm to VDD stands for the precharge and keeper of each read bitline.
rrbl0 rbl0 vdd 5k
rrbl1 rbl1 vdd 5k
rrbl2 rbl2 vdd 5k
rrbl3 rbl3 vdd 5k
rrbl4 rbl4 vdd 5k
rrbl5 rbl5 vdd 5k
rrbl6 rbl6 vdd 5k
rrbl7 rbl7 vdd 5k
rrbl8 rbl8 vdd 5k
rrbl9 rbl9 vdd 5k
rrbl10 rbl10 vdd 5k
rrbl11 rbl11 vdd 5k
rrbl12 rbl12 vdd 5k
rrbl13 rbl13 vdd 5k
rrbl14 rbl14 vdd 5k
rrbl15 rbl15 vdd 5k
crbl0 rbl0 vss 16f
crbl1 rbl1 vss 16f
crbl2 rbl2 vss 16f
crbl3 rbl3 vss 16f
crbl4 rbl4 vss 16f
crbl5 rbl5 vss 16f
crbl6 rbl6 vss 16f
crbl7 rbl7 vss 16f
crbl8 rbl8 vss 16f
crbl9 rbl9 vss 16f
crbl10 rbl10 vss 16f
crbl11 rbl11 vss 16f
crbl12 rbl12 vss 16f
crbl13 rbl13 vss 16f
crbl14 rbl14 vss 16f
crbl15 rbl15 vss 16f

* REGULATOR AND COMPARATOR
xvssm vref_ladder code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd vss vssm_gen
xcmp vssm vref_vssm trim_clk cmp vdd vss comparator

* RAIL STRAPS
* Rows 0 to 14 add 19.2 fF of row strap each.
xrail rail vl7 vr7 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss array_rail row=9.6f

* WRITTEN ROW 15
xw0 wbl0 wblb0 wwl15_row rbl0 rwl15 vdd s0 vss bitcell
xw1 wbl1 wblb1 wwl15_row rbl1 rwl15 vdd s1 vss bitcell
xw2 wbl2 wblb2 wwl15_row rbl2 rwl15 vdd s2 vss bitcell
xw3 wbl3 wblb3 wwl15_row rbl3 rwl15 vdd s3 vss bitcell
xw4 wbl4 wblb4 wwl15_row rbl4 rwl15 vdd s4 vss bitcell
xw5 wbl5 wblb5 wwl15_row rbl5 rwl15 vdd s5 vss bitcell
xw6 wbl6 wblb6 wwl15_row rbl6 rwl15 vdd s6 vss bitcell
xw7 wbl7 wblb7 wwl15_row rbl7 rwl15 vdd s7 vss bitcell
xw8 wbl8 wblb8 wwl15_row rbl8 rwl15 vdd s8 vss bitcell
xw9 wbl9 wblb9 wwl15_row rbl9 rwl15 vdd s9 vss bitcell
xw10 wbl10 wblb10 wwl15_row rbl10 rwl15 vdd s10 vss bitcell
xw11 wbl11 wblb11 wwl15_row rbl11 rwl15 vdd s11 vss bitcell
xw12 wbl12 wblb12 wwl15_row rbl12 rwl15 vdd s12 vss bitcell
xw13 wbl13 wblb13 wwl15_row rbl13 rwl15 vdd s13 vss bitcell
xw14 wbl14 wblb14 wwl15_row rbl14 rwl15 vdd s14 vss bitcell
xw15 wbl15 wblb15 wwl15_row rbl15 rwl15 vdd s15 vss bitcell

* READ ROW 0
* Columns 12 and 13 of this row are the hold cells, and the rest of the row is folded.
xr14 wbl14 wblb14 wwl0 rbl14 rwl0 vdd rail vss bitcell
xr15 wbl15 wblb15 wwl0 rbl15 rwl0 vdd rail vss bitcell

* HOLD CELLS
* Cells of the read row in columns 13 and 12, unselected for the write, whose bitlines
* carry opposite write data. In the margin run q and then qb is pulled along a ramp by a
* 1 S probe, tracing the two halves of the butterfly from the same devices.
xh13 wbl13 wblb13 wwl0 rbl13 rwl0 vdd rail_hold vss bitcell
xh12 wbl12 wblb12 wwl0 rbl12 rwl0 vdd rail_hold vss bitcell
vhold hold_src 0 pwl(0 0 50n {vdd} 54n {vdd} 54.1n 0 60n 0 110n {vdd})
vforceq forceq 0 pwl(0 {static} 52n {static} 53n 0)
vforceqb forceqb 0 pwl(0 0 56n 0 57n {static})
bq13 xh13.q 0 i='v(forceq)*(v(xh13.q)-v(hold_src))'
bq12 xh12.q 0 i='v(forceq)*(v(xh12.q)-v(hold_src))'
bqb13 xh13.qb 0 i='v(forceqb)*(v(xh13.qb)-v(hold_src))'
bqb12 xh12.qb 0 i='v(forceqb)*(v(xh12.qb)-v(hold_src))'

* ARRAY RAIL
* The cells' rail is the regulated VSSM in the code search and the writes. In the margin run
* the written and read rows are held at the lowest rail of the middle cell of row 15 while its
* word line stands above 90% of VDD and the footer is off, and the hold cells at the highest rail that the
* switch or that cell reach while the footer is off, because a window cannot stay open for the
* length of a ramp. The written row's current still crosses the straps there, which leaves its
* cells a few millivolts lower and errs toward a smaller write margin.
vrail rail_src 0 0
rapply rail_src rail 1e9
rjoin vssm rail 0.01
vrailhold rail_hold_src 0 0
rapplyhold rail_hold_src rail_hold 1e9
rjoinhold rail rail_hold 0.01

* REST OF THE ARRAY ON THE RAIL
* 236 cells left out: the off pull-down and off pull-up of each, the gate of its on pull-down
* and the off pass gate on its low node. Their strap is in the rail straps above. With the pass
* gates the rail holds 1.69 pF against the macro array's 1.77 pF (charge of a 0 to 250 mV step
* at tt), where the macro's 35 further drawn cells and the extracted core make up the rest.
xfpdoff vdd rail rail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=236 $ off pull-downs, leakage into the rail
xfpdon rail vdd rail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=236 $ on pull-downs, gate and junction on the rail
xfpuoff rail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=236 $ off pull-ups of the low nodes
xfpg vdd vss rail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=236 $ off pass gates of the low nodes, bitlines high
* STORED STATES
* Row 15 starts from the inverse of the first word, so every cell flips in the first write
* and columns 14 and 15 start unwritten in the write margin ramp.
.nodeset v(xw0.q)=0 v(xw0.qb)={vdd}
.nodeset v(xw1.q)={vdd} v(xw1.qb)=0
.nodeset v(xw2.q)=0 v(xw2.qb)={vdd}
.nodeset v(xw3.q)={vdd} v(xw3.qb)=0
.nodeset v(xw4.q)=0 v(xw4.qb)={vdd}
.nodeset v(xw5.q)={vdd} v(xw5.qb)=0
.nodeset v(xw6.q)=0 v(xw6.qb)={vdd}
.nodeset v(xw7.q)={vdd} v(xw7.qb)=0
.nodeset v(xw8.q)=0 v(xw8.qb)={vdd}
.nodeset v(xw9.q)={vdd} v(xw9.qb)=0
.nodeset v(xw10.q)=0 v(xw10.qb)={vdd}
.nodeset v(xw11.q)={vdd} v(xw11.qb)=0
.nodeset v(xw12.q)=0 v(xw12.qb)={vdd}
.nodeset v(xw13.q)={vdd} v(xw13.qb)=0
.nodeset v(xw14.q)={vdd} v(xw14.qb)=0
.nodeset v(xw15.q)=0 v(xw15.qb)={vdd}
.nodeset v(xr14.q)={vdd} v(xr14.qb)=0
.nodeset v(xr15.q)=0 v(xr15.qb)={vdd}
.nodeset v(xh13.q)={vdd} v(xh13.qb)=0
.nodeset v(xh12.q)=0 v(xh12.qb)={vdd}
.ic v(xw0.q)={vdd} v(xw0.qb)=0
.ic v(xw1.q)=0 v(xw1.qb)={vdd}
.ic v(xw2.q)={vdd} v(xw2.qb)=0
.ic v(xw3.q)=0 v(xw3.qb)={vdd}
.ic v(xw4.q)={vdd} v(xw4.qb)=0
.ic v(xw5.q)=0 v(xw5.qb)={vdd}
.ic v(xw6.q)={vdd} v(xw6.qb)=0
.ic v(xw7.q)=0 v(xw7.qb)={vdd}
.ic v(xw8.q)={vdd} v(xw8.qb)=0
.ic v(xw9.q)=0 v(xw9.qb)={vdd}
.ic v(xw10.q)={vdd} v(xw10.qb)=0
.ic v(xw11.q)=0 v(xw11.qb)={vdd}
.ic v(xw12.q)={vdd} v(xw12.qb)=0
.ic v(xw13.q)=0 v(xw13.qb)={vdd}
.ic v(xw14.q)={vdd} v(xw14.qb)=0
.ic v(xw15.q)=0 v(xw15.qb)={vdd}
.ic v(xcmp.q)=0 v(xcmp.qb)={vdd}
* The held code bits are left to the operating point. Set to zero here, they would start the
* search from code 0 and leave the tap 200 ns of settling.
.ic v(stopped)=0

.csparam tck={tck}
.csparam tcode={tcode}
.csparam vmid={vdd/2}
.csparam vtop={0.9*vdd}
.csparam tlong={66*tck}
.csparam twrites={tfirst+(nwrite-0.5)*per}
.csparam tfirst={tfirst}
.csparam nwrite={nwrite}
.csparam per={per}
.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
option klu pivrel=1 bypass=1

* Nodes of the tap tree that no code selects, and the search state, have no path to ground
* at DC. A 1 Tohm shunt on every node lets each operating point converge without gmin stepping.
option rshunt=1e12

* STATIC CODE
* Operating points with the replica load on find the smallest code whose static VSSM lies
* above the reference, and the search starts two codes below it. A search from code 0 would
* spend most of its run far below the trip point.
set lo = 0
set hi = 63
repeat 6
  let mid = floor(($lo + $hi)/2)
  set ncode = "$&mid"
  alter vstart dc = $ncode
  op
  if v(vssm) > v(vref_vssm)
    set hi = $ncode
  else
    let up = $ncode + 1
    set lo = "$&up"
  end
  destroy all
end
let begin = $lo - 2
if begin < 0
  let begin = 0
end
set begin = "$&begin"
alter vstart dc = $begin
echo "static_code = $lo"
echo "search_start = $begin"

* CODE SEARCH
* The run stops once the decision that ends the search has been read.
save v(trim_clk) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vssm) v(held) v(stopped)
stop when v(stopped) > 0.5
tran 0.1n $&tlong 0 1n
wrdata search.txt v(trim_clk) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vssm)
let decided = v(held)[length(time)-1]*1e-6
let trimmed = $begin + floor((decided - tcode)/tck)
set trimmed = "$&trimmed"
echo "search_code = $trimmed"
destroy all

* WRITES
alterparam writing=1
alterparam code=$trimmed
reset
option klu pivrel=1 bypass=1
option rshunt=1e12
save v(wwl15) v(railb) v(vssm) v(s7) v(vreg) v(vref_src) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 0.1n $&twrites 0 0.5n
wrdata writes.txt v(wwl15) v(railb) v(vssm) v(s7) v(vreg) v(vref_src) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

* RAIL OF THE PULSE
* The script after the run takes the same points.
let footer_off = v(railb) lt vmid
let word_high = footer_off * (v(wwl15) gt vtop)
let vlow = vecmin(v(s7)*word_high + 10*(1 - word_high))
let vhigh = vecmax(v(vssm)*footer_off - 10*(1 - footer_off))
let vhigh_row = vecmax(v(s7)*footer_off - 10*(1 - footer_off))
if vhigh_row > vhigh
  let vhigh = vhigh_row
end
set vlow = "$&vlow"
set vhigh = "$&vhigh"
destroy all

* MARGIN RUN
* The hold butterflies are traced while both write cells see a fast bitline ramp. A cell
* near its trip point takes nanoseconds to flip, so the fast ramp only brackets the flip
* points. A second ramp at 1.5 mV/ns through that bracket finds them within 10 mV below
* the DC trip points.
alterparam writing=0
alterparam static=1
reset
option klu pivrel=1 bypass=1
option rshunt=1e12
alter rjoin 1e9
alter rjoinhold 1e9
alter rapply 0.1
alter rapplyhold 0.1
alter vrail dc=$vlow
alter vrailhold dc=$vhigh
save v(wbl14) v(xw14.q) v(xw14.qb) v(wblb15) v(xw15.q) v(xw15.qb) v(rail) v(forceq) v(forceqb) v(xh13.q) v(xh13.qb) v(xh12.q) v(xh12.qb) v(rail_hold)
tran 0.5n $&tramp 0 1n
wrdata hold.txt v(forceq) v(forceqb) v(xh13.q) v(xh13.qb) v(xh12.q) v(xh12.qb) v(rail_hold)
meas tran fast_flip_v0 find v(wbl14) when v(xw14.q)=v(xw14.qb)
meas tran fast_flip_v1 find v(wblb15) when v(xw15.q)=v(xw15.qb)
let top = fast_flip_v0
if fast_flip_v1 > top
  let top = fast_flip_v1
end
let bottom = fast_flip_v0
if fast_flip_v1 < bottom
  let bottom = fast_flip_v1
end
let top = top + 0.2
if top > supply
  let top = supply
end
let bottom = bottom - 0.05
let tslow = (top - bottom)/1.5e6
let frac_top = 1 - top/supply
let frac_bottom = 1 - bottom/supply
set tslow = "$&tslow"
set frac_top = "$&frac_top"
set frac_bottom = "$&frac_bottom"
destroy all
alter @vfrac[pwl] = [ 0 $frac_top $tslow $frac_bottom ]
save v(wbl14) v(xw14.q) v(xw14.qb) v(wblb15) v(xw15.q) v(xw15.qb) v(rail)
tran 0.5n $tslow 0 1n
wrdata write_margin.txt v(wbl14) v(xw14.q) v(xw14.qb) v(wblb15) v(xw15.q) v(xw15.qb) v(rail)
.endc
.end
