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
 VREF_LADDER -> vssm_gen (ladder, tap buffer, held follower on VREG, switch, footer, replica load)
 VREF_VSSM   -> comparator -> trim (SystemVerilog, d_cosim) -> TRIM_CODE, TRIM_BUSY, TRIM_FAIL
```

## Results

Every figure below is from the clean-clone CI run of `.ci/run` at commit 51968f4 (`make check`, which runs `signoff run signoff/scrivet.toml` and `signoff run signoff/core.toml`), and doc/datasheet.md gives every row of that run at each corner. The macro bench simulates core4x4 from its extracted layout (capacitance only), every kit standard cell from its extracted layout, and every other block from its schematic. The other analog benches hold schematics and kit cells only, and the core bench holds the extracted core alone. Every analog figure is the same as in the run at d4591a1. The model's rows come from the model bench, which compares the model with schematic simulations, and the logic's rows from the trim search's RTL and the stock flow.

| Row or figure | tt | ss_cold | sf_cold | fs_hot | ff_hot | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Pattern bits failed, write and read in one cycle | 0 | 0 | 0 | 0 | 0 | 0 | macro |
| Read access, CLK to the last DOUT crossing (ns) | 1.28 | 2.09 | 1.77 | 1.64 | 0.97 | 4.0 | macro |
| Must-stay-high RBL above the sense trip (mV) | | | | | 598 | 300 at ff_hot | macro |
| Power, checkerboard write with read (mW) | 1.18 | | | | | 1.2 at tt | macro |
| Write window, replica-ended (ns) | 0.96 to 0.98 | 1.57 to 1.60 | 1.37 to 1.39 | 1.20 to 1.22 | 0.72 to 0.74 | ends 1 ns before the falling edge | macro |
| Mid-write VSSM at the switch (mV) | 260 to 271 | 254 to 260 | 257 to 266 | 260 to 273 | 258 to 271 | | macro |
| Mid-write VSSM less the reference, largest (mV) | +20.6 | +10.2 | +15.8 | +22.5 | +21.3 | 25 | macro |
| VSSM drop along row 15 at mid-write (mV) | 3.4 | 3.0 | 3.6 | 2.3 | 3.5 | | macro |
| First write after TRIM_BUSY falls, less the trimmed level (mV) | +0.8 | +0.8 | +0.6 | +3.1 | +0.1 | 7 | vssm_step |
| Sixteenth write in a row, less the trimmed level (mV) | +1.5 | +1.5 | +1.3 | +3.9 | +0.9 | 7 | vssm_step |
| Rail peak from the switch closing to the end of the first write (mV) | 92 | 36 | 64 | 57 | 114 | 300 | vssm_step |
| Idle VREG above its write level (mV) | 197 | 177 | 181 | 218 | 219 | (open) | vssm_step |
| Search code less the static code | 0 | 0 | 0 | 0 | 0 | 0 | vssm_step |
| Follower gate settling after a code step (ns) | | 34.7 (open) | | | | 10 at ss_cold | vssm_step |
| Tap buffer phase margin, least of idle, search and write (deg) | 87.4 | 86.3 | 84.6 | 86.8 | 85.8 | 45 | fvf_loop |
| Power-up trim done after reset release (us) | 3.95 | 5.15 | 4.05 | 4.15 | 2.35 | 7.0 | trim |
| Trimmed code, TRIM_FAIL | 34, 0 | 46, 0 | 35, 0 | 36, 0 | 18, 0 | no TRIM_FAIL | trim |
| Array leakage (uA) | | | | | 0.013 | 2 (stretch) | leakage |
| Extracted core, checkerboard and inverse bits failed | 0 | 0 | 0 | 0 | 0 | 0 | core_rw |
| Model mean write margin at the trimmed code, less the transistors' (%) | -0.07 | +0.16 | +0.05 | +0.10 | -0.02 | within 10 | model |
| Trim logic testbench failures, unknown outputs after reset | 0, 0 | | | | | 0, 0 | trim_rtl |
| Trim logic routing violations, worst setup and hold slack (ns) | 0, 4.28, 0.12 | | | | | 0, at least 0, at least 0 | trim_flow |

The mid-write rail of the macro reads 10 to 23 mV above the reference at nominal devices. The switch joins the rail to VREG about 0.3 ns before the written word line rises, while VREG idles about 200 mV above its write level, and mid-write falls 0.5 ns into a window of about 1 ns, as the rail settles after the flips' charge. The idle level is listed as open after three attempts.

### Mismatch

Each figure is over 40 fixed-seed samples of the margins, comparator and fvf_loop benches in the same CI run (schematic). `make mc SEEDS=40` runs the same samples outside CI.

| Figure (mV, or deg) | ss_cold | sf_cold | fs_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| Write margin, least / mean / sigma | 671 / 703 / 11.3 | 762 / 795 / 11.7 | 626 / 659 / 10.9 | 958 / 993 / 11.0 | least 200 |
| Hold margin, least / mean / sigma | 491 / 506 / 7.8 | 552 / 572 / 6.6 | 495 / 506 / 6.9 | 684 / 696 / 5.9 | least 120 |
| VSSM error, least to greatest / mean / sigma | -4.6 to +11.4 / +5.1 / 4.5 | -3.6 to +10.8 / +4.5 / 3.2 | -5.1 to +12.9 / +6.4 / 3.7 | -5.6 to +11.4 / +3.4 / 4.2 | within 25 |
| Comparator rising threshold, least to greatest / mean / sigma | -4.5 to +4.0 / -0.2 / 1.8 | -4.5 to +4.0 / -0.3 / 1.8 * | -4.5 to +5.0 / -0.2 / 1.9 * | -5.0 to +5.0 / -0.6 / 2.0 | within 7 |
| Comparator hysteresis, least to greatest | +0.5 to +1.0 | 0 to +1.0 * | 0 to +0.5 * | 0 to +0.5 | -0.5 to 2 |
| Tap buffer phase margin, least / mean | 85.7 / 86.3 | | | | least 45 |

The comparator's rows run at ss_cold and ff_hot in CI. The figures marked * come from `signoff sim signoff/scrivet.toml comparator --corner sf_cold --samples 40` and the same at fs_hot, on the committed comparator and bench.

The VSSM error row is taken on the margins bench, at mid-write of a 1.5 ns window with the switch leading the word line. The macro's own mid-write rail, at nominal devices, reads higher (table above), so the row's mismatch spread added to the macro's offset would come close to 25 mV.

### Power by block

The macro bench meters each supply branch with a 0 V source. At tt (CI run, schematic with the extracted core and kit cells):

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

The power row is met with 16 uW to spare. The regulator idles at 40.7 uA (73 uW, step bench at tt), and the rest of its share goes to the writes: the written row's current, which runs from the word line's rise to its fall while the cells flip in its first 0.05 to 0.26 ns, the switch gate and the rail's charge. A shorter window would cut the row current, but mid-write would then fall earlier on the settling rail (Design failures, Word lines, write driver and control).

### Model and trim logic

The model (model/) fits the mean and sigma of write and hold margin as lines in VSSM from ten fixed-seed samples a set at the trimmed code less and plus 12, reads VSSM from a cubic code law fitted to the regulator's operating points, and adds the comparator's offset and a .noise estimate of its sampling noise (0.11 to 0.15 mV rms). At the trimmed code its mean write margin lies within 0.16% of the same cells simulated there, with a fit standard error of at most 0.05%. Every margin lies 47 sigma or more above zero in the CI run, so the Gaussian tails leave no failure per bit at any count. The fit of `make model`, with its supply term from runs at 1.60 and 1.98 V, is model/params.json, and its plots are in doc/.

The trim search passes its Verilator testbench (11070 checks against a reference model, with requests during writes, during a search and at both ends of the code range) and its Icarus reset test (400 reset and release sequences). Through the stock flow on sky130hd at the slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) corners with a 5% derate it takes 1501 um2 of cells, routes with no violation and meets setup by 4.28 ns and hold by 0.12 ns. Its power by the flow's own report is 119 uW at the fast corner, with both clocks running and the inputs at the tool's default activity. The macro bench runs the search as a d_cosim model, so that power is not in the table above.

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
| `make check` | The tests, then `signoff run` on signoff/scrivet.toml and signoff/core.toml, then the open items |

CI runs `.ci/run`, which installs make, g++, numpy, scipy, pytest and gdstk and then calls `make check`. ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts, Magic, netgen and KLayout are the machine's own tools. make model and make datasheet also need matplotlib.

## Files

- blocks/: one subcircuit per block (blocks/gen/vssm_ladder.py writes blocks/vssm_ladder.spice, the ladder and tap tree)
- layout/: the core's gdstk script and its plot
- top/: array, full array, trim logic bridge and macro levels
- rtl/: the trim search and its d_cosim wrapper
- tb/: the trim search's Verilator testbench and Icarus reset test
- flow/: the stock flow's configuration, constraints and run script for the trim search
- model/: the failure model, its fit (model/fit.py writes model/params.json) and plots
- benches/: testbenches and the scripts that compute their figures
- tests/: tests of the measurement code, with inputs in tests/cases/
- signoff/: the locked limits, the configuration and the open items
- doc/: the datasheet (written by doc/gen/datasheet.py), the design review table, the design failures and the plots
