* VSSM regulator: a trimmed low-Vt follower whose gate is the buffered ladder tap.
.subckt vssm_gen vref code5 code4 code3 code2 code1 code0 win trim vreg vssm railb vdd vss

* LADDER AND TAP
xladder vref code5 code4 code3 code2 code1 code0 tap base vdd vss vssm_ladder

* BIAS
Xrbias0 vdd bi1 vss sky130_fd_pr__res_high_po_0p35 l=47 $ 5 uA reference
Xrbias1 bi1 bi2 vss sky130_fd_pr__res_high_po_0p35 l=47 $ 5 uA reference
Xrbias2 bi2 bi3 vss sky130_fd_pr__res_high_po_0p35 l=47 $ 5 uA reference
Xrbias3 bi3 nb vss sky130_fd_pr__res_high_po_0p35 l=47 $ 5 uA reference
Xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 5 uA diode, long for matching to its copies

* TAP BUFFER
* The buffer has a gain of 5/4 about tap 10, so the gate span that the follower needs between
* ff_hot and ss_cold fits the code range 17 to 46. The divider's capacitors match its resistor
* ratio, so the feedback has one ratio at every frequency and no pole inside the loop.
* In a search the tail runs eighteen times its idle current, so the gate follows each code step
* quickly while the replica load is on.
Xmbt tail nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA tail, restores a write's gate kick well within the 10 ns cycle
Xmbb tail nb boost vss sky130_fd_pr__nfet_01v8 w=68 l=1 ad=19.72 as=19.72 pd=137.16 ps=137.16 $ 170 uA more in a search, 180 uA in all for a 35 MHz crossover at ss_cold
Xmbs boost trim vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boost switch, 21 mV drop at 170 uA
Xmbp bd tap tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ low Vt for the tap near 0.55 V, short since the search trims its offset out
Xmbn g fb tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches mbp
Xmbd bd bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vt, 0.9 V at 100 uA and ss_cold
Xmbo g bd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ mirror output, stays saturated with g at 1.05 V from 1.6 V
Vloop fb fbd 0 $ loop-gain probe, 0 V outside fvf_loop
Xrfb0 g fbd vss sky130_fd_pr__res_high_po_0p35 l=120 $ one unit, 0.7 Mohm
Xrfb1 fbd fb1 vss sky130_fd_pr__res_high_po_0p35 l=120 $ four units to tap 10, 0.1 uA into the ladder
Xrfb2 fb1 fb2 vss sky130_fd_pr__res_high_po_0p35 l=120 $ four units to tap 10
Xrfb3 fb2 fb3 vss sky130_fd_pr__res_high_po_0p35 l=120 $ four units to tap 10
Xrfb4 fb3 base vss sky130_fd_pr__res_high_po_0p35 l=120 $ four units to tap 10
Xcfb0 g fbd sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 400 fF, four times cfb1 as the resistors are
Xcfb1 fbd base sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
Xch g vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32 $ 2 pF hold, keeps the follower gate kick near 5 mV

* FOLLOWER
Xmn vdd g vreg vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ sources 1.4 mA at 0.25 V, puts the 250 mV code near 17 at ff_hot and 46 at ss_cold
Xmsink vreg nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA class-A sink, sets the idle level

* ARRAY SWITCH AND FOOTER
* railb is the footer gate. The word-line enable waits for it to fall, which puts the word line
* two stages behind the switch gate, so the follower has little time to charge the unloaded rail.
Xnenpa nen_m win vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ enable
Xnenpb enb trim nen_m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ enable
Xnenna enb win vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable
Xnennb enb trim vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ enable
Xnftpa nft_m1 win vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ footer back on, not timing critical
Xnftpb nft_m2 trim nft_m1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ footer back on, not timing critical
Xnftpc railb swg nft_m2 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ footer back on, not timing critical
Xnftna railb win vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ footer off in one stage
Xnftnb railb trim vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ footer off in one stage
Xnftnc railb swg vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ footer off in one stage
Xnswpa nsw_m enb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch on after the footer is off
Xnswpb swn railb nsw_m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch on after the footer is off
Xnswna swn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch on after the footer is off
Xnswnb swn railb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ switch on after the footer is off

* SWITCH CLOSING DELAY
* The switch closes through a four-stage delay and opens at once. A rail joined to VREG
* before the written cells draw is charged by the follower alone, and it overshoots by the
* row current over the rail capacitance, about 0.3 mV a picosecond. The delay puts the
* closing within a few tens of picoseconds of the word line's rise at every corner.
Xdly1p dly1 swn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise
Xdly1n dly1 swn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long n sets the delay
Xdly2p dly2 dly1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise
Xdly2n dly2 dly1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long n sets the delay
Xdly3p dly3 dly2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise
Xdly3n dly3 dly2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long n sets the delay
Xdly4p dly4 dly3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ fast rise
Xdly4n dly4 dly3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.46 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long n sets the delay
Xisw1pa swm swn vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the switch without the delay
Xisw1pb swm dly4 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the switch without the delay
Xisw1na swm swn isw1x vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=0.58 pd=8.58 ps=4.29 $ series pair, twice the inverter's n
Xisw1nb isw1x dly4 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=0.58 as=1.16 pd=4.29 ps=8.58 $ series pair, twice the inverter's n
Xisw2p swg swm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ switch gate up in about 60 ps, so the rail charges at once
Xisw2n swg swm vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drives 0.18 pF of switch gate
Xmsw vssm swg vreg vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.6 ps=200.6 $ about 10 ohm on, half the width for half the gate charge a write; its drop lies inside the trim
Xmft vssm railb vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ clears the rail's 1.7 pF within the footer's first nanosecond

* RAIL RESERVOIR
* The reservoir joins the rail with the switch and keeps the end of each write's level in
* between, so it takes part of the flipping cells' charge without being charged again.
Xmres vssm swg res vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 60 ohm, about 90 ps with the reservoir
Xcres res vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, near the rail's own 1.7 pF

* TRIM REPLICA ROW
* Fifteen stacks stand for the sixteen cells of a written row, each ending in a copy of the
* write driver's pull-down as each written cell ends in its column's driver. A search stops at
* the first code above the reference, and the step bench's writes then land 2.2 mV below to
* 4.8 mV above the static trimmed level over the five corners.
Xitr1p trb trim vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ replica gate buffer
Xitr1n trb trim vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ replica gate buffer
Xitr2p trg trb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica gate buffer
Xitr2n trg trb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica gate buffer
Xmrpd0 vssm vdd rn0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg0 rn0 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd1 vssm vdd rn1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg1 rn1 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd2 vssm vdd rn2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg2 rn2 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd3 vssm vdd rn3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg3 rn3 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd4 vssm vdd rn4 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg4 rn4 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd5 vssm vdd rn5 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg5 rn5 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd6 vssm vdd rn6 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg6 rn6 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd7 vssm vdd rn7 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg7 rn7 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd8 vssm vdd rn8 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg8 rn8 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd9 vssm vdd rn9 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg9 rn9 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd10 vssm vdd rn10 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg10 rn10 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd11 vssm vdd rn11 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg11 rn11 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd12 vssm vdd rn12 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg12 rn12 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd13 vssm vdd rn13 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg13 rn13 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrpd14 vssm vdd rn14 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pull-down
Xmrpg14 rn14 trg rdrv vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ bitcell pass gate
Xmrdrv rdrv vdd vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=15 $ one a stack, 1.2 times the driver's pull-down, so fifteen stacks draw about as much as the row's sixteen cells
.ends vssm_gen
