VSSM follower loop gain, idle and at the full row current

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

xdut vref code5 code4 code3 code2 code1 code0 win trim vreg vssm vdd 0 vssm_gen

* LOOP PROBE
* Middlebrook's double injection at Vloop, the 0 V probe in M1's source lead inside vssm_gen.
* Every loop of the follower closes through M1, so this one break gives the whole return
* ratio, and the second injection makes it exact for the finite impedances on both sides.
* The current goes in at vreg, the same AC node, so the probe current is corrected by 1.
iinj 0 vreg dc 0 ac 0

* ARRAY RAIL
* 16 mm of strap is not modelled, only its 0.4 pF and the off pull-downs of 256 cells
crail vssm 0 0.4p
xleak vdd vssm vssm 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=256

* WRITTEN ROW
* cell low node between its pull-down (gate at the high node) and its pass gate to a grounded WBL
xpd0 vssm vdd n0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg0 n0 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd1 vssm vdd n1 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg1 n1 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd2 vssm vdd n2 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg2 n2 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd3 vssm vdd n3 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg3 n3 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd4 vssm vdd n4 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg4 n4 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd5 vssm vdd n5 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg5 n5 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd6 vssm vdd n6 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg6 n6 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd7 vssm vdd n7 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg7 n7 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd8 vssm vdd n8 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg8 n8 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd9 vssm vdd n9 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg9 n9 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd10 vssm vdd n10 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg10 n10 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd11 vssm vdd n11 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg11 n11 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd12 vssm vdd n12 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg12 n12 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd13 vssm vdd n13 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg13 n13 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd14 vssm vdd n14 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg14 n14 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpd15 vssm vdd n15 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpg15 n15 wwl 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
alter @iinj[acmag] = 0
ac dec 20 1 10g
let tv = -v(vreg)/v(xdut.m1s)
set injected = $curplot
alter @v.xdut.vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ip = i(v.xdut.vloop)
let ti = (1 + ip)/(-ip)
let tl = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_search = "$&pm"
echo "loop_gain_dc_db_search = $&dc_db"
echo "unity_gain_mhz_search = $&ugf_mhz"
echo "phase_margin_deg_search = $&pm"

alter vtrim dc = 0

* IDLE
alter @v.xdut.vloop[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 10g
let tv = -v(vreg)/v(xdut.m1s)
set injected = $curplot
alter @v.xdut.vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ip = i(v.xdut.vloop)
let ti = (1 + ip)/(-ip)
let tl = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_idle = "$&pm"
echo "loop_gain_dc_db_idle = $&dc_db"
echo "unity_gain_mhz_idle = $&ugf_mhz"
echo "phase_margin_deg_idle = $&pm"

* WRITE WINDOW OPEN, FULL ROW CURRENT
alter vwin dc = $vsup
alter vwwl dc = $vsup
alter @v.xdut.vloop[acmag] = 1
alter @iinj[acmag] = 0
ac dec 20 1 10g
let tv = -v(vreg)/v(xdut.m1s)
set injected = $curplot
alter @v.xdut.vloop[acmag] = 0
alter @iinj[acmag] = 1
ac dec 20 1 10g
let ip = i(v.xdut.vloop)
let ti = (1 + ip)/(-ip)
let tl = ({$injected}.tv*ti - 1)/({$injected}.tv + ti + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
let dc_db = tdb[0]
let ugf = -1
let phu = -1000
meas ac ugf when tdb=0 fall=1
if ugf > 0
  meas ac phu find tph at=ugf
end
let pm = 180 + phu
let ugf_mhz = ugf/1e6
set pm_loaded = "$&pm"
echo "loop_gain_dc_db_loaded = $&dc_db"
echo "unity_gain_mhz_loaded = $&ugf_mhz"
echo "phase_margin_deg_loaded = $&pm"

* LEAST OF THE THREE
* A failed crossing leaves ugf at -1 and the phase at -1000, so the figure fails
let pm_least = $pm_idle
if $pm_loaded < $pm_idle
  let pm_least = $pm_loaded
end
if $pm_search < pm_least
  let pm_least = $pm_search
end
echo "phase_margin_deg = $&pm_least"
.endc
.end
