Design failures
===============

Each entry is a failure met while building the macro, with its cause and the fix. All but the layout notes were seen in schematic simulations in ngspice.

Bitcell and read path
---------------------

- Array leakage at ff_hot was 0.97 uA, almost all of it through the 0.42/0.15 pull-ups. The pull-ups were lengthened to 0.3 um, and the leakage bench then read 0.028 uA.
- The first skewed sense inverter (pfet 1.26/0.15 over nfet 0.42/0.15) tripped at 0.48 VDD at tt. It is now pfet 2.0/0.15 over nfet 0.42/1.0 (0.56 VDD at tt). At 1.6 V and -20 C the trip stays near 0.48 VDD whatever the ratio, because the PMOS threshold is high when cold, so the plan's 0.6 VDD cannot be reached there with a plain inverter.
- A trip read off a 10 ns ramp was 120 mV below the DC trip at ss_cold. The trip is now taken from a DC sweep.

Word lines, write driver and control
------------------------------------

- The strobe never reached the rail (0.46 V peak), because a pulse shaped by one dlygate4sd1 through a nor2_1 could not drive the buf_8. The width is now set by a dlygate4sd3 and the gate is a nor2_2.
- The write-bitline precharge returned 10 ps before the write drivers let go, so it fought the pull-downs. The stop copy is delayed by a dlygate4sd3.
- A clkbuf_4 on CLK cost 0.1 ns on every path. CLK now drives the NAND3 gates directly.
- The write window was 1.2 ns at tt with a two-cell delay chain. Four cells give 1.43 ns.

- With the write window ended by a replica cell written in column 15, the window is 0.69 ns at ff_hot to 1.47 ns at ss_cold (0.89 ns at tt, against 1.43 ns from the delay chain), and power at tt fell from 1.38 to 1.18 mW. The macro then read 160 to 256 mV at mid-write over the five corners, 189 to 233 mV even at ss_cold with its 1.44 ns window, while the margins and step benches, which hold a 1.5 ns window, read within 11 mV of 250 mV. The macro's waves show why. The array switch closes 0.4 ns (tt) to 0.6 ns (ss_cold) after the written word line crosses VDD/2, the written cells charge the rail on their own until then, and mid-write falls on that ramp. The word-line enable now waits for the regulator's railb (next entries).
- Two kit inverters of the trim level, simulated from their extracted layout, held the macro's transient to about 37 Newton iterations a time point with no node moving, and the bench ran past its 30 minutes at three corners. ngspice's KLU solver refactors each time point on the pivots of its last full factorisation, at pivrel 1e-3, and the inverters' wiring capacitance next to the bridges made those pivots too poor once the step grew. On a 4 ns cut at tt this cost 2575 iterations and 29 rejected steps, against 45 and none with pivrel=1 or with the Sparse solver. The inverters are extracted again, and the macro bench sets pivrel=1.
- While ctrl was a listed block, it hid the extracted layout of its kit cells, and the macro's netlist defined inv_1 twice. ngspice kept the first definition (ctrl's kit SPICE) and ignored the extracted one without failing. ctrl is now included by the bench, so each kit cell is defined once and extracted. Its power at tt rose from 0.36 to 0.46 mW, and the macro's from 1.28 to 1.41 mW.
- With the word-line enable waiting for railb, taken from the switch gate, the switch closed 0.6 ns before the written word line, and the macro read 264 to 284 mV at mid-write at tt with the regulator of the time (0.27 to 0.34 V for rows 1 to 3). In that gap the follower, with its gate held, charged the unloaded rail from about 265 mV towards its idle level, and the row's current had brought it back to 258 mV only 0.6 ns into the window. The write drivers, which had followed the word-line enable, also left both bitlines high as the word line rose, so every written cell pushed charge into the rail. The drivers now start with the window, ahead of the word line.
- railb was first taken from the switch gate, which left the word line 0.6 ns behind the switch, and then beside the switch buffer's middle stage (+20.5 mV at mid-write at tt). It is now the footer gate itself, two stages ahead of the switch gate, and the word line trails the switch by about 0.3 ns (+17.8 mV at tt, +26.6 mV at ff_hot). With the array switch halved to 100 um and a 20 uA buffer tail, the mid-write rail reads +15.9 to +22.1 mV at the five corners and power at tt falls from 1.41 to 1.33 mW. The rest of the error is the rail settling after the flips' charge, 0.5 ns into a window of about 1 ns, and the trim's quantisation (the settled level is 257 mV at tt).
- Rows 1 to 3 of the macro hold only the core's four cells, and their folded cells carried gate load but no rail current, so a write to them drew a quarter of a row's current and the follower's source rose (320 to 338 mV at mid-write at tt). Their folded cells now draw a written row's current through an on pull-down and a pass gate to the low bitline, and the same writes read 263 to 271 mV.
- A macro run's post script imports the bench generator from the working tree when the run ends. Core node names changed during two runs, and their post scripts failed on names the decks did not hold.
- Power at tt was 1.33 mW after two attempts on the regulator. In a one-latch transient at tt (100 MHz, input toggling every cycle, 6 fF of load, a scratch deck not kept here) the kit's dlxtp_1, extracted, drew 3.5 uA, mostly in its own two clock inverters and its four-stage data path. ctrl's 27 inputs now go through a clocked-inverter latch with a clocked keeper (blocks/input_latch.spice), 1.15 uA in the same single-latch run, and all of them share one gate pair (lgate and its inverse). On the macro bench at tt ctrl fell from 0.465 to 0.370 mW and the macro from 1.334 to 1.245 mW.
- The write and read precharge devices were 1.0 um and the drivers of the precharge, strobe and read word-line enable lines were 8x cells. Each precharge has more than 5 ns to restore its line, so the devices are now 0.5 um (1.5 ns at ss_cold) and those drivers 4x cells (1.205 mW). The write drivers lead the word line by 0.58 ns at tt and 0.94 ns at ss_cold, because the word line waits for railb, so their enable gates were halved to 0.42 um, the pull-down gate inverters' pull-ups halved to 0.84 um and wd_en driven by a buf_4. Power at tt is 1.184 mW, with read access 1.28 ns at tt and 2.09 ns at ss_cold.
- Ending the write window on the replica's flip through a buf_2, without the dlygate4sd1 slack, took power to 1.172 mW, since the row's cells flip 0.05 to 0.26 ns after the word line rises and the row current runs until it falls. Mid-write then came 0.12 ns earlier on the settling rail and read +25.8 mV at tt against 25 mV, so the slack stays. A 10 uA buffer tail instead of 20 uA would save 18 uW, but the sixteenth write at fs_hot read +6.9 mV against 7 mV in the step bench, so the tail stays at 20 uA.
- The macro bench took power over four checkerboard cycles that read 0x3C3C, 0xAAAA, 0x5555 and 0x5555 and wrote rows 15 and 0 in turn, so DOUT changed in half its bits and only two writes flipped all sixteen cells. The power row's pattern, a checkerboard written over with its inverse while it is read back, changes every DOUT bit and flips every written cell in every cycle. Over ten such cycles with the ports taking turns over rows 1, 15 and 0 the macro drew 1.213 mW at tt against 1.2 mW (signoff sim of the macro bench on 94d4485), 33 uW more in the word-line drivers and 13 uW more in ctrl than the macro bench's four cycles, from the changing addresses. Three changes were measured at tt on that pattern. An array switch of 50 um saved 15 to 21 uW, but the rail then stood 22 to 28 mV below its reference as the word line reached 90% of VDD, against 14 mV, because the switch's 20 ohm delays the rail's charge. A bias reference of 2.5 uA and a tap buffer tail of 10 uA saved 21.5 uW (1.191 mW), and the step bench's sixteenth write then read +3.7 mV at fs_hot against 7 mV. Ending the window through a buf_2 in place of the dlygate4sd1 slack saved 24 uW more (1.167 mW), but no bench shows that a cell slower than the replica under mismatch still flips before the word line falls, so the slack stays. The tail is now 10 uA.
- With the idle tail at 10 uA and the boost unchanged, a search ran the tap buffer at 170 uA, and the step bench's search stopped one code below the static code at sf_cold (search_code_error -1, clean-clone CI run on f5ec7c7). There code 34 lies within a fraction of a millivolt of the reference, and the transient rail at that code stood 0.02 mV above it while the static rail stood below. The boost now carries 170 uA, so a search runs at 180 uA as the code law was built for, and the error is 0 at the five corners.
- The 2.5 uA reference fed a diode of half the width, so every mirror kept its current, but the narrower diode moved the search's code law by a fraction of a millivolt. At sf_cold, where code 34 lies that close to the reference, the macro then trimmed to code 35, and the rail stood up to +38.4 mV off its reference while the word line was high, against +31.1 mV at code 34 (clean-clone CI run on 5cbeb9f). The reference is 5 uA again, which gives back 4.5 uW, and the static code at sf_cold is 34 (250.2 mV) as before.
- At a step of at most 62.5 ps through the power window the power row's pattern drew 1.2029 mW at tt against 1.2 mW, and 1.2015 mW at 31.25 ps, where the macro bench, whose step grows to 5 ns between edges, had read 1.192 mW on the same circuit (power deck on 8e6a170, run outside signoff). The write (+5.3 uW) and read (+2.2 uW) branches carried most of the difference. Ending the write window through a buf_1 in place of the dlygate4sd1 slack was tried first. On the margins bench with nominal devices the window shrank from 1.65 to 1.43 ns at ss_cold, and the written cells still flipped 0.58 ns (ff_hot) to 1.23 ns (ss_cold) before the word line fell (read by a change to the bench's script that was not kept), but mid-write came earlier on the settling rail: vssm_error read +13.9, +21.8, +17.7 and +19.4 mV at ss_cold, sf_cold, fs_hot and ff_hot against +11.0, +16.8, +16.5 and +17.6 mV, which leaves sf_cold too little of 25 mV for mismatch (+20.8 mV over 40 samples before). The slack stays.
- Each written cell's low node sits between its pull-down on the raised rail and its pass gate to the bitline that its column's driver holds low, so all sixteen cells draw from the regulator from the word line's rise to its fall. The driver's pull-down was 2.5 um and held the line at 18 mV under a cell's 58.6 uA (operating point at tt, both gates at VDD). At 0.84 um it holds the line at 52 mV and the cell draws 49.5 uA, 15% less, at no cost the write margin notices. The trim replica's stacks had ended at ground, which had let fifteen stacks draw 1.8% more than the row; ended in copies of the new pull-down at the driver's width they drew 6.7% less, and the step bench, whose row now ends in the same copies, read its first write at -0.6 to +4.0 mV and its sixteenth at up to +7.0 mV at fs_hot against 7 mV with copies 1.26 um wide. The copies are 1.0 um: the step bench reads -2.2 to +2.1 mV for the first write and +0.3 to +4.8 mV for the sixteenth over the five corners (signoff sim on 0a3c198), and the power deck reads 1.1525 mW at tt (signoff sim on 0a3c198), 50 uW less, of which 22 uW in the regulator and 25 uW in the write drivers, whose bitlines carry a smaller drain.

VSSM regulator
--------------

- A feed-forward source switched straight from win turned on about 0.4 ns before the array switch closed, charged VREG up by 27 mV, and stayed on after the window. It is now gated by NAND(win, switch gate).
- A level diode referenced to VREG made the feed-forward current track VREG, which is positive feedback, and VREG ran away to 0.53 V in DC. The diode is now referenced to the fixed 248 mV ladder node.
- The feed-forward mirror input ran at 1.28 V gate-source, which put the output device in triode. The mirror was resized.
- Under writes every 10 ns, VREG crept up by about 3 mV a window and reached 287 mV at mid-write at tt. Switching on the feed-forward pulled its mirror gate down by 80 mV through the Cgd of the mirror outputs, so the feed-forward gave 2.28 mA against a 1.75 mA row, and the 14 uA shunt could not remove the excess between windows. A 5 pF MIM capacitor now holds the mirror gate to VDD.
- With the feed-forward off during a search, the source device carried the whole replica load at the trim but only its idle current in a write, so idle VREG sat 5 to 10 mV above the trimmed level. The feed-forward is now on during a search too, so the trim and the write share one operating point.
- The feed-forward to row current ratio spread from 0.79 to 0.95 over the corners, because the replica used 0.42/0.3 devices and its drain saw another voltage than the row. The replica is now three cell-sized devices in series with a scaled copy of the array switch in the mirror input (0.85 to 0.94).
- An inverter in the feed-forward enable kept 0.75 mA flowing for 0.3 ns after the row had stopped. The enable gate is now driven directly by the window, the trim and the switch gate.
- A longer bias source (6.4/4) for more gain at the follower's input node dropped the idle phase margin at fs_hot to 44.5 degrees. The lead resistor was raised from 50 to 75 kohm (56.4 degrees).

Regulator after the first-cut review
------------------------------------

- A regular-Vt PMOS mirror at L 1 in the tap buffer needed 1.33 V of gate drive at ss_cold, so the buffer saturated with its output at 0.965 V and the search ran out at code 63. The mirror devices are low-Vt.
- The follower needs 0.74 V of gate for 250 mV at ff_hot and 0.97 V at ss_cold, 32 codes apart at unity buffer gain, which left the code range too narrow. The buffer has a gain of 5/4 about tap 0, and the 250 mV code lies between 15 and 44 at the five nominal corners. One of 40 mismatch samples at ff_hot stopped at code 13, below the planned 14.
- A 40 uA buffer tail gave a first-write error of -5.9 mV at ff_hot and a follower gate that settled in 46 ns at ss_cold. A 160 uA boost of the tail, switched on only during a search, brought the first write to -2.8 mV. The gate still settles in 24 to 34 ns, because the tap itself settles with a time constant near 7 ns from the ladder and the tap tree.
- The divider of the tap buffer now returns to tap 10 rather than tap 0, which lowers the follower gate by 20 mV at every code and puts the 250 mV code at 17 (ff_hot) to 46 (ss_cold), and 16 to 47 over 40 samples at four corners.
- With the written word line raised 0.5 ns after railb on the step bench, the joined rail peaked 110 to 180 mV above its trimmed level, against 18 to 69 mV when the word line came first. The follower sources about its write current into a rail that has no row current yet, VREG's idle charge (172 to 210 mV above its write level on about 0.6 pF) is shared onto the rail, and the switch gate's rise kicks VREG by 86 mV before the channel forms (ff_hot). The step bench now times the word line from railb, and the rail_peak row bounds the peak from the hold margin.
- Three ways of holding idle VREG near its write level were tried, all nominal. A PMOS header in the follower's drain, off outside the window, with a 1/0.15 replica holding VREG, brought idle VREG to -47 mV (ff_hot) and +7 mV (ss_cold) of its write level, but the drain's 1.3 V swing kicked the held gate by +21 mV, and a MIM from the gate to the header's gate could not cancel the kick at both corners (-7.2 and +2.5 mV). A fixed 5 pF reservoir on VREG lowered the peak to 63 mV but held the charge taken before the word line, so mid-write read +9 to +11 mV. A 2 pF reservoir switched with the array switch, with the sink halved, gave a 112 mV peak and +0.9 to +5.1 mV writes, while VREG itself stayed 240 mV above its write level. None was kept, since keeping the follower at its write level needs about its write current (a 1 mA sink gave +52 mV idle and 1.17 mA quiescent).
- The tap overshoots 8 to 14 mV at each code edge and settles with about 7 ns, from the stale charge on the newly selected tree nodes. A ladder of half the resistance (res_high_po_2p85, 16.4 uA) gave 27.2 ns at ss_cold and cost 9.8 uW, and tree gates of 3/0.15 and 3/0.35 gave 34.0 ns. Neither was kept. A one-level tap bus with a decoded select would be the next step.
- A planted fault that removed the buffer's divider capacitors left the phase margin at 81 degrees, and one that swapped the pair's inputs removed the crossover, so the loop row read "not measured" instead of failing. Neither is kept. The kept fault removes the 2 pF hold, which the first-write row catches (-27.3 mV at ff_hot).

Trim
----

- At ff_hot the first comparator (tail pfet 2/0.5) decided erratically within about 8 mV of its threshold, and its rising and falling thresholds crossed (-7.7 and +3.8 mV). Its tail current was so large that the latch regenerated before the input pair had integrated the difference. The tail is now 1/2, and the nominal thresholds at all five corners lie within one 0.5 mV step of zero. Over 10 mismatch samples the threshold spread is 1.6 mV sigma at ff_hot and 2.0 mV at ss_cold, but one ff_hot sample still shows thresholds 4.5 mV apart the wrong way round.

- The first trim bench held the whole of ctrl and ran CLK at 100 MHz through two 7.5 us searches, and took over 7 CPU minutes at one corner. ASSIST reaches the regulator only through ctrl's window gate, so the bench now holds the window low as ctrl does with ASSIST low, and runs one search.
- When a search ended at ss_cold, the source device still carried 220 uA of the replica load, and the follower's input node had to slew 200 mV on its 1 uA bias into the 2 pF integrator. VREG overshot by 262 mV and took microseconds to return. The integrator is now two capacitors, one for the search and one for idle and writes, each held by switching its far plate to VDD, so the input node returns to its idle level at once.
- A transmission gate in series with an integrator capacitor, the first way of switching them, added about 400 kohm to the 75 kohm zero resistor and cut the idle phase margin at ss_cold to 39 degrees. The capacitors' far plates are switched instead.
- Each regular transmission gate of the tap tree was about 590 kohm at ss_cold near 0.85 V, so the tap settled with a time constant near 500 ns and the search stepped nine codes past the static one (49 against 40). The tree is now built of low-Vt devices (about 27 kohm). The trim bench missed this at first, because its settling figure compared the tap with its value at the decision and not with its final value.
- The search still stopped three to five codes high (44 against a static 40 at ss_cold). At low codes the feed-forward, then on during a search, gave more than the replica load took, so the rail sat on a floor (206 mV at ss_cold, 247 mV at fs_hot) with the source device off. The follower wound its input node up to VDD on the 2 pF search integrator, and M1's few microamps of excess needed 600 to 900 ns to bring it back. The search integrator is now 0.13 pF, and a search-state run was added to the loop bench, whose old loaded state was the write window only.
- The same floor failed the trim under mismatch. Over 8 samples at tt the floor rose above 250 mV in three, and the search stopped at code 0 with TRIM_FAIL set, because the floor is set by the feed-forward mirror's ratio against the replica, open loop. The feed-forward now runs in writes only, and the loop sources the whole replica load during a search. The search then stops at the static code at all five corners, and no sample of 10 at tt fails.
- Still open: with the source device carrying the whole replica load in a search, VREG peaks 66 to 105 mV above its idle level when the search ends, and is back within 0.1 mV well before 2.5 us. A write issued at once after TRIM_BUSY falls would meet the peak. Under continuous writes the rail still creeps where the feed-forward exceeds the row current (ff_hot, and mismatch samples at tt up to +49 mV after five writes), and sags where it falls short (ss_cold, -11.6 mV at the eighth write). The tap settles within 1 mV only 25 to 42 ns after a code step, against 10 ns in the plan.

- A 4/1 latch in the comparator halved the offset at ff_hot but regenerated so slowly at ss_cold that the last decision carried into the next, with rising thresholds up to +9 mV and 10.5 mV of hysteresis. The latch is back at 2/0.5. The input pair at 16/1.5 and the reset devices at 0.84/0.3 alone take the rising threshold to 1.8 to 1.9 mV sigma over 40 samples.
- Five of 40 ff_hot samples read negative hysteresis on the comparator bench (-2.5 mV at worst). At ngspice's default truncation-error tolerance the SR latch jumped to its other state for one time point on the StrongARM's edge, out dipped to 0.11 V and recovered within 1 ns, and the first-crossing measures read that dip as a decision. The same deck gave other thresholds with more nodes saved or without the HSPICE compatibility mode, and with a 50 ps step cap every sample read +0.5 mV. The bench now runs at trtol 1 and reads 0 to +0.5 mV at ff_hot over 40 samples.
- Gear integration at the default tolerances was tried first on the comparator bench and made the glitches more frequent. Hysteresis at ff_hot reached -16 mV and the rising threshold -11.5 mV over 40 samples, so it was dropped.

Rail through the write
----------------------

- The drawn-core macro held the rail only at mid-write. The switch closed 0.25 to 0.52 ns before the written word line rose, and for that time the follower, trimmed to source the row current at 250 mV, charged a rail that drew nothing. VREG's idle charge landed on the rail as well. The rail stood 60 to 75 mV above 250 mV as the word line reached 90% of VDD, at all five corners.
- A sinking flipped voltage follower on the rail was tried first on a short bench of the regulator, the array rail and a written row at the macro's lead (tt). Its input device sat on the held gate at the follower's current density, its bias source was switched with the array switch, and its shunt went to ground. With 50 uA of bias and the input device 4 to 20 um wide, it either pulled the rail 13 to 45 mV low and drew 60 to 240 uW more, by sinking the row current that the follower sources, or it caught nothing. Its drain node had to slew from the rail up to the shunt's threshold on the bias current alone. With 200 uA and a 48 um input device it held the pulse within 6 mV of 250 mV, but it drew 118 uW more, about seven times the power headroom, because it sinks the follower's whole write current for as long as the rail waits for the word line. A feed-forward capacitor from the rail to the drain node and a clamp on that node did not make the small versions fast enough. The sink is not in the design.
- Closing the switch later costs nothing. On the same bench, a rail joined within a few tens of picoseconds of the word line's rise stayed within 25 mV, but the window is narrow: at ss_cold the rail still lagged the word line at a lead of 0 ns, while at ff_hot it overshot by 30 mV at 0.04 ns.
- A four-stage delay in the closing path with equal device lengths tracked the word line badly. Against the macro's word line the switch closed 0.09 ns late at sf_cold and 0.03 ns early at fs_hot, because the word-line path and the delay weigh the n and p devices differently. The delay's stages now take their time from long n devices with short p devices, which narrowed the spread of the lead over the five corners from 0.12 to about 0.04 ns on the short bench.
- Written rows differ. In the first macro run with the delayed switch at tt, writes of a walking one, in which two cells flip, met the word line's top with the rail 41 mV low, while checkerboard writes, in which all sixteen cells flip, peaked 16 mV high. The flipping cells' charge lifts the rail, so the lead has to suit both.
- With the delay timed from long n devices, the macro's rail still rose 39 to 49 mV above 250 mV at ss_cold and sf_cold as all sixteen cells of a checkerboard write flipped, because the rail's own capacitance and the follower's output took the flips' charge alone. A 1.5 pF MIM reservoir on the regulator side, joined to the rail by an n switch on the array switch's gate, keeps each write's level between writes and takes part of that charge: sf_cold fell from +46.9 to +39.5 mV and tt from +23.8 to +20.0 mV, with no change in the macro's power. The cold corners stay above 25 mV (open item).
- The reservoir gives each write a memory of the one before. On the margins bench at ff_hot (40 samples, outside CI, on the committed regulator) the first write after the search, in the comparator's sampling phase, read 233 to 246 mV at mid-write and the fourth, in its hold phase, 256 to 268 mV, so vssm_error ran from -16.7 to +18.2 mV, where without the reservoir it ran from +8.9 to +21.1 mV. Both ends stay inside 25 mV. Between writes the reservoir floats behind the open switch; on the step bench at ff_hot with its idle lengthened to 40 us (run outside CI) it held 267.1 mV to within 0.01 mV over the last microsecond, and the write after that idle lay 2.4 mV below the trimmed level.
- With sixteen stacks in the trim replica, the search's rail matched a write's at the same code, and since a search stops at the first code above the reference, every write landed 0 to 9 mV above it. With fifteen stacks, the search's rail sits about 3 mV above a write's, the writes land about 3 mV below to 6 mV above the reference, and the first write after the search lies 2.4 mV below it at tt (vssm_step bench, schematic).

Core layout
-----------

- The first local-interconnect pads were only as wide as their contacts, and both DRC decks flagged 112 of them, because li.5 asks for 0.08 um of li on two adjacent edges. Every landing now reaches 0.08 um towards its open side and along the bitline.
- Separate poly-contact implant boxes around the word-line and q-gate contacts stood 0.26 um apart (0.27 um minimum), and the rwl and qb poly contacts lay within 0.235 um of p+ in a tap and in the pull-up band. The implant is now one strip across the cell, and the contacts were moved clear.
- The first floorplan was 3.0 by 4.835 um (14.5 um2), because every row carried its own tap strips and the read stack sat under the q-gate contact. The taps moved to the ends of the shared rails and the read stack was turned round, which gives 2.84 by 4.13 um (11.73 um2) against the 10.9 um2 estimate.
- With ``parasitics = "rc"``, Magic put 2 to 4 kohm between the shared VSSM contact and each pull-down source, against about 100 ohm of spreading resistance by hand, and a second contact on each source changed nothing. The core is extracted with capacitance only, and the strap's 0.59 ohm a cell pitch is taken from its drawn width.

Benches
-------

- The first margins bench held the macro's array, 16 write drivers and 16 read senses, and its search alone took 400 s. It now holds the regulator, the comparator, the written row and the cells it measures, with the rest of the array folded into one rail load, and the write-cycle sources start only after the search.
- With a 5 ns step cap, the comparator output of the margins bench rang high for 2 ns at 107 mV input and stopped a search at code 14. The decision is now read just before the next rising edge of the trim clock, where the trim logic reads it.
- In one fs_hot mismatch sample of the first full CI run, the comparator decided so slowly at code 28 that its output rose between the deck's probe and the moment the script read it. The deck stopped at code 30 while the script found 28, and the run gave no value. The script now reads each decision inside the probe's own window, 2.4 to 1.4 ns before the next rising edge.
- DC sweeps of the margins with the regulator in the deck needed gmin stepping at nearly every point (110 s a sweep). The margins now come from transient ramps: a fast ramp brackets the flip and a 1.5 mV/ns ramp finds it. A 120 ns ramp had read the write margin 54 mV low at ss_cold, because a cell near its trip point takes 3.6 ns to flip.

- A ``run`` inside ``.control`` in batch mode ran the transient a second time, and measures failed on the second pass. Benches no longer call ``run`` when the deck has a ``.tran`` line.
- A line-end ``*`` is not a comment in ngspice. Device comments use ``$``.
- .param values are not visible inside ``.control``, so a ``tran`` or ``dc`` there with a parameter in braces fails. Benches hand such values over with ``.csparam``.
- The macro bench did not finish within 12 minutes. Each instance of the kit's nfet_01v8 and pfet_01v8 carries its own copies of 48 binned model cards, and ngspice's subcircuit expansion grows faster than the square of the instance count (5 s for 100 bitcells, 148 s for 400), so the 2943 devices of the macro take 150 s before the first time point and about 40 ms a time point. A step cap of 100 ps through the 5.8 us power-up trim was the rest. The cap is now 5 ns, since the trim phase has events only at trim clock edges.

- A margins sample that searched from code 0 at 0.5 ns steps took over 25 CPU minutes, and its operating points fell into gmin and source stepping, because unselected tap-tree nodes have no DC path. The bench now finds the static code from operating points and starts the search four codes below it, with a 1 Tohm shunt on every node. A sample takes 38 s at tt and about 70 s at ss_cold.
- The comparator's output settling from its operating point crossed mid-rail at 0.28 ns and read as a decision at -35.8 mV in 3 of 40 ff_hot samples. The rising threshold is sought from the second clock period.
- With a crossover far out, the unwrapped loop phase passed +180 degrees and the loop bench printed margins above 360 degrees. The phase is taken into (-360, 0] first.
- In a ``let`` inside ``.control``, ``>`` is read as an output redirect. Benches use ``gt`` and ``lt``.
- The power deck's stop condition read a node that its ``.save`` list left out, so the run never stopped, and the ``resume`` after it started the transient again. The deck saves the node.
- The power deck on 8e6a170 at tt, run twice, stopped its search at code 33 and then held TRIM_BUSY high through the pattern, so no write was taken. Its trim logic stood in IDLE with ``want`` and ``take`` still high and the trim clock gate closed, a state that no transition of the search's RTL reaches, with no gated clock edge to explain it. The same deck with its print step halved, with 0 V meters added in ctrl, or with the 5 ns cap given on the ``.tran`` line searched to code 34 as the macro bench does, so the cause lies in the integration of the routed logic over 5 ns steps and not in the logic. After the write driver's change the macro bench at ff_hot stopped its search at code 14, where the rail lay 11 mV below the reference at the decision, against a static code of 16, and its writes read up to 21 mV low. Both decks now run at a truncation tolerance of 1, as the comparator bench does since its SR latch was seen to take the other state for a time point at the default tolerance.

- The margins bench took vssm_error with its own 1.5 ns window and its own switch-to-word-line delay, and held the hold cells at the mid-write rail of the row's middle cell, the rail's lowest point. Its mean error (+3 to +6 mV) read well below the macro's nominal +10 to +23 mV, and the hold cells never saw the rail's peak. The bench now writes through ctrl and a row of the word-line driver from the idle regulator, reads the rail at the switch at the middle of the written word line, puts the write cells on the lowest rail while the word line stands above 90% of VDD and the hold cells on the highest rail while the footer is off.
- That bench then read VSSM 2 to 3 mV below the macro's matching writes, because each write-driver pull-down was a 150 ohm resistor that held the low bitline at 9 mV where the driver's 2.5 um NMOS holds it at 18 mV, so the written row drew more current from the rail. Each bitline now has a copy of the driver's pull-down.
- It also missed the comparator's hold phase. The trim clock stayed high through the writes, so the comparator's 400 fF sampling capacitor loaded the rail in every write, while the macro's trim clock runs on and its writes in the hold phase read 4 to 7 mV higher. The trim clock now falls halfway through the second write.
- The whole ctrl and word-line driver made a margins sample take 100 to 110 s. The bench now runs four writes after a 10 ns idle (mid-write repeats within 0.3 mV from the second write), passes ctrl's static inputs through bench-local latches, and drives the written and read rows with a one-row copy of the word-line driver whose edges lie within 3 ps of the whole block's. A sample takes 38 to 48 s.
- The macro bench took its sense trip from a DC sweep of a spare sense stage after the transient, and ngspice solved the whole macro at each of the sweep's 801 points. In the clean-clone CI run of .ci/run at 329e23a that sweep took 27 minutes at ss_cold, where the other corners took under a minute, and the bench 53 minutes against its 60-minute time-out. The spare stage now has its own supply, and its bitline ramps from 0 to VDD over the first half of the transient and back over the second; the trip is the mean of the two crossings, which cancels the output's lag, as on the read bitline bench. In a macro run at ss_cold (signoff sim, schematic with the extracted core) the trip read 0.76509 V against the sweep's 0.76510 V, and the bench took 24 minutes.
- The first read bitline bench stored the 1 in the read cell from the start, so its read stack's middle node sat high and the bitline dipped 30 to 62 mV against the macro's 95 mV. The macro's deepest read follows a write of 0 to 1 into that cell one cycle earlier, which leaves the middle node at 0 V, while its own column is written 0. The bench now writes the cell in the first cycle and reads it in the second. A DC sweep of the sense trip with the whole bench in the deck took 20 minutes, so the trip comes from an up-and-down ramp of a spare stage, which matches the DC trip to 0.1 mV at ff_hot.
- After the trim replica went to fifteen stacks, the trim codes at sf_cold, fs_hot and ff_hot fell by one, and in the planted pass-gate slip one sf_cold cell sat with q and qb 147 mV apart at the operating point of the write ramp at the code below the trim, under the bench's 10% of VDD. The model bench stopped with no value there, so the sign-off could not show the slip caught, although model_agreement read -20% at ff_hot. A cell near balance at the first point now counts when the written value stands at the end of the ramp, and its flip is found where q and qb cross; a cell that ends without the written value still stops the bench.

Trim logic
----------

- The trim logic lost a TRIM_REQ that arrived during a search or its settle clocks, because its state machine took a request edge only in IDLE. The Verilator testbench found 261 such requests with no search after them. A flag now keeps a request seen while stepping or settling, and when the settle ends the search returns to WAIT_OWN with the array still owned, so TRIM_BUSY stays high into the new search.
- Detailed routing of the trim logic took 301 s of a 330 s flow (21 router iterations) with a 2 um core margin. The router was held on three met3 spacing markers between pins on the right die edge (code[0], code[3], cmp) and the via stack of a VDD met4 stripe that the power grid placed on the core's right edge, 2.3 um inside the die edge. A 4 um core margin keeps the stripes clear of the pins, and routing has since ended clean in 4 iterations (about 16 s).
- The power row counted no trim logic, because the macro bench ran it as a d_cosim model, whose registers draw nothing. With the logic as the stock flow routed it, in kit cells from their extracted layout, the macro drew 1.283 mW at tt against 1.2 mW, 0.083 mW of it in the logic (signoff sim of the macro bench at tt on ffd6043, schematic with the extracted core, trapezoidal rule). Its six CLK-side registers and a clock tree of clkbuf_8 cells, to which clock tree synthesis had added a clkbuf_1 and a bufinv_16 as dummy loads, ran at 100 MHz in every cycle, and its twenty trim-side registers at 10 MHz, although the logic changes state only around a search. The CLK side now stands behind the kit's clock gate, which opens a trim clock before the search asks for the array and closes once the trim side has seen the array handed back, and all of the trim side but its two synchronisers stands behind a second gate that closes in IDLE. The flow builds each clock tree from clkbuf_2 cells, with no dummy loads and no delay buffers on the free trim clock. The logic then drew 6.8 uW and the macro 1.185 mW at tt (signoff sim on a7653b9, gear rule).
- The first gated RTL left the trim bench's d_cosim model idle for good. Verilator applies an asynchronous reset only on its edge, and RST_N is low from the start there. The old logic had taken its reset on the trim clock's edges while the reset synchroniser held it, but the gated registers start as zeros, which is IDLE, and had no clock there. The trim gate now also opens while the reset synchroniser holds the logic.
- With the routed logic in the macro and the trapezoidal rule, the search stopped at code 28 at tt, where 34 is right. Inside one 1.6 ns step with no clock edge, 6 ns after a trim clock fall, the low code bit and the state registers changed, while the same logic alone with the same inputs stepped correctly. A build with only the CLK side gated stopped at code 32 the same way. The trapezoidal runs also read the write window 40 to 70 ps longer and the regulator 11 uW higher at tt than the d_cosim macro, with nothing changing on the nets between the logic and the other blocks. The macro bench now integrates with the gear rule, which found the right code at the five corners and read the regulator at 0.4073 mW at tt against the d_cosim macro's 0.4068 mW. A corner then took about 44 minutes with six runs at once on 8 cores, and the bench's time-out is 90 minutes.

Model
-----

- A ladder fault could not move the model row. The mean write margin rises only 0.20 to 0.27 mV per mV of VSSM, so a ladder segment 100 times too long put the code law 140 mV off at the trimmed code and moved model_agreement by only 3%. The planted circuit fault is in the bitcell's write pass gate instead, which makes the margin step between the codes that the model joins.
- The model bench first started each write cell from .ic values, with its low node at 0 V rather than at its selected level. With a wide pass gate at ff_hot the release became a race, and cells flipped at some rail levels for no physical reason. The cells now start from .nodeset, so every run starts from the cell's own operating point, and the bench stops on a cell that holds no value.
