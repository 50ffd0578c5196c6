# STORB

STORB is a 1.200 V self-biased bandgap reference on SKY130 for the SAR ADC of an image-sensor readout chip. It runs from a VDDA of 3.0 to 3.6 V over -40 to 125 C and drives the input of the ADC reference buffer (2 pF) with no filter capacitor. An 8-bit trim, set once in production from a single reading at 27 C, places VREF at 1.200 V.

One amplifier does all the work. A 1:8 pair of pnp_05v5_W3p40L3p40 emitter followers at equal current feeds a PMOS differential pair, so the amplifier's built-in offset is the PTAT voltage ΔVBE. The amplifier closes a local loop through a source follower whose source is VREF, and the follower's drain current, mirrored up, biases the amplifier's own tail and both emitters. There is no separate bias generator.

## Block diagram

```
 VDDA ─────┬──────────────────┬────────────────────────────────────────────┐
           │                  │                                            │
     storb_startup      storb_mirror: input diode (pg) ──► filtered line gf│
     leaker and injection     ──► tail, E1, E2, start-up sense; second-    │
     until the follower's     stage load (gate low-passed), cascode bias   │
     own current is up        │ tail           │ IE1       │ IE2           │
           │ injects          ▼                ▼           ▼               │
           └──────► pg   storb_core: PMOS pair ◄── Q1 (4 units)  Q2 (32 units)
                              │ d1, d2                                     │
                              ▼                                            │
                        storb_amp: NMOS load ─► M5 ─► gate ─► storb_follower (drain = pg)
                                                                  │ source
                                                                  ▼
   VREF ── storb_trim ── R2 ── B2 ── R1 ── B1 ──┬── R4 ── Q3      VREF ──► 2 pF
            ▲ TRIM[7:0] on VDDD                 └── R3 ── VSS
            └ storb_trim_bit: level shift to a filtered VDDA, sequenced switch edges
```

VREF ≈ β·VBE3 + K·ΔVBE, where β = R3/(R3 + R4) ≈ 0.974 and K = 1 + (R2 + Rtrim)/R1 + (R3 ∥ R4)/R1 ≈ 10.75. The string current is ΔVBE/R1, 0.97 µA at tt and 27 C (`make trim-table`), and the whole reference draws 5.9 µA at tt (`startup`).

## Blocks

| cell | contents |
|---|---|
| `storb_core` | Q1 (four units), Q2 (32 units) and Q3, all pnp_05v5_W3p40L3p40; R1 to R4 and the base resistor of Q1; the PMOS input pair, four 45/10 µm units a side in weak inversion with the well on the tail. Drawn (`layout/storb_core.py`). |
| `storb_amp` | NMOS mirror load (5/32 µm a side, two devices in series), second stage M5 in weak inversion, and Miller compensation (26 × 26 µm MIM) with a nulling resistor |
| `storb_follower` | NMOS source follower, VREF at its source, drain into the mirror input |
| `storb_mirror` | cascoded PMOS current amplifier of the global loop; the tail, E1, E2 and the start-up sense take their gates from the line gf, low-passed near 40 kHz, and the second-stage load's gate is low-passed near 100 kHz |
| `storb_startup` | leaker, injection into the mirror input, release when the sensed current exceeds the injection's own share, and a hold on the release node while VREF is low |
| `storb_trim` | binary ladder of res_high_po_2p85 units (625 Ω, 0.625 mV a step) at the VREF end, each segment shorted by a transmission gate with its PMOS well on VREF, the wells' junction capacitance, and the RC filter that supplies the drivers |
| `storb_trim_bit` | VDDD to filtered-VDDA level shifter and switch drivers of one bit, whose chains of series devices give 2 µs gate edges that open a switch before the others close |
| `storb` | top level, which wires the blocks and carries the estimated wire loads and the pair's well capacitance |

The start-up holds no current once the core runs. At power-up its node k is low, so the leaker feeds the injection into the mirror input. The mirror's quarter-size sense output, taken after the gf filter, charges k against a reference of 1.08 times a quarter of the injection, so k rises only once the follower adds its own current. Until VREF is up, an NMOS on VREF keeps k low, because a core stalled at a low VREF can already carry some string current. Once k reaches VDDA the leaker has no gate drive (`leak_na`, below 1e-4 nA at every corner). After a collapse VREF and the follower gate fall, the hold pulls k low and the start-up runs again.

The trim register `storb_trim_reg` (`rtl/storb_trim_reg.sv`, SystemVerilog on sky130hd, VDDD domain) loads the code serially. Its protocol is the one definition that the RTL, its testbench and the tester program share:

| signal | rule |
|---|---|
| RST_N | low resets the shift register and TRIM[7:0] to 128, asynchronously |
| SDI | sampled on the rising edge of CLK, most significant bit first, eight bits a code |
| SDO | last bit of the shift register, changes on the falling edge of CLK so that a second register can be chained |
| LATCH | acts on its own rising edge, not sampled by CLK: copies the shift register to TRIM[7:0] |
| CLK while LATCH is high | ignored, so a LATCH pulse never shifts in a ninth bit |

A tester sends eight CLK pulses with the code on SDI, stops CLK or keeps it running, and pulses LATCH. Both LATCH edges must stay at least 10 ns from a rising CLK edge, and RST_N is released with CLK and LATCH stopped. CLK reaches the shift register through a clock gate that opens only while CLK is low, so LATCH may rise or fall in either phase of CLK without cutting a pulse short or adding an edge.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | trim inputs |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 1.200 V | reference, 2 pF load |
| TRIM[7:0] | input | VDDD logic | trim code, 128 nominal, VREF rises with the code |

## Results

The figures below come from the `signoff run signoff/storb.toml` of `.ci/run` on a clean clone on 2026-12-25. `storb_core` is simulated as extracted from its layout, the other blocks from their netlists with junction areas and estimated wire loads. Corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high resistors and capacitors) and ff_hot (ff, 3.6 V, 125 C, low resistors and capacitors). Line, PSRR and stability figures are the worst over codes 0, 127, 128 and 255, start-up figures the worst over codes 0, 128 and 255.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VREF, untrimmed, code 128 | 1.200 V typical | 1.1940 V | 1.1910 V | 1.1868 V | startup |
| VREF after trim, 27 C | 1.197 to 1.203 V | 1.2000 V | 1.2000 V | 1.2002 V | trim |
| box TC after trim | ≤ 50 ppm/C | 23.5 | 27.4 | 23.9 | trim |
| box TC after trim, CI's 20 seeds | ≤ 100 ppm/C | 21.2 to 62.2 | | | trim, tt |
| VREF after trim, CI's 20 seeds | 1.197 to 1.203 V | 1.1998 to 1.2003 V | | | trim, tt |
| line regulation 3.0 to 3.6 V | ≤ 1.2 mV | 0.082 mV | 0.050 mV | 0.130 mV | line |
| PSRR at 10 Hz, extracted core | ≥ 54 dB | 77.8 dB | 72.3 dB | 76.2 dB | psrr |
| PSRR at 100 kHz, extracted core | ≥ 36 dB | 46.2 dB | 45.8 dB | 47.3 dB | psrr |
| start-up after a 10 µs ramp | ≤ 20 µs to 1% | 12.1 µs | 16.2 µs | 7.5 µs | startup |
| start-up with VDDD 4 µs late | ≤ 20 µs | 8.2 µs | 11.6 µs | 3.4 µs | startup |
| code step 128 to 127, dip | ≤ 80 mV | 51.7 mV | 31.5 mV | 61.2 mV | startup |
| code step 128 to 127, rise | ≤ 80 mV | 33.1 mV | 40.8 mV | 4.1 mV | startup |
| code step 128 to 127, settling | ≤ 20 µs | 3.4 µs | 4.7 µs | 0.3 µs | startup |
| phase margin, local loop | ≥ 45° | 72.6° | 75.1° | 70.5° | stab |
| phase margin, global loop | ≥ 45° | 50.7° | 51.8° | 49.3° | stab |
| peaking of the global loop | ≤ 3.3 dB | 1.4 dB | 1.2 dB | 1.6 dB | stab |
| supply current | ≤ 40 µA typical | 5.9 µA | | | startup |
| tail VSD | ≥ 100 mV | 654 mV | 273 mV | 1214 mV | line |
| tail VSD - VDSsat | ≥ 50 mV | 483 mV | 148 mV | 971 mV | line |
| mirror VSD - VDSsat, least device | ≥ 50 mV | 354 mV | 240 mV | 124 mV | line |
| gate-drive margin | ≥ 150 mV | 304 mV | 215 mV | 431 mV | line |
| spread of line regulation, codes 0, 128, 255 | ≤ 0.1 mV | 0.049 mV | 0.034 mV | | line |
| spread of PSRR at 10 Hz, codes 0, 128, 255 | ≤ 2 dB | 7.4 dB (not met) | 3.2 dB (not met) | | psrr |
| core box at 1.200 V | ≤ 5 mV | 4.64 mV (V0 = 1.2016 V) | | | core |
| noise at 1 kHz (stretch) | ≤ 200 nV/√Hz | 1363 nV/√Hz (not met) | 1353 | 1364 | noise |
| box TC at typical (stretch) | ≤ 25 ppm/C | 23.5 | | | trim |

`signoff run signoff/storb_core.toml` holds the drawn core alone: zero DRC errors in KLayout's and Magic's decks, an LVS match, and PSRR at 100 kHz with the extracted core at every corner.

Noise at 1 kHz is the root of the sum of the physical per-device contributions of a one-point `.noise` at 1 kHz (`storb/noise.py`, run by the noise bench's post script). The eight channel-noise terms of the fully-on driver NMOS in `storb_trim_bit` are NaN in the kit's models and are left out and counted (`vn_1k_left_out`); they do not reach VREF, and the sum equals ngspice's own total. At tt (the run above) the largest sources are Q1's four units at 500 nV/√Hz each, base-current flicker noise (the kit's AF is 1.3) turned into a voltage by RB and the string, then each load device of the first stage at 309 nV/√Hz. The stretch row needs several times the bias current and is printed, not chased.

Everything not met or not built yet is listed, with its best figure and reason, in `signoff/pending`.

## Trim

The tester reads VREF once at code 128 and 27 C and programs the code that

```
make trim VREF_MEAS=1.2143
```

prints. The procedure predicts VREF at every code as V0 + (VREF_MEAS - V0)·(Rs + R(code))/(Rs + R(128)), where R(code) is the ladder resistance from the 256-code table `trim/ladder_tt.csv`, and V0 and Rs are constants in `trim/constants.toml`. An input offset moves the string current, and VB1 with it, so V0 and Rs are fitted over runs with a forced offset that span readings of 1.12 to 1.28 V. Both files are generated at typical by `make trim-table` and are the only data the procedure uses, at every corner and seed, exactly as a tester would.

| output | meaning |
|---|---|
| `code` | the code to program |
| `vref_pred_v` | predicted VREF at that code |
| `miss_mv` | predicted VREF less 1.200 V |
| `rail_miss` | 1 when the code is 0 or 255 and still misses by more than half a step; the command then also writes RAIL MISS and exits with status 3 |

A missing, garbled or out-of-range reading stops the procedure with a message and status 1, and a reading beyond one step past a rail is refused. `make trim` hands the reading to the procedure through the environment, so nothing in it is evaluated by the shell.

## Layout

`layout/storb_core.py` draws `storb_core` with gdstk. The PNPs are the kit's `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` cell from its GDS, in an 8 × 8 array: Q1's four units at the centre of Q2's 32, Q3 in the ring of 27 dummies. The resistors are res_high_po_0p69 bars of one width in arrays with a dummy at each end and a p-tap guard ring: R1, R4 and the base resistor interleaved in one array of 27.5 µm units, the base resistor's 13 µm unit in a short array of its own, R2 in one of 83 µm units and R3 in one of 330 µm units. The input pair is four 45/10 µm units a side in common centroid over two rows (D A B B A D over D B A A B D) in one n-well on the tail, with an n-tap ring and n-tap strips between the units. The resistor arrays and the pair's units come from the kit's Magic device generators, written to GDS at build time. The script places them and draws the straps (met3 across, met2 down), the guard rings and the port labels on met3. The core measures 221 × 361 µm.

![storb_core](doc/storb_core_layout.png)

The picture is drawn by `make layout-png`.

## Mismatch

`make mc SEEDS=40` (run on 2026-12-25, seeds 47110001 to 47110040 drawn by `--seed 4711`, none of them CI's) runs the `trim` bench with the extracted core at each sign-off corner. K is the design's offset gain, measured with 1 mV in series with M1's gate. Every seed was live at every corner.

| corner | seeds | σ of untrimmed VREF | σ/K | worst trimmed VREF | worst box after trim | over 80 ppm/C |
|---|---|---|---|---|---|---|
| tt | 40 | 5.34 mV | 0.497 mV | 1.20031 V | 46.4 ppm/C | 0 |
| ss_cold | 40 | 5.42 mV | 0.504 mV | 1.20028 V | 55.6 ppm/C | 0 |
| ff_hot | 40 | 5.25 mV | 0.488 mV | 1.19960 V | 45.2 ppm/C | 0 |

The offset budget by contributor (`make offset-budget`, tt, 27 C, code 128, seeds 9001 to 9040, schematic core, run on the resized core before the mirror's cascode bias and the start-up were changed) puts σ/K at 0.678 mV in all, from the input pair (0.480 mV), the first-stage loads (0.361 mV), the E1 and E2 sources with their cascodes (0.194 mV) and R1 (0.131 mV); every other group is below 0.035 mV. The first cut's budget was 1.244 mV, with the pair at 0.922 mV and the loads at 0.617 mV. The 40-seed σ/K of the extracted core lies below the budget's total; the two use different seeds and netlists, and both are under the 0.7 mV aimed for.

## Corners and crossings

`make corners` (run on 2026-12-25) runs every bench at tt, ss_cold and ff_hot, whose figures agree with the Results above, and the start-up, line, PSRR and stability benches at eight crossings that the specification's ranges allow, defined in `sweeps/crossings.toml`. All are with the extracted core.

| crossing | process | VDDA | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_hot | ss | 3.0 V | 125 C | high |
| ss_cold_3v6 | ss | 3.6 V | -40 C | high |
| ff_cold | ff | 3.0 V | -40 C | low |
| ff_hot_3v0 | ff | 3.0 V | 125 C | low |
| ss_cold_rlow | ss | 3.0 V | -40 C | low |
| ff_hot_rhigh | ff | 3.6 V | 125 C | high |
| sf_cold | sf | 3.0 V | -40 C | high |
| fs_hot | fs | 3.0 V | 125 C | low |

| row | unit | ss_hot | ss_cold_3v6 | ff_cold | ff_hot_3v0 | ss_cold_rlow | ff_hot_rhigh | sf_cold | fs_hot |
|---|---|---|---|---|---|---|---|---|---|
| psrr_10hz | dB | 71.916 | 74.002 | 73.572 | 69.918 | 68.422 | 77.856 | 66.6 | 68.182 |
| psrr_100khz | dB | 43.575 | 45.344 | 49.084 | 46.358 | 48.473 | 43.813 | 45.2 | 47.145 |
| line_regulation | mV | 0.056568 | 0.050195 | 0.068214 | 0.13015 | 0.049797 | 0.10684 | 0.073706 | 0.1502 |
| startup_time | us | 16.585 | 13.005 | 13.495 | 10.555 | 12.435 | 11.865 | 20.585 | 10.525 |
| pm_local | deg | 73.764 | 74.74 | 71.751 | 70.812 | 72.598 | 73.175 | 73.791 | 70.906 |
| pm_global | deg | 52.09 | 51.673 | 49.147 | 49.502 | 48.982 | 52.201 | 51.935 | 49.079 |
| supply_current | uA | 6.6993 | 4.2577 | 5.3659 | 8.5741 | 5.5574 | 6.5625 | 4.0819 | 8.7158 |
| vref_function_typical | V | 1.1906 | 1.1905 | 1.1911 | 1.187 | 1.1898 | 1.1888 | 1.2 | 1.1858 |
| vref_function | V | 1.1906 | 1.1905 | 1.1911 | 1.187 | 1.1898 | 1.1888 | 1.2 | 1.1858 |
| tail_headroom | mV | 1146.3 | 272.6 | 341.96 | 1213.5 | 261.86 | 1230.7 | 222.84 | 1256 |
| gate_drive_margin | mV | 369.66 | 215.12 | 274.69 | 430.64 | 204.75 | 446.79 | 313.98 | 319.71 |
| startup_vddd_late | us | 12.295 | 8.925 | 10.055 | 6.435 | 9.025 | 5.785 | 16.071 | 6.485 |
| trim_line_agreement | mV | 0.048241 | 0.033613 | 0.027305 | 0.085815 | 0.015931 | 0.068722 | 0.017599 | 0.10914 |
| trim_psrr_agreement | dB | 19.348 | 8.3606 | 4.5129 | 13.286 | 3.032 | 5.8991 | 1.0555 | 16.593 |
| global_peaking | dB | 1.1286 | 1.1935 | 1.6004 | 1.5418 | 1.6279 | 1.1114 | 1.1527 | 1.6118 |
| code_step_dip | mV | 40.395 | 57.627 | 44.789 | 43.739 | 30.885 | 64.147 | 42.516 | 31.321 |
| code_step_settling | us | 4.5785 | 3.6107 | 2.7948 | 2.7501 | 3.6857 | 0.42902 | 4.8062 | 3.0809 |
| tail_saturation | mV | 926.6 | 147.81 | 204.27 | 971.19 | 120.08 | 1017.2 | 98.897 | 1012.5 |
| mirror_saturation | mV | 258.34 | 240.09 | 267.46 | 124.32 | 285.82 | 219.45 | 228.75 | 58.268 |

Start-up at sf_cold takes 20.6 µs against 20 µs and is listed in `signoff/pending`; on the schematic it takes 18.4 µs. The spread of PSRR at 10 Hz over codes stays unmet at most crossings, as at the sign-off corners. The spread of line regulation reaches 0.109 mV at fs_hot, where its row (set at tt and ss_cold) does not apply. Every other row holds at every crossing.

## Use

A fresh machine needs the tools below, all found on `PATH` or under `PDK_ROOT`, and the Python packages of `requirements.txt`, which `make deps` installs.

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| SKY130 (`sky130A` under `PDK_ROOT`) | device models, the PNP's layout and Magic's technology |
| Magic 8.3 | the device generators of the layout |
| KLayout | the layout picture |
| Python 3.11 with pytest and gdstk (`requirements.txt`) | trim procedure, measurement code, layout script and their tests |

The main commands:

```
make deps                     # Python packages
make sim CORNER=tt TEMP=27    # start-up, DC over temperature, PSRR and .noise on the schematic
make layout                   # build/gds/storb_core.gds
make pex                      # build/extracted/storb_core.spice
make sim-pex                  # the benches of make sim with the extracted core
make test                     # unit tests, then signoff run on each configuration
```

`make sim` and `make sim-pex` print every figure and exit 0 once their benches ran, whether or not the rows are met; a bench that gives no figures makes them fail. `make corners` runs every bench at the sign-off corners and the shortest benches at eight crossings, and `make mc SEEDS=40` the trim bench over 40 seeds at three corners. `make offset-budget` prints the offset by contributor, `make sizing` writes gm/ID tables into `build/sizing`, and `make trim-table` regenerates the ladder table and the trim constants after a change to the core or the ladder.

The current verdict of `signoff/storb.toml` is SIGNOFF OPEN: every failed item is on the pending list, and nothing is signed off. `signoff/storb_core.toml` passes. `.ci/run` installs what the tests use, runs `make test` and prints `signoff/pending` however the run ends.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks (`startup`, `line`, `psrr`, `stab`, `noise`, `core`), the `trim` command bench and the ladder bench |
| `storb/` | trim procedure, measurement code and the ngspice runner of the command benches |
| `tools/` | gm/ID tables, ladder table and trim constants generators, offset budget, mismatch summary, noise sum and corner table |
| `layout/` | layout script of `storb_core` and its picture script |
| `sweeps/` | corner crossings of `make corners`, outside sign-off |
| `trim/` | generated ladder table and trim constants |
| `signoff/` | sign-off configurations of the reference and the drawn core, locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review table and design notes |
