comparator threshold from a slow staircase, rising then falling

* SUPPLIES AND REFERENCE
vsup vdd 0 {vdd}
vgnd vss 0 0
vref ref_src 0 {vref_vssm}
rref ref_src inn 1k

* STAIRCASE ON INP
* One 0.5 mV step per trim clock, changing at the rising edge and held through the
* sample, from 20 mV below the reference to 20 mV above it and back.
.param nstep=80 dstep=0.5m tper={1/ftrim}
bstair stair_src 0 v='vref_vssm - 20m + dstep*(time < nstep*tper ? floor(time/tper) : 2*nstep - floor(time/tper))'
rstair stair_src inp 1k
cstair inp 0 1p

* TRIM CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p {tper/2-100p} {tper})
rclk clk_src clk 200

xdut inp inn clk out vdd vss comparator
cout out 0 5f

* TIME STEP
* Truncation error is held at trtol 1 (default 7), because at the default the SR latch jumped
* state for one time point on the StrongARM's edges at ff_hot, and the measures read that glitch
* on out as a decision. A 50 ps step cap gives the same thresholds within one step, at six times the run time.
.option trtol=1

.csparam tstop={2*nstep*tper}
.csparam thalf={nstep*tper}
.csparam tfirst={tper}
.csparam vmid={vdd/2}
.csparam vreference={vref_vssm}

.control
set num_threads=1
save v(inp) v(inn) v(out) v(clk)
tran 0.5n $&tstop
* The output settles from its operating point in the first clock period, and a rising edge
* there is no decision, so the rising threshold is sought from the second period on.
meas tran t_up when v(out)=$&vmid rise=1 td=$&tfirst
meas tran t_down when v(out)=$&vmid fall=1 td=$&thalf
meas tran v_up find v(inp) at=t_up
meas tran v_down find v(inp) at=t_down
let ref = vreference
let up_mv = (v_up - ref)*1000
let down_mv = (v_down - ref)*1000
let offset = (up_mv + down_mv)/2
let hysteresis = up_mv - down_mv
echo threshold_up_mv = $&up_mv
echo threshold_down_mv = $&down_mv
echo offset_mv = $&offset
echo hysteresis_mv = $&hysteresis
.endc
.end
