<!-- Written by doc/gen/datasheet.py (make datasheet) from the clean-clone CI run of .ci/run at 6120b6c. Edit the generator, not this file. -->

# Scrivet datasheet

Scrivet is a 16-word by 16-bit two-port SRAM hard macro in SKY130 (sky130A, 1.8 V devices). In every 100 MHz cycle it writes one row through the 6T write port of an 8T cell and reads another row through a two-transistor read stack, from 1.60 to 1.98 V and -20 to 85 C. During a write the cell ground rail VSSM of the whole array is raised to a trimmed 250 mV, which weakens the written cells against the write drivers. The technique follows "A Stable 2-Port SRAM Cell Design Against Simultaneously Read/Write-Disturbed Accesses" (IEEE Journal of Solid-State Circuits, vol. 43, no. 9, 2008), Section II.

A regulator holds VSSM at the level of a 6-bit code, and a trim search finds the code at power-up and on request. The search steps the code up from zero on the trim clock until a comparator sees VSSM above VREF_VSSM.

Every figure below comes from the clean-clone CI run of .ci/run at 6120b6c. The run simulated every block in ngspice from its schematic, the 4 by 4 core and every kit standard cell from their extracted layout (capacitance only), and the trim search through d_cosim. The source column says which netlist made each figure. The failure probabilities come from the model in model/, fitted in the same run.

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | 100 MHz clock. A cycle starts at its rising edge |
| WEN, WADDR[3:0], DIN[15:0] | in | Write enable, row and data, set up before the rising edge and held after it |
| REN, RADDR[3:0] | in | Read enable and row, set up before the rising edge and held after it. RADDR must differ from WADDR when both enables are high |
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

The write and read windows are self-timed from the rising edge of CLK and close at least 1 ns before its falling edge. The input latches open on the falling edge. They close shortly after the rising edge, so every input (WEN, REN, WADDR, RADDR, DIN) must be held after it. The macro bench changes the inputs 0.3 ns after the rising edge of CLK, and a shorter hold is not characterised. A write and a read of the same row in one cycle are not allowed.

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
| Read access, clock to data out (ns) | 1.27 | 2.08 | 1.76 | 1.63 | 0.972 | at most 4.00 ns | schematic, extracted core and kit cells | met |
| Read bitline that must stay high, above the sense trip at data-out time, assist on (mV) |  |  |  |  | 598 | at least 300 mV | schematic, extracted core and kit cells | met |
| Power at 100 MHz, checkerboard write with read (mW) | 1.19 |  |  |  |  | at most 1.20 mW | schematic, extracted core and kit cells | met |
| Array leakage (uA) |  |  |  |  | 0.0134 | at most 2.00 uA (stretch) | schematic | stretch, gates nothing |
| Bitline write margin after trim, least of 40 samples (mV) |  | 683 least of 40 | 776 least of 40 | 631 least of 40 | 969 least of 40 | at least 200 mV | schematic, extracted kit cells | met |
| Unselected-cell hold margin with VSSM raised, least of 40 samples (mV) |  | 456 least of 40 | 519 least of 40 | 479 least of 40 | 679 least of 40 | at least 120 mV | schematic, extracted kit cells | met |
| VSSM mid-write after trim, less 250 mV, comparator offset included (mV) |  | 8.34 to 17.4 (40) | 8.86 to 20.8 (40) | -10.8 to 16.3 (40) | -16.7 to 18.2 (40) | -25.0 to 25.0 mV | schematic, extracted kit cells | met |
| Phase margin of the VSSM follower loop, VSSM loaded by the array (deg) | 87.4 | 86.3 | 84.5 | 86.7 | 85.7 | at least 45.0 deg | schematic | met |
| Power-up trim done after reset release, at most 63 steps on the 10 MHz trim clock (us) | 3.95 | 5.15 | 3.95 | 4.05 | 2.25 | at most 7.00 us | schematic, extracted kit cells | met |
| Model mean write margin at the trimmed code, fitted at two other codes, against the mean of the same mismatch samples on transistors (%) | 0.0341 | 0.0752 | 0.0381 | 0.128 | 0.0355 | -10.0 to 10.0 % | model against schematic | met |
| Self-checking bench of the trim logic against its reference model (checks) | 0 |  |  |  |  | at most 0 checks | RTL in Verilator | met |
| Unknown outputs after reset in Icarus (bits) | 0 |  |  |  |  | at most 0 bits | RTL in Icarus | met |
| Violations after detailed routing in the stock flow (markers) | 0 |  |  |  |  | at most 0 markers | stock flow, sky130hd | met |
| Worst setup slack at the slow and fast corners, 5 percent derate (ns) | 4.28 |  |  |  |  | at least 0 ns | stock flow, sky130hd | met |
| Worst hold slack at the slow and fast corners, 5 percent derate (ns) | 0.12 |  |  |  |  | at least 0 ns | stock flow, sky130hd | met |
| Mid-write VSSM at the switch in every write of the macro pattern, less the VSSM reference, the largest either way (mV) | 11.2 | 13.2 | 18.4 | 14.6 | 13.6 | -25.0 to 25.0 mV | schematic, extracted core and kit cells | met |
| VSSM at the switch less the VSSM reference while a written word line stands above 90% of VDD, the largest either way over every write of the macro pattern (mV) | 19.9 | 34.4 | 39.5 | 20.5 | 19.6 | -25.0 to 25.0 mV | schematic, extracted core and kit cells | unmet (pending) |
| VREG as the array switch gate passes 10% of VDD, less VSSM at the same write's mid-point, the largest either way (mV) | 231 | 201 | 210 | 247 | 263 | -25.0 to 25.0 mV | schematic, extracted core and kit cells | unmet (pending) |
| Power-up search with the write window held low, as ctrl holds it with ASSIST low, ends without TRIM_FAIL (flags) | 0 | 0 | 0 | 0 | 0 | at most 0 flags | schematic, extracted kit cells | met |
| Mid-write VSSM at the middle cell of row 15 in the first write after TRIM_BUSY falls, less the static trimmed level at the switch (mV) | -2.43 | -2.52 | -2.24 | -1.57 | -2.94 | -7.00 to 7.00 mV | schematic | met |
| Mid-write VSSM at the middle cell of row 15 in the sixteenth write in a row, less the static trimmed level at the switch (mV) | -1.41 | 0.0246 | -0.865 | 0.775 | -2.07 | -7.00 to 7.00 mV | schematic | met |
| Code at which a search that steps at the trim clock stops, less the static code for 250 mV under the same load (codes) | 0 | 0 | 0 | 0 | 0 | 0 to 0 codes | schematic | met |
| Mid-write VSSM at the middle cell of row 15 in a write after 2.5 us idle, less the static trimmed level at the switch (mV) | -1.98 | -0.394 | -1.35 | 0.0888 | -2.74 | -7.00 to 7.00 mV | schematic | met |
| Highest VSSM at the switch from the window opening to the end of the first write, with the word line 0.5 ns after railb, less the static trimmed level (mV) | 16.7 | 16.5 | 21.0 | 11.8 | 36.6 | at most 300 mV | schematic | met |
| Time after a code step in a search until the follower gate stays within 1 mV of its level at the decision (ns) |  | 34.7 |  |  |  | at most 10.0 ns | schematic | unmet (pending) |
| Comparator threshold for VSSM rising toward the reference, as the search approaches it, less the reference (mV) |  | -4.50 to 4.00 (40) |  |  | -5.00 to 5.00 (40) | -7.00 to 7.00 mV | schematic | met |
| Comparator rising threshold less its falling threshold (mV) |  | 0.499 to 1.00 (40) |  |  | -0.0002 to 0.5 (40) | -0.5 to 2.00 mV | schematic | met |
| Least phase margin of the tap buffer loop in a search, idle with the switch open, with the switch closed on an unloaded rail and at the full row current, over 40 samples (deg) |  | 85.8 least of 40 |  |  |  | at least 45.0 deg | schematic | met |
| Least read bitline of a stored 1 from the read word line to the strobe's fall, less the sense trip, with row 0 written on the live rail, over 40 samples (mV) |  |  |  |  | 582 least of 40 | at least 300 mV | schematic, extracted core and kit cells | met |

The drawn core has its own configuration (verdict SIGNOFF PASS):

| Row | tt | ss_cold | sf_cold | fs_hot | ff_hot | Limit | Source | Status |
|---|---|---|---|---|---|---|---|---|
| Extracted 4 by 4 core written with a checkerboard and its inverse under the assist, and read back, every bit correct (bits) | 0 | 0 | 0 | 0 | 0 | at most 0 bits | extracted layout | met |

## Power

Power at tt is 1.153 mW, from the supply meters of the power deck (signoff sim of the power deck at tt on 0a3c198, schematic with the extracted core and kit cells), which runs the macro bench's circuit and pattern with the step held at 62.5 ps or less from half a cycle before the power window to its end (the macro bench lets the step grow to 5 ns between edges and reads about 10 uW less). Every branch is averaged over ten cycles, one whole trim period, in which every write flips all sixteen cells of a checkerboard row and every read returns the other checkerboard word than the read before, so each DOUT bit toggles in every cycle and both addresses change. The trim logic runs as the stock flow routed it, in kit cells, idle between searches with both clocks running. This section replaces the power figures of the run named above; the results table's power row still gives that run's figure, on the earlier write driver and the bench's earlier four cycles.

| Branch | mW |
|---|---|
| VSSM regulator and comparator | 0.355 |
| ctrl (latches, write window, strobe, replicas) | 0.322 |
| Write drivers and write bitlines | 0.196 |
| Read senses and read bitlines | 0.163 |
| Word-line drivers | 0.084 |
| Array | 0.025 |
| Trim logic, routed | 0.007 |
| Total | 1.153 |

The flow's own power report for the routed trim logic uses OpenSTA's default activity on every input rather than the macro's idle operation, so the transistor figure above is the one that counts.

## Failure probability

The model fits the mean and sigma of write margin and hold margin against VSSM at each corner, from ten fixed-seed samples a set at two codes, and reads VSSM from its own code law. The VSSM error adds the comparator's offset over its 40 samples and an estimate of its sampling noise from a .noise run, since ngspice has no periodic noise analysis. A write fails where its margin falls below zero, and an unselected cell flips where its hold margin does. The table gives, at the trimmed code, the mean write margin on transistors, how far the model's prediction lies from it, and each failure's distance in sigma with the log10 of its probability per bit. Every margin lies 50 sigma or more above zero, far beyond what ten samples can show, so the probabilities say only that the Gaussian tails leave no failure at any count of bits. The mismatch rows above bound the least of 40 samples. The plots come from make model (model/params.json), which fits the same bench at the five corners and at 1.60 and 1.98 V at tt.

| Corner | Trimmed code | VSSM (mV) | Mean write margin (mV) | Model less transistors (%) | Write failure (sigma) | log10 write failures per bit | Hold failure (sigma) | log10 unselected flips per bit |
|---|---|---|---|---|---|---|---|---|
| tt | 34 | 254.2 | 870 | +0.03 (fit 0.03) | 64.2 | -896 | 119.7 | -3115 |
| ss_cold | 46 | 254.9 | 706 | +0.08 (fit 0.02) | 52.5 | -601 | 53.4 | -622 |
| sf_cold | 34 | 250.3 | 811 | +0.04 (fit 0.01) | 60.4 | -793 | 66.7 | -968 |
| fs_hot | 35 | 251.6 | 661 | +0.13 (fit 0.05) | 49.6 | -536 | 66.3 | -958 |
| ff_hot | 17 | 251.9 | 1009 | +0.04 (fit 0.03) | 72.2 | -1135 | 98.7 | -2118 |

![Write margin against VSSM](model_write_margin.png)

![Failure probability per bit against VSSM](model_failure.png)

![VSSM against code](model_vssm_code.png)

## Read access against supply

![Read access against supply](datasheet_access.png)

## Drawn core

![Drawn core](core4x4.png)

## Open items

- scrivet:spec:tap_settle: 34.7 ns at ss_cold against 10 ns (step bench, schematic, 28.3 to 34.8 ns over the five corners, clean-clone CI run of 6120b6c), after three recorded attempts. Attempt 1: buffer tail 40 uA with an L 1 pair, 46 ns. Attempt 2: L 0.5 pair and a 160 uA tail boost in a search, 34.2 ns. Attempt 3: a ladder of half the resistance, 27.2 ns (best figure) for 9.8 uW more, not kept for power, and wider tree gates, 34.0 ns. The tap overshoots 8 to 14 mV at each code edge and settles with about 7 ns from the stale charge on the newly selected tree nodes; a one-level tap bus with a decoded select is the next step. The search still stops at the static code at every corner (search_code_error 0)
- scrivet:spec:write_rail_span: the rail overshoots as the flipping cells' charge lands on it at ss_cold (+34.4 mV) and sf_cold (+39.5 mV, best figure) against 25 mV, and runs from -13.5 to +20.5 mV at the other corners (macro bench, schematic with the extracted core, clean-clone CI run of 6120b6c), after three recorded attempts on the macro. Attempt 1: the switch closed through a four-stage delay of equal device lengths, tt +16.5/-41.3 mV, sf_cold late by 0.1 ns with the rail 127 mV low. Attempt 2: the delay's time taken from long n devices, so it tracks the word line within 0.05 ns, and a faster switch gate: +22.6 (ff_hot) to +48.9 mV (sf_cold), least -12.9 mV. Attempt 3: a 1.5 pF reservoir joined with the switch, holding each write's level in between: sf_cold +46.9 to +39.5 mV, tt +23.8 to +20.0 mV, at no cost in power. tt, fs_hot and ff_hot are within 25 mV. A sinking flipped voltage follower held the pulse within 6 mV at tt on the regulator bench, but it drew 118 uW more (power limit 1.2 mW, 12 uW to spare), since it sinks the follower's current for as long as the rail waits for the word line; with the switch now timed to the word line it would only sink the flips' charge, and that version is the next step
- scrivet:spec:vreg_idle_level: VREG stands 201 to 263 mV above the rail's mid-write level as the switch closes (macro bench, five corners, clean-clone CI run of 6120b6c; best figure 201 mV at ss_cold), after three recorded attempts (drain header with an idle replica: idle -47 to +7 mV but a +21 mV gate kick, and the drain node's charge lands on VREG when the header opens; fixed 5 pF reservoir on VREG: writes +9 to +11 mV; reservoir switched with the array switch: VREG still 240 mV high). Keeping VREG at its write level needs the follower to carry its write current between writes (review finding R3-3). VREG's idle charge reaches the rail only as the switch closes, within tens of picoseconds of the word line, and write_rail_span bounds the result
- rail_sink: the specification's flipped voltage follower that sinks the cell current is not in the design; the tap buffer drives a source follower, and the rail's overshoot is bounded by the switch timing and a reservoir instead (write_rail_span, with the sink's measured cost)
