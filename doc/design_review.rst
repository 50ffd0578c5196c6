STORB design review
===================

The plan was reviewed twice before design work, by reviewers who had only the specification and the plan. The first review found R1 to R8, the second C1 to C4. The first cut was then reviewed as netlists, benches and waveforms, at crossings of the corners and over mismatch seeds that CI does not use, which found D1 to D11. The signed-off design was reviewed the same way and from a clean clone, which found D12 to D26, and the plan's second stage was reviewed by hand, which found S1 to S5. The table keeps each failing case with its severity, the fix or the reason for none, the run that covers it and its result so far. The results of R1 to C4 are the first cut's, on schematics with junction areas and estimated wire loads. The results of D1 to D11 come from the runs of 2026-12-25, with ``storb_core`` extracted from its layout. Corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C) and ff_hot (3.6 V, 125 C). Runs named ``signoff run`` are ``signoff run signoff/storb.toml``; runs named ``signoff sim`` are single benches at the corners given.

.. list-table::
   :header-rows: 1
   :widths: 4 24 12 22 18 20

   * - #
     - failing case
     - severity
     - fix or reason for none
     - test or run
     - result so far
   * - R1
     - ngspice extrapolates VBE to NF·EG, so a W0p68 core has V0 near 1.25 V and a trimmed box of 24 to 27 mV.
     - blocks tc_box, tc_box_mismatch
     - Every PNP is pnp_05v5_W3p40L3p40. VBE3 is scaled by R3/(R3 + R4) = 0.974.
     - ``core`` at tt, then ``trim`` at tt (``signoff run``)
     - Met. V0 = 1.2008 V, core box 4.86 mV (row core_box, at most 5 mV). Trimmed box 24.5 ppm/C (row trim_tc_typical, at most 35).
   * - R2
     - At 125 C a single stage cannot lift the follower gate to VREF + VGS, and VREF sits near 0.8 to 1.0 V at ff_hot.
     - blocks every row at ff_hot
     - A second stage (M5, NMOS common source loaded by a mirror output) drives the follower gate.
     - ``line`` over 3.0 to 3.6 V at ss and ff, -40, 27 and 125 C (``signoff sim ... line --corner ss_cold,ff_hot --at temp=-40,27,125``), and at tt
     - Met. Worst gate-drive margin 207 mV (ss, -40 C). ss at 27 and 125 C: 264 and 358 mV. ff at -40, 27 and 125 C: 267, 323 and 418 mV. tt: 294 mV. Row gate_drive_margin (at least 150 mV) runs at every corner.
   * - R3
     - Trim switch Ron follows VDDA through the gate drive and adds to line regulation and PSRR at 10 Hz. Ron also distorts the binary steps.
     - blocks line_regulation and psrr_10hz
     - Ladder at the VREF end, wide transmission gates with PMOS wells on VREF, drivers on an RC-filtered VDDA, steps from the ladder's 256-code table.
     - ``line`` and ``psrr`` at codes 0, 128 and 255 at tt and ss_cold (``signoff run``, rows trim_line_agreement and trim_psrr_agreement)
     - Line regulation agrees within 0.052 mV at tt and 0.028 mV at ss_cold (met). PSRR at 10 Hz spreads 15.7 dB at tt and 18.8 dB at ss_cold, against 2 dB (open, listed). The closed switches still couple about 0.1 mV/V (80.4 dB at code 128 against 96.1 dB at code 255 at tt), inside the plan's 0.5 mV/V budget and 26 dB clear of the 54 dB row.
   * - R4
     - σ(Vos) of 1.7 mV gives a worst K·Vos of 31 to 38 mV over 20 seeds, against 30 mV.
     - blocks tc_box_mismatch at about even odds
     - Pair devices 90/5 µm (450 µm²), E1 and E2 devices 32/20 µm (640 µm²) in strong inversion.
     - ``make mc SEEDS=40`` (not built). The 20-seed ``trim`` run of ``signoff run`` at tt stands in.
     - Open, listed. Worst trimmed box 100.6 ppm/C (seed 13) against 100. Untrimmed VREF σ 15.9 mV, so σ/K is about 1.45 mV against the review's 1 mV.
   * - R5
     - A dead or railed operating point prints huge PSRR, zero line regulation or 180° of margin.
     - hides failures of binding rows
     - Every bench prints figures only in a live operating point: VREF within ±80 mV of the code's own value, ΔVBE across R1 within 0.5 to 1.5 of kT/q·ln 8, positive gate-drive margin. ``stab`` prints the global loop's peak gain and peaking.
     - Planted fault ``startup_injection_open`` (``signoff run``). Benches forced off: start-up injection open with dead node sets, then the follower gate tied to VSS (``signoff sim``, tt).
     - Fault caught at every corner (faults check passed). With the injection open, ``startup`` printed no figures at tt, ss_cold and ff_hot, but the DC benches still found the live point, because a node set only guides the solver. With the follower gate on VSS every bench refused its figures (see below).
   * - R6
     - At ss, -40 C, 3.0 V the tail keeps 0.12 to 0.18 V with W0p68, less with the ladder next to Q3.
     - blocks ss_cold rows at high codes
     - W3p40 PNPs, ladder at the VREF end, pair well on its common source, tail a single long PMOS.
     - ``line`` at codes 0, 127, 128 and 255 and ``startup`` at codes 0, 128 and 255, at tt and ss_cold (``signoff run``, ``signoff sim``)
     - Met. Tail VSD at ss_cold 246 mV (line, worst code) and 248, 247 and 247 mV (startup, codes 0, 128, 255). At tt 618 mV (line) and 919 mV (startup). Start-up at ss_cold takes 18.1, 16.6 and 16.7 µs at codes 0, 128 and 255.
   * - R7
     - A fixed trim step misses by up to 1.85 mV because the step follows the actual PTAT gain.
     - costs margin on vref_trimmed
     - The procedure predicts VREF(code) = VB1 + (VREF_MEAS - VB1)·(Rs + R(code))/(Rs + R(128)) from the ladder table, with VB1 and Rs fitted at typical.
     - ``trim`` at three corners and 20 seeds (``signoff run``)
     - Met so far. Trimmed VREF 1.19998, 1.20024 and 1.19996 V at the corners and 1.1998 to 1.2004 V over seeds, whose readings spanned 1.1737 to 1.2286 V. The three named readings (1.1700, 1.2006, 1.2300 V) were not run as separate cases.
   * - R8
     - A fixed 0.8 V release threshold must clear VBE3 when cold and stay below the lowest settled VREF.
     - costs margin on startup_time at ss_cold
     - The start-up circuit has no voltage threshold. It senses the mirror's bias current, so release does not depend on VBE3 or VREF.
     - ``startup`` at every corner, with VDDD arriving 4 µs after the ramp (``signoff run``, row startup_vddd_late)
     - Met. Start-up 11.1, 16.6 and 8.5 µs. With VDDD late 4.1, 12.1 and 3.4 µs.
   * - C1
     - A trim bench that refits its table at each corner proves a procedure that a tester cannot run.
     - hides misses of vref_trimmed
     - One ladder table and one pair of constants, both fitted at typical, are committed, and ``make trim`` and the ``trim`` bench read only these at every corner and seed.
     - ``trim`` (``signoff run``)
     - Fixed. Results as in R7.
   * - C2
     - At code 128 every closed switch sits at VREF, so PSRR and stability at that code hide the ladder's supply coupling at code 127 and below.
     - could hide a miss of psrr_100khz
     - ``psrr`` and ``stab`` run at codes 0, 127, 128 and 255 and print the worst, with the live window centred on each code's own VREF.
     - ``psrr`` and ``stab`` (``signoff run``)
     - Fixed. Worst PSRR at 100 kHz 45.4 dB (tt, code 128), code 127 46.2 dB. Worst local margin at code 0: 54.2° (tt), 58.5° (ss_cold), 51.7° (ff_hot).
   * - C3
     - The serial protocol of the trim register is not defined, so bit order and the LATCH edge are open.
     - can load a wrong code
     - The protocol is set in the description of storb_trim_reg (README) ahead of its RTL.
     - the trim register's logic bench (not built)
     - Not built yet, listed.
   * - C4
     - The global loop printed 180° whenever its gain stayed below 0 dB, however close to -1 it came.
     - could hide a near-oscillation
     - ``stab`` prints 180° only while the smallest \|1 + T\| stays at or above 0.684, the least that a loop gain of -10 dB can give at any phase, and prints 0° otherwise. The peaking -20·log\|1 + T\| is a row of its own (global_peaking, at most 3.3 dB).
     - ``stab`` at codes 0, 127, 128 and 255 (``signoff run``)
     - Fixed in the measurement. Peak gain -2.9, -5.1 and -0.7 dB, at phases of -1° to -9° (negative feedback). Peaking 2.5, 2.0 and 3.2 dB, near 1.7 MHz. The margin at ff_hot is thin and stays with corner closure.
   * - D1
     - σ of the untrimmed VREF over K was 1.45 mV on CI's 20 seeds and about 1.05 mV on 200 others; 1.5 to 3% of parts exceeded 100 ppm/C after trim.
     - blocks tc_box_mismatch
     - Offset budget by contributor (``make offset-budget``, the kit's ``mult`` cutting mismatch outside one group): pair 0.92 mV, loads 0.62 mV, E1 and E2 sources 0.21 mV, the rest below 0.14 mV. The pair became four 45/10 µm units a side (1800 µm²), the loads 5/32 µm, Q1 and Q2 four and 32 units in common centroid.
     - ``make offset-budget`` at tt (seeds 9001 to 9040); ``make mc SEEDS=40`` at tt, ss_cold and ff_hot; ``trim`` over CI's 20 seeds (``signoff run``)
     - Met. Budget total 1.24 mV before and 0.68 mV after. 40 seeds, extracted core: σ/K 0.497, 0.504 and 0.488 mV, worst box 46.4, 55.6 and 45.2 ppm/C, every seed live. CI's 20 seeds: worst box 62.2 ppm/C, trimmed VREF 1.1998 to 1.2003 V.
   * - D2
     - ``pm_global`` printed 180° or 0° on a threshold of a 40° loop; the smallest \|1 + T\| was 0.750 at tt and 0.694 at ff_hot near 1.7 MHz.
     - blocks pm_global
     - ``stab`` prints the smaller of the phase margin at every 0 dB crossing and 2·asin(min\|1 + T\|/2), and both loops' gain margins. The tail, E1, E2 and the start-up sense take their gates from a line filtered near 40 kHz. The Miller capacitor went from 17 × 17 to 26 × 26 µm, because the resized core's first-stage mirror pole sits lower (36.7° at ff_hot before).
     - ``stab`` at codes 0, 127, 128, 255 at every corner (``signoff run``)
     - Met. pm_global 50.7°, 51.8° and 49.3°; first-cut cells under the new figure gave 44.0°, 46.5° and 40.7°. Peaking 1.2 to 1.6 dB. Crossings (``make corners``): 49.0° to 52.2°.
   * - D3
     - NaN and negative thermal noise of fully-on driver NMOS made the noise total read low, and the breakdown missed Q1's base-current flicker noise.
     - hides the noise figure
     - ``noise`` sums only finite, non-negative per-device contributions at 1 kHz and prints how many it left out (``storb/noise.py``, with tests). The README names the contributors.
     - ``noise`` at every corner (``signoff run``)
     - Fixed. 1363, 1353 and 1364 nV/√Hz, equal to ngspice's own total; eight NaN driver terms left out. Largest source Q1 (500 nV/√Hz a unit). The stretch row stays unmet.
   * - D4
     - The leaker was not cut off (1 to 44 nA), the injection ended before the follower conducted, VREF overshot to 1.48 V, and ss_cold took 18.1 µs at code 0.
     - costs margin on startup_time
     - New start-up: the release compares the mirror's sense current after the gf filter with a reference of 1.08 times the injection's share and is held while VREF is low; the leaker's gate is pulled to VDDA once released. ``startup`` runs codes 0, 128 and 255, VDDD late and a code step, each checked live and at its final VREF.
     - ``startup`` at every corner (``signoff run``); a dropout of VDDA to 0 V for 3 µs at full supply (``signoff sim`` at the three corners, a scratch bench)
     - Met at the sign-off corners: 12.1, 16.2 and 7.5 µs. Leaker below 1e-4 nA, the hold's pull-up 3, 0.01 and 45 nA. The core restarted after the dropout at every corner. At the sf_cold crossing 20.6 µs, listed after three attempts (best 11.8 µs with a tail pull-up that broke the VDDD-late run at ss_cold). With the pair's well counted once (D14) it took 19.4 µs (``make corners`` of 2026-12-25), and the row left ``signoff/pending``.
   * - D5
     - A code step from 128 to 127 dipped VREF by 211 mV (tt) and swung it by +239/-366 mV (ff_hot).
     - could restart the core at power-up
     - Rows code_step_dip and code_step_rise (at most 80 mV each, inside the live window) and code_step_settling (at most 20 µs). Drivers with 2 µs edges from chains of series devices, sequenced so a switch opens before the others close.
     - ``startup`` code step at every corner (``signoff run``)
     - Met. Dip 51.7, 31.5 and 61.2 mV, rise 33.1, 40.8 and 4.1 mV (row code_step_rise), settling 3.4, 4.7 and 0.3 µs.
   * - D6
     - Closed switches' on-resistance follows VDDA through the driver supply: PSRR at 10 Hz 80.4 dB at code 128 against 96.1 dB at code 255.
     - blocks trim_psrr_agreement
     - Three attempts recorded. The switch share is about 80 µV/V at tt; a driver supply set by a copy of the string current cut it to 9 µV/V but put an n-well at VDDA in the trim cell and was not kept. With an ideal driver supply the spread stays 3.1 dB at tt and 17.8 dB at ss_cold (first cut) from Q2's base current following VDDA. Native switch NMOS gave 5.6 and 3.1 dB but a code-step dip of 88 mV at ff_hot, and were not kept. The base-current share (about 0.6 nA/V at ss_cold through the ladder) leaves at least 2.7 dB at ss_cold whatever the ladder does, so the row needs the core and mirror.
     - ``psrr`` at codes 0, 128, 255 (``signoff run``, row trim_psrr_agreement)
     - Open, listed with its best figure. 7.4 dB at tt and 3.2 dB at ss_cold against 2 dB; 5.6 and 3.1 dB with native switches.
   * - D7
     - tail_headroom (100 mV) was below the tail's own VDSsat, and the mirror's main devices sat 50 mV above VDSsat at ss_cold unwatched.
     - could hide a starved tail or mirror
     - ``line`` prints VSD - VDSsat of the tail and the least of the mirror's devices; rows tail_saturation and mirror_saturation (at least 50 mV, about two thermal voltages). The cascode bias device was made weaker.
     - ``line`` at every corner (``signoff run``)
     - Met. Tail 483, 148 and 971 mV, mirror 354, 240 and 124 mV.
   * - D8
     - No well-to-substrate junction on the switch wells (VREF) and the pair's well (tail).
     - understates the load on VREF and the tail
     - Estimated capacitance from the PNP's collector-junction terms: eight 40 fF on VREF in ``storb_trim``, 700 fF on the tail in ``storb`` from the drawn well (79 × 111 µm), which extraction does not give.
     - every bench (``signoff run``)
     - Fixed.
   * - D9
     - The trim bench called trimmed parts near codes 0 and 255 dead, the procedure's error grew to +1.8 mV (tt) and +2.5 mV (ss_cold) at code 255, a rail code was not flagged, and ``make trim`` passed the reading through the shell.
     - costs margin on vref_trimmed
     - Live window on 1.200 V after trim. The intercept V0 and Rs are fitted over forced offsets spanning readings of 1.12 to 1.28 V, because an offset moves the string current and VB1 with it. A rail code missing by more than half a step prints ``rail_miss = 1`` and exits 3. ``make trim`` hands the reading over in the environment.
     - ``tests/test_trim.py``; ``trim`` (``signoff run``); forced offsets at tt and ss_cold (a scratch script)
     - Fixed. Worst error at the range edges +0.34 mV (tt) and -1.05 mV (ss_cold), from +1.71 and +1.84 mV.
   * - D10
     - Most figures that gate sign-off (the worst over codes, Tian's loop gain, the margins, the 1% settling search, the live window, the noise index check) were computed in ngspice's control language, which no test reaches, while the tested ``psrr_db`` and ``worst`` were called by no bench.
     - a wrong figure would pass every test
     - The decks keep the simulation and write their vectors. ``python3 -m storb.post BENCH`` computes every figure with functions of ``storb/`` (``measure``, ``live``, ``vectors``, ``noise``). The live check is written once (``storb/live.py``) and used by every post, the trim, model and load benches.
     - Known-answer tests: one-, two- and three-pole loops with known margins, Tian's formula against small networks solved with numpy, steps with known 1% times, a transfer with a known PSRR, every worst with unequal values in both orders, and a missing, empty or garbled file for every reader. ``signoff sim`` of every bench at tt, ss_cold and ff_hot before and after the change.
     - Fixed. Every figure equals the control language's within 1.1e-4 relative. The only differences are two start-up currents, which are now averaged with interpolated window edges.
   * - D11
     - Three ngspice runners, three ways of loading the kit and four parsers of ngspice output, and ``stab.sp`` copied the top level by hand, so a change to ``cells/storb.spice`` never reached it.
     - a bench could judge a circuit other than the product
     - One runner and kit loader (``storb/spice.py``) and one reader each for wrdata and ASCII raw files (``storb/vectors.py``). ``storb`` wraps ``storb_loops``, whose follower source and drain are ports, and ``stab.sp`` instantiates ``storb_loops`` with its probes between them. The supplies and code sources of every bench are in ``benches/supplies.spice``. The trimmed whole reference (``storb/reference.py``) and the model's block fixtures (``storb/blocks.py``) are shared by the trim, model and load benches.
     - ``make trim-table`` and ``make sizing`` against their committed and earlier outputs; ``signoff sim ... stab`` at tt before and after
     - Fixed. The ladder table, the trim constants and the sizing tables are unchanged, and ``stab`` gives the hand-wired bench's figures to the last digit.
   * - D12
     - At fs, 3.0 V the model's string fixture lost its operating point near 100 C, ngspice fell back to a transient one, the fit took the points after it, and the model missed the transistors by 13 to 15 mV at 125 C.
     - blocks model_agreement at a crossing
     - The fixture biases the mirror with 1 µA and ties the start-up low, so no bias node floats, and every sweep starts from node sets. A transient fallback is an error in every run (``storb/spice.py``). The fit refuses a term whose largest residual exceeds its bound, and names the fixture, the term and the temperature.
     - ``tests/test_model.py`` and ``tests/test_spice.py`` (a point moved by 1 mV refused, a fallback log refused); ``model`` at every crossing of ``make corners``
     - Fixed. In ``make corners`` of 2026-12-25 the model agreed with the transistors within 0.11 mV at fs_hot (13.05 mV before) and within 0.31 mV at every corner and crossing; the refusal's known-answer tests pass in ``make test``.
   * - D13
     - At fs, 3.6 V, code 0 the core bench's DC sweep over temperature jumped to railed solutions from 72 C, so core_box was not measured while the circuit was live.
     - hides a row at a corner inside the ranges
     - The core and trim benches solve one operating point a temperature, outward from 27 C, each seeded from its neighbour. A trim sweep whose neighbour's seed fails runs again from the fixed node sets, with 500 Newton steps.
     - ``core`` and ``trim`` at every crossing (``make corners``); ``tests/test_reference.py``
     - Fixed. In ``make corners`` of 2026-12-25 the core and trim benches gave their figures at every sign-off corner and all ten crossings, fs_hot_3v6 among them (core box 6.70 mV, trimmed box 34.2 ppm/C).
   * - D14
     - The pair's well capacitance was counted twice with the extracted core: Magic extracts the n-well and ``storb_loops`` added 700 fF.
     - understates stability margins of the extracted runs
     - The estimate was taken out of ``storb_loops``. It cannot move into ``storb_core``'s schematic: signoff's LVS fails an ideal element there, and Magic has no n-well-to-substrate device. ``tools/well_check.py`` checks in ``make test`` that the extracted core carries at least 0.7 pF from the tail to VSS. Schematic runs carry no well capacitance. Listed in ``signoff/pending`` with a ``tool:`` reason.
     - LVS of ``signoff/storb_core.toml``; ``tools/well_check.py`` on ``make pex``'s netlist; ``stab`` (``signoff run``)
     - Open as a tool item (``well_estimate`` in ``signoff/pending``). The extracted runs count the drawn well once: ``tools/well_check.py`` finds 1017 fF from the tail to VSS, and start-up at sf_cold fell from 20.6 to 19.4 µs (``make corners`` of 2026-12-25). The global loop keeps 50.2° or more at the sign-off corners and 49.8° or more at the crossings (same run).
   * - D15
     - The layout fault changes the pair's unit count, which any LVS catches; a swap that keeps the count passes.
     - hides a matching slip
     - Centroid offsets measured on the GDS, with rows, and a count-keeping fault, when the blocks are drawn again.
     - the drawn blocks' configurations (not built)
     - Open: the core is drawn again with the other loop blocks in a later step.
   * - D16
     - R2 is drawn as 83 µm bars and R1 as 27.5 µm units, so R2/R1 drifts with the heads' TC, about 4 ppm/C at VREF.
     - costs TC margin
     - One res_high_po unit for every string resistor, interleaved, when the core is drawn again.
     - ``trim`` and ``core`` extracted (not built)
     - Open: with the redraw of the core.
   * - D17
     - The core is 221 × 361 µm and 74% empty, has no pin shapes or LEF, single vias on current paths and no guard ring round the pair's well.
     - blocks the macro
     - Compact floorplan, pins, LEF, double vias and a guard ring.
     - DRC, LVS and the macro's configuration (not built)
     - Open: with the drawn macro.
   * - D18
     - Six of seven analog blocks are not drawn, so the whole circuit rests on estimated wire loads.
     - blocks the extracted sign-off of the whole
     - Every block drawn as a leaf cell.
     - a configuration per drawn block (not built)
     - Open: with the drawn blocks.
   * - D19
     - PSRR falls to 34.2 dB near 500 kHz at ff_hot, and no row watches above 100 kHz.
     - below the 100 kHz row's 36 dB above 100 kHz
     - A row on the worst PSRR from 100 kHz to 10 MHz and the injection cut at its path.
     - ``psrr`` at every corner and code (not built)
     - Open: with the supply-rejection work.
   * - D20
     - Start-up stalls about 5 µs near 0.6 V while the gf line charges, sf_cold takes 20.6 µs, and the pending reason named an attempt that the design notes do not record.
     - costs start-up margin; wrong record
     - The pending reason now names the three attempts the design notes record. The shelf is the start-up work that follows.
     - ``startup`` at every crossing (``make corners``)
     - Reason corrected. The shelf is still there; with the well counted once (D14) sf_cold takes 19.4 µs (``make corners`` of 2026-12-25), so ``corner_closure`` left ``signoff/pending`` with 0.6 µs to spare. The shelf goes with the start-up work.
   * - D21
     - Noise at 1 kHz is 1363 nV/√Hz, most of it Q1's base-current flicker through RB.
     - costs the ADC's resolution
     - See the second stage's noise budget.
     - ``noise`` at every corner
     - Open: with the noise work. The rx attempt of D22, whose RB was 15 kΩ against 47 kΩ, gave 835, 763 and 927 nV/√Hz at tt, ss_cold and ff_hot (``signoff run`` of that change), which confirms RB's share.
   * - D22
     - The trimmed TC is the uncorrected bow of VBE3, 4.7 mV (23.5 ppm/C) at tt.
     - misses the second stage's 10 ppm/C
     - Three corrections simulated (design notes): a PNP drawing from B2, a CTAT share of Q2's emitter current to VSS, and rx across Q2's emitter and base. The last trimmed to 6.2, 8.1 and 7.9 ppm/C but tied VREF to the mirror's absolute current (start-up, PSRR at ss_cold, code-step dip), so none is kept. Rows trim_tc_typical (10), trim_tc_corners (15) and core_box (2 mV) are listed open with the three attempts.
     - ``trim`` and ``core`` at every corner and crossing (``signoff run``, ``make corners``)
     - Open. Trimmed box 23.5, 27.4 and 23.9 ppm/C at tt, ss_cold and ff_hot, 21.4 to 37.2 ppm/C at the ten crossings, core box 4.65 to 7.53 mV (``make corners`` of 2026-12-25); the three rows are in ``signoff/pending`` with the three attempts and their best figures.
   * - D23
     - The datasheet lacks most of an integrator's figures, and the load bench alone at one corner gave "not measured" because its small figure was taken for a unit slip.
     - misleads the integrator; a bench that cannot run alone
     - The load bench lists err_mv as printed and fails on an exact zero. The datasheet's content is the drawn macro's step.
     - ``signoff sim signoff/storb.toml load --corner tt``
     - Load bench fixed: err_mv 0.022 mV at tt alone. Datasheet open.
   * - D24
     - Over mismatch at ss_cold, 3 of 40 parts end the VDDD-late run 1.2 mV from their operating point, because the trim drivers' supply recovers with a time constant near 100 µs.
     - hides start-up figures at a corner
     - A row on VREF within 0.3 mV no later than 100 µs after the later supply.
     - ``startup`` over the mismatch seeds (not built)
     - Open: with the start-up work. The rx attempt of D22 showed the mechanism: while the drivers' supply recovers, the switch gates inject about 25 nA into the ladder; holding that supply at VDDA until the start-up releases removed the tail in a scratch run but deepened the code-step dip to 86 mV at tt.
   * - D25
     - At sf and fs the trimmed curve carries a straight slope (-37 and +17 ppm/C), taken for a systematic input offset that follows the NMOS/PMOS skew.
     - costs TC margin at the skewed crossings
     - Measured, the amplifier's offset is 1.19 mV at 27 C (0.89 to 1.84 mV over temperature) at every corner and does not follow the skew; the slope comes from the PNPs' beta, which the kit moves with the MOS corner, against a base-current compensation set at one beta. The core bench prints the offset (amp_offset_mv, row amp_offset at most 0.3 mV). Three attempts to remove it failed on stability or start-up and are listed with the row.
     - ``core`` at every corner and crossing (``signoff run``, ``make corners``)
     - Open. Offset 1.19, 1.16 and 1.23 mV at 27 C and 1.76, 1.70 and 1.83 mV at its worst temperature at tt, ss_cold and ff_hot, 1.70 to 1.82 mV at the crossings (``make corners`` of 2026-12-25); ``amp_offset`` is in ``signoff/pending`` with three attempts.
   * - D26
     - Code-step rows hold only for the bench's early 128-to-127 step. A large step after the drivers settle fails 80 mV. Start-up rows omit the time's origin.
     - misleads users
     - Rows name the conditions, and the application note warns.
     - none
     - Done.
   * - S1
     - The n-well share of R2 was sized from TC1 alone; with TC2 it is worse than no correction.
     - blocks the TC targets
     - No resistor-TC correction is used. Sized from TC1 and TC2 it needs about 233 kΩ of n-diffusion or n-well (design notes).
     - none applies
     - Not applicable: the corrections tried use no resistor TC, so no run with a TC moved by its sigma applies. The rx attempt's sensitivity to rx itself was run: two bars fewer (-9%) raised the trimmed box at tt from 7.0 to 14.6 ppm/C (scratch run).
   * - S2
     - A global-loop gain kept below -10 dB allows min|1 + T| of 0.684, a 40° loop.
     - blocks pm_global
     - min|1 + T| of 0.765 or more stated directly.
     - ``stab`` at every corner and code (not built)
     - Open: with the supply-rejection work.
   * - S3
     - In power-down the start-up's hold pulls k low and the leaker conducts 3 to 5 µA.
     - blocks the standby target
     - PD-gated PMOS at the VDDA end of the leaker and the hold chain.
     - standby current from a transient (not built)
     - Open: with the power-down work.
   * - S4
     - A shifter like the trim drivers' powers up in a state set by mismatch, so with VDDD absent the reference may stay off.
     - blocks the sequencing rule
     - Shifter skewed to run, shown over mismatch seeds.
     - start-up with VDDD late and absent (not built)
     - Open: with the power-down work.
   * - S5
     - Collector-base area at B1 balances Q2's hot-end leakage only through Z(B1).
     - costs TC margin at 125 C
     - Balancing units on Q1's base, behind RB.
     - ``trim`` at 125 C (scratch runs)
     - Not built. On the uncorrected core Q2's leakage lifts the drooping hot end, and five balancing units raised the trimmed box at ff_hot from 24.5 to 26.4 ppm/C. With the rx attempt and its smaller RB, 24 units (0.76 of Q2's area) left 0.07 mV between 115 and 125 C at tt; the balance goes in with the correction.

R5, core forced off. The follower gate was tied to VSS in a copy of the top level and of the ``stab`` wiring, and ``line``, ``psrr``, ``stab``, ``noise``, ``core``, ``trim`` and ``startup`` were run at tt. VREF sat at 30 µV to 0.1 V. ``line``, ``psrr``, ``stab``, ``noise``, ``core`` and ``startup`` logged that the operating point was not live and printed no figures, although the dead circuit gave 67.5 to 73.6 dB of PSRR at 10 Hz, which would have passed the 54 dB row. ``trim`` stopped with "reading taken from a dead operating point". Every row of the configuration was reported as not measured.
