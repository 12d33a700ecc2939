.subckt comparator inp inn clk out vdd vss

* CLOCK PHASES
* smp follows clk after two stages and arm after four, so the sampling switches
* open before the tail turns on and the held charge is what gets compared.
xc1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ light clock load on the trim clock net
xc1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ light clock load on the trim clock net
xc2p smp clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives both switch gates
xc2n smp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives both switch gates
xc3p smpb smp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ delay stage
xc3n smpb smp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ delay stage
xc4p arm smpb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the tail and four reset devices
xc4n arm smpb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the tail and four reset devices

* SAMPLING
* Both sides carry the same switch and capacitor, so injection and kickback are common mode.
xsp inp smp gp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 kohm at 250 mV, settles 400 fF in 10 ns
xsn inn smp gn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 4 kohm at 250 mV, settles 400 fF in 10 ns
xcsp gp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, four times the input gate so kickback stays common mode
xcsn gn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, four times the input gate so kickback stays common mode

* STRONGARM
xtail tail arm vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slow tail so the pair integrates for long before the latch regenerates, clean at ff_hot
xinp dp gp tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 24 um2, 1 mV sigma across the pair
xinn dn gn tail vdd sky130_fd_pr__pfet_01v8 w=16 l=1.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 24 um2, 1 mV sigma across the pair
xlpp op on dp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, a larger one regenerates too slowly at ss_cold and remembers the last decision
xlpn on op dn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, a larger one regenerates too slowly at ss_cold and remembers the last decision
xlnp op on vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, a larger one regenerates too slowly at ss_cold and remembers the last decision
xlnn on op vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ latch, a larger one regenerates too slowly at ss_cold and remembers the last decision
xrop op arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset, long so its leakage matches at ff_hot
xron on arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset, long so its leakage matches at ff_hot
xrdp dp arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset, long so its leakage matches at ff_hot
xrdn dn arm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ reset, long so its leakage matches at ff_hot

* SR LATCH
* The lower input conducts more, so on rises when inp is above inn and sets the latch.
* Both outputs rest low in reset, which the NOR latch holds through.
xs1a sm1 on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.71 $ NOR, equal load on both latch outputs
xs1b qb q sm1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.71 ps=2.26 $ NOR
xs1c qb on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR
xs1d qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR
xs2a sm2 op vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26 ps=0.71 $ NOR, equal load on both latch outputs
xs2b q qb sm2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=0.71 ps=2.26 $ NOR
xs2c q op vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR
xs2d q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NOR

* OUTPUT
xo1p outb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ buffer
xo1n outb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ buffer
xo2p out outb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the kit inverter before the bridge
xo2n out outb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the kit inverter before the bridge
.ends comparator
