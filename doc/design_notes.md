# STORB design notes

Each entry is a failure met while building the reference, with its cause and the fix that went in. Figures name the bench and corner that showed them, all on the schematic.

## Relaxation oscillation of the closed reference

The first transients of the whole reference did not settle. After a large step, such as the charge that the trim switches inject, VREF collapsed towards the zero-current state and restarted, over and over.

Cause: the follower's drain current is the current that charges the 2 pF load, and the mirror copied it straight into the second-stage load. Near the local loop's unity-gain frequency that path is positive feedback through the gate node, strong enough to pull the core out of its operating point on every large step.

Fix: the gate of the second-stage load device is low-passed to VDDA near 100 kHz (four res_high_po_0p35 units and a 25 × 25 µm MIM capacitor), M5 runs in weak inversion at 1 µA, and the Miller capacitor (17 × 17 µm MIM, about 0.6 pF) has a nulling resistor. The `stab` bench now prints the global loop's peaking, which is 3.2 dB at ff_hot against 3.3 dB.

## Filter resistor a third of its intended value

The load-gate filter was first drawn with one res_high_po_0p35 unit of 350 µm, taken as 1 MΩ. The unit is about 1000 squares at 325 Ω/sq, so 0.33 MΩ, and the filter sat near 400 kHz, too close to the local loop. Four units in series give the intended 1.3 MΩ.

## Latching start-up that could not re-arm

The first start-up released once VREF passed its threshold and stayed released. After a collapse (see the first entry) it never injected again, so the core stayed off.

Fix: the start-up circuit holds no state. Its leaker is gated by the follower gate and a copy of the mirror's bias current pulls the sense node down, so injection stops while the mirror carries current and comes back whenever it does not. The residual leaker current is printed by `startup` (`leak_na`: 1 nA at tt, 32 nA at ff_hot).

## Tian's method corrupted by the supply stimulus

The first `stab` bench took the shared stimulus, whose VDDA source carries `ac 1` for the `psrr` bench. Both AC runs of Tian's method then had supply ripple on top of the probe injection, and the loop gain came out wrong. `stab` wires the top level by hand with VDDA at `ac 0` and a probe in each loop.

## Control-language comparison taken as a redirection

In ngspice's control language, `>` and `<` inside an `if` are read as output and input redirection. A guard written with `>` redirected its output to a file instead of comparing. Every bench uses `gt`, `lt`, `ge` and `le`.

## DC sweeps limited by the solver tolerance

Line regulation at tt read 0.24 mV at code 128 and 0.02 mV at code 255, and VREF in the sweep had a step of 0.2 mV between 3.15 and 3.2 V. With the default reltol of 1e-3 the solver accepts about 1 mV of error on a 1.2 V node, so the figure was solver noise. The shared stimulus and `stab` now set reltol 1e-6, vntol 1 nV and abstol 10 fA. The sweep is then smooth and the tt figure at code 128 is 0.06 mV.

## Tail-gate filter tried against the global loop's peak

Filtering the tail device's gate as well (sharing the load-gate filter, in a copy of the cells, with `signoff sim` running `stab` at ff_hot and `startup` at ss_cold) cut the global loop's peak gain at ff_hot from -0.7 dB to -19.7 dB and its peaking to 0.9 dB, and raised the local phase margin to 57.5°. It also slowed start-up at ss_cold from 16.6 µs to 36 µs and let a code step from 128 to 127 collapse the core there. Filtering the tail and both emitter outputs together stopped the core from starting at ss_cold at all. The change was not kept then. It went in later (the gf line, near 40 kHz, on the tail, E1, E2 and the start-up sense) together with a start-up that senses the current after the filter; see the entries below.

## Start-up that deadlocked when it injected into the follower gate

A first version of the new start-up pushed current into the follower gate. With no tail current the amplifier was dead, the rising gate lifted d1 through the Miller capacitor, and M5 sank the whole 7.5 µA injection, so the gate stuck at 1.3 V. The injection goes into the mirror input.

## Release on the raw mirror current

Sensing the mirror input directly released the start-up on the load's charging current. With VDDD late the core then collapsed, and start-up took 26.7 µs at tt and 30.8 µs at ss_cold (`signoff sim ... startup`). The sense is now a cascoded quarter-size copy taken after the gf filter, against a reference above the injection's own share of it.

## Start-up states that DC analysis found

Three operating points other than the running one turned up once the core was extracted and resized. Each was a real equilibrium, not solver noise.

- A pull-down of the injection node s, gated by k, switched on at a middle k. The reset stack, gated by a collapsed follower gate, could not take k below about 1.3 V, so the injection stayed off and VREF sat near 0 V. It showed as a line sweep at tt that jumped between 0.03 V and 1.7 V, and as the trim fit's forced-offset sweep collapsing. The pull-down was removed.
- With the reference at 1.5 times the injection's share, a running core whose follower current stayed below half the injection (0.77 against 3 µA) was held with the injection on and VREF 18 mV high. The trim bench's temperature sweep found it on one of CI's seeds at tt between -22 and -13 C (121 ppm/C). The reference is now 1.08 times the share.
- At ss_cold, with VDDD present from the start, the sense released while VREF had stalled near 0.5 V, and VREF reached only 0.74 V at 40 µs (a scratch bench with the dropout stimulus). An NMOS on VREF now holds k low until VREF is up, and the same hold re-arms the start-up after a collapse in place of the reset stack.

A temperature sweep in ngspice solves each point afresh, so the DC benches also set the sense net to VDDA, with e1, e2, the tail and the top of the string, as node sets. A weaker leaker (one fifth, then half of the current) was tried against the second state and broke start-up at tt and at ss_cold (32 µs, and a 1 V dip on a code step). It was not kept.

## Global loop after the core resize

The resized core took pm_global to 41.7° at tt and 36.7° at ff_hot, with the local loop's gain margin down to 5.3 dB (`signoff sim ... stab`). The longer loads and the larger pair lower the first stage's mirror pole. A 28 × 28 µm Miller capacitor gave 50.5° at ff_hot but slowed the start-up with VDDD late to 18.7 µs at tt. 26 × 26 µm gives 49.6° and 15.1 µs.

## Loads longer than the kit's bins

A single 5/32 µm load gave "could not find a valid modelname", because the g5v0d10v5 models stop at L = 20 µm. Each side is two 5/16 µm devices in series. Loads of 2.5/32 µm were also tried; they raised the systematic offset to 1.7 mV and the core box to 7.5 to 8.3 mV at tt, and were not kept.

## Code step and the driver edges

With an ideal, ripple-free driver supply the code step still dipped VREF by 215 mV at tt, so the filtered supply was not the cause. The dip came from the switches' channel charge, from a 10 ns spike coupled through the drivers, and from the ladder passing through intermediate codes while the bits moved at different moments. The drivers now ramp the gates over about 2 µs through chains of series devices, with the switch at the output end of each chain (at the rail end the chain nodes floated), so that each switch opens early and closes late. A wider switch PMOS for charge balance gave no better dip once the edges were sequenced, and was dropped.

## Extracted core and the start of a DC sweep

With the extracted core, the line bench's sweep from 3.0 V at tt failed Newton, gmin and source stepping at its first point, and ngspice carried on from a transient fallback with VREF jumping between 0.6 and 2 V. The live checks refused the figures. The node sets above made the first point converge.

## Decks run outside signoff

Hand-run decks without `set ngbehavior=hsa` gave PSRR at 10 Hz 4 to 23 dB away from the same decks under signoff. Scratch runs copy signoff's run folder and its settings.

## Crossings: a stall near 0.75 V at sf, -40 C

At the sf_cold crossing (slow NMOS, fast PMOS, -40 C, 3.0 V) start-up took 30.7 µs, start-up with VDDD late 28.9 µs, and the code step dipped 404 mV (`make corners`). The hold's NMOS on VREF (4/1 µm) let k rise at VREF = 0.76 V, where the core, once the injection stopped, crept up from 0.75 V for another 15 µs. The same stall left a second DC solution at the ff_cold crossing, where the line bench's sweep at code 255 jumped between 0.80 and 2.17 V and gave no figures. A long 1/20 µm sense device releases k only near the final VREF. Start-up at sf_cold is then 18.4 µs, the thinnest margin of the start-up rows, and the ff_cold line bench converges.

## Supply stimulus restored by reset

The stability bench shares its supplies with the other benches, where VDDA carries `ac 1`. An `alter vdda acmag=0` placed before the loop over codes was undone by the `reset` of each code, and Tian's injections then ran with the supply driven too: pm_global read 180° and the global loop's peak gain 35 dB (`signoff sim ... stab`, tt). The `alter` now follows each `reset`, and the figures equal those of the hand-wired bench to the last digit.

## Trim register: reset release and hold at the fast corner

The first constraints timed RST_N from the falling CLK edge. That put the reset release on the active edge of the falling-edge SDO register, and the flow inserted a delay cell to repair the removal check. RST_N is asynchronous and is released with the clocks stopped, so it now has a 10 ns max-delay limit that ignores clock latency, and its hold check is a false path. With a hold margin of 0.1 ns the fast corner's hold slack was 0.112 ns on the shift-register chain. A margin of 0.25 ns gives 0.473 ns (`signoff sim signoff/storb.toml flow`).

## Verilator model and a reset held from time zero

Through d_cosim the Verilator model of the register never reset when RST_N was low from time zero, and TRIM read 0 instead of 128, because the model acts on a falling edge that a pin held low from the start never makes. The load bench and the register's ngspice check start RST_N high and pull it low after VDDD is up.

## Model fixtures

A DC temperature sweep of the string fixture that started from the state left by the sweep before settled on a false point with the string near 0.3 V. Each sweep now starts after `alterparam` and a `reset`. An emitter left floating with no emitter current charged up when hot, let Q1 conduct and spoiled R1, so emitters that are off are held at 0 V through 1 kΩ. Q2's base-collector leakage (4.6 nA at 125 C at tt) draws current from B2 and turns the trimmed curve up above 115 C. R1 is taken as a slope against current and the leakage is a model term. Without it the model misses the transistors by 1.85 mV (`signoff sim signoff/storb.toml model`, tt).

## Crossings: a start-up helper on the tail (third attempt at sf_cold)

At the sf_cold crossing start-up took 20.6 µs at code 0. A scratch copy of the `startup` run shows three phases. For 10 µs after the ramp the gf line, pulled up with VDDA through the mirror's gate capacitance, sits 0.42 V above pg and closes in with a time constant of about 5 µs, so the tail, E1 and E2 currents rise from zero to 2 µA only by 20 µs. On that current the tail node (several pF of pair well and gate) charges from 0.07 to 2.83 V, the pair carries nothing, M5 holds the follower gate at 0.88 V and VREF creeps up on Q2's base current through R2. The follower gate then slews to 2.1 V on the Miller capacitor in 3.5 µs, the hold releases at VREF near 1.0 V, and VREF settles 7 µs later.

A 2/1 µm PMOS that bypassed the gf filter while the start-up injected gave 16.9 µs at sf_cold, but at tt it held the follower's charging current in gf at release, and with VDDD late VREF rose to 1.51 V, collapsed and restarted. A 0.42/10 µm PMOS pulling the tail up while the start-up injects, sized like the leaker and with VSG = 0 in operation, gave 11.8 µs at sf_cold, 7.0 µs at tt and 6.0 µs at ff_hot, held every crossing and left the leak, injection and idle currents where they were (`signoff sim sweeps/crossings.toml startup` at all eight, `signoff sim signoff/storb.toml startup --corner tt,ss_cold,ff_hot`). The overshoot rose to 65 mV at tt and 223 mV at ss_cold_3v6. At ss_cold the bench then gave no figures: with VDDD late, VREF ended 1.5 mV from its operating point. After power-up the trim drivers' filtered supply sits a diode drop below VDDA and recovers with a time constant near 100 µs, so the closed switches are still weak at 60 µs. The unchanged design passes that check by 0.22 mV only because its later VREF rise lifts the driver supply through the switch gates. The helper was not kept. A start-up this fast needs switches that do not depend on the driver supply's recovery, or a faster recovery. The row stays open with three attempts.

## Ladder share of PSRR at 10 Hz (third attempt)

Scratch copies of the `psrr` run split VREF/VDDA at 10 Hz. At tt the four codes 0, 127, 128 and 255 give -121, -59, -128 and -54 µV/V, and -42, -48, -48 and -54 µV/V with the drivers' filter fed from a ripple-free source (2.2 dB spread). At ss_cold they give -182, -132, -242 and -166 µV/V, and -66, -117, -117 and -166 µV/V (8.0 dB). The switch share appears only with bits 0 to 6 closed, about 80 µV/V at tt and 120 µV/V at ss_cold. The rest is linear in the ladder resistance and antisymmetric about code 128, a base-current change of about 0.6 nA/V at ss_cold through ±80 kΩ of ladder. At ss_cold the switch share now offsets that term at code 0, so scaling the switch share gives at best 2.7 dB and removing it 8 dB. No ladder-only change meets 2 dB there.

Native switch NMOS (nfet_05v0_nvt, 200/0.9 µm, no n-well) lowered the switch resistance's dependence on the driver supply. The spread fell from 7.44 to 5.57 dB at tt and from 3.24 to 3.13 dB at ss_cold, the worst PSRR at 10 Hz rose from 72.3 to 75.6 dB, line regulation and stability held, but the code-step dip at ff_hot rose from 61.2 to 88.4 mV against its 80 mV row, because the native channel carries more charge (`signoff sim signoff/storb.toml psrr line startup stab`). It was not kept. The row needs the base-current share cut, through the E1 and E2 outputs' supply dependence or the core's base-current compensation, and stays open with three attempts.

## Start-up at sf_cold with the pair's well counted once

Once the 700 fF estimate of the pair's well left `storb_loops` (design review, D14), the extracted runs count only the 1017 fF that Magic extracts from the drawn well, and the tail node charges sooner after the ramp. In `make corners` of 2026-12-25 start-up at sf_cold took 19.4 µs against 20 µs (20.6 µs before), 17.9 µs at sf_cold_3v6, and 11.4, 15.4 and 7.9 µs at tt, ss_cold and ff_hot. The row is met, so `corner_closure` left `signoff/pending`, but with 0.6 µs to spare; the shelf near 0.6 V, where the gf line charges, is unchanged, and the start-up work that follows has to remove it at its cause.

## Relative includes in command benches

Once `drive.spice` took its supplies from `benches/supplies.spice`, the trim bench stopped with "Could not find include file" (`signoff sim ... trim`, tt). signoff resolves a deck's includes from the project's root, but a command bench runs ngspice in its run folder, where a relative path inside an included file points nowhere. Command benches now write such bench files into their decks through `storb.spice.bench_text`, which expands the project's own includes.

## Dead operating point taken as a broken run

The first post scripts exited with status 1 on a dead operating point. signoff then counted the start-up bench as a run that gave no value, not as a row that failed, and the planted fault `startup_injection_open` was reported as not caught (`signoff run signoff/storb.toml`). A dead point now prints its reason and no figures with status 0, so its rows are not measured and fail. A missing or unreadable vector file still fails the run with status 1.

## Load bench read before the core had settled

The first load bench read VREF 25 to 40 µs after power-up and found it 1.1 mV above the start-up bench's final value at tt (`signoff sim ... load`). After the 1% band is reached the filtered mirror line still moves VREF by about a millivolt, with a time constant near 10 µs. The bench now reads 70 to 75 µs after the ramp starts and 45 µs after LATCH, where VREF is within 0.05 mV of the start-up bench's operating point at tt and ff_hot and 0.3 mV at ss_cold. The datasheet's tester flow waits 100 µs before the reading.

## Curvature correction

After the one-point trim the box at tt is the bow of VBE3, 4.7 mV over -40 to 125 C (23.5 ppm/C), a quadratic term of -0.63 µV/K² (scratch runs of the whole reference, codes 0 and 255 mixed to 1.200 V at 27 C). By hand, VBE3 carries -(XTI - m)·VT·ln(T/T0), with the kit's XTI of 5. For the curvature only the second-order part of the current's growth counts, m = 2u - u² for a current that rises as (T - Tx) with u = T0/(T0 - Tx). Q3 runs at I less the CTAT share of R3, u = 1.93 and m = 0.13, so β·(5 - 0.13) = 4.7 VT units, 0.68 µV/K² against the 0.63 measured.

The two ways of the plan were weighed first.

- A share of R2 in a second resistor type, sized from TC1 and TC2, needs about 233 kΩ of n-diffusion (TC1 1405 ppm/C against 514), or n-well, which Magic's tech does not extract. It adds a slope at 27 C of about 200 µV/K that K cancels, and a 12% spread of the second type's TC leaves about 2.4 mV at a corner, which the one-point trim never sees.
- A PNP at a temperature-independent current against Q3 needs a current of VREF/R. Without a mirror output the only such current is (VREF - VBE4)/R, which rises almost as PTAT (u = 1.14), so Q4 and Q3 differ by less than one VT unit and the difference needs a gain near 4. A T·ln T correction also carries a slope of its own at 27 C, so it lowers the zero-TC voltage towards the kit's EG of 1.125 V, below 1.200 V, and the string then needs a VBE gain above one.

Three corrections were simulated. None is in the design; the rows trim_tc_typical, trim_tc_corners and core_box stay open with them.

- A fourth PNP, Q4, as a diode with Rc (eight 27.5 µm units, 108 kΩ) from B2 to its emitter, biased by the current it draws. The quadratic term fell from -633 to -90 nV/C², but (VB2 - VBE4) was 103 mV at 27 C, so Q4 drew 0.95 µA from B2: R2 and the ladder carried twice the string current, the trim step doubled and VREF was 1.46 V at code 0. A Newton search over R2, Rc and R4 to bring VREF back moved V0 up to 1.28 V and did not converge. Bringing the DC part down would need Q4 at about 30 times Q3's current density.
- A CTAT share of Q2's emitter current to VSS (3.7 MΩ from E2 to VSS). Q2 then runs at a super-PTAT current and dVBE = VT·ln(8·IE/(IE - Ix)) gains a convex term through K. The box left after the best line fell to 1.6 mV, but V0 rose to 1.50 V. With β lowered to 0.79 to bring it back, Q3 was nearly starved (VB1 - VBE3 turning negative below -40 C), and V0 moved 32 mV between ss and ff through the PNPs' beta, which sets the now unequal base currents.
- The same share returned into B2: rx across Q2's emitter and base (23 bars of 330 µm, 3.59 MΩ), which takes Ix = VEB2/Rx (206, 162 and 96 nA at -40, 27 and 125 C) out of Q2's emitter current and out of R2 and the ladder. Both terms are convex, and their slopes at 27 C cancel (-279 and +280 µV/K, from the model fitted to it), so V0 stayed put and R3 could go. By hand, with the kit's VBE law and the follower's current I_R1 - Ix fed back to both emitters, the two terms rise 2.2 mV above their tangent at -40 C and 2.75 mV at 125 C, against a bow of -2.8 and -5.0 mV. With RB set again (one unit and a 4 µm piece) so that V0 held within 2 mV while the PNPs' beta moved from its sf to its fs corner (6 to 23), R1 at 25.2 µm units for the 0.61 mV step and 24 leakage units on Q1's base, the extracted core trimmed to 6.2, 8.1 and 7.9 ppm/C at tt, ss_cold and ff_hot, and its core box was 1.40 mV (`signoff sim signoff/storb.toml trim core --corner tt,ss_cold,ff_hot`). It was taken out again, because VREF now follows the mirror's absolute current: a change of the emitter current by a fraction δ moves dVBE by VT·δ·x/(1 - x), 54 mV per unit at tt and 76 at ss_cold, through K. In the `signoff run` of the change, start-up took 19.1 µs at tt against 12.1 before, and at ss_cold VREF ended the start-up bench 1.8 mV from its operating point, so the bench gave no figures, because the trim drivers' supply recovers with a time constant near 100 µs and the switch gates inject about 25 nA into the ladder while it does. PSRR at 10 Hz fell from 72.3 to 54.4 dB at ss_cold, where the mirror's outputs follow VDDA by about 2%/V. With the drivers' supply held at VDDA until the start-up releases (a scratch change of storb_trim), start-up at ss_cold took 25.3 µs and the code-step dip reached 86 mV at tt and 112 mV at ss_cold (`signoff sim ... startup --schematic`). With rx twice as long the PSRR loss halved (58.3 dB at ss_cold) but the start-up bench at ss_cold still ended 1.2 mV from its operating point.

This correction is the cheapest of the three in area and current, and it needs an emitter current that settles with VREF, not 10 µs later through the gf filter, and a mirror that holds its outputs against VDDA at ss_cold. Both are the start-up and supply-rejection work that follows.

The review's leakage balance, collector-base area on Q1's base behind RB, belongs with the correction. On the uncorrected core Q2's leakage lifts the drooping hot end, and five balancing units raised the trimmed box at ff_hot from 24.5 to 26.4 ppm/C and left tt at 23.5 (scratch runs), so none was added. With the rx correction and its smaller RB, 24 units (the review's 0.76 of Q2's area) left 0.07 mV between 115 and 125 C at tt.

## The pair's well estimate and LVS

The review asked for the 700 fF estimate of the pair's well to move from `storb_loops` into `storb_core`'s schematic, so that the extracted runs stop counting it twice. signoff's LVS then failed: "the schematic holds ideal elements, which can't be drawn: cw", and Magic's sky130 tech has no device for an n-well over the substrate. The estimate was taken out of `storb_loops`, so the extracted runs count Magic's well (1017 fF) once, and `tools/well_check.py` checks in `make test` that the extracted core still carries at least 0.7 pF from the tail to VSS. Schematic runs now have no well capacitance on the tail. The item is in `signoff/pending` with a `tool:` reason.

## Trim sweep at ss_cold

With the rx correction in, the trim bench at ss_cold stopped: at 35 C, code 121, the operating point seeded from the 30 C point failed Newton, gmin and source stepping, and ngspice fell back to a transient one, which every run now refuses. The same point started from the fixed node sets also failed with the default 100 Newton steps, and converged with 500. The trim deck sets itl1 to 500, and a sweep in which a neighbour's seed fails is run again with every point started from the fixed node sets.

## The model without R3

The model fitted R3 and R4 from the conductances into B1 and stopped with "R3 or R4 is not positive" once the rx correction left R3 out, because the fitted conductance of a missing resistor is zero within noise. The model now carries R3 as its conductance G3, which may be zero, with an absolute bound of 1 nS on its residual (1 nS takes 0.7 nA from B1, about 30 µV at VREF).

## The amplifier's systematic offset

The review read the trimmed slope at the sf and fs crossings as K·Vos/T0 of an input offset that follows the NMOS/PMOS skew. Measured directly, V(E1) - V(E2) of the closed reference is 0.89 mV at -40 C, 1.19 mV at 27 C and 1.75 mV at 125 C, and stays within 0.05 mV of that at tt, ss, ff, sf and fs and at 3.0 and 3.6 V (a scratch deck with one operating point a temperature, schematic core; the core bench now prints it as amp_offset_mv). By hand, V(d2) is the VGS of the 5/32 load stack in strong inversion at 0.49 µA, 1.05 V, and V(d1) is M5's VGS in weak inversion at 0.98 µA, 0.77 V. The 0.28 V difference through the pair's and the load's output conductance (35.6 and 2.8 nS) against the pair's 9.07 µS gives 1.22 mV, against 1.19 mV simulated. Both VGS are NMOS, so the skew moves them alike. The slope at sf and fs comes from the PNPs' beta, which the kit sets from sw_nw_rs_mult in the MOS corner file (0.42 at sf, 1.9 at fs, beta 16.6·mult^0.95). At sf a Q2 unit's beta falls from 11.9 to 6.05 at 27 C, the drop across RB doubles from 3.08 to 6.03 mV and B2 - B1 rises from 56.39 to 59.29 mV, which leaves the untrimmed VREF 7.6 mV high with -17 µV/C against tt; after a one-point trim that is about -42 µV/C, the review's -44.6. The offset's own slope differs from tt by 0.17 µV/C in the same run. RB compensates the base currents at one beta only. With the rx correction, RB chosen for a V0 that holds over beta cut the spread to 2 mV; without it the slope stays.

Three attempts to remove the offset were made and not kept.

- M5 built from two strings of the load's 5/16 + 5/16 unit at the load's current density. The offset stayed within 11 µV at every process corner, 3.0 and 3.6 V and -40 to 125 C, and its random part did not grow (0.604 mV sigma over 30 seeds). But the second stage's gm fell from 18.0 to 7.6 µS, the path from the follower's current through the second-stage load into the gate node gained about 8 dB, and at ff_hot pm_local fell to 27.6°, pm_global to 18.0° and the peaking rose to 10.1 dB.
- The same with larger Miller capacitors and nulling resistors, half the second-stage current, wider loads and shorter loads, about 40 variants. The best, 5/10 loads, gave pm_global 41.9° at ff_hot, but shorter loads raise the random offset (0.82 mV sigma with 5/8). The path's gain scales as the load's overdrive over the tail current, which neither current nor width changes.
- The same with the second-stage load's gate filtered near 25 kHz (50 × 50 µm) and a 190 kΩ nulling resistor. pm_global came back to 49.6° at ff_hot, but start-up took 28.5 µs at ss_cold with a 0.6 V overshoot, the code-step dip reached 299 mV, and PSRR at 100 kHz fell to 38.2 dB at ff_hot.

The offset row stays open with these attempts. Because the offset does not move with process, the trim and the curvature correction take it in with the rest of the string.

## Temperature sweeps of the whole reference

Under ngspice's compatibility mode (ngbehavior=hsa), no point of a `dc temp` sweep of the whole reference converged from the point before: every point started again from the fixed node sets with gmin stepping. At fs, 3.6 V, code 0 that fresh start reached railed solutions from 71 C while the circuit was live there, so the core bench printed no figures. The core and trim benches now solve one operating point a temperature, outward from 27 C, each seeded from its neighbour through `alterparam` and `reset`, and `destroy all` after each point keeps the resets from slowing down (1.8 s a point without it late in a run).

## Model fixtures at fs, 3.0 V

The string fixture tied the mirror and start-up off with every pin on VDDA, so several of their bias nodes were held only by leakage. At fs, 3.0 V near 100 C, where the mirror's nb node collapses, the sweep lost its operating point, gmin and source stepping failed, and ngspice used the end of a transient. The points after it were 1 to 4 mV off, the fit took them (Q2's VEB residual 2.3 mV), and the model missed the transistors by 13 mV at 125 C. The fixture now sinks 1 µA from the mirror's input and ties the start-up's gate and k low, starts every sweep from node sets, and a transient fallback is an error in every run. The fit refuses a term whose largest residual exceeds its bound, and names the fixture, the term and the temperature.

## Model of the rx correction

The model now carries rx, Ix = VEB2(T, IE2)/Rx with IE2 = IE - Ix solved together, Q2's base current at IE2, R2 and the ladder at I_R1 - IB2 - Ix, and the leakage of every unit on each base; with no rx in the core the term is zero. The unchanged model refused the core with rx: with the emitters off rx draws V(B2)/Rx, about 0.25 µA, from B2 into the held E2, R1's fit missed by 9481 ppm, and with the checks bypassed the model missed the transistors by 5.8 mV at 90 C. The fixture now holds the emitters through ammeters, the fit takes that current out of R1's and fits Rx from it, and the fixture's dVBE check expects VT·ln(8·IE/(IE - Ix)). RB's bars and the PNP counts on each base are now read from the core netlist that the fixtures simulate, after the model had taken RB 2.4 times too large from fixed lengths. Q3 is fitted on the runs with the emitters on, because with them off rx leaves Q3 near 11 nA at -40 C, where its junction fit missed its 150 µV bound.

## A small agreement read as a unit slip

The load bench's agreement is a few tens of µV at tt, and sign-off took a worst value that far below the 1.5 mV limit for one printed in volts, so the bench alone at tt gave no figure. The bench lists the figure as printed, and fails instead if any reading equals the model's value exactly.

## make mc stopped on a missed row

Once the corrected-TC rows were in `signoff/storb.toml`, `make mc SEEDS=40` of 2026-12-25 printed every seed's figures and still failed. Cause: `signoff sim` exits 1 when a row is missed, and `tools/mc_summary.py` took any nonzero status for a run without figures. Fix: a nonzero status counts only when a bench was not measured or the run did not finish, as `make sim` already judges it (`tests/test_mc_summary.py`). The summary of that run was taken again with `--reuse` and is the README's Mismatch table.
