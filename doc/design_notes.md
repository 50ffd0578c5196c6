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

Filtering the tail device's gate as well (sharing the load-gate filter, in a copy of the cells, with `signoff sim` running `stab` at ff_hot and `startup` at ss_cold) cut the global loop's peak gain at ff_hot from -0.7 dB to -19.7 dB and its peaking to 0.9 dB, and raised the local phase margin to 57.5°. It also slowed start-up at ss_cold from 16.6 µs to 36 µs and let a code step from 128 to 127 collapse the core there. Filtering the tail and both emitter outputs together stopped the core from starting at ss_cold at all. The change was not kept. The start-up circuit has to drive the filtered node before such a filter can go in.
