Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had
only the requirements and the plan and who worked concrete failing cases
through it. The twelve findings R1 to R12 were folded into the plan. R13 to R15
come from a second review of the plan, and R16 to R20 from a review of the
first circuit, its sign-off run and its runs at crossed corners. R21 to R38
come from a review of the first complete release and of the plan for the
next; the lines below answer R21 to R38 (R21 and R36 still open). No limit
was eased. Each line names the test or run that shows the fix. Unless a line says
otherwise, figures up to R24 and those of R33, R34, R36 and R38 are from the
previous release's sign-off run (`make test` on a clean clone), with the drawn
ladder's compact wired netlist and the other blocks' schematic netlists; those
of R25 to R32, R35 and R37 are from this release's runs, with the hold
channels and hold drivers extracted from their layouts. The README and the datasheet
give every row's present figure.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Shown by, and state
   * - R1
     - Hold driver settling budgeted as one pole: a two-pole loop at 20 uA
       class A settles a 16-LSB step into 30 nF in about 350 us.
     - High
     - Second-stage gm at least 1.3 mS at slow, 170 us of the 200 us to the
       hold loop, 60 degrees at 30 nF.
     - settle at tt, slow and fast, both step signs: worst 80.0 us (slow, +16).
       hold_pm at 30 nF: 62.3 degrees worst (fast).
   * - R2
     - PMOS common-source second stage driven from the NMOS mirror is hard on,
       so the output sits at VDDA.
     - High
     - NMOS common-source second stage gated by the mirror output, PMOS load
       matched to the mirror diode.
     - main_pm and hold_pm at 0.4 V and 1.4 V, all corners: met. dac_dc prints
       the offset: 2.2 mV to 3.1 mV without mismatch.
   * - R3
     - Noise-sized input pair in weak inversion needs Cc near 2 nF; slew
       1.8 V/ms.
     - High
     - Degenerated pair (1 MOhm rppd per side, gm1 about 0.6 uS), Cc 22 pF,
       internal slew at least 10 V/ms. Cc is now 13 pF, for start-up margin.
     - startup with B at code 511 at slow: 755 us worst of 1000 us (873 us
       with Cc 22 pF).
   * - R4
     - Class-A output takes 2.1 ms to charge 30 nF of line to 1.4 V.
     - High
     - Class-AB output stage; startup also run with 30 nF of line.
     - startup at cline 1p and 30n, ramps 10 us and 200 us, all corners: met.
   * - R5
     - Reset released at VDDD = 0.12 V lets the registers come up random.
     - High
     - The bench holds rst_n low through a VDDD buffer until VDDD reaches
       1.08 V, and for two clock periods at least; the datasheet states it.
     - startup prints the release time (180 us at tt in a 200 us ramp).
       seq_reset comes with the sequencer bench.
   * - R6
     - Default slope sixteen times too slow.
     - Medium
     - Slope 5243 (20.002 mV/s) at reset, 21-bit slope register.
     - In the RTL now. The rate measurement comes with the sequencer bench.
   * - R7
     - Codes wrap at the ends of the range.
     - High
     - Guard bit, compare before add, B's sum saturating at 0 and 511.
     - In the RTL now. Its checks come with the sequencer bench.
   * - R8
     - Reprogramming mid-frame samples a wrong level.
     - High
     - Every user register loads through a shadow copy on the last clock of
       the frame, when both switches are open.
     - In the RTL now; system writes five registers after reset. The
       per-phase checks come with the sequencer bench.
   * - R9
     - A channel left out of the refresh drifts out of range.
     - Medium
     - Both channels are refreshed every frame in every mode.
     - In the RTL now; system shows both channels refreshed in every frame.
       The per-mode check comes with the sequencer bench.
   * - R10
     - dac_dc stepped with reset re-parses the kit at every code.
     - Medium
     - One parse a sample. The code steps through all 512 codes in one
       transient with a dwell of 10 ms a code, and each code is read at rest
       at the end of its dwell. A DC sweep fell back to gmin stepping at
       the rising edges of some level shifters, where Newton does not
       converge (note "Whole-circuit DC bench: slow-corner samples over
       their CPU budget").
       Code 0 is repeated at the end, and each code must agree between the
       middle and the end of its dwell.
     - dac_dc by hand with /usr/bin/time on the decks of the schematic runs
       with 10 samples at tt, slow and fast: 44 s to 57 s a sample, and
       26 CPU-minutes for the three corners against 50 with the DC sweep.
       In the sign-off run with the compact ladder netlist: code-0 repeat
       under 0.001 uV, every code at rest within 0.27 uV.
   * - R11
     - Model blind to switch and driver errors that it must predict.
     - High
     - The model reads NMOS and PMOS switch resistance per bit and each
       driver's offset against level.
     - model_inl at every corner in the sign-off run: the model follows the
       transistor INL within 0.0036 LSB. The planted fault leg_unit, leg 6
       written with one unit, moves the transistor INL to 30.8 LSB while
       the model stays binary, and fails model_inl.
   * - R12
     - PMOS switch with 1.4 V of drive and its well at VDDA drifts 30 %
       between corners.
     - High
     - PMOS n-wells on VREFH, MSB switch at most 150 Ohm with NMOS and PMOS
       within 40 Ohm.
     - MSB switch 95 Ohm to 106 Ohm, NMOS and PMOS within 8.2 Ohm at every
       corner. ladder_dc INL 0.027 LSB (tt) to 0.096 LSB (fast).
   * - R13
     - Extraction of capacitance only leaves a DC sweep blind to wire, via and
       contact resistance; 100 Ohm more in the MSB leg shortens the 255 to 256
       step by 0.64 LSB.
     - Not rated
     - nw_ladder is extracted with resistance (``parasitics = "rc"``); a
       stand-in from the drawn geometry only if Magic's resistance extraction
       fails on it.
     - Magic's extraction with resistance runs on the drawn ladder (2,077 wire
       resistors). ladder_dc on it: INL 0.038 LSB (tt), 0.049 (slow), 0.102
       (fast), against 0.027, 0.048 and 0.096 on the schematic. The
       layout_dummy fault is caught by LVS. Magic's netlist made each
       iteration of the whole-circuit benches about fifteen times slower, so
       the main configuration takes a compact wired netlist of the ladder
       (wire budget of the drawn geometry, Magic's capacitance by net); its
       INL follows Magic's within 0.009 LSB at every corner (row compact_inl
       of the ladder configuration, at most 0.025 LSB).
   * - R14
     - A hold switch opens while its driver is still settling, and the input
       pair's gate coupling moves the held level until the next refresh: 0.09
       LSB at tt with 1 pF of line after B's first refresh at start-up; a
       full-scale code step does the same for one frame.
     - Medium
     - The hold driver's faster loop (R16) leaves it nearer its final level
       when the switch opens. startup prints the change of each held output
       from the end of its first refresh to its next refresh; step_full makes
       a full-scale step on A with the sequencer running and 30 nF of line,
       with two rows of the project's own (disturbance at most 0.25 LSB,
       settling at most 1000 us).
     - startup with 30 nF: at most 0.027 LSB (tt), 0.049 (slow), 0.038
       (fast). step_full: disturbance 0.049, 0.044 and 0.110 LSB, settling
       255, 286 and 241 us. The first driver gave 0.277 LSB at fast.
   * - R15
     - Limits written while the accumulator is outside them would leave the
       electrode outside the new window for many seconds.
     - Medium
     - In the RTL: a value outside new limits is brought to the nearer limit
       and turns inward; low above high rests at low.
     - A scratch Icarus run of nw_seq at one code a frame showed code 3 moved
       to 256 for limits 256 to 384, code 259 moved to 20 for limits 10 to 20
       and then falling, and limits 300 and 200 resting at 300. seq_bench
       now writes limits with the accumulator below and above the new
       window, rising and falling, and checks each case in every sign-off
       run.
   * - R16
     - Start-up took 873 us at slow and 902 us at ss, 3.0 V, 85 C, because
       the hold driver settles B's first full-scale step almost linearly
       after its refresh starts about 535 us into the ramp.
     - Medium
     - Hold driver loop faster: Cc 13 pF, zero resistor 520 kOhm, isolation
       resistor 1.3 kOhm, output-stage quiescent current raised (about 47 uA
       a driver). No frame or reset change.
     - startup: 701 us (tt), 755 (slow), 638 (fast); 776 us at ss, 3.0 V,
       85 C (make crossings). hold_pm at 30 nF 62.3 degrees worst, supply
       current 108.2 uA at tt. Three attempts are in the note "Start-up
       margin".
   * - R17
     - A code step across the MSB draws milliamperes from the references for
       a few nanoseconds, against 45 uA static.
     - Low
     - Gate-load dummies removed from VREFH. No non-overlapping drive: with a
       shared gate the MSB switch pair conducts at most 3.2 uA through both
       devices at any corner (ff, 85 C worst; DC sweep of the gate), because
       the 1 V between the references is less than the two thresholds. The
       spike is gate charge through the switches' channel and overlap
       capacitance, which non-overlap would not remove.
     - ref_current: static current into VREFH at most 54.0 uA (tt), 49.6
       (slow), 59.2 (fast), a row of the project's own at 65 uA; peak at the
       change 255 to 256 and back 3.7 mA (tt), 2.5 (slow), 4.7 (fast); each
       change across the MSB and back passes charge from VREFH to VREFL.
   * - R18
     - The noise row is taken in track mode; in operation the hold capacitor
       samples the main driver and ladder over their whole bandwidth.
     - Medium
     - noise adds a second .noise run at HOLD_A over 1 kHz to 1 GHz, spreads
       it over the 1 kHz Nyquist band and adds the share in 0.1 Hz to 10 Hz
       to the track-mode figure, as an estimate. The switch's own kT/C noise
       is in that run.
     - Estimate in sampled operation: 11.2 uV (tt), 9.9 (slow), 13.1 (fast),
       against 15 uV; track mode 5.5, 5.2 and 6.0 uV. The wideband noise at
       HOLD_A (99 uV at tt) comes mostly from the bias core and the main
       driver's degeneration and zero resistors, not from kT/C (14 uV).
   * - R19
     - Five of ten slow dac_dc samples fell back to gmin stepping and took up
       to 12 minutes.
     - Medium
     - Cause: at a rising bit the level shifter's latch node floats for one
       Newton step and is driven below VSS, where the PSP model has no
       junction limiting. The code is stepped in a transient (R10).
     - 44 s to 57 s a sample at every corner on the schematic, 55 s at tt
       with the compact ladder netlist.
   * - R20
     - Bias start-up was shown only through the whole circuit at ramps of
       10 us and 200 us.
     - Low
     - bias_start: the bias block with its three drivers as loads, VDDA
       ramps of 10 us, 200 us and 10 ms; a row of the project's own holds
       the currents within 10 % of final before rst_n is released.
     - Within 10 % 3.1 us to 4.2 us after a 10 us ramp starts, 55 us to 72
       us into a 200 us ramp and 2.8 ms to 3.6 ms into a 10 ms ramp; margin
       to the release at least 56.8 us (slow, 10 us ramp).
   * - R21
     - With VDDA up and VDDD at 0, both shifter outputs sat low: the hold
       switches' PMOS and every ladder PMOS switch conducted, and the
       electrodes followed DAC_OUT.
     - High
     - Open. A logic-supply detector in the VDDA domain that parks every
       shifter (switches open, code 0) was designed and met its own benches,
       but with it in the analog top ngspice found no operating point for
       noise, settle, droop and we_short, so it was left out of this
       release. The datasheet's section 4.4 requires VDDD up before VDDA.
     - signoff/pending (vddd_missing); the note "Logic-supply detector left
       out" gives its figures: dips moved the held levels at most 0.19 LSB,
       power-up 72.6 to 106.9 LSB through the hold driver's input pair.
   * - R22
     - The sampled-operation noise estimate was 13.1 uV at fast against
       15 uV; the folded wideband noise at HOLD_A was 119 uV.
     - Medium
     - A 500 kOhm rppd ahead of each hold switch (a pole near 16 kHz with
       20 pF) and a 1 MOhm, 5 pF filter on the main driver's bias line. The
       noise bench estimates with A's switch closed and B's open.
     - noise, worst of codes 0, 256, 511: vn_sampled 6.28 uV (tt), 5.82
       (slow), 6.91 (fast), under the 8 uV stretch; wideband at HOLD_A 29.9,
       26.2 and 34.6 uV. settle worst 95.0 us (slow, was 80.0), main_pm
       84.2 degrees worst (fast).
   * - R23
     - dac_dc with mismatch, droop and step_full never ran at a hot
       low-supply corner.
     - Medium
     - make crossings runs dac_dc with its ten samples and step_full at
       ss and ff, 3.0 V, 85 C, droop and start-up at all five crossings, and
       records the run in doc/runs/crossings.md.
     - make crossings, SIGNOFF PASS: dac_dc INL with mismatch 0.341 and
       0.364 LSB at ss and ff, 3.0 V, 85 C; step_full 285 and 221 us, move
       back 3.41 % worst. Datasheet section 6.4, doc/runs/crossings.md.
   * - R24
     - With WE shorted near 0 V the isolation resistor carried about
       2.8 mA for as long as the short lasted.
     - High
     - An output current limit in each hold driver: a 1/100 sense copy of
       each output device against a 1 uA reference from its bias. The
       isolation resistor is rated 2.4 mA (SG13G2 Process Specification,
       section 2.8, Rppd maximum current density).
     - we_short, WE_A shorted to VSS and to VDDA through 100 Ohm for 1 ms
       at codes 0 and 511: at most 1.15 mA (tt), 0.97 (slow), 1.41 (fast)
       against the stated 1.6 mA; recovery to 0.5 LSB at most 331 us, with
       the short released 81 us after A's switch opens.
   * - R25
     - Linearity in sampled operation was not measured: dac_dc runs with
       both switches closed.
     - Medium
     - bench pedestal: 32 codes from 0 to 511, each sampled by a strobe
       through a kit buffer and the level shifter, from its own operating
       point; the pedestal is the held level 20 us after the strobe less
       the tracked level; a project row holds its change with code to at
       most 0.1 LSB, on the drawn hold channel.
     - pedestal, extracted channel and driver: 0.069 LSB (tt), 0.060
       (slow), 0.081 (fast). The pedestal is almost a straight line in
       the code (a gain term); what is left about the line through its
       ends is at most 0.0037 LSB.
   * - R26
     - The compact ladder netlist's row could not fail: a netlist without
       wires met it.
     - Medium
     - The wire budget is built from the drawn shapes (every cut counted,
       via4, diffusion contacts at 17 Ohm, contact bars, shared rails) and
       reduced to each net's ends; every track is labelled and the mapping
       stops on an unnamed net; compact_inl judges the compact's error as a
       share of Magic's difference from the schematic (at most 0.3),
       compact_err keeps the 0.025 LSB bound; planted fault
       compact_no_wires.
     - ladder configuration: compact_inl 0.106 at every corner,
       compact_err at most 0.0013 LSB, compact_no_wires caught at about
       1.0; all 165 budget stretches within 0.1 Ohm of Magic's two-point
       resistance (unit test). Note "Compact ladder netlist: the wire
       budget missed what Magic charges".
   * - R27
     - model_inl could not fail for a wrong model: an unparameterised ideal
       DAC met it, and the ladder parts deck typed the ladder's devices
       again.
     - Medium
     - The units and switches are measured inside an nw_ladder instance of
       the sign-off netlist, all 512 codes stepped; the model solves the
       ladder nodally with that netlist's wires; bench model prints the
       ideal DAC's error beside the model's, and the row
       model_ideal_ratio holds their ratio to at most 0.2; make crossings
       judges the same at the two hot low-supply crossings; planted fault
       model_switch_index.
     - model at tt, slow and fast: ratio 0.0060, 0.0095 and 0.018 (model
       0.00024 to 0.0018 LSB against the ideal DAC's 0.0405 to 0.100 LSB);
       model_switch_index caught by the ratio (16.8 at tt on a patched
       copy, and in the sign-off run's faults). The model without the
       ladder's wires gave 0.275 at tt: notes "Model: the drawn ladder's
       wires, and the ideal DAC's ratio" and "Model: the ladder's run at
       the corner's tolerance". make crossings not run on this model yet.
   * - R28
     - The model's noise read 1.27 times the noise bench's.
     - Low
     - The main driver's noise deck loads it as the top level does; bench
       model_time prints the model's sampled estimate beside the noise
       bench's.
     - model_time: -0.85 % (tt), -0.76 % (slow), -0.99 % (fast), within
       5 %.
   * - R29
     - triangle_ramp read the sequencer's accumulator, not the waveform.
     - Low
     - The row's figure is 30 nF times the mean slope of WE_A's legs; the
       accumulator's is printed beside it as a cross-check.
     - triangle: 0.5999 nA at every corner against 0.6000 nA from the
       accumulator.
   * - R30
     - The host interface had no hold margin, and rst_n's release had to be
       synchronous to clk.
     - Medium
     - flow/nw_seq.sdc gives the write port a minimum input delay of -1 ns,
       a hold requirement of 1 ns; rst_n is asynchronous, bounded to 1 us
       and released inside the sequencer by the falling-edge flop of R35.
     - seq_flow in the sign-off run of 441ef8a: hold slack 0.092 ns at
       fast, on output code[1]; from the write port with the -1 ns
       requirement 0.11 ns at fast and 1.76 ns at slow (a separate OpenROAD
       timing of the routed layout, run before it); seq_bench's case reset_phases
       releases rst_n at 22 points across the clock period, met.
   * - R31
     - The model hid an unknown code and had no time.
     - Medium
     - An unknown or high-impedance code gives NaN at both outputs and an
       error; with +nw_time each driver has a slew- and current-limited
       two-pole step response, fitted each way from block runs at the
       corner; bench model_time compares its settling with bench/settle.sp
       on the transistors (16-LSB and full-scale steps up and down), row
       model_settle at most 20 %.
     - model_time: 7.6 % (tt), 3.1 % (slow), 13.8 % (fast); one response
       for both directions gave 31.7 % at slow and 40.3 % at fast (note
       "Model: one step response for both ways, and the full-scale
       recovery"); the unknown code by the unit test
       test_unknown_code_gives_nan_and_an_error.
   * - R32
     - Ladder ports had no pin shapes, and the reference entry points were
       not stated.
     - Low
     - A pin shape under every label of the ladder, the hold channel and
       the hold driver; the datasheet's section 5.3 states where VREFH and
       VREFL enter and what feeding a rail's other end costs.
     - DRC and LVS of the three configurations; about 1 Ohm on each switch
       and 0.011 to about 0.025 LSB of wire INL for a rail fed at its other
       end (linear DC model of the ladder on Magic's netlist).
   * - R33
     - A full-scale step turned back by a fifth of the step (start-up, tt,
       30 nF: 18.2 %).
     - Medium
     - Cause: without a limit the output device drove about 2 mA and slewed
       faster than the first stage could follow through Cc, so stage1 wound
       up and the output fell back. The current limit keeps the slew at
       about 31 mV/us, the input filter removes the hold node's overshoot,
       and XAW clamps stage1 at the end of a fall.
     - Move back after 90 % of the step: step_full 2.30 % (tt), 1.40 (slow),
       3.36 (fast); startup at most 0.21 %; rows
       step_back and startup_back at 5 %. Note "Hold driver: a full-scale
       step that turned back".
   * - R34
     - A limit of a few hundred microamperes would leave the first refresh
       unfinished.
     - Medium
     - The limit is 0.71 mA to 0.98 mA at slow and at most 1.41 mA at fast,
       sized from the first refresh's slew.
     - startup 714 us (tt), 782 (slow), 648 (fast); step_full settles in
       249, 286 and 219 us with a disturbance of at most 0.042 LSB.
   * - R35
     - A two-flop reset synchroniser would take start-up past 800 us.
     - Medium
     - One flop on the falling edge of clk releases the reset (half a
       period, 15 us, to resolve); rst_n still clears every register at
       once. A release between a falling and a rising edge starts one clock
       later, one between a rising and a falling edge as before.
     - startup at the five crossed corners with the synchroniser
       (`signoff sim corners/crossings.toml startup --corner C`): at most
       791.0 us (ss_hot_low, 1 pF, 200 us ramp), so at most 800 us; the
       sign-off run's startup row gives the three CI corners.
   * - R36
     - As VDDD sags slowly the code shifters could drop while A's switch is
       still closed.
     - High
     - Open, with R21: the detector parked the strobe shifters 0.4 us to
       0.5 us before the code shifters and at least 143 mV above the lowest
       VDDD at which a shifter follows its input, at tt, slow and fast and
       over 20 mismatch samples at tt, but it is not in this release.
     - signoff/pending (vddd_missing); note "Logic-supply detector left out".
   * - R37
     - cc_before_riso patched only the schematic, so against a drawn driver
       LVS would catch it and hold_pm would run the unpatched layout.
     - Medium
     - The patch moves Cc in the schematic and in layout/nw_hold_drv.py
       alike; LVS matches and hold_pm fails. It runs in the hold_drv
       configuration (Magic's netlist) and in newsweep (the netlist of make
       pex-drv).
     - hold_drv: cc_before_riso caught by hold_pm (36.3 degrees at fast,
       30 nF, 0.4 V, against 61.8 degrees unpatched). The README lists the
       check that catches each fault.
   * - R38
     - Re-centring the ladder's switch balance cannot meet a 0.2 LSB share
       at the hot low-supply corners.
     - Low
     - The balance is left as it is; the plan's switch share is 0.3 LSB at
       the crossings, and dac_dc with mismatch runs there.
     - Ladder INL 0.284 LSB at ff, 3.0 V, 85 C; with mismatch 0.364 LSB
       (make crossings). Datasheet section 6.4.
