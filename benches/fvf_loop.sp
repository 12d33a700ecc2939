VSSM tap buffer loop gain in a search, idle, with the switch closed on an unloaded rail and in a write
.include $ROOT/benches/array_rail.spice

* SUPPLIES AND REFERENCES
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.2
vref ref_src 0 {vref_ladder}
rref ref_src vref 100
vvs vs_ref 0 {vref_vssm}

* CODE BITS
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
rc5 c5s code5 1k
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* WINDOW AND TRIM LEVELS
vwin wins 0 0
rwin wins win 1k
vwwl wwls 0 0
rwwl wwls wwl 200
vtrim trims 0 0
rtrim trims trim 1k

xdut vref code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd 0 vssm_gen

* LOOP PROBE
* Voltage injection at Vloop, the 0 V probe between the buffer's feedback divider and its input
* gate inside vssm_gen. The gate side is open far beyond the crossover, so one injection gives
* the return ratio. The follower on VREG runs open loop and closes no loop of its own.

* ARRAY RAIL
* Rows 0 to 14 hang their strap and cells on the straps as 31 fF a row.
xrail vssm vl7 vr7 s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 0 array_rail row=15.4f
xleakl vdd vl7 vl7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=120 $ off pull-downs of rows 0 to 14
xleakr vdd vr7 vr7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=120 $ off pull-downs of rows 0 to 14

* WRITTEN ROW
* Each cell's low node sits between its pull-down, gate at the high node, and its pass gate to
* a bitline held low by a copy of the write driver's pull-down, with 25 fF of line.
xpd0 s0 vdd n0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg0 n0 wwl wbl0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl0 wbl0 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl0 wbl0 0 25f
xpd1 s1 vdd n1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg1 n1 wwl wbl1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl1 wbl1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl1 wbl1 0 25f
xpd2 s2 vdd n2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg2 n2 wwl wbl2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl2 wbl2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl2 wbl2 0 25f
xpd3 s3 vdd n3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg3 n3 wwl wbl3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl3 wbl3 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl3 wbl3 0 25f
xpd4 s4 vdd n4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg4 n4 wwl wbl4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl4 wbl4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl4 wbl4 0 25f
xpd5 s5 vdd n5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg5 n5 wwl wbl5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl5 wbl5 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl5 wbl5 0 25f
xpd6 s6 vdd n6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg6 n6 wwl wbl6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl6 wbl6 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl6 wbl6 0 25f
xpd7 s7 vdd n7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg7 n7 wwl wbl7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl7 wbl7 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl7 wbl7 0 25f
xpd8 s8 vdd n8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg8 n8 wwl wbl8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl8 wbl8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl8 wbl8 0 25f
xpd9 s9 vdd n9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg9 n9 wwl wbl9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl9 wbl9 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl9 wbl9 0 25f
xpd10 s10 vdd n10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg10 n10 wwl wbl10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl10 wbl10 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl10 wbl10 0 25f
xpd11 s11 vdd n11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg11 n11 wwl wbl11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl11 wbl11 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl11 wbl11 0 25f
xpd12 s12 vdd n12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg12 n12 wwl wbl12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl12 wbl12 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl12 wbl12 0 25f
xpd13 s13 vdd n13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg13 n13 wwl wbl13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl13 wbl13 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl13 wbl13 0 25f
xpd14 s14 vdd n14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg14 n14 wwl wbl14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl14 wbl14 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl14 wbl14 0 25f
xpd15 s15 vdd n15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg15 n15 wwl wbl15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdwbl15 wbl15 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ write driver pull-down
cwbl15 wbl15 0 25f

.control
set num_threads=1

* CODE SEARCH WITH THE REPLICA LOAD
* smallest code whose static VSSM lies above the reference, as the trim search finds it
op
let vsup = v(vdd)
set vsup = "$&vsup"
alter vtrim dc = $vsup
set lo = 0
set hi = 63
repeat 6
  let mid = floor(($lo + $hi)/2)
  set ncode = "$&mid"
  let rest = $ncode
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
  let x5 = b5*$vsup
  let x4 = b4*$vsup
  let x3 = b3*$vsup
  let x2 = b2*$vsup
  let x1 = b1*$vsup
  let x0 = b0*$vsup
  alter vc5 dc = x5
  alter vc4 dc = x4
  alter vc3 dc = x3
  alter vc2 dc = x2
  alter vc1 dc = x1
  alter vc0 dc = x0
  op
  if v(vssm) > v(vs_ref)
    set hi = $ncode
  else
    let up = $ncode + 1
    set lo = "$&up"
  end
end
set ncode = $lo
let rest = $ncode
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
let x5 = b5*$vsup
let x4 = b4*$vsup
let x3 = b3*$vsup
let x2 = b2*$vsup
let x1 = b1*$vsup
let x0 = b0*$vsup
alter vc5 dc = x5
alter vc4 dc = x4
alter vc3 dc = x3
alter vc2 dc = x2
alter vc1 dc = x1
alter vc0 dc = x0
op
let static_mv = 1000*v(vssm)

* SEARCH, REPLICA LOAD AT THE CODE FOUND
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 10g
let tl = -v(xdut.fbd)/v(xdut.fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let phu = phu - 360*ceil(phu/360)
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_search = "$&pm"
echo "loop_gain_dc_db_search = $&dc_db"
echo "unity_gain_mhz_search = $&ugf_mhz"
echo "phase_margin_deg_search = $&pm"
destroy all

* IDLE, SWITCH OPEN
alter vtrim dc = 0
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 10g
let tl = -v(xdut.fbd)/v(xdut.fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let phu = phu - 360*ceil(phu/360)
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_idle = "$&pm"
echo "loop_gain_dc_db_idle = $&dc_db"
echo "unity_gain_mhz_idle = $&ugf_mhz"
echo "phase_margin_deg_idle = $&pm"
destroy all

* SWITCH CLOSED, WORD LINE LOW
* The rail is joined to VREG with no row current, as in the lead before the word line rises.
alter vwin dc = $vsup
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 10g
let tl = -v(xdut.fbd)/v(xdut.fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let phu = phu - 360*ceil(phu/360)
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_lead = "$&pm"
echo "loop_gain_dc_db_lead = $&dc_db"
echo "unity_gain_mhz_lead = $&ugf_mhz"
echo "phase_margin_deg_lead = $&pm"
destroy all

* WRITE WINDOW OPEN, ROW CURRENT FROM THE FOLLOWER
alter vwin dc = $vsup
alter vwwl dc = $vsup
alter @v.xdut.vloop[acmag] = 1
ac dec 20 1k 10g
let tl = -v(xdut.fbd)/v(xdut.fb)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let phu = phu - 360*ceil(phu/360)
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_write = "$&pm"
echo "loop_gain_dc_db_write = $&dc_db"
echo "unity_gain_mhz_write = $&ugf_mhz"
echo "phase_margin_deg_write = $&pm"
destroy all

* LEAST OF THE FOUR
* The phase is taken into (-360, 0] before the margin, since the unwrapped phase can pass +180 when
* the crossover lies far out. A failed crossing leaves ugf at -1 and the phase at -1000, so the
* figure fails.
let pm_least = $pm_idle
if $pm_write < $pm_idle
  let pm_least = $pm_write
end
if $pm_search < pm_least
  let pm_least = $pm_search
end
if $pm_lead < pm_least
  let pm_least = $pm_lead
end
echo "phase_margin_deg = $&pm_least"
.endc
.end
