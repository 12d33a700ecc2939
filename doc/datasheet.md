<!-- Written by doc/gen/datasheet.py (make datasheet) from the clean-clone CI run of .ci/run at commit 51968f4. Edit the generator, not this file. -->

# Scrivet datasheet

Scrivet is a 16-word by 16-bit two-port SRAM hard macro in SKY130 (sky130A, 1.8 V devices). In every 100 MHz cycle it writes one row through the 6T write port of an 8T cell and reads another row through a two-transistor read stack, from 1.60 to 1.98 V and -20 to 85 C. During a write the cell ground rail VSSM of the whole array is raised to a trimmed 250 mV, which weakens the written cells against the write drivers. The technique follows "A Stable 2-Port SRAM Cell Design Against Simultaneously Read/Write-Disturbed Accesses" (IEEE Journal of Solid-State Circuits, vol. 43, no. 9, 2008), Section II.

A regulator holds VSSM at the level of a 6-bit code, and a trim search finds the code at power-up and on request. The search steps the code up from zero on the trim clock until a comparator sees VSSM above VREF_VSSM.

Every figure below comes from the clean-clone CI run of .ci/run at commit 51968f4. The run simulated every block in ngspice from its schematic, the 4 by 4 core and every kit standard cell from their extracted layout (capacitance only), and the trim search through d_cosim. The source column says which netlist made each figure. The failure probabilities come from the model in model/, fitted in the same run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock. A cycle starts at its rising edge |
| WEN, WADDR[3:0], DIN[15:0] | in | Write enable, row and data, set up before the rising edge |
| REN, RADDR[3:0] | in | Read enable and row. RADDR must differ from WADDR when both enables are high |
| DOUT[15:0] | out | Read data, held until the next read's strobe |
| ASSIST | in | High raises VSSM during writes. Low keeps the footer on |
| TRIM_CLK | in | 10 MHz trim clock |
| RST_N | in | Asynchronous reset. Its release starts the power-up trim |
| TRIM_REQ | in | A rising edge requests a new trim search |
| TRIM_CODE[5:0] | out | Ladder code in use |
| TRIM_BUSY | out | Search pending or running. Writes are ignored while it is high |
| TRIM_FAIL | out | The comparator flipped at code 0 or never flipped up to code 63 |
| VREF_LADDER | in | 1.20 V reference for the code ladder |
| VREF_VSSM | in | 250 mV reference for the comparator |
| VDD, VSS | supply | 1.60 to 1.98 V. VSS is true ground for the read stacks and the periphery |

## Cycle

The write and read windows are self-timed from the rising edge of CLK and close at least 1 ns before its falling edge. The input latches open on the falling edge. A write and a read of the same row in one cycle are not allowed.

```
CLK        __/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\____________________/‾‾‾
inputs     ==X=== held ============================X=== next
WWL[w]     ____/‾‾‾‾‾‾‾\___________________________________   write window, ended by the replica cell
VSSM       ____/‾‾‾‾‾‾‾\___________________________________   250 mV while the array switch is closed
RWL[r]     ____/‾‾‾‾‾‾‾‾‾\_________________________________   read window, ended by the strobe
strobe     ____________/‾\_________________________________
DOUT       =============X==================================   valid at the access time after CLK
```

TRIM_REQ must stay high, and then low, for at least one trim clock period. TRIM_BUSY rises within three trim clocks of its rising edge. The search takes the array only after BUSY has been synchronised into the CLK domain and held for four CLK cycles, so BUSY leads the first ignored write by at least six CLK cycles, and a write is either whole or ignored. BUSY falls two trim clocks after the search stops, once the rail has settled at the new code, and writes are taken as soon as it is low. A request that arrives during a search is kept, and its search follows with BUSY held high.

## Conditions

| Corner | Process | VDD (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical |
| ss_cold | ss | 1.60 | -20 | high |
| sf_cold | sf | 1.60 | -20 | typical |
| fs_hot | fs | 1.60 | 85 | typical |
| ff_hot | ff | 1.98 | 85 | low |

## Results

Mismatch rows give the least or greatest of their fixed-seed samples, whichever the limit bounds. The run's verdict was SIGNOFF OPEN.

| Row | tt | ss_cold | sf_cold | fs_hot | ff_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Whole macro at tt: checkerboard, inverse and walking one written while another row is read (bits) | 0 |  |  |  |  | at most 0 bits | schematic, extracted core and kit cells | met |
| Simultaneous write and read at 100 MHz, every pattern bit correct (bits) | 0 | 0 | 0 | 0 | 0 | at most 0 bits | schematic, extracted core and kit cells | met |
| Read access, clock to data out (ns) | 1.28 | 2.09 | 1.77 | 1.64 | 0.972 | at most 4.00 ns | schematic, extracted core and kit cells | met |
| Read bitline that must stay high, above the sense trip at data-out time, assist on (mV) |  |  |  |  | 598 | at least 300 mV | schematic, extracted core and kit cells | met |
| Power at 100 MHz, checkerboard write with read (mW) | 1.18 |  |  |  |  | at most 1.20 mW | schematic, extracted core and kit cells | met |
| Array leakage (uA) |  |  |  |  | 0.0134 | at most 2.00 uA (stretch) | schematic | stretch, gates nothing |
| Bitline write margin after trim, least of 40 samples (mV) |  | 671 least of 40 | 762 least of 40 | 626 least of 40 | 958 least of 40 | at least 200 mV | schematic | met |
| Unselected-cell hold margin with VSSM raised, least of 40 samples (mV) |  | 491 least of 40 | 552 least of 40 | 495 least of 40 | 684 least of 40 | at least 120 mV | schematic | met |
| VSSM mid-write after trim, less 250 mV, comparator offset included (mV) |  | -4.55 to 11.4 (40) | -3.64 to 10.8 (40) | -5.14 to 12.9 (40) | -5.63 to 11.4 (40) | -25.0 to 25.0 mV | schematic | met |
| Phase margin of the VSSM follower loop, VSSM loaded by the array (deg) | 87.4 | 86.3 | 84.6 | 86.8 | 85.8 | at least 45.0 deg | schematic | met |
| Power-up trim done after reset release, at most 63 steps on the 10 MHz trim clock (us) | 3.95 | 5.15 | 4.05 | 4.15 | 2.35 | at most 7.00 us | schematic | met |
| Model mean write margin at the trimmed code, fitted at two other codes, against the mean of the same mismatch samples on transistors (%) | -0.0674 | 0.157 | 0.0531 | 0.102 | -0.0246 | -10.0 to 10.0 % | model against schematic | met |
| Self-checking bench of the trim logic against its reference model (checks) | 0 |  |  |  |  | at most 0 checks | RTL in Verilator | met |
| Unknown outputs after reset in Icarus (bits) | 0 |  |  |  |  | at most 0 bits | RTL in Icarus | met |
| Violations after detailed routing in the stock flow (markers) | 0 |  |  |  |  | at most 0 markers | stock flow, sky130hd | met |
| Worst setup slack at the slow and fast corners, 5 percent derate (ns) | 4.28 |  |  |  |  | at least 0 ns | stock flow, sky130hd | met |
| Worst hold slack at the slow and fast corners, 5 percent derate (ns) | 0.12 |  |  |  |  | at least 0 ns | stock flow, sky130hd | met |
| Mid-write VSSM at the switch in every write of the macro pattern, less the VSSM reference, the largest either way (mV) | 20.6 | 10.2 | 15.8 | 22.5 | 21.3 | -25.0 to 25.0 mV | schematic, extracted core and kit cells | met |
| Power-up search with the write window held low, as ctrl holds it with ASSIST low, ends without TRIM_FAIL (flags) | 0 | 0 | 0 | 0 | 0 | at most 0 flags | schematic | met |
| Mid-write VSSM at the middle cell of row 15 in the first write after TRIM_BUSY falls, less the static trimmed level at the switch (mV) | 0.834 | 0.837 | 0.621 | 3.08 | 0.133 | -7.00 to 7.00 mV | schematic | met |
| Mid-write VSSM at the middle cell of row 15 in the sixteenth write in a row, less the static trimmed level at the switch (mV) | 1.50 | 1.47 | 1.25 | 3.95 | 0.856 | -7.00 to 7.00 mV | schematic | met |
| Code at which a search that steps at the trim clock stops, less the static code for 250 mV under the same load (codes) | 0 | 0 | 0 | 0 | 0 | 0 to 0 codes | schematic | met |
| Mid-write VSSM at the middle cell of row 15 in a write after 2.5 us idle, less the static trimmed level at the switch (mV) | 0.877 | 0.92 | 0.659 | 3.14 | 0.145 | -7.00 to 7.00 mV | schematic | met |
| Highest VSSM at the switch from the window opening to the end of the first write, with the word line 0.5 ns after railb, less the static trimmed level (mV) | 91.5 | 36.0 | 64.0 | 57.1 | 114 | at most 300 mV | schematic | met |
| Time after a code step in a search until the follower gate stays within 1 mV of its level at the decision (ns) |  | 34.7 |  |  |  | at most 10.0 ns | schematic | unmet (pending) |
| Comparator threshold for VSSM rising toward the reference, as the search approaches it, less the reference (mV) |  | -4.50 to 4.00 (40) |  |  | -5.00 to 5.00 (40) | -7.00 to 7.00 mV | schematic | met |
| Comparator rising threshold less its falling threshold (mV) |  | 0.499 to 1.00 (40) |  |  | -0.0002 to 0.5 (40) | -0.5 to 2.00 mV | schematic | met |
| Least phase margin of the tap buffer loop idle, in a search and in a write, over 40 samples (deg) |  | 85.7 least of 40 |  |  |  | at least 45.0 deg | schematic | met |

The drawn core has its own configuration (verdict SIGNOFF PASS):

| Row | tt | ss_cold | sf_cold | fs_hot | ff_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Extracted 4 by 4 core written with a checkerboard and its inverse under the assist, and read back, every bit correct (bits) | 0 | 0 | 0 | 0 | 0 | at most 0 bits | extracted layout | met |

## Power

Power at tt is 1.184 mW over the checkerboard cycles, from the macro bench's supply meters:

| Branch | mW |
|---|---|
| VSSM regulator and comparator | 0.396 |
| ctrl (latches, write window, strobe, replicas) | 0.320 |
| Write drivers and write bitlines | 0.211 |
| Read senses and read bitlines | 0.140 |
| Word-line drivers | 0.098 |
| Array | 0.017 |
| Trim level bridges | 0.002 |
| Total | 1.184 |

The trim logic, placed and routed on sky130hd, adds 119.0 uW by the flow's own power report (cell area 1501 um2, setup slack 4.28 ns, hold slack 0.12 ns, 0 routing violations). The macro bench runs the logic as a d_cosim model, so its meters do not hold this power.

## Failure probability

The model fits the mean and sigma of write margin and hold margin against VSSM at each corner, from ten fixed-seed samples a set at two codes, and reads VSSM from its own code law. The VSSM error adds the comparator's offset over its 40 samples and an estimate of its sampling noise from a .noise run, since ngspice has no periodic noise analysis. A write fails where its margin falls below zero, and an unselected cell flips where its hold margin does. The table gives, at the trimmed code, the mean write margin on transistors, how far the model's prediction lies from it, and each failure's distance in sigma with the log10 of its probability per bit. Every margin lies 47 sigma or more above zero, far beyond what ten samples can show, so the probabilities say only that the Gaussian tails leave no failure at any count of bits. The mismatch rows above bound the least of 40 samples. The plots come from make model (model/params.json), which fits the same bench at the five corners and at 1.60 and 1.98 V at tt.

| Corner | Trimmed code | VSSM (mV) | Mean write margin (mV) | Model less transistors (%) | Write failure (sigma) | log10 write failures per bit | Hold failure (sigma) | log10 unselected flips per bit |
|---|---|---|---|---|---|---|---|---|
| tt | 34 | 251.0 | 860 | -0.07 (fit 0.05) | 62.5 | -850 | 101.5 | -2239 |
| ss_cold | 46 | 251.9 | 718 | +0.16 (fit 0.05) | 53.0 | -612 | 51.5 | -577 |
| sf_cold | 35 | 254.1 | 812 | +0.05 (fit 0.01) | 60.6 | -800 | 59.9 | -781 |
| fs_hot | 36 | 254.9 | 672 | +0.10 (fit 0.05) | 47.4 | -490 | 63.3 | -872 |
| ff_hot | 18 | 254.9 | 1010 | -0.02 (fit 0.02) | 70.5 | -1082 | 108.5 | -2558 |

![Write margin against VSSM](model_write_margin.png)

![Failure probability per bit against VSSM](model_failure.png)

![VSSM against code](model_vssm_code.png)

## Read access against supply

![Read access against supply](datasheet_access.png)

## Drawn core

![Drawn core](core4x4.png)

## Open items

- scrivet:spec:tap_settle: 34.7 ns at ss_cold against 10 ns (step bench, schematic, 28.3 to 34.8 ns over the five corners), after three recorded attempts. Attempt 1: buffer tail 40 uA with an L 1 pair, 46 ns. Attempt 2: L 0.5 pair and a 160 uA tail boost in a search, 34.2 ns. Attempt 3: a ladder of half the resistance, 27.2 ns (best figure) for 9.8 uW more, not kept for power, and wider tree gates, 34.0 ns. The tap overshoots 8 to 14 mV at each code edge and settles with about 7 ns from the stale charge on the newly selected tree nodes; a one-level tap bus with a decoded select is the next step. The search still stops at the static code at every corner (search_code_error 0)
- vreg_idle_level: idle VREG sits 177 to 219 mV above its write level (step bench, five corners, CI run), after three recorded attempts (drain header with an idle replica: idle -47 to +7 mV but a +21 mV gate kick; fixed 5 pF reservoir: writes +9 to +11 mV; reservoir switched with the array switch: peak 112 mV, VREG still 240 mV high). The rail's peak as the switch closes is held by the rail_peak row (36 to 114 mV against 300 mV in the CI run) and by the word line trailing the switch by two stages; the macro's mid-write rail reads +16 to +22 mV against the VSSM reference at the five corners, nominal (own row macro_mid_write_vssm, met), which leaves little of the 25 mV for mismatch
- write_rail_span: the rail's largest departure from 250 mV while a written word line is high is not measured yet; the macro's mid-write rail reads +10.2 to +22.5 mV (macro_mid_write_vssm, CI run at d98df6d)
- rail_sink: the sinking flipped voltage follower on the rail during writes is not built yet
- rail_loops_phase_margin: phase margin of every loop on the rail idle, at full row current, with the switch open and in a search is not shown yet; fvf_loop covers the tap buffer loop only
- vssm_error_macro_timing: vssm_error is taken at the margins bench's own write timing, not the macro's, and the search's one-sided step is not centred yet
- hold_margin_rail_peak: the hold margin is taken with the hold cells at the lowest mid-write rail, not at the rail's peak
- read_bitline_sampled: the must-stay-high read bitline is judged on one nominal macro run; the 40-sample bench at ff_hot is not built yet
