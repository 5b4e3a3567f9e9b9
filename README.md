# newsweep

Newsweep is the voltammetry waveform DAC of an implantable multi-target biosensor readout on IHP SG13G2. A 9-bit voltage-mode R-2R DAC of rppd units feeds a low-noise two-stage Miller main driver, which two sample-and-hold channels share. Each channel has a transmission gate with a dummy, a 20 pF cap_cmim hold capacitor and a class-AB hold driver that drives a working-electrode line of 500 pF to 30 nF. In every driver the compensation capacitor returns from beyond the series isolation resistor, so the loop encloses that resistor and stays stable into electrode capacitance. A sequencer in sg13g2_stdcell (SystemVerilog) steps the code for cyclic voltammetry, by default 0.4 V to 1.4 V at 20 mV/s. The analog part runs on sg13_hv devices at VDDA = 3.0 V to 3.6 V, the logic at VDDD = 1.08 V to 1.32 V.

    CODE[8:0], SMP_A, SMP_B (VDDD)
         |
    nw_seq --> nw_lshift x11 --> nw_ladder --VDAC--> nw_main_drv --DAC_OUT--+--> nw_hold A --> nw_hold_drv A --> WE_A
                                                                            +--> nw_hold B --> nw_hold_drv B --> WE_B
    nw_bias --> one reference current to each driver

The datasheet is doc/datasheet.md, the design review table doc/design_review.rst, and the design failures met on the way are in doc/notes/.

## Results

The figures below are those of the sign-off run (`make test` on a clean clone), by the bench named, at the typical corner (tt, 3.3 V, 27 C), the slow corner (ss, 3.0 V, -20 C, passives wcs) and the fast corner (ff, 3.6 V, 85 C, passives bcs). In every bench that holds the ladder, the ladder is the compact wired netlist of its layout (wire resistance from the drawn geometry, Magic's capacitance); the other blocks are schematic netlists with junction areas and estimated wire loads. Noise is an estimate from .noise.

| Row of the specification | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Endpoint DNL, all codes, both outputs, worst of 10 mismatch samples | at most 0.5 LSB | 0.161 | 0.162 | 0.161 | dac_dc |
| Endpoint INL, all codes, both outputs, worst of 10 mismatch samples | at most 1 LSB | 0.119 | 0.117 | 0.175 | dac_dc |
| Noise 0.1 Hz to 10 Hz at WE_A in track mode, worst of codes 0, 256, 511 | at most 15 uV rms (stretch 8) | 5.55 | 5.21 | 6.01 | noise |
| Hold driver phase margin, 500 pF to 30 nF, at 0.4 V and 1.4 V | at least 45 deg | 67.3 | 72.1 | 62.3 | hold_pm |
| Main driver phase margin, 0, 1 and 2 holds on, at 0.4 V and 1.4 V | at least 45 deg | 70.4 | 72.4 | 68.0 | main_pm |
| 16-LSB step at WE_A into 30 nF, settling to 0.5 LSB, both signs | at most 200 us | 78.4 | 80.0 | 72.8 | settle |
| Droop over a 1 ms hold at 85 C, at 0.4 V and 1.4 V | at most 0.25 LSB | 0.0084 | 0.0041 | 0.099 | droop |
| Start-up to 0.5 LSB, ramps of 10 us and 200 us, line of 1 pF and 30 nF | at most 1000 us | 701 | 755 | 638 | startup |
| Supply current, VDDA and VDDD, sequencer running | at most 150 uA at tt | 108.2 | | | current |
| Whole circuit, A 50 codes up and 50 down, worst tracking error of both outputs | at most 1 LSB | 0.011 | 0.027 | 0.032 | system |
| Drawn ladder alone, INL on Magic's extraction with resistance | at most 1 LSB | 0.038 | 0.049 | 0.102 | ladder_dc (ladder configuration) |
| Model INL against the transistors | at most 0.25 LSB | not built | | | model |
| Sequencer self-checking bench, reset test, flow slack and violations | 0 failures, 0 unknown, slack 0 or more, 0 violations | not built | | | seq_bench, seq_flow |

The offset at code 0 is untrimmed and lies between 1.6 mV and 5.4 mV over the 30 mismatch samples of dac_dc. The project's own rows (a full-scale code step with the sequencer running, bias start-up, static reference current, and the compact ladder netlist against Magic's), the offsets at each corner, the noise estimated for sampled operation and the crossed corners are in the datasheet's section 6. The drawn ladder is 206.5 um by 408.4 um. The sign-off run took 26 minutes on 8 cores (make test in .ci/run on a clean clone), of which the whole-circuit run took 15 to 16 minutes a corner. The rows and parts not built yet are listed in signoff/pending.

## Tools

The project needs the sign-off command `signoff`, which judges the benches against the specification's limits. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in signoff/pending. It also needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13 (for d_cosim), the IHP SG13G2 kit under $PDK_ROOT, GNU make, Python 3 with venv, KLayout 0.30, which draws the kit's PCells for the ladder's layout and its picture, and Magic and Netgen, through which signoff extracts and compares the layout. numpy, scipy, matplotlib and gdstk are installed from PyPI into build/venv by the Makefile.

## Use

On a fresh machine, two commands do all the set-up. The first runs the main job, the whole circuit on transistors at the typical corner with the sequencer co-simulated, and prints its tracking error (about 15 CPU-minutes):

    make system

The second runs the tests: the unit tests of the project's scripts, the check that the committed gm/ID table is the one its script writes, and `signoff run` on each configuration in signoff/, and then prints signoff/pending:

    make test

## Layout of the repository

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, and the analog top nw_analog |
| rtl/ | the sequencer nw_seq.sv |
| bench/ | ngspice benches, one per figure, and the co-simulation wrappers of the sequencer |
| scripts/ | gm/ID extraction and lookup, the noise contributor check, the datasheet plots |
| layout/ | the ladder's layout script (gdstk, with the kit's PCells drawn by KLayout), its picture script and the compact wired netlist of the drawn ladder |
| corners/ | the configuration of the crossed corners, run by `make crossings` outside CI |
| data/ | the gm/ID table, generated by scripts/gmid_extract.py |
| signoff/ | configurations, the locked limits and the pending list |
| tests/ | unit tests and their cases, and the planted faults |
| doc/ | datasheet, design review, design-failure notes, plots and the recorded crossed-corner run |
