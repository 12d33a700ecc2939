Drawn 4 by 4 core: checkerboard and its inverse written under the assist, read back through the read port
.include $ROOT/blocks/read_sense.spice

* TIMING
* Cycle k starts at tstart + k*per. Rows 0 to 3 take the checkerboard in cycles 0 to 3
* and its inverse in cycles 4 to 7. Each row is read in the cycle after its write, while
* the next row is written, and all four rows are read once more in cycles 9 to 12.
.param per={1/fclk} tstart=10n tedge=0.3n tr=100p tw=1.5n
.param tstrobe=1.2n wstrobe=0.4n trwl=1.8n tsample=3n
.param tstop={tstart + 13*per}
.csparam per={per} tstart={tstart} tsample={tsample} tstop={tstop} half={vdd/2}
.csparam tlatch={tstrobe+tr+wstrobe}

* SUPPLIES
vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.2
vvss vss 0 0

* ASSIST RAIL
* VSSM sits at the reference during each write window and at ground outside it, as the
* footer holds it. 50 ohm stands for the regulator's output and the array switch.
vvssm vssm_src 0 pulse(0 {vref_vssm} {tstart+tedge} {tr} {tr} {tw} {per} 8)
rvssm vssm_src vssm 50
crail vssm 0 0.38p $ rest of the array rail, strap wire and 240 idle cells

* WRITE WORD LINES
vwwl0 wwl0_src 0 pulse(0 {vdd} {tstart+0*per+tedge} {tr} {tr} {tw} {4*per} 2)
vwwl1 wwl1_src 0 pulse(0 {vdd} {tstart+1*per+tedge} {tr} {tr} {tw} {4*per} 2)
vwwl2 wwl2_src 0 pulse(0 {vdd} {tstart+2*per+tedge} {tr} {tr} {tw} {4*per} 2)
vwwl3 wwl3_src 0 pulse(0 {vdd} {tstart+3*per+tedge} {tr} {tr} {tw} {4*per} 2)
rwwl0 wwl0_src wwl0 200
rwwl1 wwl1_src wwl1 200
rwwl2 wwl2_src wwl2 200
rwwl3 wwl3_src wwl3 200

* WRITE BITLINES
* Data a pulls its bitline low in cycles 0, 2, 5 and 7, data b in cycles 1, 3, 4 and 6.
* Even columns take a on WBL and b on WBLB, odd columns the reverse.
vdata_a data_a 0 pwl(0 {vdd}
+ {tstart+0*per+tedge} {vdd} {tstart+0*per+tedge+tr} 0 {tstart+0*per+tedge+tw} 0 {tstart+0*per+tedge+tw+tr} {vdd}
+ {tstart+2*per+tedge} {vdd} {tstart+2*per+tedge+tr} 0 {tstart+2*per+tedge+tw} 0 {tstart+2*per+tedge+tw+tr} {vdd}
+ {tstart+5*per+tedge} {vdd} {tstart+5*per+tedge+tr} 0 {tstart+5*per+tedge+tw} 0 {tstart+5*per+tedge+tw+tr} {vdd}
+ {tstart+7*per+tedge} {vdd} {tstart+7*per+tedge+tr} 0 {tstart+7*per+tedge+tw} 0 {tstart+7*per+tedge+tw+tr} {vdd})
vdata_b data_b 0 pwl(0 {vdd}
+ {tstart+1*per+tedge} {vdd} {tstart+1*per+tedge+tr} 0 {tstart+1*per+tedge+tw} 0 {tstart+1*per+tedge+tw+tr} {vdd}
+ {tstart+3*per+tedge} {vdd} {tstart+3*per+tedge+tr} 0 {tstart+3*per+tedge+tw} 0 {tstart+3*per+tedge+tw+tr} {vdd}
+ {tstart+4*per+tedge} {vdd} {tstart+4*per+tedge+tr} 0 {tstart+4*per+tedge+tw} 0 {tstart+4*per+tedge+tw+tr} {vdd}
+ {tstart+6*per+tedge} {vdd} {tstart+6*per+tedge+tr} 0 {tstart+6*per+tedge+tw} 0 {tstart+6*per+tedge+tw+tr} {vdd})
rwbl0 data_a wbl0 150
rwblb0 data_b wblb0 150
rwbl1 data_b wbl1 150
rwblb1 data_a wblb1 150
rwbl2 data_a wbl2 150
rwblb2 data_b wblb2 150
rwbl3 data_b wbl3 150
rwblb3 data_a wblb3 150

* REST OF THE COLUMNS
* Twelve more cells a column in the macro, as junction and wire capacitance.
cwbl0 wbl0 0 12f
cwblb0 wblb0 0 12f
cwbl1 wbl1 0 12f
cwblb1 wblb1 0 12f
cwbl2 wbl2 0 12f
cwblb2 wblb2 0 12f
cwbl3 wbl3 0 12f
cwblb3 wblb3 0 12f
crbl0 rbl0 0 10f
crbl1 rbl1 0 10f
crbl2 rbl2 0 10f
crbl3 rbl3 0 10f

* READ WORD LINES
vrwl0 rwl0_src 0 pulse(0 {vdd} {tstart+1*per+tedge} {tr} {tr} {trwl-tedge} {4*per} 3)
vrwl1 rwl1_src 0 pulse(0 {vdd} {tstart+2*per+tedge} {tr} {tr} {trwl-tedge} {4*per} 3)
vrwl2 rwl2_src 0 pulse(0 {vdd} {tstart+3*per+tedge} {tr} {tr} {trwl-tedge} {4*per} 3)
vrwl3 rwl3_src 0 pulse(0 {vdd} {tstart+4*per+tedge} {tr} {tr} {trwl-tedge} {4*per} 3)
rrwl0 rwl0_src rwl0 200
rrwl1 rwl1_src rwl1 200
rrwl2 rwl2_src rwl2 200
rrwl3 rwl3_src rwl3 200

* PRECHARGE AND STROBE
* The precharge lets go just before the read word line rises and returns after the strobe.
vpch pch_src 0 pulse(0 {vdd} {tstart+per+tedge-tr} {tr} {tr} {trwl-tedge+2*tr} {per} 12)
rpch pch_src pch 100
vstrobe strobe_src 0 pulse(0 {vdd} {tstart+per+tstrobe} {tr} {tr} {wstrobe} {per} 12)
rstrobe strobe_src strobe 100

* CORE AND SENSE
xdut wbl3 wbl2 wbl1 wbl0 wblb3 wblb2 wblb1 wblb0 wwl3 wwl2 wwl1 wwl0 rbl3 rbl2 rbl1 rbl0 rwl3 rwl2 rwl1 rwl0 vdd vssm vss core4x4
xsense0 rbl0 pch strobe dout0 vdd vss read_sense
xsense1 rbl1 pch strobe dout1 vdd vss read_sense
xsense2 rbl2 pch strobe dout2 vdd vss read_sense
xsense3 rbl3 pch strobe dout3 vdd vss read_sense
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f

* STARTING STATE
* Every cell starts in the inverse checkerboard, so the first write flips each one.
.ic v(xdut.xr0c0.q)={vdd} v(xdut.xr0c0.qb)=0 v(xdut.xr0c1.q)=0 v(xdut.xr0c1.qb)={vdd}
.ic v(xdut.xr0c2.q)={vdd} v(xdut.xr0c2.qb)=0 v(xdut.xr0c3.q)=0 v(xdut.xr0c3.qb)={vdd}
.ic v(xdut.xr1c0.q)=0 v(xdut.xr1c0.qb)={vdd} v(xdut.xr1c1.q)={vdd} v(xdut.xr1c1.qb)=0
.ic v(xdut.xr1c2.q)=0 v(xdut.xr1c2.qb)={vdd} v(xdut.xr1c3.q)={vdd} v(xdut.xr1c3.qb)=0
.ic v(xdut.xr2c0.q)={vdd} v(xdut.xr2c0.qb)=0 v(xdut.xr2c1.q)=0 v(xdut.xr2c1.qb)={vdd}
.ic v(xdut.xr2c2.q)={vdd} v(xdut.xr2c2.qb)=0 v(xdut.xr2c3.q)=0 v(xdut.xr2c3.qb)={vdd}
.ic v(xdut.xr3c0.q)=0 v(xdut.xr3c0.qb)={vdd} v(xdut.xr3c1.q)={vdd} v(xdut.xr3c1.qb)=0
.ic v(xdut.xr3c2.q)=0 v(xdut.xr3c2.qb)={vdd} v(xdut.xr3c3.q)={vdd} v(xdut.xr3c3.qb)=0

.control
set num_threads=1
save v(dout0) v(dout1) v(dout2) v(dout3) v(rbl0) v(rbl1) v(rbl2) v(rbl3)
tran 10p $&tstop

* READ BACK
* The read in cycle k is of row k-1 modulo 4; cycles 1 to 4 expect the checkerboard
* (q high where row plus column is odd) and later cycles its inverse. RBL is taken
* where the strobe closes the DOUT latch.
let failed = 0
let high_least = 10
let low_most = -10
let cycle = 1
while cycle < 13
  let row = (cycle - 1) - 4*floor((cycle - 1)/4)
  let inverse = 0
  if cycle > 4
    let inverse = 1
  end
  let at = tstart + cycle*per + tsample
  let closing = tstart + cycle*per + tlatch
  foreach column 0 1 2 3
    meas tran dout find v(dout$column) at=$&at
    let sum = row + $column + inverse
    let expected = sum - 2*floor(sum/2)
    let got = 0
    if dout > half
      let got = 1
    end
    if got <> expected
      let failed = failed + 1
    end
    meas tran rbl find v(rbl$column) at=$&closing
    if expected > 0.5
      if rbl < high_least
        let high_least = rbl
      end
    else
      if rbl > low_most
        let low_most = rbl
      end
    end
  end
  let cycle = cycle + 1
end
let rbl_high_mv = 1000*high_least
let rbl_low_mv = 1000*low_most
echo bits_failed = $&failed
echo rbl_high_least_mv = $&rbl_high_mv
echo rbl_low_most_mv = $&rbl_low_mv
.endc
.end
