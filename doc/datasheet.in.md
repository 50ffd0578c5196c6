# STORB 1.200 V bandgap reference

STORB is a 1.200 V self-biased bandgap reference on SKY130 for the SAR ADC of an image-sensor readout chip. It runs from a VDDA of 3.0 to 3.6 V over -40 to 125 C and drives the input of the ADC reference buffer (2 pF) with no filter capacitor. An 8-bit trim, loaded through a serial register from the 1.8 V digital domain and set once in production from one reading at 27 C, places VREF at 1.200 V.

A single amplifier sets VREF and biases itself. A 1:8 pair of pnp_05v5 emitter followers at equal current feeds a PMOS differential pair, so the amplifier's built-in offset is the PTAT voltage ΔVBE. The amplifier closes a local loop through a source follower whose source is VREF, and the follower's drain current, mirrored up, biases the amplifier's own tail and both emitters. There is no separate bias generator.

## Block diagram

```
 VDDA ──┬──────────────────────┬───────────────────────────────────────────┐
        │                 storb_mirror: cascoded PMOS current amplifier     │
  storb_startup           tail, E1, E2, second-stage load, start-up sense   │
  (no current once up)         │ tail          │ IE1         │ IE2          │
        └──► mirror input   storb_core: PMOS pair ◄── Q1 (4 units)  Q2 (32 units)
                               │                                            │
                         storb_amp: first stage ─► second stage ─► storb_follower
                                                                   │ source
  VREF ── storb_trim ── R2 ── B2 ── R1 ── B1 ──┬── R4 ── Q3         VREF ──► 2 pF
           ▲ TRIM[7:0]                        └── R3 ── VSS
  CLK, RST_N, SDI, LATCH ──► storb_trim_reg (sky130hd, VDDD) ──► SDO
```

VREF ≈ β·VBE3 + K·ΔVBE, with β = R3/(R3 + R4) ≈ 0.974 and K = 1 + (R2 + Rtrim)/R1 + (R3 ∥ R4)/R1 ≈ 10.75.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.62 to 1.98 V | trim register and trim inputs |
| VSS | ground | 0 V | ground and substrate |
| VREF | output | 1.200 V | reference, for a load of 2 pF |
| CLK | input | VDDD | serial clock |
| RST_N | input | VDDD | asynchronous reset, active low, sets the code to 128 |
| SDI | input | VDDD | serial data, most significant bit first |
| LATCH | input | VDDD | copies the shift register to the trim code on its rising edge |
| SDO | output | VDDD | serial data out, for a chain of registers |

The analog block alone (`storb`) takes the code as TRIM[7:0] at VDDD levels; 128 is nominal and VREF rises with the code.

## Electrical characteristics

{conditions}

{characteristics}

## Typical curves

{curves}

## Trim procedure

The tester reads VREF once at code 128 and 27 C, with the register just reset, and programs the code that the trim procedure returns:

```
make trim VREF_MEAS=1.2143
```

The procedure predicts VREF at every code as V0 + (VREF_MEAS - V0)·(Rs + R(code))/(Rs + R(128)). R(code) comes from the ladder's 256-code table and V0 and Rs from the trim constants, both generated at typical (`make trim-table`). It prints the code, the predicted VREF and its miss from 1.200 V. A code at a rail that still misses by more than half a step is reported as a rail miss with exit status 3, and a missing, garbled or out-of-range reading stops it with status 1.

Tester flow:

1. Power VDDD, then VDDA, and hold RST_N low for at least 1 µs.
2. Wait 100 µs after VDDA is up and read VREF at 27 C (code 128). The mirror's filtered line settles the last millivolt about 50 µs after the ramp.
3. Run the trim procedure on the reading.
4. Shift the eight bits of the code into SDI, most significant bit first, one bit on each rising CLK edge.
5. Pulse LATCH. CLK is ignored while LATCH is high.
6. Wait 50 µs and read VREF again as a check.

{trim}

## Trim register

| signal | rule |
|---|---|
| RST_N | low resets the shift register and the code to 128, asynchronously |
| SDI | sampled on the rising edge of CLK, most significant bit first, eight bits a code |
| SDO | last bit of the shift register, changes on the falling edge of CLK |
| LATCH | acts on its own rising edge and copies the shift register to the code |
| CLK while LATCH is high | ignored |

{register}

## Application notes

A new code moves every switch of the ladder, and VREF dips before it recovers. A code loaded once the drivers' supply has settled dips further than the table's step, and a large code change, such as 255 to 0, moves VREF by more than 80 mV before it settles, failing the table's figure. The ADC must not convert within 20 µs of a LATCH edge. After every power-up the register is reset to 128 and then loaded with the trimmed code, so this step follows the start-up.

VDDA and VDDD may come in either order. With VDDD late the trim inputs sit at 0 V (code 0) until it arrives, and VREF settles within the start-up figure after VDDD rises. RST_N must be held low until VDDD is valid, because the register's state is unknown before.

VREF has no filter capacitor and is meant for a high-impedance load of up to 2 pF. A larger load lowers the local loop's phase margin, and a resistive load takes current from the string.

## Layout

The core (`storb_core`: the PNP pair and Q3 in common centroid, the string resistors and the PMOS input pair) is drawn and extracted. The other blocks are simulated from their netlists with junction areas and estimated wire loads.

![storb_core](storb_core_layout.png)

{sources}
