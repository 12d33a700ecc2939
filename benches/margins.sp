margins after trim: code search, mid-write VSSM, write and hold margins
.include $ROOT/benches/array_rail.spice

* TIMING
* The code steps one trim clock after each rising edge and the comparator decides at the
* falling edge. The run goes on from the search into the writes, so the regulator enters
* them in the state that the search left.
.param tck={1/ftrim} per={1/fclk} tcode=1n
.param tsettle={2*tck}
.param twin=1.5n nwrite=24 nsettle=2
.param static=0 code=0
.param tramp=120n

* CODE BITS IN THE MARGIN RUN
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
* The clock starts high so that the operating point has the comparator in reset.
vtck tck_src 0 pulse({vdd} 0 {tsettle+tck/2} 100p 100p {tck/2-100p} {tck})
rtck tck_src trim_clk 100
xcmpload cmp vss vss vdd vdd cmp_b sky130_fd_sc_hd__inv_1

* DECISION PROBE
* The trim logic reads the comparator at the next rising edge, so the search is judged
* just before it and a settling glitch after the decision is ignored.
vprobe probe 0 pulse(0 {vdd} {tsettle+tck-2.5n} 100p 100p 1n {tck})
bseen seen 0 v='v(cmp)*v(probe)/vdd'

* SEARCH STATE
* These sources stand in for the trim logic. stopped latches the first decision that finds
* VSSM above the reference, and held keeps the time of it in microseconds.
bstop 0 stopped i='(v(seen) > 0.5*vdd && v(stopped) < 1) ? 1m : 0'
cstop stopped 0 1p
btime time_now 0 v='time*1e6'
bhold 0 held i='v(stopped) < 0.5 ? 1m*(v(time_now) - v(held)) : 0'
chold held 0 1p
bsearch search_src 0 v='(1 - static)*vdd*(1 - min(1, v(stopped)))'
rsearch search_src trim 1k

* CODE PINS
* The search starts a few codes below the static code that the operating points find, at
* the code set on vstart, and counts up once a trim clock. Each pin follows its counter bit
* through a 1 ns track-and-hold that holds from the decision on. The margin run holds the
* code passed to it.
vstart start 0 0
bcount count 0 v='v(start) + max(0, floor((time - tsettle - tcode)/tck))'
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
bc0 c0_src 0 v='static*bit0*vdd + (1 - static)*v(c0_held)'
bc1 c1_src 0 v='static*bit1*vdd + (1 - static)*v(c1_held)'
bc2 c2_src 0 v='static*bit2*vdd + (1 - static)*v(c2_held)'
bc3 c3_src 0 v='static*bit3*vdd + (1 - static)*v(c3_held)'
bc4 c4_src 0 v='static*bit4*vdd + (1 - static)*v(c4_held)'
bc5 c5_src 0 v='static*bit5*vdd + (1 - static)*v(c5_held)'
rc0 c0_src code0 1k
rc1 c1_src code1 1k
rc2 c2_src code2 1k
rc3 c3_src code3 1k
rc4 c4_src code4 1k
rc5 c5_src code5 1k

* WRITE WINDOWS
* TRIM_BUSY falls nsettle trim clocks after the decision is read, plus three CLK cycles for the
* handover, and the writes start at the next CLK edge. go opens at that edge and closes after
* nwrite writes, both while the periodic pulses are low. odd picks the data of every other write.
vwinp winp 0 pulse(0 1 0.2n 100p 100p {twin} {per})
vwwlp wwlp 0 pulse(0 1 0.4n 100p 100p {twin} {per})
vrwlp rwlp 0 pulse(0 1 0.2n 100p 100p 2n {per})
btgo tgo 0 v='v(stopped) > 0.5 ? 1e6*per*ceil((v(held)*1e-6 + 2.5n + nsettle*tck + 3*per)/per) : 1e6'
bgo go 0 v='(1 - static)*((v(stopped) > 0.5 && time > v(tgo)*1e-6 && time < v(tgo)*1e-6 + nwrite*per) ? 1 : 0)'
bodd odd 0 v='floor((time - v(tgo)*1e-6)/per) - 2*floor((time - v(tgo)*1e-6)/(2*per))'
bdone done 0 v='(v(stopped) > 0.5 && time > v(tgo)*1e-6 + nwrite*per + 2n) ? 1 : 0'
bwin win_src 0 v='vdd*v(go)*v(winp)'
rwin win_src win 100
bwwl wwl_src 0 v='vdd*(static + v(go)*v(wwlp))'
rwwl wwl_src wwl15 200
cwwl15 wwl15 vss 18.4f

* BITLINE DRIVE
* Even columns take 0 and odd columns 1 in the first write and the inverse in the next, so
* each line is pulled low in every other window and rests at its precharge in between.
* The margin run holds the checkerboard.
bwbleven wbl_even 0 v='vdd*(1 - static)*(1 - v(go)*v(winp)*(1 - v(odd)))'
bwblbeven wblb_even 0 v='vdd*(1 - v(go)*v(winp)*v(odd))'
bwblodd wbl_odd 0 v='vdd*(1 - v(go)*v(winp)*v(odd))'
bwblbodd wblb_odd 0 v='vdd*(1 - static)*(1 - v(go)*v(winp)*(1 - v(odd)))'

* WRITE MARGIN RAMP
* In the margin run the low-going line of columns 14 and 15 follows frac down from VDD.
vfrac frac 0 pwl(0 0 {tramp} 1)
bwbl14 wbl14_src 0 v='v(wbl_even)+static*vdd*(1-v(frac))'
bwblb15 wblb15_src 0 v='v(wblb_odd)+static*vdd*(1-v(frac))'

* BITLINES
* 150 ohm stands for the write driver's pull-down, 25 fF for the wire and 15 pass gates.
rwbl0 wbl_even wbl0 150
rwblb0 wblb_even wblb0 150
rwbl1 wbl_odd wbl1 150
rwblb1 wblb_odd wblb1 150
rwbl2 wbl_even wbl2 150
rwblb2 wblb_even wblb2 150
rwbl3 wbl_odd wbl3 150
rwblb3 wblb_odd wblb3 150
rwbl4 wbl_even wbl4 150
rwblb4 wblb_even wblb4 150
rwbl5 wbl_odd wbl5 150
rwblb5 wblb_odd wblb5 150
rwbl6 wbl_even wbl6 150
rwblb6 wblb_even wblb6 150
rwbl7 wbl_odd wbl7 150
rwblb7 wblb_odd wblb7 150
rwbl8 wbl_even wbl8 150
rwblb8 wblb_even wblb8 150
rwbl9 wbl_odd wbl9 150
rwblb9 wblb_odd wblb9 150
rwbl10 wbl_even wbl10 150
rwblb10 wblb_even wblb10 150
rwbl11 wbl_odd wbl11 150
rwblb11 wblb_odd wblb11 150
rwbl12 wbl_even wbl12 150
rwblb12 wblb_even wblb12 150
rwbl13 wbl_odd wbl13 150
rwblb13 wblb_odd wblb13 150
rwbl14 wbl14_src wbl14 150
rwblb14 wblb_even wblb14 150
rwbl15 wbl_odd wbl15 150
rwblb15 wblb15_src wblb15 150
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

* READ ROW
* Row 0 is read in every write cycle and its word line stays high in the margin run.
* 5 kohm to VDD stands for the precharge and keeper of each read bitline.
brwl rwl_src 0 v='vdd*(static + v(go)*v(rwlp))'
rrwl rwl_src rwl0 200
crwl0 rwl0 vss 13.1f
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

* IDLE WORD LINES
rwwl0 wwl0 vss 200
rrwl15 rwl15 vss 200

* REGULATOR AND COMPARATOR
xvssm vref_ladder code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd vss vssm_gen
xcmp vssm vref_vssm trim_clk cmp vdd vss comparator

* RAIL STRAPS
* Rows 0 to 14 add 19.2 fF of row strap each.
xrail rail vl7 vr7 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 vss array_rail row=9.6f

* WRITTEN ROW 15
xw0 wbl0 wblb0 wwl15 rbl0 rwl15 vdd s0 vss bitcell
xw1 wbl1 wblb1 wwl15 rbl1 rwl15 vdd s1 vss bitcell
xw2 wbl2 wblb2 wwl15 rbl2 rwl15 vdd s2 vss bitcell
xw3 wbl3 wblb3 wwl15 rbl3 rwl15 vdd s3 vss bitcell
xw4 wbl4 wblb4 wwl15 rbl4 rwl15 vdd s4 vss bitcell
xw5 wbl5 wblb5 wwl15 rbl5 rwl15 vdd s5 vss bitcell
xw6 wbl6 wblb6 wwl15 rbl6 rwl15 vdd s6 vss bitcell
xw7 wbl7 wblb7 wwl15 rbl7 rwl15 vdd s7 vss bitcell
xw8 wbl8 wblb8 wwl15 rbl8 rwl15 vdd s8 vss bitcell
xw9 wbl9 wblb9 wwl15 rbl9 rwl15 vdd s9 vss bitcell
xw10 wbl10 wblb10 wwl15 rbl10 rwl15 vdd s10 vss bitcell
xw11 wbl11 wblb11 wwl15 rbl11 rwl15 vdd s11 vss bitcell
xw12 wbl12 wblb12 wwl15 rbl12 rwl15 vdd s12 vss bitcell
xw13 wbl13 wblb13 wwl15 rbl13 rwl15 vdd s13 vss bitcell
xw14 wbl14 wblb14 wwl15 rbl14 rwl15 vdd s14 vss bitcell
xw15 wbl15 wblb15 wwl15 rbl15 rwl15 vdd s15 vss bitcell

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
* The cells' rail is the regulated VSSM in the code search and the writes. In the margin
* run the written and read rows are held at the lowest mid-write VSSM of the middle cell of
* row 15 and the hold cells at the highest, because a window cannot stay open for the length
* of a ramp. The written row's current still crosses the straps there, which leaves its cells
* a few millivolts lower and errs toward a smaller write margin.
vrail rail_src 0 0
rapply rail_src rail 1e9
rjoin vssm rail 0.01
vrailhold rail_hold_src 0 0
rapplyhold rail_hold_src rail_hold 1e9
rjoinhold rail rail_hold 0.01

* REST OF THE ARRAY ON THE RAIL
* 236 cells left out: the off pull-down and off pull-up of each, and the gate of its on
* pull-down. Their strap is in the rail straps above.
xfpdoff vdd rail rail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=236 $ off pull-downs, leakage into the rail
xfpdon rail vdd rail vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.1218 as=0.1218 pd=1.13 ps=1.13 m=236 $ on pull-downs, gate and junction on the rail
xfpuoff rail vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.0609 as=0.0609 pd=0.71 ps=0.71 m=236 $ off pull-ups of the low nodes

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
.ic v(stopped)=0 v(held)=0 v(c0_held)=0 v(c1_held)=0 v(c2_held)=0 v(c3_held)=0 v(c4_held)=0 v(c5_held)=0

.csparam tck={tck}
.csparam tsettle={tsettle}
.csparam tcode={tcode}
.csparam vmid={vdd/2}
.csparam tlong={tsettle+66*tck+nsettle*tck+(nwrite+8)*per}
.csparam nwrite={nwrite}
.csparam nsettle={nsettle}
.csparam twin={twin}
.csparam per={per}
.csparam tramp={tramp}
.csparam supply={vdd}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
option klu

* Nodes of the tap tree that no code selects, and the search state, have no path to ground
* at DC. A 1 Tohm shunt on every node lets each operating point converge without gmin stepping.
option rshunt=1e12

* STATIC CODE
* Operating points with the replica load on find the smallest code whose static VSSM lies
* above the reference, and the search starts four codes below it. A search from code 0 would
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
let begin = $lo - 4
if begin < 0
  let begin = 0
end
set begin = "$&begin"
alter vstart dc = $begin
echo "static_code = $lo"
echo "search_start = $begin"

* CODE SEARCH AND WRITES
* One run from the search into nwrite writes at the code it found. It stops after the last write.
save v(trim_clk) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vssm) v(held) v(done)
+ v(wwl15) v(win) v(s7) v(vreg) v(vref_src) v(vdd)
stop when v(done) > 0.5
tran 0.1n $&tlong 0 0.5n
wrdata search.txt v(trim_clk) v(cmp) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(vssm)
wrdata writes.txt v(wwl15) v(win) v(vssm) v(s7) v(vreg) v(vref_src) v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
let decided = v(held)[length(time)-1]*1e-6
let trimmed = $begin + floor((decided - tsettle - tcode)/tck)
set trimmed = "$&trimmed"
let tgo = per*ceil((decided + 2.5e-9 + nsettle*tck + 3*per)/per)

* MID-WRITE RAIL
* The write margin is taken at the lowest mid-write VSSM of the middle cell of row 15 and
* the hold margin at the highest.
let vlow = 10
let vhigh = -10
let k = 0
while k < nwrite
  let tk = tgo + 0.5n + twin/2 + k*per
  let vk = 0
  meas tran vk find v(s7) at=$&tk
  if vk < vlow
    let vlow = vk
  end
  if vk > vhigh
    let vhigh = vk
  end
  let k = k + 1
end
set vlow = "$&vlow"
set vhigh = "$&vhigh"
echo "search_code = $trimmed"
destroy all

* MARGIN RUN
* The hold butterflies are traced while both write cells see a fast bitline ramp. A cell
* near its trip point takes nanoseconds to flip, so the fast ramp only brackets the flip
* points. A second ramp at 1.5 mV/ns through that bracket finds them within 10 mV below
* the DC trip points.
alterparam static=1
alterparam code=$trimmed
reset
option klu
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
