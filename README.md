# Scrivet

Scrivet is a 16-word by 16-bit two-port SRAM hard macro in SKY130 (sky130A, 1.8 V devices). In each 100 MHz cycle it writes one row through the 6T write port of an 8T cell and reads another through a two-transistor read stack, down to 1.60 V. During a write, the cell ground rail VSSM of the whole array is raised to a trimmed 250 mV, which weakens the cells against the write driver. The technique follows "A Stable 2-Port SRAM Cell Design Against Simultaneously Read/Write-Disturbed Accesses" (IEEE Journal of Solid-State Circuits, vol. 43, no. 9, 2008), Section II.

Every block is hand-written SPICE on the kit's devices, and the whole macro writes and reads its pattern after its power-up trim, with the 4 by 4 core drawn (layout/core4x4.py) and simulated from its extracted layout. A Python model maps VSSM, supply and corner to the failure probability per bit, and the trim search has its own testbench, reset test and run through the kit's stock OpenROAD flow. The datasheet is doc/datasheet.md. signoff/pending lists every row that is not met yet.

```
            WADDR  WEN  DIN[15:0]   RADDR  REN        CLK   ASSIST
              |     |      |          |     |          |      |
           +--v-----v------v----------v-----v----------v------v--+
           | ctrl: input latches, write window, read strobe      |
           +--+---------+------------+-----------+----------+----+
              |         |            |           |          |
        +-----v------+  |      +-----v------+    |          |
        | wl_driver  |  |      | wl_driver  |    |          |
        | write port |  |      | read port  |    |          |
        +-----+------+  |      +-----+------+    |          |
              | WWL     |            | RWL       |          |
        +-----v---------v------------v-----------v--+       |
        | array 16 x 16 bitcells + replica read column|<------+-- VSSM
        +-----+----------------------------+--------+       |
              | WBL/WBLB                   | RBL             |
        +-----v------+              +------v-----+           |
        |write_driver|x16           | read_sense |x16 --> DOUT[15:0]
        +------------+              +------------+           |
 VREF_LADDER -> vssm_gen (ladder, tap buffer, follower on VREG, delayed switch, reservoir, footer, replica load)
 VREF_VSSM   -> comparator -> trim (SystemVerilog, routed in kit cells) -> TRIM_CODE, TRIM_BUSY, TRIM_FAIL
```

## Results

The macro rows below come from signoff sim of the macro bench at the five corners on 0a3c198, the power row from signoff sim of the power deck at tt on 0a3c198, which runs the macro bench's circuit and pattern with the step held at 62.5 ps or less through the power window, and the step bench's rows from signoff sim of vssm_step at the five corners on 0a3c198. Every other figure is from the clean-clone CI run of `.ci/run` at cb331ea (`make check`, which runs `signoff run signoff/scrivet.toml` and `signoff run signoff/core.toml`), before the tap buffer's idle tail was halved and the write driver's pull-down narrowed, so the trim, mismatch, model and phase-margin rows still hold the earlier regulator and driver. doc/datasheet.md still gives every row of the clean-clone CI run at 6120b6c and is regenerated (make datasheet) from a complete run of this state. The macro bench and the read bitline bench simulate core4x4 from its extracted layout (capacitance only), every kit standard cell from its extracted layout, and every other block from its schematic. The macro bench holds the trim logic as the stock flow routed it, in kit cells with each net's wire capacitance (top/trim_routed.spice), and the trim bench runs the same RTL through d_cosim. The other analog benches hold schematics and kit cells only, and the core bench holds the extracted core alone. The model's rows come from the model bench, which compares the model with schematic simulations, and the logic's rows from the trim search's RTL and the stock flow.

| Row or figure | tt | ss_cold | sf_cold | fs_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Pattern bits failed, write and read in one cycle | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| Read access, CLK to the last DOUT crossing (ns) | 1.28 | 2.08 | 1.77 | 1.63 | 0.97 | 4.0 | macro |
| Must-stay-high RBL above the sense trip (mV) | | | | | 602 | 300 at ff_hot | macro |
| Power, checkerboard written over with its inverse while it is read back, trim logic included, step at most 62.5 ps (mW) | 1.153 | | | | | 1.2 at tt (aim 1.15, open) | macro_power |
| Write window, replica-ended (ns) | 0.97 to 0.99 | 1.60 to 1.62 | 1.38 to 1.40 | 1.23 to 1.26 | 0.73 to 0.75 | ends 1 ns before the falling edge | macro |
| Mid-write VSSM at the switch (mV) | 244 to 263 | 246 to 264 | 250 to 269 | 242 to 262 | 241 to 263 | | macro |
| Mid-write VSSM less the reference, largest (mV) | +13.3 | +13.9 | +18.9 | +11.9 | +12.7 | 25 | macro |
| VSSM less the reference while a written word line is above 90% of VDD, least and greatest (mV) | -14.9, +19.1 | -5.6, +29.8 (open) | -3.0, +35.2 (open) | -21.1, +14.7 | -17.3, +16.6 | within 25 | macro |
| VREG as the switch closes, less the mid-write rail, largest (mV) | 229 (open) | 198 (open) | 207 (open) | 243 (open) | 259 (open) | within 25 | macro |
| VSSM drop along row 15 at mid-write (mV) | 2.9 | 2.5 | 3.1 | 1.9 | 3.0 | | macro |
| First write after TRIM_BUSY falls, less the trimmed level (mV) | +0.2 | -2.2 | -1.4 | +1.8 | +2.1 | 7 | vssm_step |
| Sixteenth write in a row, less the trimmed level (mV) | +1.5 | +0.6 | +0.3 | +4.8 | +3.2 | 7 | vssm_step |
| Write after a 2.5 us idle, less the trimmed level (mV) | +0.9 | +0.2 | -0.3 | +4.1 | +2.4 | 7 | vssm_step |
| Rail peak from the switch closing to the end of the first write (mV) | 15 | 13 | 17 | 13 | 34 | 300 | vssm_step |
| Idle VREG above its write level (mV) | 184 | 161 | 167 | 206 | 208 | | vssm_step |
| Search code less the static code | 0 | 0 | 0 | 0 | 0 | 0 | vssm_step |
| Follower gate settling after a code step (ns) | 33.9 | 34.7 (open) | 29.7 | 34.8 | 28.3 | 10 | vssm_step |
| Tap buffer phase margin, least of search, idle, switch closed unloaded and write (deg) | 87.4 | 86.3 | 84.5 | 86.7 | 85.7 | 45 | fvf_loop |
| Power-up trim done after reset release (us) | 3.95 | 5.15 | 3.95 | 4.05 | 2.25 | 7.0 | trim |
| Trimmed code, TRIM_FAIL | 34, 0 | 46, 0 | 34, 0 | 35, 0 | 17, 0 | no TRIM_FAIL | trim |
| Array leakage (uA) | | | | | 0.013 | 2 (stretch) | leakage |
| Extracted core, checkerboard and inverse bits failed | 0 | 0 | 0 | 0 | 0 | 0 | core_rw |
| Model mean write margin at the trimmed code, less the transistors' (%) | +0.03 | +0.08 | +0.04 | +0.13 | +0.04 | within 10 | model |
| Trim logic testbench failures, unknown outputs after reset | 0, 0 | | | | | 0, 0 | trim_rtl |
| Trim logic routing violations, worst setup and hold slack (ns) | 0, 4.06, 0.15 | | | | | 0, at least 0, at least 0 | trim_flow |
| Routed netlist lines that differ from the flow's own run | 0 | | | | | 0 | trim_flow |

### Rail through the write

The whole array's VSSM is held by the trimmed follower on VREG through a switch, with a footer that grounds the rail between writes. The switch closes through a four-stage delay whose time comes from long n devices, so that it joins the rail within a few tens of picoseconds of the written word line's rise at every corner, and a 1.5 pF reservoir joins the rail with it and keeps the end of each write's level in between. The trim replica has fifteen stacks for the sixteen cells of a row, each ending in a copy of the write driver's pull-down as each written cell ends in its column's driver, which centres the search's one-sided step on the reference.

While a written word line stands above 90% of VDD the rail at the switch runs from -21.1 to +35.2 mV off the VSSM reference over the five corners (write_rail_span). tt, fs_hot and ff_hot are inside 25 mV; at ss_cold and sf_cold the flips of a checkerboard write lift the rail above it, and the row stays open after three recorded attempts. At sf_cold the macro's search stops at code 34, one above the step bench's static code, and the rail reads +35.2 mV, against +31.1 mV at the same code before the write driver's change. VREG still stands 198 to 259 mV above the mid-write rail as the switch closes (vreg_idle_level, open); its charge lands within tens of picoseconds of the word line, and write_rail_span bounds what it does. The specification's sinking flipped voltage follower is not in the design: on the regulator bench it held the pulse within 6 mV at tt, but it drew 118 uW more, where the power row now leaves 47 uW (Design failures, Rail through the write).

### Mismatch

Each figure is over 40 fixed-seed samples of the margins, comparator and fvf_loop benches in the same CI run (schematic, with kit cells from their extracted layout). `make mc SEEDS=40` runs the same samples outside CI.

| Figure (mV, or deg) | ss_cold | sf_cold | fs_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Write margin, least / mean / sigma | 683 / 702 / 7.7 | 776 / 795 / 8.1 | 631 / 651 / 7.4 | 969 / 986 / 7.4 | least 200 |
| Hold margin, least / mean / sigma | 456 / 482 / 13.3 | 519 / 539 / 9.8 | 479 / 495 / 10.8 | 679 / 694 / 7.7 | least 120 |
| VSSM error, least to greatest / mean / sigma | +8.3 to +17.4 / +12.9 / 2.5 | +8.9 to +20.8 / +15.1 / 3.0 | -10.85 to +16.3 / +8.5 / 8.1 | -16.7 to +18.2 / +2.4 / 13.7 | within 25 |
| Comparator rising threshold, least to greatest / mean / sigma | -4.5 to +4.0 / -0.2 / 1.8 | -4.5 to +4.0 / -0.3 / 1.8 * | -4.5 to +5.0 / -0.2 / 1.9 * | -5.0 to +5.0 / -0.6 / 2.0 | within 7 |
| Comparator hysteresis, least to greatest | +0.5 to +1.0 | 0 to +1.0 * | 0 to +0.5 * | 0 to +0.5 | -0.5 to 2 |
| Tap buffer phase margin, least / mean | 85.7 / 86.3 | | | | least 45 |

The comparator's rows run at ss_cold and ff_hot in CI. The figures marked * come from `signoff sim signoff/scrivet.toml comparator --corner sf_cold --samples 40` and the same at fs_hot, on the committed comparator and bench.

The margins bench writes at the macro's own timing: from the idle regulator, through ctrl and a row of the word-line driver, first in the comparator's sampling phase and then in its hold phase, and it reads the rail at the switch at the middle of the written word line. Its VSSM error is that of the write farthest from the reference. The write cells sit on the lowest rail while the word line stands above 90% of VDD, and the hold cells on the highest while the footer is off. At fs_hot and ff_hot the first write after the search, in the sampling phase, lands 18 to 22 mV (means over the samples) below the fourth, so a sample's error is its first write where that lies farther out and its fourth otherwise, which is what makes the sigma of those corners large. No write of the macro pattern at nominal devices reads that low: its least mid-write is 2.3 mV below the reference at ff_hot and 0.7 mV above it at fs_hot. At nominal devices (`signoff sim signoff/scrivet.toml margins --corner C --samples 0` at each of the five corners, on a clean clone of 6120b6c) the bench's VSSM error lies within 1.8 mV of the macro's own largest mid-write error at every corner: +10.4 against +11.2 mV at tt, +11.4 against +13.2 at ss_cold, +16.6 against +18.4 at sf_cold, +13.5 against +14.6 at fs_hot and +13.8 against +13.6 at ff_hot.

The read bitline bench (ctrl, the extracted core's column, the live rail and a read sense) reads a 1 that a write left behind with the deepest leak, over 40 fixed seeds at ff_hot: the must-stay-high bitline stands 582 mV above the sense trip at least (mean 605, sigma 8.8), so its mean lies 35 sigma above the 300 mV limit.

### Power by block

The power deck runs the macro bench's circuit and pattern to the end of the power window, with the step capped at 5 ns through the trim as in the macro bench and at 62.5 ps from half a cycle before the window, since the macro bench's 5 ns step between edges reads the supply charge about 10 uW low. On 8e6a170 the deck read 1.2029 mW at 62.5 ps and 1.2015 mW at 31.25 ps (run outside signoff at the default truncation tolerance). Each supply branch has a 0 V meter, and each is averaged over ten cycles, one whole trim period, in which every write flips all sixteen cells of a checkerboard row and every read returns the other checkerboard word than the read before. Each DOUT bit therefore toggles in every cycle, and the ports take turns over rows 1, 15 and 0, so both addresses change in most bits. At tt (signoff sim of the power deck on 0a3c198, schematic with the extracted core and kit cells):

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

The power row is met with 47 uW to spare; the architecture's aim of 1.15 mW is missed by 2.6 uW (power_aim, open). The macro bench's own figure on the same commit is 1.149 mW. Each written cell's low node sits between its pull-down on the raised rail and its pass gate to the bitline that its column's driver holds low, so the whole row draws from the regulator from the word line's rise to its fall. The driver's pull-down is 0.84 um and holds that line near 52 mV, where the earlier 2.5 um held it at 18 mV, so each cell draws 15% less, and the trim replica's stacks end in copies of the pull-down. Between searches the trim logic's CLK-side registers stand behind a clock gate that closes once the array has been handed back, and its trim side runs only its reset and request synchronisers, so it draws 6.9 uW with both clocks running. A write window ended without the dlygate4sd1 slack would draw less, but mid-write then comes earlier on the settling rail (Design failures, Word lines, write driver and control).

### Model and trim logic

The model (model/) fits the mean and sigma of write and hold margin as lines in VSSM from ten fixed-seed samples a set at the trimmed code less and plus 12, reads VSSM from a cubic code law fitted to the regulator's operating points, and adds the comparator's offset and a .noise estimate of its sampling noise (0.11 to 0.15 mV rms). At the trimmed code its mean write margin lies within 0.13% of the same cells simulated there, with a fit standard error of at most 0.05%. Every margin lies 49 sigma or more above zero in the CI run, so the Gaussian tails leave no failure per bit at any count. The fit of `make model`, with its supply term from runs at 1.60 and 1.98 V, is model/params.json, and its plots are in doc/.

The trim search passes its Verilator testbench (11445 checks against a reference model, with requests during writes, during a search and its hand-back and at both ends of the code range, and no gated clock edge once it is idle) and its Icarus reset test (400 reset and release sequences). Through the stock flow on sky130hd at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5% derate it takes 1753 um2 of cells, routes with no violation and meets setup by 4.06 ns and hold by 0.15 ns. Each clock tree is built of clkbuf_2 cells. The flow's own power report gives 154 uW at the fast corner, with OpenSTA's default activity on every input rather than the macro's operation, so the macro bench's transistor figure above is the one that counts. The macro simulates the routed netlist, and the trim_flow bench checks that a fresh flow run writes the same netlist line for line.

### Drawn core

layout/core4x4.py draws the 8T cell in 2.84 um along the word lines by 4.13 um along the bitlines (11.73 um2, against an estimate of 10.9 um2) and mirrors it into the 4 by 4 core with shared rails and a 0.60 um metal-1 VSSM strap on each row (0.59 ohm a cell pitch). The core's bounding box, with its edge bars and taps, is 243.7 um2. DRC (KLayout and Magic) is clean, and netgen matches it to blocks/core4x4.spice (`make core`, SIGNOFF PASS).

![Drawn core](doc/core4x4.png)

## Use

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make typ` | The whole macro at tt, 1.8 V and 27 C: power-up trim, then the pattern. It prints VSSM at each mid-write and the write-window widths |
| `make corners CORNER=ss_cold VDD=1.60 TEMP=-20` | The macro at one corner |
| `make trim CORNER=tt VDD=1.60` | The power-up trim bench |
| `make mc SEEDS=40` | The margins bench over fixed seeds, then the comparator's thresholds and the tap buffer's phase margin over the same seeds |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 in build/gmid |
| `make core` | Draws the core (build/layout/core4x4.gds) and runs `signoff run signoff/core.toml` |
| `make model` | The model bench at the five corners and at 1.60 and 1.98 V at tt, then the fit (model/params.json) and its plots in doc/ |
| `make datasheet RUN='...'` | Writes doc/datasheet.md and its access plot from the last `signoff run` of both configurations, naming that run as RUN |
| `make trim_rtl` | The trim search's Verilator testbench and Icarus reset test |
| `make flow` | The trim search through the stock OpenROAD flow on sky130hd (build/flow) |
| `make trim_netlist` | The flow, then top/trim_routed.spice from its routed netlist and wire capacitance |
| `make check` | The tests, then `signoff run` on signoff/scrivet.toml and signoff/core.toml, then the open items |

CI runs `.ci/run`, which installs make, g++, numpy, scipy, matplotlib, pytest and gdstk and then calls `make check`. ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts, Magic, netgen and KLayout are the machine's own tools. With the routed trim logic and the gear rule each macro corner takes about 44 minutes, and CI's own run of the landing at cb331ea took 90 minutes on 8 cores.

## Files

- blocks/: one subcircuit per block (blocks/gen/vssm_ladder.py writes blocks/vssm_ladder.spice, the ladder and tap tree)
- layout/: the core's gdstk script and its plot
- top/: array, full array, trim logic bridge (d_cosim), routed trim logic (written by flow/trim_netlist.py) and macro levels
- rtl/: the trim search, its clock gate and its d_cosim wrapper
- tb/: the trim search's Verilator testbench and Icarus reset test
- flow/: the stock flow's configuration, constraints and run script for the trim search, and the script that turns its routed netlist into SPICE
- model/: the failure model, its fit (model/fit.py writes model/params.json) and plots
- benches/: testbenches and the scripts that compute their figures
- tests/: tests of the measurement code, with inputs in tests/cases/
- signoff/: the locked limits, the configuration and the open items
- doc/: the datasheet (written by doc/gen/datasheet.py), the design review table, the design failures and the plots
