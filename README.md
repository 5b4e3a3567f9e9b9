# newsweep

Newsweep is the voltammetry waveform DAC of an implantable multi-target biosensor readout on IHP SG13G2. A 9-bit voltage-mode R-2R DAC of rppd units feeds a low-noise two-stage Miller main driver, which two sample-and-hold channels share. Each channel has a transmission gate with a dummy, a 20 pF cap_cmim hold capacitor and a class-AB hold driver that drives a working-electrode line of 500 pF to 30 nF. In every driver the compensation capacitor returns from beyond the series isolation resistor, so the loop encloses that resistor and stays stable into electrode capacitance. A sequencer in sg13g2_stdcell (SystemVerilog) steps the code for cyclic voltammetry, by default 0.4 V to 1.4 V at 20 mV/s. The analog part runs on sg13_hv devices at VDDA = 3.0 V to 3.6 V, the logic at VDDD = 1.08 V to 1.32 V.

    CODE[8:0], SMP_A, SMP_B (VDDD)
         |
    nw_seq --> nw_lshift x11 --> nw_ladder --VDAC--> nw_main_drv --DAC_OUT--+--> nw_hold A --> nw_hold_drv A --> WE_A
                                                                            +--> nw_hold B --> nw_hold_drv B --> WE_B
    nw_bias --> one reference current to each driver

The datasheet is doc/datasheet.md, the design review table doc/design_review.rst, and the design failures met on the way are in doc/notes/.

## Results

The figures below are those of the sign-off run (`make test` in .ci/run on a clean clone), by the bench named, at the typical corner (tt, 3.3 V, 27 C), the slow corner (ss, 3.0 V, -20 C, passives wcs) and the fast corner (ff, 3.6 V, 85 C, passives bcs). The source column says what each figure is computed on. Transistors means the kit's models with the drawn blocks extracted from their layouts and the others as schematic netlists: the ladder as the compact wired netlist of its layout (wire resistance from the drawn geometry, Magic's capacitance), the hold channels and hold drivers as Magic's capacitance extraction with each resistor body's floating net on VSS and each transistor's fingers joined into one device (make pex), and the bias, level shifters and main driver as schematics with junction areas and estimated wire loads. Noise is an estimate from .noise. The first table holds the specification's rows, each the worst of its conditions at the corner.

| Row of the specification | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Endpoint DNL, all codes, both outputs, worst of 10 mismatch samples | at most 0.5 LSB | 0.165 | 0.165 | 0.165 | transistors | dac_dc |
| Endpoint INL, all codes, both outputs, worst of 10 mismatch samples | at most 1 LSB | 0.125 | 0.114 | 0.181 | transistors | dac_dc |
| Noise 0.1 Hz to 10 Hz at WE_A in track mode, codes 0, 256, 511 | at most 15 uV rms | 5.56 | 5.22 | 6.02 | transistors, .noise | noise |
| The same, stretch goal (printed, not gated) | at most 8 uV rms | 5.56 | 5.22 | 6.02 | transistors, .noise | noise |
| Hold driver phase margin, 500 pF to 30 nF, at 0.4 V and 1.4 V | at least 45 deg | 66.7 | 71.4 | 61.8 | transistors (driver extracted) | hold_pm |
| Main driver phase margin, 0, 1 and 2 holds on, at 0.4 V and 1.4 V | at least 45 deg | 86.7 | 88.7 | 84.3 | transistors | main_pm |
| 16-LSB step at WE_A into 30 nF from code 256, settling to 0.5 LSB, both signs | at most 200 us | 86.8 | 94.5 | 82.7 | transistors | settle |
| Droop over a 1 ms hold at 85 C, at 0.4 V and 1.4 V | at most 0.25 LSB | 0.0019 | 0.0061 | 0.028 | transistors | droop |
| Start-up to 0.5 LSB, ramps of 10 us and 200 us, line of 1 pF and 30 nF | at most 1000 us | 713 | 783 | 677 | transistors, sequencer co-simulated | startup |
| Supply current, VDDA and VDDD, sequencer running | at most 150 uA at tt | 108.0 | | | transistors, sequencer co-simulated | current |
| Whole circuit, A 50 codes up and 50 down, tracking error, typical corner | at most 1 LSB | 0.016 | | | transistors, sequencer co-simulated | system |
| Whole circuit, the same at every corner | at most 1 LSB | 0.016 | 0.030 | 0.033 | transistors, sequencer co-simulated | system |
| Model INL against the transistors, all codes, both outputs | at most 0.25 LSB | 0.00024 | 0.00039 | 0.0018 | model against transistors without mismatch | model |
| Sequencer self-checking bench, failed checks | 0 | 0 | | | RTL and model in Icarus | seq_bench |
| Sequencer reset test, unknown output bits | 0 | 0 | | | RTL in Icarus | seq_bench |
| Sequencer flow, worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | 997.2 | | | RTL through the stock OpenROAD flow | seq_flow |
| Sequencer flow, worst hold slack, slow and fast corners, 5 % derate | at least 0 ns | 0.092 | | | RTL through the stock OpenROAD flow | seq_flow |
| Sequencer flow, routing and antenna violations | 0 | 0 | | | routed sequencer | seq_flow |
| Drawn ladder alone, INL | at most 1 LSB | 0.038 | 0.049 | 0.102 | Magic's extraction with resistance | ladder_dc (ladder configuration) |
| Drawn hold channel alone, droop over 1 ms at 85 C, input at the far end, 0.4 V and 1.4 V | at most 0.25 LSB | 0.0091 | 0.0054 | 0.038 | Magic's extraction | hold_droop (hold configuration) |
| Drawn hold driver alone, phase margin, 500 pF to 30 nF, 0.4 V and 1.4 V | at least 45 deg | 66.7 | 71.4 | 61.8 | Magic's extraction | hold_pm (hold_drv configuration) |

The project adds rows of its own, in the second table.

| Row of the project | Limit | tt | slow | fast | Source | Bench |
|---|---|---|---|---|---|---|
| Bias within 10 % before rst_n is released, margin, ramps of 10 us, 200 us and 10 ms | at least 0 us | 57.9 | 56.8 | 57.6 | transistors | bias_start |
| Static current into VREFH, all codes | at most 65 uA | 54.0 | 49.6 | 59.2 | transistors | ref_current |
| Full-scale step on A, held-level disturbance, 30 nF | at most 0.25 LSB | 0.039 | 0.039 | 0.022 | transistors, sequencer co-simulated | step_full |
| Full-scale step on A, settling to 0.5 LSB, 30 nF | at most 1000 us | 249.7 | 282.4 | 221.6 | transistors, sequencer co-simulated | step_full |
| Full-scale step on A, largest move back after 90 % of the step, 500 pF and 30 nF | at most 5 % | 2.53 | 1.56 | 3.64 | transistors, sequencer co-simulated | step_full |
| First refresh after the supply ramp, largest move back after 90 % of the step | at most 5 % | 0.128 | 0.078 | 0.358 | transistors, sequencer co-simulated | startup |
| B's sawtooth, full-scale retrace 511 to 0, settling to 0.5 LSB, 30 nF on B | at most 1000 us | 250.3 | 278.4 | 222.8 | transistors, sequencer co-simulated | sawtooth |
| B's sawtooth retrace, change of HOLD_A or WE_A between A's refreshes, A ramping | at most 0.25 LSB | 0.045 | 0.015 | 0.069 | transistors, sequencer co-simulated | sawtooth |
| Noise 0.1 Hz to 10 Hz in sampled operation, A's switch closed and B's open, codes 0, 256, 511 | at most 15 uV rms | 6.28 | 5.81 | 6.90 | transistors, .noise | noise |
| The same, stretch goal (printed, not gated) | at most 8 uV rms | 6.28 | 5.81 | 6.90 | transistors, .noise | noise |
| Current out of WE_A shorted to VSS or VDDA through 100 Ohm, codes 0 and 511 | at most 1.6 mA | 1.15 | 0.98 | 1.41 | transistors | we_short |
| Recovery to 0.5 LSB after a 1 ms short, released 81 us after A's switch opens | at most 1000 us | 336 | 337 | 332 | transistors | we_short |
| Change of hold A's pedestal with code, 32 codes, each sampled by a strobe through a kit buffer and the level shifter | at most 0.1 LSB | 0.069 | 0.060 | 0.081 | transistors | pedestal |
| Ramp current of the 100 s default triangle, 30 nF times the mean slope of WE_A's legs | 0.594 nA to 0.606 nA | 0.5999 | 0.5999 | 0.5999 | sequencer RTL and model | triangle |
| Model's worst INL difference from the transistors over an ideal DAC's | at most 0.2 | 0.0060 | 0.0095 | 0.018 | model, ideal DAC and transistors without mismatch | model |
| Model's settling time to 0.5 LSB against the transistors', 16-LSB and full-scale steps up and down | at most 20 % | 7.6 | 3.1 | 13.8 | model and transistors | model_time |
| Compact ladder netlist, INL error against Magic's as a share of Magic's difference from the schematic | at most 0.3 | 0.106 | 0.106 | 0.106 | both extracted netlists and the schematic | ladder_dc (ladder configuration) |
| Compact ladder netlist against Magic's, INL difference | at most 0.025 LSB | 0.0012 | 0.0011 | 0.0013 | both extracted netlists | ladder_dc (ladder configuration) |
| Hold driver alone, offset without mismatch, 0.4 V and 1.4 V | at most 500 uV | 68 | 104 | 197 | Magic's extraction | hold_offset (hold_drv configuration) |
| Hold driver alone, offset over ten mismatch samples at tt (printed, not gated) | at most 5000 uV | 794 | | | Magic's extraction | hold_offset (hold_drv configuration) |

Four configurations are signed off: newsweep (the whole IP), ladder, hold and hold_drv (each drawn block alone: DRC, LVS, its rows on Magic's netlist). In the sign-off run all four end SIGNOFF PASS, with every row met on the drawn blocks and all 30 mismatch samples of dac_dc. signoff/pending lists the logic-supply detector (review findings R21 and R36), which was designed but is not in this release: with it in the analog top ngspice found no operating point for several benches (the note "Logic-supply detector left out"). Until it is in, VDDD must be up before VDDA (the datasheet's section 4.4). The offset at code 0 is untrimmed and lies between -0.54 mV and 2.07 mV over the 30 mismatch samples of dac_dc (section 6.2 of the datasheet). The offsets at each corner, the noise estimated for sampled operation, the crossed corners, the model's parameters and the 100 s triangle are in the datasheet's section 6. The drawn ladder is 206.5 um by 408.4 um, the hold channel 327.1 um by 190.0 um and the hold driver 655 um by 414 um; the routed sequencer is 109,392 um^2 with 3,486 cells. The sign-off run (`make test` in .ci/run on a clean clone of 7604926, empty HOME), with the second release's sequencer, sawtooth bench and model, exited 0 after 29.1 minutes on 8 cores and 202 CPU-minutes: within the project's aim of 30 minutes, and over its aim of 150 CPU-minutes. The model's benches and the 100 s profile runs added about 15 CPU-minutes and the sawtooth bench about 6; the first release's circuits alone took 25.4 minutes and 154 CPU-minutes (clean clone of 441ef8a). The run before it, on 9246082, took 30.9 minutes: its build drew one layout after another, and signoff, which starts runs in the order of the rows, started the whole-circuit system runs (11 to 13 minutes each) 9.1 minutes into newsweep's spec check; the build now draws and extracts the three blocks at once and the three block configurations run at lower priority (the note "Sign-off run over 30 minutes").

The table below lists the planted faults, each a patch that the sign-off applies to a copy of the project, and the check that catches it.

| Fault | Configuration | What it plants | Caught by |
|---|---|---|---|
| cc_before_riso | hold_drv and newsweep | the hold driver's Cc returned on the amplifier side of Riso, in the schematic and the layout script alike | hold_pm (LVS matches) |
| hold_dummy_full | hold | the hold switch's dummy drawn at full size | LVS |
| layout_dummy | ladder | a dummy unit drawn into the MSB leg | LVS |
| compact_no_wires | ladder | the compact ladder netlist written without its wires | compact_inl |
| leg_unit | newsweep | the 2R leg of bit 6 written with one unit, in the schematic and the layout | model_inl |
| model_switch_index | newsweep | the model's parameter reader putting each bit's NMOS switch resistance into the next bit's place | model_ideal_ratio |
| seq_order | newsweep | the sequencer's refresh-order bit decoded inverted | seq_bench |

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for d_cosim), the IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3 with venv, KLayout 0.30, which draws the kit's PCells for the layouts and their pictures, Magic and Netgen, through which signoff extracts and compares the layout, and OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and Yosys (read_slang built in), which route the sequencer. numpy, scipy, matplotlib and gdstk are installed from PyPI into build/venv by the Makefile.

## Use

On a fresh machine, two commands do all the set-up. The first runs the main job, the whole circuit on transistors at the typical corner with the sequencer co-simulated, and prints its tracking error (about 11 CPU-minutes on the drawn hold blocks; it prints its frame count every ten frames):

    make system

The second runs the tests: the unit tests of the project's scripts and the model, the check that the committed gm/ID table is the one its script writes, and `signoff run` on each configuration in signoff/, side by side, and then prints signoff/pending:

    make test

Other targets run one part while working: `make model` and `make triangle` (the model's benches, model and model_time, and the 100 s triangle, sawtooth and single ramp through the model at the typical corner), `make seq-bench` (the sequencer bench), `make flow` (the sequencer through the flow into build/flow), `make crossings` (the crossed corners, recorded in doc/runs) and `make plots` (the datasheet's curves from the runs of the last `make test`).

## Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the analog top nw_analog |
| rtl/ | the sequencer nw_seq.sv |
| model/ | the real-number model nw_dac_model.sv, its Icarus benches, the block decks that measure its parameters, and its parameter reader and bench (model_params.py, model_bench.py) |
| tb/ | the sequencer's self-checking bench and its runner |
| flow/ | the sequencer's OpenROAD flow script, its configuration and constraints |
| bench/ | ngspice benches, one per figure, and the co-simulation wrappers of the sequencer |
| scripts/ | gm/ID extraction and lookup, the noise contributor check, the flow's report reader, the datasheet plots |
| layout/ | the layout scripts of the ladder, the hold channel and the hold driver (gdstk, with the kit's PCells drawn by KLayout) and the drawing module that they share, the picture script, the compact wired netlist of the drawn ladder, and the resistor-body and finger-joining steps of the hold blocks' extracted netlists |
| corners/ | the configuration of the crossed corners, run by `make crossings` outside CI |
| data/ | the gm/ID table, generated by scripts/gmid_extract.py |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | unit tests and their cases, and the planted faults |
| doc/ | datasheet, design review, design-failure notes, plots and the recorded crossed-corner run |
