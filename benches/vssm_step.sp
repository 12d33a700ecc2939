VSSM regulator after a search and under a write every cycle

* SUPPLIES AND REFERENCES
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.2
vref ref_src 0 {vref_ladder}
rref ref_src vref 100
vvs vs_ref 0 {vref_vssm}

* CODE BITS
* The pulse sources stay at 0 V until the last run, which counts the code up as the trim logic does.
vc5 c5s 0 0
vc4 c4s 0 0
vc3 c3s 0 0
vc2 c2s 0 0
vc1 c1s 0 0
vc0 c0s 0 0
vs5 c5t c5s pulse(0 0 0 1 1 1 2)
vs4 c4t c4s pulse(0 0 0 1 1 1 2)
vs3 c3t c3s pulse(0 0 0 1 1 1 2)
vs2 c2t c2s pulse(0 0 0 1 1 1 2)
vs1 c1t c1s pulse(0 0 0 1 1 1 2)
vs0 c0t c0s pulse(0 0 0 1 1 1 2)
rc5 c5t code5 1k
rc4 c4t code4 1k
rc3 c3t code3 1k
rc2 c2t code2 1k
rc1 c1t code1 1k
rc0 c0t code0 1k

* SEARCH, IDLE AND WINDOWS
* trim is raised at the code found, as at the end of a search, and dropped after tsearch.
* The regulator then idles for tidle before a write in every clock cycle.
.param tson=20n tsearch=3u tidle=2.5u tw=1.5n tper={1/fclk} tr=100p
.param toff={tson+tsearch} tfirst={toff+tidle}
.csparam toff={toff} tw={tw} tfirst={tfirst} tper={tper} tr={tr} tck={1/ftrim} tson={tson} vreference={vref_vssm}
vwin wins 0 dc 0 pulse(0 {vdd} {tfirst} {tr} {tr} {tw} {tper} 9)
rwin wins win 1k
vwwl wwls 0 dc 0 pulse(0 {vdd} {tfirst} {tr} {tr} {tw} {tper} 9)
rwwl wwls wwl 200
vtrim trims 0 dc 0 pulse(0 {vdd} {tson} {tr} {tr} {tsearch-tr} 1)
rtrim trims trim 1k

xdut vref code5 code4 code3 code2 code1 code0 win trim vreg vssm vdd 0 vssm_gen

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
echo "vssm_code = $ncode"
echo "vssm_static_mv = $&static_mv"
set static = "$&static_mv"

* IDLE LEVEL OF VREG AT THAT CODE
alter vtrim dc = 0
op
let vreg_idle_mv = 1000*v(vreg)
let tap_idle_mv = 1000*v(xdut.sel)
echo "vreg_idle_static_mv = $&vreg_idle_mv"
set vreg_idle = "$&vreg_idle_mv"
set tap_idle = "$&tap_idle_mv"

* SEARCH, IDLE, THEN WRITES AT THAT CODE
save v(vssm) v(vreg) v(xdut.sel) i(vdd)
let tstop = tfirst+8*tper+tw+2n
tran 10p $&tstop 0 100p
let tmid = tfirst+tr+tw/2
let tmid_cont = tmid+7*tper
let tend_idle = tfirst-1n
let tlate = tfirst-1u
let tfall = toff+tr
let first = -1
let cont = -1
let idle = 1
let settled = -1
let peak = -1
let low = -1
let tap_first = -1
let tap_cont = -1
meas tran first find v(vssm) at=$&tmid
meas tran cont find v(vssm) at=$&tmid_cont
meas tran settled find v(vreg) at=$&tend_idle
meas tran peak max v(vreg) from=$&tfall to=$&tend_idle
meas tran low min v(vreg) from=$&tfall to=$&tend_idle
meas tran tap_first find v(xdut.sel) at=$&tmid
meas tran tap_cont find v(xdut.sel) at=$&tmid_cont
meas tran idle avg i(vdd) from=$&tlate to=$&tend_idle
let first_mv = 1000*first
let cont_mv = 1000*cont
let err_first = first_mv - $static
let err_cont = cont_mv - $static
let drift = 1000*settled - $vreg_idle
let over = 1000*peak - $vreg_idle
let under = 1000*low - $vreg_idle
let idle_ua = -1e6*idle
let kick_first = 1000*tap_first - $tap_idle
let kick_cont = 1000*tap_cont - $tap_idle
echo "vreg_idle_drift_mv = $&drift"
echo "vreg_idle_peak_mv = $&over"
echo "vreg_idle_dip_mv = $&under"
echo "vssm_mid_first_mv = $&first_mv"
echo "vssm_mid_cont_mv = $&cont_mv"
echo "vssm_err_first_mv = $&err_first"
echo "vssm_err_cont_mv = $&err_cont"
echo "tap_kick_first_mv = $&kick_first"
echo "tap_kick_cont_mv = $&kick_cont"
echo "idle_current_ua = $&idle_ua"

* STAIRCASE FROM CODE 0
* The code counts up on every trim clock from code 0 with trim high, as in a search. The rail is
* taken at each falling edge, where the comparator decides, and the first code that lies above the
* reference is the one the search would stop at. Node a winds up while the feed-forward holds the
* rail above its static level at low codes, so this catches a slow recovery that a DC search misses.
alter vc5 dc = 0
alter vc4 dc = 0
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
let tlong = 1
let t1 = tson + tck
let w = tck - tr
let per = 2*tck
alter @vs0[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let tb = 2*tck
let t1 = tson + tb
let w = tb - tr
let per = 2*tb
alter @vs1[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let tb = 4*tck
let t1 = tson + tb
let w = tb - tr
let per = 2*tb
alter @vs2[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let tb = 8*tck
let t1 = tson + tb
let w = tb - tr
let per = 2*tb
alter @vs3[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let tb = 16*tck
let t1 = tson + tb
let w = tb - tr
let per = 2*tb
alter @vs4[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let tb = 32*tck
let t1 = tson + tb
let w = tb - tr
let per = 2*tb
alter @vs5[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&w $&per ]
let w = 1
alter @vtrim[pulse] = [ 0 $vsup $&tr $&tr $&tr $&w $&tlong ]
alter vwin dc = 0
alter vwwl dc = 0
alter @vwin[pulse] = [ 0 0 1 1 1 1 2 1 ]
alter @vwwl[pulse] = [ 0 0 1 1 1 1 2 1 ]
save v(vssm) v(code0) v(code5)
let steps = $ncode + 11
if steps > 64
  let steps = 64
end
set steps = "$&steps"
let tstop = tson + $steps*tck
tran 1n $&tstop 0 1n
set found = -1
set lag = -1000
let k = 0
while k < $steps
  let tk = tson + (k + 0.5)*tck
  let rail = 0
  meas tran rail find v(vssm) at=$&tk
  if k eq $ncode
    let lag_mv = $static - 1000*rail
    set lag = "$&lag_mv"
  end
  if $found < 0
    if rail > vreference
      set found = "$&k"
    end
  end
  let k = k + 1
end
let miss = $found - $ncode
if $found < 0
  let miss = 99
end
echo "search_code = $found"
echo "search_code_error = $&miss"
echo "search_lag_mv = $lag"
.endc
.end
