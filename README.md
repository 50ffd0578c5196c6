# STORB

STORB is a 1.200 V self-biased bandgap reference on SKY130 for the SAR ADC of an image-sensor readout chip. It runs from a VDDA of 3.0 to 3.6 V over -40 to 125 C and drives the input of the ADC reference buffer (2 pF) with no filter capacitor. An 8-bit trim, set once in production from a single reading at 27 C, places VREF at 1.200 V.

One amplifier does all the work. A 1:8 pair of pnp_05v5_W3p40L3p40 emitter followers at equal current feeds a PMOS differential pair, so the amplifier's built-in offset is the PTAT voltage ΔVBE. The amplifier closes a local loop through a source follower whose source is VREF, and the follower's drain current, mirrored up, biases the amplifier's own tail and both emitters. There is no separate bias generator.

## Block diagram

```
 VDDA ─────┬──────────────────┬────────────────────────────────────────────┐
           │                  │                                            │
     storb_startup      storb_mirror: input diode (pg) ──► tail, E1, E2,   │
     leaker off once    second-stage load (gate low-passed), cascode bias  │
     the gate is up           │ tail           │ IE1       │ IE2           │
           │ injects          ▼                ▼           ▼               │
           └──────► pg   storb_core: PMOS pair ◄── Q1 (1 unit)  Q2 (8 units)
                              │ d1, d2                                     │
                              ▼                                            │
                        storb_amp: NMOS load ─► M5 ─► gate ─► storb_follower (drain = pg)
                                                                  │ source
                                                                  ▼
   VREF ── storb_trim ── R2 ── B2 ── R1 ── B1 ──┬── R4 ── Q3      VREF ──► 2 pF
            ▲ TRIM[7:0] on VDDD                 └── R3 ── VSS
            └ storb_trim_bit: level shift to a filtered VDDA
```

VREF ≈ β·VBE3 + K·ΔVBE, where β = R3/(R3 + R4) ≈ 0.974 and K = 1 + (R2 + Rtrim)/R1 + (R3 ∥ R4)/R1 ≈ 11. The string current is ΔVBE/R1, 0.985 µA at tt and 27 C (printed by `make trim-table`), and the whole reference draws 6.0 µA at tt (`startup`).

## Blocks

| cell | contents |
|---|---|
| `storb_core` | Q1, Q2 (eight instances), Q3, R1 to R4, the base resistor of Q1 and the PMOS input pair (90/5 µm each, weak inversion, well on the tail) |
| `storb_amp` | NMOS mirror load, second stage M5 (weak inversion) and Miller compensation with a nulling resistor |
| `storb_follower` | NMOS source follower, VREF at its source, drain into the mirror input |
| `storb_mirror` | cascoded PMOS current amplifier for the global loop, with the second-stage load's gate low-passed near 100 kHz |
| `storb_startup` | leaker gated by the follower gate, release sense on the mirror's bias current, injection into the mirror input |
| `storb_trim` | binary ladder of res_high_po_2p85 units (625 Ω, 0.625 mV a step) at the VREF end, each segment shorted by a transmission gate with its PMOS well on VREF, plus the RC filter that supplies the drivers |
| `storb_trim_bit` | VDDD to filtered-VDDA level shifter and switch drivers of one bit |
| `storb` | top level, which wires the blocks |

The trim register `storb_trim_reg` (SystemVerilog on sky130hd, VDDD domain) is not written yet. Its serial protocol is fixed here so that the RTL, its testbench and the tester program share one definition:

| signal | rule |
|---|---|
| RST_N | low resets the shift register and TRIM[7:0] to 128, asynchronously |
| SDI | sampled on the rising edge of CLK, most significant bit first, eight bits a code |
| SDO | last bit of the shift register, changes on the falling edge of CLK so that a second register can be chained |
| LATCH | acts on its own rising edge, not sampled by CLK: copies the shift register to TRIM[7:0] |
| CLK while LATCH is high | ignored, so a LATCH pulse never shifts in a ninth bit |

A tester sends eight CLK pulses with the code on SDI, stops CLK or keeps it running, and pulses LATCH.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | trim inputs |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 1.200 V | reference, 2 pF load |
| TRIM[7:0] | input | VDDD logic | trim code, 128 nominal, VREF rises with the code |

## Results

All figures below come from `signoff run signoff/storb.toml` on the schematic netlists with junction areas and estimated wire loads. No block is drawn yet, so no figure is from an extracted layout. Corners are tt (3.3 V, 27 C), ss_cold (ss, 3.0 V, -40 C, high resistors and capacitors) and ff_hot (ff, 3.6 V, 125 C, low resistors and capacitors). Line, PSRR and stability figures are the worst over codes 0, 127, 128 and 255.

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| VREF, untrimmed, code 128 | 1.200 V typical | 1.2006 V | 1.1953 V | 1.1953 V | startup |
| VREF after trim, 27 C | 1.197 to 1.203 V | 1.19998 V | 1.20024 V | 1.19996 V | trim |
| box TC after trim | ≤ 50 ppm/C | 24.5 | 29.4 | 28.1 | trim |
| box TC after trim, 20 seeds | ≤ 100 ppm/C | 27.5 to 100.6 (not met) | | | trim, tt |
| VREF after trim, 20 seeds | 1.197 to 1.203 V | 1.1998 to 1.2004 V | | | trim, tt |
| line regulation 3.0 to 3.6 V | ≤ 1.2 mV | 0.062 mV | 0.146 mV | 0.111 mV | line |
| PSRR at 10 Hz | ≥ 54 dB (extracted core) | 80.4 dB | 80.6 dB | 78.3 dB | psrr |
| PSRR at 100 kHz | ≥ 36 dB (extracted core) | 45.4 dB | 45.7 dB | 47.3 dB | psrr |
| start-up after a 10 µs ramp | ≤ 20 µs to 1% | 11.1 µs | 16.6 µs | 8.5 µs | startup |
| start-up with VDDD 4 µs late | ≤ 20 µs | 4.1 µs | 12.1 µs | 3.4 µs | startup |
| phase margin, local loop | ≥ 45° | 54.2° | 58.6° | 51.7° | stab |
| phase margin, global loop | ≥ 45° | 180° | 180° | 180° | stab |
| peaking of the global loop | ≤ 3.3 dB | 2.5 dB | 2.0 dB | 3.2 dB | stab |
| supply current | ≤ 40 µA typical | 6.0 µA | 4.3 µA | 8.8 µA | startup |
| leaker current, running | none set | 1.0 nA | 0.01 nA | 32 nA | startup |
| tail VSD | ≥ 100 mV | 618 mV | 246 mV | 1164 mV | line |
| gate-drive margin | ≥ 150 mV | 294 mV | 207 mV | 418 mV | line |
| core box at 1.200 V | ≤ 5 mV | 4.86 mV (V0 = 1.2008 V) | | | core |
| noise at 1 kHz (stretch) | ≤ 200 nV/√Hz | 1741 nV/√Hz (not met) | 1739 | 1741 | noise |
| box TC at typical (stretch) | ≤ 25 ppm/C | 24.5 | | | trim |

Noise at 1 kHz is set by the first stage. A one-point `.noise` at 1 kHz with per-device output, run on a copy of the `noise` bench at tt, puts 0.66 µV/√Hz at VREF from each NMOS load device (M3, M4; flicker 0.52, channel 0.41), 0.31 µV/√Hz from each input-pair device, 0.16 µV/√Hz from each of three base-resistor units and 0.10 µV/√Hz from each emitter-current source. The loads run in strong inversion for offset, so their gm is a large fraction of the pair's. The total hardly moves between corners (1739 to 1741 nV/√Hz) because the PTAT bias keeps the weak-inversion gm nearly constant while the contributions shift. The stretch row needs several times the bias current and is printed, not chased.

The PSRR rows of the specification apply to the extracted core. The figures here are schematic figures and stand in until the core is drawn. Everything not met or not built yet is listed, with its best figure and reason, in `signoff/pending`.

## Trim

The tester reads VREF once at code 128 and 27 C and programs the code that

```
make trim VREF_MEAS=1.2143
```

prints. The procedure predicts VREF at every code as VB1 + (VREF_MEAS - VB1)·(Rs + R(code))/(Rs + R(128)), where R(code) is the ladder resistance from the 256-code table `trim/ladder_tt.csv` and VB1 and Rs are fitted constants in `trim/constants.toml`. Both files are generated at typical by `make trim-table` and are the only data the procedure uses, at every corner and seed, exactly as a tester would. A missing, garbled or out-of-range reading stops the procedure with a message and a non-zero exit, and nothing is written.

## Use

Two commands cover the normal work:

```
make sim CORNER=tt TEMP=27    # start-up, DC over temperature, PSRR and .noise on the whole reference
make test                     # unit tests, then signoff run on each configuration, then the open items
```

`make sizing` writes gm/ID tables of the devices and lengths that the netlists use into `build/sizing`. `make trim-table` regenerates the ladder table and the trim constants after a change to the core or the ladder.

The project needs these tools on the machine:

| tool | use |
|---|---|
| `signoff` | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| SKY130 (`sky130A` under `PDK_ROOT`) | device models |
| Python 3.11 with pytest (`requirements.txt`) | trim procedure, measurement code and its tests |

The current verdict is SIGNOFF OPEN: every failed item is on the pending list, and nothing is signed off. `.ci/run` installs what the tests use and runs `make test`.

## Files

| path | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | ngspice decks (`startup`, `line`, `psrr`, `stab`, `noise`, `core`), the `trim` command bench and the ladder bench |
| `storb/` | trim procedure, measurement code and the ngspice runner of the command benches |
| `tools/` | gm/ID tables, ladder table and trim constants generators |
| `trim/` | generated ladder table and trim constants |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | unit tests, their cases and the planted faults |
| `doc/` | design review table and design notes |
