VSSM regulator after a search and under a write every cycle
.include $ROOT/benches/array_rail.spice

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

* SEARCH, SETTLE AND WINDOWS
* trim is raised at the code found, as at the end of a search, and dropped at toff. TRIM_BUSY
* falls nsettle trim clocks later, plus three CLK cycles for the CLK-domain handover, and the
* first write comes in the next CLK cycle. Sixteen writes follow back to back, then one more
* after tidle. Each written word line waits for railb as ctrl holds it, and crosses VDD/2
* twait after railb falls. ctrl gives 0.3 to 0.5 ns, and the bench takes the later, where the
* joined rail stands longest without the row's current. The window falls with the word line.
* A short run before the search finds railb's delay from the window.
.param tson=20n tsearch=1u tidle=2.5u tw=1.5n tper={1/fclk} tr=100p tck={1/ftrim}
.param nsettle=2 nwrite=16 twait=0.5n tprobe=5n
.param toff={tson+tsearch} tbusy={toff+nsettle*tck+3*tper}
.param tfirst={tper*ceil(tbusy/tper)} tlate={tfirst+(nwrite-1)*tper+tidle}
.csparam toff={toff} tw={tw} tfirst={tfirst} tlate={tlate} tper={tper} tr={tr} tck={tck} tson={tson} vreference={vref_vssm}
.csparam nwrite={nwrite} twait={twait} tprobe={tprobe} vmid={vdd/2} vladder={vref_ladder}
vwin1 wins1 0 dc 0 pulse(0 {vdd} {tprobe} {tr} {tr} {tw} 1 1)
vwin2 wins wins1 dc 0 pulse(0 0 {tlate} {tr} {tr} {tw} 1 1)
rwin wins win 1k
vwwl1 wwls1 0 dc 0 pulse(0 0 {tfirst} {tr} {tr} {tw} {tper} {nwrite})
vwwl2 wwls wwls1 dc 0 pulse(0 0 {tlate} {tr} {tr} {tw} 1 1)
rwwl wwls wwl 200
cwwl wwl 0 18.4f
vtrim trims 0 dc 0 pulse(0 {vdd} {tson} {tr} {tr} {tsearch-tr} 1)
rtrim trims trim 1k

xdut vref code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd 0 vssm_gen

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

* RAILB DELAY
op
let vsup = v(vdd)
set vsup = "$&vsup"
let tstop = tprobe + 3n
tran 10p $&tstop
meas tran rail_on when v(railb)=vmid fall=1
let lead = rail_on - tprobe - tr/2
let lead_ns = 1e9*lead
echo "railb_delay_ns = $&lead_ns"
set lead = "$&lead"
let t1 = tfirst + $lead + twait
let w = $lead + twait + tw
alter @vwin1[pulse] = [ 0 $vsup $&tfirst $&tr $&tr $&w $&tper $&nwrite ]
alter @vwwl1[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&tw $&tper $&nwrite ]
let t1 = tlate + $lead + twait
alter @vwin2[pulse] = [ 0 $vsup $&tlate $&tr $&tr $&w 1 1 ]
alter @vwwl2[pulse] = [ 0 $vsup $&t1 $&tr $&tr $&tw 1 1 ]
destroy all

* CODE SEARCH WITH THE REPLICA LOAD
* smallest code whose static VSSM lies above the reference, as the trim search finds it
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

alter vtrim dc = 0

* SEARCH, SETTLE, THEN WRITES AT THAT CODE
* VSSM is taken at the middle cell of row 15, the farthest from the switch.
save v(vssm) v(vreg) v(s7) v(xdut.g) v(vdd) i(vdd) i(vref)
let tstop = tlate+$lead+twait+tw+2n
tran 10p $&tstop 0 100p
let tmid = tfirst+$lead+twait+tr+tw/2
let tmid_cont = tmid+(nwrite-1)*tper
let tmid_late = tlate+$lead+twait+tr+tw/2
let tbefore = tfirst-1n
let tbefore_late = tlate-1n
let topen = tfirst+$lead+twait+tw+2*tr
let tquiet = tlate-1u
meas tran first find v(s7) at=$&tmid
meas tran cont find v(s7) at=$&tmid_cont
meas tran late find v(s7) at=$&tmid_late
meas tran peak max v(vssm) from=$&tfirst to=$&topen
meas tran reg_before find v(vreg) at=$&tbefore
meas tran gate_before find v(xdut.g) at=$&tbefore
meas tran gate_first find v(xdut.g) at=$&tmid
meas tran gate_late_before find v(xdut.g) at=$&tbefore_late
meas tran idle avg i(vdd) from=$&tquiet to=$&tbefore_late

* SUPPLY OVER THE WRITES
let twrites = tfirst+nwrite*tper
meas tran writing avg i(vdd) from=$&tfirst to=$&twrites
meas tran ladder avg i(vref) from=$&tfirst to=$&twrites

let err_first = 1000*first - $static
let err_cont = 1000*cont - $static
let err_late = 1000*late - $static
let rail_peak = 1000*peak - $static
let idle_level = 1000*reg_before - $static
let kick = 1000*(gate_first - gate_before)
let gate_drift = 1000*(gate_before - gate_late_before)
let idle_ua = -1e6*idle
echo "vssm_err_first_mv = $&err_first"
echo "vssm_err_cont_mv = $&err_cont"
echo "vssm_err_late_mv = $&err_late"
echo "rail_peak_mv = $&rail_peak"
echo "vreg_idle_above_mv = $&idle_level"
echo "gate_kick_mv = $&kick"
echo "gate_unsettled_mv = $&gate_drift"
echo "idle_current_ua = $&idle_ua"
let supply_uw = -1e6*(writing*v(vdd)[0] + ladder*vladder)
echo "write_power_uw = $&supply_uw"

* STAIRCASE FROM CODE 0
* The code counts up on every trim clock from code 0 with trim high, as in a search. The rail is
* taken at each falling edge, where the comparator decides, and the first code that lies above the
* reference is the one the search would stop at. The follower gate's settling is taken over the
* eight steps up to the static code, as the time after the code changes until the gate stays within
* 1 mV of its level at the decision.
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
alter @vwin1[pulse] = [ 0 0 1 1 1 1 2 1 ]
alter @vwin2[pulse] = [ 0 0 1 1 1 1 2 1 ]
alter @vwwl1[pulse] = [ 0 0 1 1 1 1 2 1 ]
alter @vwwl2[pulse] = [ 0 0 1 1 1 1 2 1 ]
save v(vssm) v(code0) v(code5) v(xdut.g)
let steps = $ncode + 11
if steps > 64
  let steps = 64
end
set steps = "$&steps"
let tstop = tson + $steps*tck
tran 0.5n $&tstop 0 0.5n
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
let settle = 0
let k = $ncode - 8
if k < 0
  let k = 0
end
while k <= $ncode
  let t0 = tson + k*tck
  let t1 = t0 + tck/2
  let gk = 0
  meas tran gk find v(xdut.g) at=$&t1
  let after = time - t0
  let before = t1 - time
  let outside = abs(v(xdut.g) - gk) - 1m
  let away = (after + abs(after))*(before + abs(before))*(outside + abs(outside))/(8*(abs(after) + 1e-18)*(abs(before) + 1e-18)*(abs(outside) + 1e-12))
  let last = vecmax(away*(time - t0))
  if last > settle
    let settle = last
  end
  let k = k + 1
end
let settle_ns = 1e9*settle
echo "gate_settle_ns = $&settle_ns"
let miss = $found - $ncode
if $found < 0
  let miss = 99
end
echo "search_code = $found"
echo "search_code_error = $&miss"
echo "search_lag_mv = $lag"
.endc
.end
