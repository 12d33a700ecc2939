# Scrivet

Scrivet is a 16-word by 16-bit two-port SRAM hard macro in SKY130 (sky130A, 1.8 V devices). In each 100 MHz cycle it writes one row through the 6T write port of an 8T cell and reads another through a two-transistor read stack, down to 1.60 V. During a write, the cell ground rail VSSM of the whole array is raised to a trimmed 250 mV, which weakens the cells against the write driver. The technique follows "A Stable 2-Port SRAM Cell Design Against Simultaneously Read/Write-Disturbed Accesses" (IEEE Journal of Solid-State Circuits, vol. 43, no. 9, 2008), Section II.

This is a first cut. Every block is hand-written SPICE on the kit's devices, and the whole macro writes and reads its pattern after its power-up trim. The drawn core, the model, the logic bench and flow and the datasheet are not built yet. signoff/pending lists each of them, with every row that is not met yet.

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
 VREF_LADDER -> vssm_gen (ladder, FVF on VREG, switch, footer, replica load)
 VREF_VSSM   -> comparator -> trim (SystemVerilog, d_cosim) -> TRIM_CODE, TRIM_BUSY, TRIM_FAIL
```

## Results

Every figure is from schematic simulation in ngspice. None is from an extracted layout or from the model. The runs are `signoff sim signoff/scrivet.toml BENCH --corner tt,ss_cold,sf_cold,fs_hot,ff_hot` on the committed netlists (margins with `--samples 40` at ss_cold and ff_hot), and `make check` reruns every row at its corners.

| Row or figure | Value | Limit | Bench |
|---|---|---|---|
| Pattern bits failed, write and read in one cycle | 0 at all five corners | 0 | macro |
| Read access, CLK to the last DOUT crossing | 0.78 ns (ff_hot) to 1.65 ns (ss_cold) | 4.0 ns | macro |
| Must-stay-high RBL above the sense trip, RWL rise to strobe fall | 566 mV (fs_hot), 677 mV (ff_hot) | 300 mV at ff_hot | macro |
| Power, checkerboard write with read | 1.38 mW at tt (not met) | 1.2 mW | macro |
| Write window | 1.06 ns (ff_hot) to 2.20 ns (sf_cold), 1.42 ns at tt | ends 1 ns before the falling edge | macro |
| Mid-write VSSM, ten writes | 262 to 274 mV at tt, 244 to 295 mV over the corners | 250 mV after trim | macro |
| Write margin, least of 40 samples | 669 mV (ss_cold), 1031 mV (ff_hot) | 200 mV | margins |
| Hold margin, least of 40 samples | 462 mV (ss_cold), 601 mV (ff_hot) | 120 mV | margins |
| VSSM error after trim, 40 samples | -18.8 to +16.8 mV (ss_cold), +36 to +107 mV (ff_hot, not met) | 25 mV | margins |
| First and eighth write, less the trimmed level | +1.0 to +13.2 mV and -11.6 to +9.9 mV | own rows, 7 mV | vssm_step |
| Search code less the static code | 0 at all five corners | 0 | vssm_step |
| Regulator phase margin, idle, write and search | 59.5 degrees least (fs_hot, idle) | 45 degrees | fvf_loop |
| Power-up trim done after reset release | 3.05 us (ff_hot) to 4.35 us (ss_cold) | 7.0 us | trim |
| Trimmed code | 27 (ff_hot) to 40 (ss_cold) | no TRIM_FAIL | trim |
| Comparator threshold | within 0.5 mV nominal, sigma 1.6 mV (ff_hot) and 2.0 mV (ss_cold) over 10 samples | 7 mV at 3 sigma | comparator |
| Array leakage at ff_hot | 0.028 uA | 2 uA (stretch) | leakage |

The rows not met are in signoff/pending with their causes: power (the written row draws 1.75 mA against 1.27 mA planned) and the mid-write VSSM error (the feed-forward share creeps or sags under writes in a row).

## Use

The project needs `signoff`, the sign-off command installed on this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

| Command | What it does |
|---|---|
| `make typ` | The whole macro at tt, 1.8 V and 27 C: power-up trim, then the pattern. It prints VSSM at each mid-write and the write-window widths |
| `make corners CORNER=ss_cold VDD=1.60 TEMP=-20` | The macro at one corner |
| `make trim CORNER=tt VDD=1.60` | The power-up trim bench |
| `make mc SEEDS=40` | The margins bench over fixed seeds, then the comparator's threshold over the same seeds |
| `make gmid` | gm/ID tables of nfet_01v8 and pfet_01v8 in build/gmid |
| `make check` | The tests, then `signoff run` on signoff/scrivet.toml, then the open items |

CI runs `.ci/run`, which installs make, g++, numpy, scipy, pytest and gdstk and then calls `make check`.

## Files

- blocks/: one subcircuit per block (blocks/gen/vssm_gen.py writes blocks/vssm_gen.spice)
- top/: array, full array, trim logic bridge and macro levels
- rtl/: the trim search and its d_cosim wrapper
- benches/: testbenches and the scripts that compute their figures
- tests/: tests of the measurement code, with inputs in tests/cases/
- signoff/: the locked limits, the configuration and the open items
- doc/: the design review table and the design failures
