Design review
=============

The plan was read by reviewers who had only the specification and the plan, and who tried to break it by working concrete cases by hand. A second reading of the plan added five cases (R2-1 to R2-5). Every finding in the first table changed the plan before the circuits were drawn up. No requirement was eased to close one.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - fatal
     - Each written cell's low node sits between its pull-down (to VSSM) and its pass gate (to a grounded WBL), so the written row draws 0.9 mA (ss_cold) to 1.5 mA (ff_hot) out of VSSM. An NMOS follower that sources only its 60 uA bias lets VSSM collapse to about 17 mV.
     - Class-AB flipped voltage follower with a PMOS source device in the loop and a MIM reservoir.
     - vssm_error row of the margins bench with the whole written row as load; VSSM at every mid-write in the macro bench
   * - DR-2
     - serious
     - Sourcing the row current for the whole 5 ns high phase costs 0.8 to 1.0 mW, and the power row reads 1.37 to 1.57 mW.
     - Self-timed write window of about 1.5 ns at tt from a delay chain on a column-15 word-line replica.
     - power row; write_window_max_ns printed by the macro bench
   * - DR-3
     - serious
     - With the footer on, the follower's input device is in triode and its loop is off, so VSSM reaches its level only after the write.
     - The regulator works on its own node VREG, which is never grounded. The array switch joins the rail to VREG during the window, the footer grounds the rail outside it.
     - vssm_error; macro bench mid-write VSSM
   * - DR-4
     - serious
     - The input device's gate follows the rail step and kicks the ladder tap by over 100 mV, while a 1 pF tap capacitor makes each trim step settle in 140 ns.
     - The input device carries only its bias and is small. A small MIM capacitor holds the tap.
     - settle_ns and gate_settle_ns of the trim bench; gate_kick_mv of the step bench; vssm_error
   * - DR-5
     - serious
     - TRIM_BUSY rises at any point of a CLK cycle, so writes issued before the writer sees it are lost, and a write cut short leaves mixed bits.
     - BUSY rises within three trim clocks of the request, since the request is synchronised into the trim domain first. The search takes the array only after BUSY has been synchronised into the CLK domain and held for four cycles, so BUSY leads the first ignored write by at least six CLK cycles, and the write enable is latched with that ownership at the rising edge.
     - scrivet_trim.sv (own, held counter); trim_rtl's Verilator testbench checks that own rises only after four CLK cycles of synchronised BUSY and that no write latched with own low overlaps a search, with requests at about 109 times through a search, its settle clocks and idle (logic_bench)
   * - DR-6
     - serious
     - A DOUT latch transparent while CLK is high passes the precharge value in cycles with REN low and glitches in every read.
     - DOUT is captured by a strobe from the replica read column, only in cycles with REN latched. The precharge starts after the strobe.
     - macro bench cycle with REN low (its DOUT must hold); read_access row
   * - DR-7
     - serious
     - Input latches that open at the falling edge while the column-15 WWL is still high can write the next word into the old row.
     - Both windows close at least 1 ns before the falling edge at ss_cold, and the latches open only after a column-15 WWL replica is low.
     - macro bench, whose inputs change 0.3 ns after each rising edge
   * - DR-8
     - serious
     - A bench that only writes and reads rows 0 and 15 cannot see a disturbed idle cell, a stray write or the DOUT fault, and the RBL margin rests on data that nothing set.
     - Every other real cell is set by .ic (column 15's idle cells to 0, whose read driver is on and leaks most) and read back at the end. Cycles with WEN or REN low address rows that hold data.
     - macro bench (bits_failed counts DOUT and the final contents of every real cell)
   * - DR-9
     - serious
     - A comparator input pair sized for offset kicks about 18 fC into the rail when it fires.
     - Both inputs are sampled onto equal MIM capacitors through switches that open before the comparator fires.
     - vssm_error; comparator threshold bench (make mc records its spread)
   * - DR-10
     - serious
     - The model row compared a straight line through the transistors' own margins with the same transistors, and codes near the ends fell outside 0 to 63.
     - The model bench draws its own mismatch samples, fits at two codes and predicts through its own code-to-VSSM law, at codes plus and minus min(12, code, 63 - code).
     - model_agreement row of the model bench at five corners, and the planted fault bitcell_pass_gate_width, which it catches at ff_hot. A ladder segment 100 times too long moved the row by only 3%, because the mean write margin rises 0.20 to 0.27 mV per mV of VSSM, so the planted fault is a pass-gate width slip (Design failures, Model)
   * - DR-11
     - minor
     - Planted faults aimed at the mismatch rows would cost 17 to 40 minutes of CI.
     - Faults are aimed at the short benches only.
     - the layout fault (LVS, about 1 s) in signoff/core.toml; in signoff/scrivet.toml the regulator fault (step bench), the model fault (model bench, about 10 s a corner) and the logic fault (trim_rtl, about 10 s)
   * - DR-12
     - serious
     - The vssm_error row did not run at ff_hot, where the row current is largest.
     - The three mismatch rows run at ss_cold, sf_cold, fs_hot and ff_hot.
     - locked rows
   * - R2-1
     - serious
     - A write after an idle period sees a 1.27 mA step. A reservoir alone would need about 240 pF, and the loop cannot turn the source device on within 0.75 ns. A large reservoir would also let the loop see only the mean current, while the code was trimmed at the steady row current.
     - The write window switched in a feed-forward source current matched to the replica row, so the loop supplied only the remainder. RV-1 replaced this with a trimmed follower whose held gate needs no loop action at the step. VSSM is measured at a first write after idle and in continuous writes.
     - own rows vssm_first_write and vssm_continuous_write on the step bench (a search, 2.5 us idle, then a write every cycle); vssm_error; macro bench mid-write VSSM of every write
   * - R2-2
     - serious
     - The comparator watched VREG, ahead of the array switch, so the switch drop (15 mV at 1.5 mA) was never trimmed out.
     - The comparator's input is wired to the array rail itself. The switch is on during a search, so the trim includes its drop.
     - top/scrivet.spice; the trim and margins benches wire the comparator the same way; vssm_error measured on the rail at the cells
   * - R2-3
     - serious
     - A read-bitline margin taken at DOUT time is measured after the precharge has restored the bitline.
     - The margin is the lowest RBL above the sense trip between the read word line rising and the strobe falling, over every read that must stay high.
     - rbl_margin_mv of the macro bench, with its tests
   * - R2-4
     - serious
     - A write made just after TRIM_BUSY falls can be dropped, because the CLK-domain ownership falls one cycle later than the pin.
     - TRIM_BUSY is the OR of the pending search and the CLK-domain ownership itself, so a low pin means writes are taken. Writes must stop before TRIM_REQ and resume once the pin is low.
     - scrivet_trim.sv; trim_rtl's Verilator testbench checks on every trace that BUSY low implies own low (logic_bench)
   * - R2-5
     - serious
     - A search with ASSIST low would short VREG to ground through the switch and the footer, end at code 63 and set TRIM_FAIL.
     - ASSIST gates the write window's switch only. A search always turns the footer off and the switch and replica load on.
     - trim bench, which searches with the write window held low as ctrl holds it with ASSIST low; own row trim_window_low

Review of the first cut
-----------------------

The first cut met its function but not its VSSM error or power, and a second review worked concrete cases through its circuits and benches (RV-1 to RV-12). Each finding below has its fix and the run or test that covers it. Figures are from schematic simulation unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV-1
     - fatal
     - The write-time VSSM was set open loop by a feed-forward current from one small level diode, whose threshold spread moves it 14 to 18% a sigma. At 2.5 sigma the feed-forward exceeded the row current, and VREG ratcheted up to +107 mV at ff_hot after five writes. The source device carried 13 to 16 uA in a write and 1.93 mA in a search, so trim and write did not share an operating point.
     - The row current now comes from a low-Vt follower (100/0.15, drain at VDD, source on VREG), the device that the search trims under the replica load. Its gate is the tap, carried by a buffer with a gain of 5/4 onto a 2 pF hold. The feed-forward, mirror, integrators and 30 pF reservoir are gone. The word-line enable waits for the regulator's railb, the footer gate, so the switch joins the rail to VREG two stages before the written word line rises, and the write drivers lead the word line. Idle VREG still sits 177 to 219 mV above its write level after three attempts (listed as open), and the rail_peak row bounds the rail's rise as the switch closes.
     - vssm_error over 40 samples at each of ss_cold, sf_cold, fs_hot and ff_hot (margins bench); vssm_first_write, vssm_continuous_write, vssm_idle_write and rail_peak (step bench, word line 0.5 ns after railb); macro_mid_write_vssm, the macro's mid-write rail in every write against the reference (+16 to +22 mV at five corners, nominal)
   * - RV-2
     - serious
     - After a search VREG peaked 66 to 105 mV above its level for up to 2.5 us, and no bench wrote in that time.
     - The trim logic holds TRIM_BUSY for two trim clocks after the search stops (SETTLE state).
     - vssm_first_write, a write in the first CLK cycle after TRIM_BUSY falls (step bench)
   * - RV-3
     - serious
     - Power was 1.38 mW at tt against 1.2 mW, with 0.57 mW not accounted for.
     - 0 V meters on seven supply branches of the macro, printed as power_<branch>_mw. Pull-down and pass gate at 0.84/0.3 (row current about 40% lower), the write window ended by a replica cell written in column 15, and no replica load outside a search.
     - power row and the power_* figures of the macro bench, with their tests in tests/test_macro.py. With ctrl's kit cells extracted (RV-4) power is 1.41 mW, and a 100 um switch with a 20 uA buffer tail brings it to 1.33 mW at tt. ctrl's input latches, now clocked inverters sharing one gate pair, and smaller precharge, enable and driver devices bring it to 1.18 mW (met)
   * - RV-4
     - serious
     - The kit's standard cells were simulated from SPICE with no junctions or wiring, so self-timed intervals were optimistic.
     - Every kit cell is listed with parasitics = "c". ctrl is included by the macro bench rather than listed, so its cells are extracted too. The trim level's extracted inverters stalled the transient under KLU, whose refactoring kept stale pivots, and the macro bench now sets pivrel=1.
     - the macro bench at five corners with every kit cell extracted; the trim bench at five corners (trim_startup, trim_window_low)
   * - RV-5
     - serious
     - Long control, data and address nets carried no wire, and VSSM was one node with no resistance.
     - Plain R and C wire on the control, data and address lines and on every real word line. VSSM is a strap of 16 segments on each real row, joined at both ends to vertical straps that meet the switch at row 0, where the comparator senses.
     - vssm_row15_drop_mv of the macro bench; margins, step and loop benches on the same rail model. The array's wires, straps and bitlines take the drawn cell's pitch and the extracted core's loads (1.08 fF of write bitline, 1.15 fF of write word line and 1.2 fF of strap a cell)
   * - RV-6
     - minor
     - Wire loads were drawn as kit MIM capacitors.
     - Plain capacitors marked as wire.
     - blocks/wl_driver.spice and blocks/ctrl.spice as simulated by the macro bench
   * - RV-7
     - serious
     - The walking one covered four words, column 15's idle cells in rows 1 and 3 held 1, and core rows 1 to 3 were never written or read through the ports.
     - The one walks through all 16 bits, every idle cell of column 15 holds 0, and rows 1 to 3 are written and read through the ports.
     - test_pattern_covers_the_specified_cases in tests/test_macro.py; bits_failed of the macro bench
   * - RV-8
     - serious
     - The margins bench wrote five times from an operating point, and the step and loop benches tied the pass gates to ground without a bitline.
     - The margins bench runs from the search into 24 writes and takes its figures once the pre-write VREG moves less than 0.5 mV between writes (at least 16). All three benches carry one bitline load (150 ohm and 16 fF a line).
     - tests/test_margins.py (settling and the 16-write floor); margins bench
   * - RV-9
     - serious
     - The offset figure averaged the rising and falling thresholds although the search approaches from below, hysteresis was unbounded, and sigma rested on 10 samples.
     - Input pair 16/1.5 and reset devices 0.84/0.3 (rising threshold sigma 1.8 to 1.9 mV over 40 samples, against 4.1 mV at ff_hot before). Own rows on the rising threshold and on hysteresis, each over 40 samples.
     - comparator_rising_threshold and comparator_hysteresis (comparator bench at trtol 1, 40 samples at ss_cold and ff_hot in CI, and at sf_cold and fs_hot by signoff sim). The earlier miss at ff_hot was the bench's step control, and a 50 ps step cap over the same 40 samples reads +0.5 mV in every one
   * - RV-10
     - serious
     - The tap settled in 25 to 42 ns against 10 ns planned.
     - The tap buffer of RV-1, with a 160 uA tail boost during a search only.
     - tap_settle (step bench at ss_cold), unmet after three attempts (best 27.2 ns with a ladder of half the resistance, not kept for power) and listed
   * - RV-11
     - serious
     - Phase margin was taken only in DC states, where the write loop never engages.
     - The loop bench probes the buffer loop idle, in a search and at its write operating point, and over 40 samples at ss_cold.
     - fvf_phase_margin at five corners; fvf_phase_margin_samples at ss_cold
   * - RV-12
     - minor
     - The regulator was written from a parameter table.
     - blocks/vssm_gen.spice is hand-written with a reason beside each device. Only the ladder and tap tree stay generated, in blocks/vssm_ladder.spice with blocks/gen/vssm_ladder.py.
     - the vssm_ladder cell in signoff/scrivet.toml, whose generator rewrites it unchanged; every bench that holds the regulator

Review of the drawn core
------------------------

The drawn-core macro was read with one macro run at tt that also saved VREG, the follower's gate and the switch gate, and the plan's revision after it was read by a reviewer who had only the specification and the plan (RV3-1 to RV3-4, R3-1 to R3-5). The figures below are from the clean-clone CI run of .ci/run at 6120b6c (schematic, with the extracted core in the macro and read bitline benches) unless the row names another run. Two of its rows, write_rail_span and vreg_idle_level, stay open after three recorded attempts and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV3-1
     - serious
     - VREG idles about 200 mV above its write level, and the switch closes 0.3 ns before the word line, so the follower charges an unloaded rail to 46 to 68 mV above 250 mV as the word line rises. Mid-write samples the tail of its settling.
     - The switch now closes through a delay timed to the word line's rise, taken from long n devices so that it tracks the word-line path over the corners, and a 1.5 pF reservoir joins the rail with the switch and holds each write's level in between. The sinking follower was built on the regulator bench and not kept, because it drew 118 uW more, about ten times the 12 uW that the power row leaves (Design failures, Rail through the write).
     - Own macro rows write_rail_span (-13.5 to +39.5 mV over the five corners; +34.4 at ss_cold and +39.5 at sf_cold are outside 25 mV) and vreg_idle_level (201 to 263 mV), both open in signoff/pending after three attempts, and macro_mid_write_vssm (+11.2 to +18.4 mV, met)
   * - RV3-2
     - serious
     - vssm_error is taken on the margins bench with a 1.5 ns window and its own switch timing, while the macro reads higher at nominal devices.
     - The margins bench writes through ctrl and a row of the word-line driver from the idle regulator, with the trim clock's hold phase, and reads the rail at the switch at mid-write as the macro does.
     - vssm_error over 40 samples at four corners (-16.7 to +20.8 mV, met). The macro's pattern holds a checkerboard in the comparator's hold phase, the bench's worst write. At nominal devices the bench's vssm_error lies within 1.8 mV of the macro's macro_mid_write_vssm at each of the five corners (+10.4 against +11.2 mV at tt, +11.4 against +13.2 at ss_cold, +16.6 against +18.4 at sf_cold, +13.5 against +14.6 at fs_hot, +13.8 against +13.6 at ff_hot), against the 3 mV the finding asks; the bench's figures from signoff sim signoff/scrivet.toml margins --corner C --samples 0 at each corner on a clean clone of 6120b6c, schematic
   * - RV3-3
     - serious
     - The hold cells sit at the lowest mid-write rail, while unselected rows see its peak.
     - The hold cells sit on the highest rail at the switch or at the row's middle cell while the footer is off, and the write cells on the lowest rail while the word line stands above 90% of VDD.
     - hold_margin over 40 samples at four corners (least 456 mV at ss_cold, met)
   * - RV3-4
     - minor
     - The must-stay-high read bitline is judged on one nominal run, while the leaking read driver's current is exponential in its threshold and in the rail's peak.
     - A read bitline bench with ctrl, the extracted core's column and the live rail, over 40 fixed seeds at ff_hot.
     - Own row read_bitline_sampled (least 582 mV, mean 605, sigma 8.8, met)
   * - R3-1
     - serious
     - A class-AB follower loaded by its reservoir has two poles, and its phase margin works out at 5 to 22 degrees.
     - No follower loop was added, and the follower on VREG runs open loop. The tap buffer's loop is shown in a search, idle with the switch open, with the switch closed on an unloaded rail and at the full row current.
     - fvf_phase_margin and fvf_phase_margin_samples (84.5 to 88.9 deg over the five corners and four states, least 85.7 deg over 40 samples at ss_cold, met)
   * - R3-2
     - fatal
     - A class-AB follower carrying the whole row current at about 50 uA of bias needs a 20 to 60 pF reservoir to hold the pulse within 25 mV.
     - The trimmed follower keeps sourcing the row current, as built.
     - power (1.188 mW at tt, met with 12 uW to spare); write_rail_span
   * - R3-3
     - fatal
     - Holding VREG at its write level between writes makes the follower conduct the row current all the time (about 2.2 mW).
     - Struck from the plan.
     - power; vreg_idle_level open after three attempts
   * - R3-4
     - serious
     - The plan had the comparator read VREG, leaving the switch's drop outside the trim.
     - The comparator senses the rail behind the switch, as built.
     - vssm_error at the macro's timing (margins bench); vssm_row15_drop_mv of the macro bench
   * - R3-5
     - serious
     - Summed as written, the low side of the VSSM error reaches about -32 mV at ff_hot, and the search's step is one-sided.
     - The error is judged as a signed window, and the step is centred by the trim replica: fifteen stacks for the sixteen cells of a row put the search's rail about 3 mV above the write's, so a write lands about 3 mV below to 6 mV above the reference instead of 0 to 9 mV above it.
     - vssm_error over 40 samples at four corners (-16.7 to +20.8 mV, met); vssm_first_write (-2.9 to -1.6 mV), vssm_continuous_write (-2.1 to +0.8 mV) and vssm_idle_write (-2.7 to +0.1 mV) on the step bench over the five corners

Review of the held-rail landing
-------------------------------

The held-rail landing was read from a clean-clone CI run's waveforms at five corners and from the model's fit and plots, and the plan's revision for the window sink and an assist-off mode was then read by one reviewer (RV4-1 to RV4-4, R4-1 to R4-5). The first row below is built; the second is the power fault found at a finer time step.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - RV4-4
     - serious
     - Power counted no trim logic, which ran as d_cosim.
     - Routed logic in kit cells in the macro; clock gates hold both domains still between searches.
     - power and power_fine_step (1.153 mW at tt at a 62.5 ps step, signoff sim of the power deck on 0a3c198), logic_netlist_current, trim_rtl
   * - Power step
     - minor
     - At a 62.5 ps step the power row's pattern drew 1.203 mW, where the 5 ns step read 1.192.
     - Power deck at 62.5 ps; write driver pull-down 0.84 um; replica stacks end in its copies.
     - power_fine_step, power, vssm_step rows

The other findings belong to the window sink and the assist-off mode, which are not built. write_rail_span and rail_sink in signoff/pending stand for RV4-1 and R4-1 to R4-3, and step_bench_flips for RV4-2. RV4-3, R4-4 and R4-5 come with the assist-off mode, which goes beyond the specification.
