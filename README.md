# STORB

STORB is a 1.200 V self-biased bandgap reference on SKY130 for the SAR ADC of an image-sensor readout chip. It runs from a VDDA of 3.0 to 3.6 V over -40 to 125 C and drives the input of the ADC reference buffer (2 pF) with no filter capacitor. An 8-bit trim, set once in production from a single reading at 27 C, places VREF at 1.200 V.

One amplifier does all the work. A 1:8 pair of pnp_05v5_W3p40L3p40 emitter followers at equal current feeds a PMOS differential pair, so the amplifier's built-in offset is the PTAT voltage ΔVBE. The amplifier closes a local loop through a source follower whose source is VREF, and the follower's drain current, mirrored up, biases the amplifier's own tail and both emitters. There is no separate bias generator.

The datasheet, `doc/datasheet.md`, is written by `make datasheet` from the last sign-off runs and the model.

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
| `storb` | top level: `storb_loops` with the follower's source on VREF and its drain on the mirror input, which closes both loops |
| `storb_loops` | the blocks wired with both loops open at the follower and the estimated wire loads; the stability bench breaks the loops there. The pair's well is extracted with the drawn core, and schematic runs carry none (`signoff/pending`, row well_estimate) |
| `storb_trim_reg` | serial trim register, SystemVerilog on sky130hd in the VDDD domain (`rtl/storb_trim_reg.sv`) |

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

The register has 17 flip-flops and one clock gate (`sky130_fd_sc_hd__dlclkp_1`). Its Icarus testbench (`benches/logic.py`) runs two registers chained through SDO against a behavioural reference model at 10 MHz. It loads all 256 codes, pulses CLK while LATCH is high (also with LATCH falling while CLK is high), resets with no clock edge, with CLK high, with LATCH high and in the middle of a code, and fails any check on an unknown or floating output. `make logic-gates` runs the same testbench on the routed netlist with the kit's functional cell models. `flow/flow.py` takes the register through the stock OpenROAD flow on sky130hd with slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, a 5% derate on both, and times the routed design with one corner loaded at a time.

From the `signoff run signoff/storb.toml` of `.ci/run` on 2026-12-25:

| figure | limit | value | bench |
|---|---|---|---|
| testbench failures | 0 | 0 | logic |
| testbench checks | ≥ 256 | 14462 | logic |
| routing violations | 0 | 0 | flow |
| worst slack, slow corner | ≥ 0 ns | 1.597 ns (hold; setup 9.335 ns) | flow |
| worst slack, fast corner | ≥ 0 ns | 0.473 ns (hold; setup 9.793 ns) | flow |

In the whole circuit the register runs through d_cosim as a Verilator model of its RTL, between ADC and DAC bridges at VDDD levels and through 1 kΩ into the trim pins (`benches/load.py`). The tester resets it, VDDA ramps up, eight bits of code 180 are shifted in at 1 MHz and LATCH is pulsed 86 µs after power-up. VREF is read before and 45 µs after, and each reading is compared with the model fitted at the same corner for the code that the pins hold.

The `load` bench in the same run gave:

| corner | code after reset | VREF | model | code loaded | VREF | model |
|---|---|---|---|---|---|---|
| tt | 128 | 1.19397 V | 1.19395 V | 180 | 1.22546 V | 1.22546 V |
| ss_cold | 128 | 1.19068 V | 1.19051 V | 180 | 1.21514 V | 1.21519 V |
| ff_hot | 128 | 1.18681 V | 1.18655 V | 180 | 1.22822 V | 1.22795 V |

The largest difference is 0.27 mV at ff_hot (row load_model_agreement, at most 1.5 mV, the model's own limit).

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | trim inputs |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 1.200 V | reference, 2 pF load |
| TRIM[7:0] | input | VDDD logic | trim code, 128 nominal, VREF rises with the code |
| CLK, RST_N, SDI, LATCH | input | VDDD logic | serial load of the trim register, which drives TRIM[7:0] |
| SDO | output | VDDD logic | serial data out of the trim register, for a chain |

## Results

The figures below come from the `signoff run signoff/storb.toml` of `.ci/run` on a clean clone on 2026-12-25. `storb_core` is simulated as extracted from its layout, the other blocks from their netlists with junction areas and estimated wire loads. Corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high resistors and capacitors) and ff_hot (ff, 3.6 V, 125 C, low resistors and capacitors). Line, PSRR and stability figures are the worst over codes 0, 127, 128 and 255, start-up figures the worst over codes 0, 128 and 255. Each deck only simulates and writes its vectors; `python3 -m storb.post BENCH` computes every figure from them with the tested functions of `storb/`, and prints none when the operating point is not live (VREF within 80 mV of its code's value, ΔVBE across R1 within 0.5 to 1.5 of kT/q·ln 8, the second stage off both rails).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VREF, untrimmed, code 128 | 1.200 V typical | 1.1940 V | 1.1910 V | 1.1868 V | startup |
| VREF after trim, 27 C | 1.197 to 1.203 V | 1.2000 V | 1.2000 V | 1.2002 V | trim |
| box TC after trim | ≤ 50 ppm/C | 23.5 | 27.4 | 23.9 | trim |
| box TC after trim, CI's 20 seeds | ≤ 100 ppm/C | 21.2 to 62.2 | | | trim, tt |
| VREF after trim, CI's 20 seeds | 1.197 to 1.203 V | 1.1998 to 1.2003 V | | | trim, tt |
| line regulation 3.0 to 3.6 V | ≤ 1.2 mV | 0.082 mV | 0.050 mV | 0.130 mV | line |
| PSRR at 10 Hz, extracted core | ≥ 54 dB | 77.8 dB | 72.3 dB | 76.2 dB | psrr |
| PSRR at 100 kHz, extracted core | ≥ 36 dB | 46.3 dB | 46.1 dB | 47.5 dB | psrr |
| start-up, from the end of the 10 µs VDDA ramp | ≤ 20 µs to 1% | 11.4 µs | 15.4 µs | 7.9 µs | startup |
| start-up with VDDD 4 µs late | ≤ 20 µs | 7.3 µs | 10.8 µs | 3.0 µs | startup |
| code step 128 to 127, 19 µs after the end of the ramp, drivers' supply still rising, dip | ≤ 80 mV | 52.2 mV | 31.5 mV | 61.5 mV | startup |
| code step 128 to 127, 19 µs after the end of the ramp, drivers' supply still rising, rise | ≤ 80 mV | 30.8 mV | 38.2 mV | 4.0 mV | startup |
| code step 128 to 127, settling | ≤ 20 µs | 3.5 µs | 4.8 µs | 0.3 µs | startup |
| phase margin, local loop | ≥ 45° | 72.6° | 75.1° | 70.7° | stab |
| phase margin, global loop | ≥ 45° | 51.5° | 52.5° | 50.2° | stab |
| peaking of the global loop | ≤ 3.3 dB | 1.2 dB | 1.1 dB | 1.4 dB | stab |
| supply current | ≤ 40 µA typical | 5.9 µA | | | startup |
| tail VSD | ≥ 100 mV | 654 mV | 273 mV | 1214 mV | line |
| tail VSD - VDSsat | ≥ 50 mV | 483 mV | 148 mV | 971 mV | line |
| mirror VSD - VDSsat, least device | ≥ 50 mV | 354 mV | 240 mV | 124 mV | line |
| gate-drive margin | ≥ 150 mV | 304 mV | 215 mV | 431 mV | line |
| spread of line regulation, codes 0, 128, 255 | ≤ 0.1 mV | 0.049 mV | 0.034 mV | | line |
| spread of PSRR at 10 Hz, codes 0, 128, 255 | ≤ 2 dB | 7.4 dB (not met) | 3.2 dB (not met) | | psrr |
| core box at 1.200 V | ≤ 5 mV | 4.65 mV (V0 = 1.2016 V) | | | core |
| core box, the corrected core's hand figure | ≤ 2 mV | 4.65 mV (not met) | | | core |
| box TC after trim, second stage | ≤ 10 ppm/C at tt, ≤ 15 at ss_cold and ff_hot | 23.5 (not met) | 27.4 (not met) | 23.9 (not met) | trim |
| amplifier input offset, worst over -40 to 125 C (at 27 C) | ≤ 0.3 mV | 1.76 mV (1.19) (not met) | 1.70 mV (1.16) (not met) | 1.83 mV (1.23) (not met) | core |
| noise at 1 kHz (stretch) | ≤ 200 nV/√Hz | 1363 nV/√Hz (not met) | 1353 | 1364 | noise |
| box TC at typical (stretch) | ≤ 25 ppm/C | 23.5 | | | trim |
| model against transistors, trimmed VREF | ≤ 1.5 mV | 0.16 mV | 0.18 mV | 0.14 mV | model |
| code after reset, then after loading 180, through the register | 128, 180 | 128, 180 | 128, 180 | 128, 180 | load |
| VREF against the model, before and after the load | ≤ 1.5 mV | 0.02 mV | 0.20 mV | 0.13 mV | load |

`signoff run signoff/storb_core.toml` holds the drawn core alone: zero DRC errors in KLayout's and Magic's decks, an LVS match, and PSRR at 100 kHz with the extracted core at every corner.

Noise at 1 kHz is the root of the sum of the physical per-device contributions of a one-point `.noise` at 1 kHz (`storb/noise.py`, run by the noise bench's post script). The eight channel-noise terms of the fully-on driver NMOS in `storb_trim_bit` are NaN in the kit's models and are left out and counted (`vn_1k_left_out`); they do not reach VREF, and the sum equals ngspice's own total. At tt (the run above) the largest sources are Q1's four units at 500 nV/√Hz each, base-current flicker noise (the kit's AF is 1.3) turned into a voltage by RB and the string, then each load device of the first stage at 309 nV/√Hz. The stretch row needs several times the bias current and is printed, not chased.

Four planted faults (`tests/faults/`) are patches that `signoff run` applies to a copy of the project. Each must turn a row that holds into a miss at every corner where the row runs:

| fault | slip | row that catches it |
|---|---|---|
| `startup_injection_open` | the start-up's injection device left unconnected | startup_time |
| `ladder_segment_slip` | ladder segment 3 drawn as the sixteen-unit segment | vref_trimmed |
| `trim_reg_plain_clock_gate` | the register's CLK gated by a plain AND with LATCH | logic_bench |
| `pair_pattern_slip` | the input pair's common-centroid pattern slipped in the layout | LVS of `signoff/storb_core.toml` |

Every fault was caught in the `signoff run` of `.ci/run` on 2026-12-25. The ladder slip moves the model's figures (its trimmed VREF to 1.2048 V and its box to 30.1 ppm/C at tt, `signoff sim ... model` on a patched copy), while the model still agrees with the transistors, because both see the same ladder. The trim procedure uses the committed table, so the trimmed VREF misses by 4.9 mV.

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

## Model

`storb/model.py` predicts VREF at every code and temperature from terms fitted to block simulations at one corner and mismatch sample:

```
IE2   = g2·I - Ix,   Ix = VEB2(IE2)·Gx
I_R1  = (ΔVBE + IB1·RB - Vos) / R1,   ΔVBE = VEB1(g1·I) - VEB2(IE2)
I     = I_R1 - IB2 - Ix
V(B1) = β·(VEB3(I3) + R4·(I_R1 + IB1)),   β = 1/(1 + G3·R4),   I3 = (V(B1) - VEB3)/R4
VREF  = V(B1) + I_R1·R1 + I·(R2 + R_ladder(code, T))
```

Each junction follows VEB = EG(1 - u) + VEB0·u - η·VT·ln u + (n + n1·x)·VT·ln(I/1 µA) + c·x², with u = T/T0 and x = T - T0. Base currents come from a β fitted in temperature and current, less the base-collector leakage of every PNP unit on that base (one unit's leakage times the count read from the core's netlist). R1, R2, R4, the conductance G3 of R3, the bodies and heads of the resistor bars, and every closed and open stage of the ladder are fitted over temperature. Gx is the conductance of a resistor across Q2's emitter and base, the curvature correction of the design notes; the core has none, and the fit finds Gx and its term zero.

A fixture whose operating point fell back to a transient one is an error (`storb/spice.py`), and the fit refuses any term whose largest residual exceeds its bound, with the fixture, the term and the temperature in the message. The bounds are in `storb/model.py`, each with its worth at VREF; a healthy fit uses at most about a third of each. The global loop enters through the mirror's gains g1, g2 into the emitters, and the local loop through the amplifier's offset Vos(T) and its slope against VREF.

The fixtures (`storb/blocks.py`, `benches/model_string.sp`, `benches/model_loop.sp`) list the six blocks in the same order as `storb_loops`, so each block keeps the mismatch draw that it has in the whole reference. The string fixture forces the string current at three levels with the emitters off and on, and reads the ladder at codes 0 and 255 and two bar lengths. The loop fixture holds the amplifier, follower, mirror and start-up at the string's current, with a servo on the emitters that places the follower's source at 1.20 and 1.25 V.

The `model` bench fits the model, trims it with the product procedure from its own reading, trims the whole reference the same way, and compares the two curves from -40 to 125 C (`storb/reference.py`). Every term is needed for the 1.5 mV row: removed one at a time at tt (model bench, a scratch copy of the model), the error grows from 0.31 mV to 7.6 mV without the resistors' temperature coefficients, 5.8 mV with the offset held at its 27 C value, 5.7 mV without the ladder's temperature coefficient, 4.6 mV with equal base currents, 1.85 mV without the leakage (4 nA on Q2 at 125 C) and 1.05 mV without the junctions' curvature terms.

The figures below are the `model` bench's in `make corners` (run on 2026-12-25 on the core of the Results, extracted), at the sign-off corners and at every crossing. The model, trim and core benches sweep temperature themselves, so a crossing differs from another only by its process, supply and resistor corner, and ss_hot gives ss_cold's figures.

| corner | model against transistors | trimmed box, model | trimmed box, transistors | code, both |
|---|---|---|---|---|
| tt | 0.16 mV | 23.4 ppm/C | 23.5 ppm/C | 138 |
| ss_cold | 0.18 mV | 27.5 ppm/C | 27.4 ppm/C | 137 |
| ff_hot | 0.14 mV | 24.4 ppm/C | 23.9 ppm/C | 139 |
| ss_hot | 0.18 mV | 27.5 ppm/C | 27.4 ppm/C | 137 |
| ss_cold_3v6 | 0.17 mV | 27.4 ppm/C | 27.4 ppm/C | 137 |
| ff_cold | 0.14 mV | 25.1 ppm/C | 24.6 ppm/C | 138 |
| ff_hot_3v0 | 0.14 mV | 25.1 ppm/C | 24.6 ppm/C | 138 |
| ss_cold_rlow | 0.12 mV | 28.0 ppm/C | 28.4 ppm/C | 139 |
| ff_hot_rhigh | 0.22 mV | 21.9 ppm/C | 21.4 ppm/C | 137 |
| sf_cold | 0.30 mV | 38.4 ppm/C | 37.2 ppm/C | 125 |
| fs_hot | 0.11 mV | 34.0 ppm/C | 34.3 ppm/C | 144 |
| sf_cold_3v6 | 0.31 mV | 38.5 ppm/C | 37.2 ppm/C | 125 |
| fs_hot_3v6 | 0.11 mV | 33.9 ppm/C | 34.2 ppm/C | 144 |

Before the fixtures started from guided points (design review, D12), the model missed the transistors by 13.05 mV at fs_hot; every crossing now agrees within 0.31 mV against the 1.5 mV of `model_agreement`.

The worst difference is at 125 C at every corner. Three mismatch seeds outside CI's (`signoff sim signoff/storb.toml model --corner tt --samples 3 --seed 99`, run on 2026-12-25) gave 0.15 to 0.18 mV.

`make model CORNER=tt` writes the 256-code map from -40 to 125 C (`build/model/map_tt.csv`) and a summary. `make model-yield` (rerun on 2026-12-25 on the core of the Results, as `make model CORNER=C` then `make model-yield CORNER=C` for each corner) trims the model over 4000 offsets (seed 4711) that span readings of 1.12 to 1.28 V and lists every reading that misses 1.200 V ± 3 mV or a 50 ppm/C box.

| corner | readings that meet both | box misses | beyond code 255 | VREF misses |
|---|---|---|---|---|
| tt | 1.1791 to 1.2110 V | 2956 | 277 | 0 |
| ss_cold | 1.1826 to 1.2154 V | 2924 | 277 | 0 |
| ff_hot | 1.1763 to 1.2072 V | 2976 | 277 | 0 |

Every trimmable reading lands within 1.1987 to 1.2011 V. Outside a window of about 32 mV around the unoffset reading the box exceeds 50 ppm/C, because an input offset leaves a slope after a one-point trim, and readings below about 1.131 V lie beyond code 255. The 40-seed mismatch run (Mismatch, below) stays inside that window.

## Layout

`layout/storb_core.py` draws `storb_core` with gdstk. The PNPs are the kit's `sky130_fd_pr__rf_pnp_05v5_W3p40L3p40` cell from its GDS, in an 8 × 8 array: Q1's four units at the centre of Q2's 32, Q3 in the ring of 27 dummies. The resistors are res_high_po_0p69 bars of one width in arrays with a dummy at each end and a p-tap guard ring: R1, R4 and the base resistor interleaved in one array of 27.5 µm units, the base resistor's 13 µm unit in a short array of its own, R2 in one of 83 µm units and R3 in one of 330 µm units. The input pair is four 45/10 µm units a side in common centroid over two rows (D A B B A D over D B A A B D) in one n-well on the tail, with an n-tap ring and n-tap strips between the units. The resistor arrays and the pair's units come from the kit's Magic device generators, written to GDS at build time. The script places them and draws the straps (met3 across, met2 down), the guard rings and the port labels on met3. The core measures 221 × 361 µm.

![storb_core](doc/storb_core_layout.png)

The picture is drawn by `make layout-png`.

## Mismatch

`make mc SEEDS=40 JOBS=4` (run on 2026-12-25 on the core of the Results; seeds 47110001 to 47110040 drawn by `--seed 4711`, none of them CI's) runs the `trim` bench with the extracted core at each sign-off corner. K is the design's offset gain, measured with 1 mV in series with M1's gate. Every seed was live at every corner and gave its figures. The worst trimmed box over the seeds, 46.4, 55.6 and 45.2 ppm/C, lies within the second stage's aim of 60 ppm/C on the uncorrected core; the 10 and 15 ppm/C rows of the nominal part stay open (`signoff/pending`). The figures equal those of the earlier run of the same core to the last digit.

| corner | seeds | σ of untrimmed VREF | σ/K | worst trimmed VREF | worst box after trim | over 80 ppm/C |
|---|---|---|---|---|---|---|
| tt | 40 | 5.34 mV | 0.497 mV | 1.20031 V | 46.4 ppm/C | 0 |
| ss_cold | 40 | 5.42 mV | 0.504 mV | 1.20028 V | 55.6 ppm/C | 0 |
| ff_hot | 40 | 5.25 mV | 0.488 mV | 1.19960 V | 45.2 ppm/C | 0 |

The offset budget by contributor (`make offset-budget`, tt, 27 C, code 128, seeds 9001 to 9040, schematic core, run on the resized core before the mirror's cascode bias and the start-up were changed) puts σ/K at 0.678 mV in all, from the input pair (0.480 mV), the first-stage loads (0.361 mV), the E1 and E2 sources with their cascodes (0.194 mV) and R1 (0.131 mV); every other group is below 0.035 mV. The first cut's budget was 1.244 mV, with the pair at 0.922 mV and the loads at 0.617 mV. The 40-seed σ/K of the extracted core lies below the budget's total; the two use different seeds and netlists, and both are under the 0.7 mV aimed for.

## Corners and crossings

`make corners CORNER_JOBS=4` (run on 2026-12-25 on the core of the Results) runs every bench at tt, ss_cold and ff_hot, whose figures are the Results above, and every bench but noise (start-up, line, PSRR, stability, core, trim and model) at ten crossings that the specification's ranges allow, defined in `sweeps/crossings.toml`. All are with the extracted core.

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
| sf_cold_3v6 | sf | 3.6 V | -40 C | high |
| fs_hot_3v6 | fs | 3.6 V | 125 C | low |

The table is `build/corners/crossings.md`, written by `tools/corner_table.py` from that run. The core, trim and model benches sweep temperature from -40 to 125 C themselves, so for them a crossing's temperature does not count (ss_hot gives ss_cold's figures).

| row | unit | ss_hot | ss_cold_3v6 | ff_cold | ff_hot_3v0 | ss_cold_rlow | ff_hot_rhigh | sf_cold | fs_hot | sf_cold_3v6 | fs_hot_3v6 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vref_trimmed | V | 1.2 | 1.1999 | 1.1997 | 1.1997 | 1.2002 | 1.2 | 1.2003 | 1.2003 | 1.2002 | 1.2002 |
| tc_box | ppm/C | 27.449 | 27.355 | 24.612 | 24.612 | 28.375 | 21.382 | 37.154 | 34.33 | 37.245 | 34.199 |
| tc_box_typical | ppm/C | 27.449 | 27.355 | 24.612 | 24.612 | 28.375 | 21.382 | 37.154 | 34.33 | 37.245 | 34.199 |
| psrr_10hz | dB | 71.916 | 74.002 | 73.572 | 69.918 | 68.422 | 77.856 | 66.6 | 68.182 | 83.222 | 75.391 |
| psrr_100khz | dB | 43.761 | 45.579 | 49.348 | 46.475 | 48.944 | 44.002 | 45.801 | 47.268 | 44.973 | 47.963 |
| line_regulation | mV | 0.056568 | 0.050195 | 0.068214 | 0.13016 | 0.049797 | 0.10684 | 0.073706 | 0.1502 | 0.073701 | 0.1502 |
| startup_time | us | 15.785 | 12.245 | 12.615 | 9.975 | 11.715 | 11.445 | 19.425 | 9.955 | 17.935 | 7.105 |
| pm_local | deg | 73.802 | 74.746 | 71.859 | 71.011 | 72.717 | 73.207 | 73.78 | 71.105 | 73.396 | 70.748 |
| pm_global | deg | 52.679 | 52.4 | 50.193 | 50.399 | 49.971 | 52.841 | 52.755 | 49.958 | 52.647 | 49.793 |
| supply_current | uA | 6.699 | 4.2576 | 5.3658 | 8.5742 | 5.5574 | 6.5629 | 4.0816 | 8.7158 | 4.1339 | 8.7904 |
| vref_function_typical | V | 1.1906 | 1.1905 | 1.1911 | 1.187 | 1.1898 | 1.1888 | 1.2 | 1.1858 | 1.1997 | 1.1855 |
| vref_function | V | 1.1906 | 1.1905 | 1.1911 | 1.187 | 1.1898 | 1.1888 | 1.2 | 1.1858 | 1.1997 | 1.1855 |
| model_agreement | mV | 0.1838 | 0.1713 | 0.1383 | 0.1383 | 0.1164 | 0.2226 | 0.3047 | 0.1064 | 0.3057 | 0.1075 |
| core_box | mV | 5.4357 | 5.42 | 4.7564 | 4.7564 | 5.5406 | 4.1953 | 7.5199 | 6.6869 | 7.5323 | 6.6964 |
| trim_tc_typical | ppm/C | 27.449 | 27.355 | 24.612 | 24.612 | 28.375 | 21.382 | 37.154 | 34.33 | 37.245 | 34.199 |
| trim_tc_corners | ppm/C | 27.449 | 27.355 | 24.612 | 24.612 | 28.375 | 21.382 | 37.154 | 34.33 | 37.245 | 34.199 |
| amp_offset | mV | 1.7034 | 1.7063 | 1.824 | 1.824 | 1.7895 | 1.7399 | 1.7554 | 1.7823 | 1.7587 | 1.7857 |
| tail_headroom | mV | 1146.3 | 272.6 | 341.96 | 1213.5 | 261.86 | 1230.7 | 222.84 | 1256 | 222.84 | 1256 |
| gate_drive_margin | mV | 369.66 | 215.12 | 274.69 | 430.64 | 204.75 | 446.79 | 313.98 | 319.71 | 313.98 | 319.71 |
| startup_vddd_late | us | 11.564 | 8.195 | 8.675 | 5.875 | 8.155 | 5.375 | 15.151 | 5.845 | 13.845 | 2.785 |
| trim_line_agreement | mV | 0.048241 | 0.033613 | 0.027305 | 0.085816 | 0.015931 | 0.068722 | 0.017599 | 0.10914 | 0.01759 | 0.10914 |
| trim_psrr_agreement | dB | 19.348 | 8.3606 | 4.5129 | 13.286 | 3.032 | 5.8991 | 1.0555 | 16.593 | 2.2208 | 7.5031 |
| global_peaking | dB | 1.0378 | 1.0807 | 1.4291 | 1.3959 | 1.4651 | 1.0131 | 1.0261 | 1.4673 | 1.0427 | 1.4941 |
| code_step_dip | mV | 40.459 | 58.031 | 45.487 | 44.136 | 31.552 | 64.362 | 43.636 | 31.647 | 67.416 | 48.488 |
| code_step_settling | us | 4.6591 | 3.6307 | 2.8248 | 2.7501 | 3.7257 | 0.42904 | 4.8163 | 3.1009 | 3.6814 | 0.26701 |
| tail_saturation | mV | 926.6 | 147.81 | 204.27 | 971.19 | 120.08 | 1017.2 | 98.898 | 1012.5 | 98.898 | 1012.5 |
| mirror_saturation | mV | 258.34 | 240.09 | 267.46 | 124.32 | 285.82 | 219.45 | 228.75 | 58.268 | 228.75 | 58.268 |
| code_step_rise | mV | 34.547 | 27.295 | 31.393 | 21.825 | 42.454 | 10.226 | 47.823 | 29.351 | 34.007 | 6.7396 |

Not met at the crossings:

- The trimmed box, 21.4 to 37.2 ppm/C, against the second stage's aim of 20 ppm/C at every crossing. It is the uncorrected bow of VBE3 (the curvature correction is open, `signoff/pending`), plus at sf and fs a straight slope from the PNPs' beta, which the kit moves with the MOS corner (design notes, The amplifier's systematic offset). The specification's 50 ppm/C holds at every crossing.
- The amplifier's offset, 1.70 to 1.82 mV at its worst temperature and 1.16 to 1.22 mV at 27 C, against the project's 0.3 mV; it does not follow the process (pending).
- The spread of PSRR at 10 Hz over codes, as at the sign-off corners (pending). The spread of line regulation reaches 0.109 mV at fs_hot and fs_hot_3v6, where its row (set at tt and ss_cold) does not apply.

Start-up at sf_cold takes 19.4 µs against 20 µs. It took 20.6 µs while `storb_loops` added a 700 fF estimate of the pair's well on top of the 1017 fF that Magic extracts from the drawn core (design review, D14); the 5 µs shelf near 0.6 V that makes the margin thin is still there. Every other row holds at every crossing, and the model agrees with the transistors within 0.31 mV at every crossing (Model, above).

## Use

A fresh machine needs the tools below on `PATH`, the kit under `PDK_ROOT`, the OpenROAD flow scripts under `FLOW_HOME` and the Python packages of `requirements.txt`, which `make deps` installs. `.ci/run` prints the version of every tool and package before the tests, and stops when one of them fails or names no version. The versions below are those that its commands reported on the project's machine on 2026-12-25.

| tool | version | use |
|---|---|---|
| `signoff` | 1.6c | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | 45 | every bench |
| SKY130 (`sky130A` under `PDK_ROOT`) | | device models, the PNP's layout and Magic's technology |
| Magic | 8.3.629 | the device generators of the layout |
| KLayout | 0.30.8 | the layout picture |
| Icarus Verilog | 13.0 | the trim register's testbench |
| Verilator | 5.046 | the register's model for d_cosim in the load bench, built by ngspice's own script `vlnggen` (run as `ngspice vlnggen`, not found on `PATH`) |
| Yosys | 0.69+post | synthesis in the register's flow on sky130hd |
| OpenROAD | 26Q2 | place, route and timing in the register's flow |
| Python | 3.11.7 | trim procedure, model, measurement code, layout script, datasheet and their tests |
| pytest, gdstk, numpy, matplotlib | 9.0.2, 1.0.3, 2.4.6, 3.11.2 | the Python packages pinned in `requirements.txt` |

The main commands:

```
make deps                     # Python packages
make sim CORNER=tt TEMP=27    # start-up, DC over temperature, PSRR and .noise on the schematic
make layout                   # build/gds/storb_core.gds
make pex                      # build/extracted/storb_core.spice
make sim-pex                  # the benches of make sim with the extracted core
make test                     # unit tests, then signoff run on each configuration
make model CORNER=tt          # model bench, then the 256-code map over temperature
make model-yield CORNER=tt    # the trim procedure on the model over readings of 1.12 to 1.28 V
make logic                    # the register's Icarus testbench
make flow                     # the register through OpenROAD on sky130hd
make datasheet                # doc/datasheet.md from the last signoff run of both configurations
```

`make sim` and `make sim-pex` print every figure and exit 0 once their benches ran, whether or not the rows are met; a bench that gives no figures makes them fail. `make corners` runs every bench at the sign-off corners and the shortest benches at eight crossings, and `make mc SEEDS=40` the trim bench over 40 seeds at three corners. `make offset-budget` prints the offset by contributor, `make sizing` writes gm/ID tables into `build/sizing`, and `make trim-table` regenerates the ladder table and the trim constants after a change to the core or the ladder.

The current verdict of `signoff/storb.toml` is SIGNOFF OPEN: every failed item is on the pending list, and nothing is signed off. `signoff/storb_core.toml` passes. `.ci/run` installs what the tests use, runs `make test` and prints `signoff/pending` however the run ends.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks (`startup`, `line`, `psrr`, `stab`, `noise`, `core`) and their shared supplies, the model's fixture decks, the ladder bench, the command benches `trim`, `model`, `load` and `logic` (with its testbench), and the register's d_cosim check |
| `storb/` | trim procedure, model, figure functions and post scripts of the benches, live-point check, readers of ngspice output, the ngspice runner and kit loader, the trimmed whole reference and the model's fixtures |
| `rtl/` | the trim register and its d_cosim wrapper |
| `flow/` | the register's flow script, configuration and constraints |
| `tools/` | gm/ID tables, ladder table and trim constants generators, offset budget, mismatch summary, corner table and the datasheet generator |
| `layout/` | layout script of `storb_core` and its picture script |
| `sweeps/` | corner crossings of `make corners`, outside sign-off |
| `trim/` | generated ladder table and trim constants |
| `signoff/` | sign-off configurations of the reference and the drawn core, locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | datasheet (generated) and its template and plots, design review table, design notes and the layout picture |
