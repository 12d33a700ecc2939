power-up trim search from a supply ramp
.include $ROOT/top/trim.spice

* TIMING
* The supply ramps in 1 us and RST_N is released 0.5 us after it is up.
.param tck={1/ftrim} per={1/fclk}
.param tramp=1u trelease=1.5u tstop={trelease+7.5u}

* SUPPLIES AND REFERENCES
vvdd vdd_src 0 pwl(0 0 {tramp} {vdd})
rvdd vdd_src vdd 0.2
vladder ladder_src 0 {vref_ladder}
rladder ladder_src vref_ladder 50
vvssm vssm_src 0 {vref_vssm}
rvssm vssm_src vref_vssm 50

* CLOCKS, RESET AND PINS
* CLK runs through the search so that BUSY can fall.
vclk clk_src 0 pulse(0 {vdd} {tramp} 100p 100p {per/2-100p} {per})
rclk clk_src clk 100
vtck tck_src 0 pulse(0 {vdd} {tramp+tck/4} 100p 100p {tck/2-100p} {tck})
rtck tck_src trim_clk 100
vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+100p} {vdd})
rrst rst_src rst_n 100
vreq trim_req 0 0

* WRITE WINDOW
* No write is taken while the search owns the array, and ASSIST reaches the regulator only
* through the window, so the window is held low as ctrl holds it with ASSIST low.
rwin win 0 1k

* TRIM PATH
xvssm vref_ladder trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 win search vreg vssm railb vdd 0 vssm_gen
xcmp vssm vref_vssm trim_clk cmp vdd 0 comparator
xtrim clk trim_clk rst_n trim_req cmp trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_busy trim_fail own search vdd 0 trim

* ARRAY RAIL
* 0.4 pF of strap and the 256 pull-downs that hang on it
crail vssm 0 0.4p
xrail vdd vssm vssm 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 m=256

* PIN LOADS
cbusy trim_busy 0 10f
cfail trim_fail 0 10f
cc5 trim_code5 0 10f
cc4 trim_code4 0 10f
cc3 trim_code3 0 10f
cc2 trim_code2 0 10f
cc1 trim_code1 0 10f
cc0 trim_code0 0 10f

.csparam vmid={vdd/2}
.csparam trel={trelease}
.csparam vreference={vref_vssm}
.csparam tend={tstop}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdd) v(rst_n) v(trim_clk) v(search) v(vssm) v(vreg) v(xvssm.g) v(trim_busy) v(trim_fail)
+ v(trim_code5) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)
tran 2n $&tend
wrdata trim_run.dat v(vdd) v(rst_n) v(trim_clk) v(search) v(vssm) v(vreg) v(xvssm.g) v(trim_busy) v(trim_fail) v(trim_code5) v(trim_code4) v(trim_code3) v(trim_code2) v(trim_code1) v(trim_code0)
.endc
.end
