# Newsweep waveform DAC datasheet

## 1. Description

Newsweep is the voltammetry waveform source of an implantable biosensor readout on IHP SG13G2. A 9-bit voltage-mode R-2R DAC is buffered by a low-noise main driver and shared by two sample-and-hold channels, each of which drives a working-electrode line. A sequencer in sg13g2_stdcell builds the cyclic-voltammetry triangle by direct digital synthesis (by default 0.4 V to 1.4 V at 20 mV/s) and refreshes both channels every frame, so channel B can sit at a fixed level or follow A with an offset.

The analog path uses sg13_hv devices on VDDA = 3.0 V to 3.6 V. The output must reach 1.4 V from a PMOS input pair and an NMOS common-source output stage with headroom at 3.0 V and -20 C, which a 1.2 V core cannot give. The sequencer runs on VDDD = 1.08 V to 1.32 V, and level shifters lift every code bit and sample strobe to VDDA. The references VREFL = 0.4 V and VREFH = 1.4 V and the clock come from outside, so 1 LSB is 1.953 mV.

The figures in section 6 come from ngspice runs of the schematic netlists (with junction areas and estimated wire loads) on the kit's models, by the benches in bench/, named with each figure. The block figures in section 5 come from block-level runs made while sizing. Noise figures are estimates from .noise.

## 2. Block diagram

    CODE[8:0], SMP_A, SMP_B (VDDD)
         |
    nw_seq --> nw_lshift x11 --> nw_ladder --VDAC--> nw_main_drv --DAC_OUT--+--> nw_hold A --> nw_hold_drv A --> WE_A
                                                                            +--> nw_hold B --> nw_hold_drv B --> WE_B
    nw_bias --> one reference current to each driver

The blocks are described in section 5.

## 3. Pins

The analog top level nw_analog has the following pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA | supply | 3.0 V to 3.6 V | analog supply |
| VDDD | supply | 1.08 V to 1.32 V | logic supply of the level shifters' inputs |
| VSS | supply | 0 V | ground |
| VREFH, VREFL | input | 1.4 V, 0.4 V | ladder references, from sources of at most 1 Ohm |
| CODE8 to CODE0 | input | VDDD logic | DAC code, CODE8 the MSB |
| SMP_A, SMP_B | input | VDDD logic | sample strobe of each channel, high to track |
| WE_A, WE_B | output | 0.4 V to 1.4 V | held outputs to the electrode lines |
| DAC_OUT | output | 0.4 V to 1.4 V | main driver output, for test |

The sequencer nw_seq has the following ports.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | frame clock, nominally 32.768 kHz |
| rst_n | input | 1 | asynchronous reset, active low |
| wr_en, wr_addr, wr_data | input | 1, 3, 21 | register write port |
| code | output | 9 | DAC code |
| smp_a, smp_b | output | 1 | sample strobes |

## 4. Operation

### 4.1 Frame

A frame is 16 clocks (488 us at 32.768 kHz) made of two slots of 8 clocks. In each slot the code changes at clock 0, the slot's switch closes at clock 3 and opens at clock 7, so the code has been steady for 3 clocks when a switch closes and stays steady for a clock after it opens. The two switches are never closed together. Both channels are refreshed in every frame in every mode, and the order register only sets which comes first.

### 4.2 Registers

Every register is written through the write port at any time and reaches the sequencer through a shadow copy that loads on the last clock of the frame, when both switches are open. A write in mid-frame therefore takes effect at the next frame. The registers and their reset values are listed below.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | SLOPE | 21 | 5243 | step added to the phase accumulator once a frame, in units of 2^-20 LSB (5243 gives 20.002 mV/s; 2^20 is one code a frame) |
| 1 | LOW | 9 | 0 | low turn-round code |
| 2 | HIGH | 9 | 511 | high turn-round code |
| 3 | MODE | 3 | 0 | bit 0: A at LEVEL_A; bit 1: B follows A plus OFFSET_B; bit 2: B refreshed first |
| 4 | LEVEL_A | 9 | 256 | fixed level of A |
| 5 | LEVEL_B | 9 | 256 | fixed level of B |
| 6 | OFFSET_B | 10 | 0 | signed offset of B from A |

The phase accumulator has 9 integer bits, 20 fraction bits and a guard bit. The next value is compared with the limits before it is taken, so the ramp turns round inside the limits and never wraps. With LOW above HIGH the code rests at LOW. B's sum of A and OFFSET_B saturates at 0 and 511. The reset values are module parameters for integration.

### 4.3 Power-up and reset

The analog part has no power-on detector. rst_n must be held low until VDDD has reached 1.08 V and for at least two clock periods, and both switches stay open while it is low. The bias starts by itself: the outputs reach 5 % of their final current 3 us to 5 us after a 10 us VDDA ramp begins, at every corner.

### 4.4 References

VREFH and VREFL carry the ladder current, which depends on the code and reaches about 25 uA. They must come from sources of at most 1 Ohm at DC; the benches feed them through 1 Ohm.

## 5. Blocks

### 5.1 Bias (nw_bias)

A beta multiplier with an 88 kOhm rppd resistor sinks 1 uA at each of three outputs, one for each driver. Its current follows the resistor corner and temperature, from 0.79 uA (slow) to 1.31 uA (fast). A start-up chain of long PMOS diodes kicks the core and is held off by a mirror of the running core; it draws 26 nA to 86 nA once the core runs. The whole block draws 5.0 uA at tt, outputs included.

### 5.2 Level shifter (nw_lshift)

A cross-coupled hv PMOS latch with hv NMOS pull-downs driven from VDDD, followed by output inverters on VDDA. It draws leakage only, flips down to VDDD = 0.85 V at ss and -20 C, and has delays of 2 ns to 8 ns into 1 pF at the corners.

### 5.3 Ladder (nw_ladder)

28 rppd units of 20 kOhm (3.5 um by 270 um, 945 um^2, unit mismatch sigma about 0.05 %), with two dummy units at each end. Each leg is switched by an NMOS to VREFL and a PMOS to VREFH whose n-well is tied to VREFH, so the PMOS switch has no body effect. From the MSB down to bit 4 the switch resistance doubles at each bit, which keeps the weights binary whatever the switch resistance is. Bits 3 to 0 and the terminating leg keep the bit-4 switch, and the four series units between them are lengthened by half a switch resistance. The MSB switch is 95 Ohm to 106 Ohm with its NMOS and PMOS within 8.2 Ohm at every corner.

The ladder is drawn by layout/nw_ladder.py, shown in section 7. The 32 units stand in one row. Each leg's two units sit at mirrored places about the row's centre, so that a linear gradient cancels in every leg, and the eight series units fill the middle with the four long ones placed symmetrically. Two dummies at each end have both terminals on the substrate ring (VSS). The switch pairs of bits 8, 6, 4, 2, 0 and the terminator lie in a bank above the row and those of bits 7, 5, 3 and 1 in a bank below it, each over the unit that it switches, with every PMOS n-well on VREFH. The reference rails are metal4 under metal5, 7 um (VREFL) and 14 um (VREFH) wide along each bank and 16 um wide up the sides. The cell is 206.5 um by 408.4 um, 84,338 um^2 (the sign-off figure nw_ladder.area_um2).

The layout script also adds up the wire and via resistance of the drawn geometry at the kit's typical sheet and cut values. Each leg carries 6.1 Ohm (MSB) to 8.2 Ohm (terminator), against 2.8 Ohm to 3.4 Ohm for each series unit, and each switch's source lies 0.3 Ohm to 3.6 Ohm from its reference pin.

The table below gives the ladder's endpoint INL and DNL from ladder_dc in LSB, on the schematic and on the netlist that Magic extracts from the layout with wire resistance and capacitance (2,077 wire resistors, 1,245 capacitors, 142 transistor fingers and 32 units on 587 nodes). The extracted figures are those of the ladder configuration's sign-off run, the schematic ones of `signoff sim --schematic` at each corner.

| Netlist | INL tt | DNL tt | INL slow | DNL slow | INL fast | DNL fast |
|---|---|---|---|---|---|---|
| schematic | 0.027 | 0.008 | 0.048 | 0.046 | 0.096 | 0.058 |
| extracted | 0.038 | 0.011 | 0.049 | 0.047 | 0.102 | 0.058 |

### 5.4 Main driver (nw_main_drv)

A two-stage Miller amplifier used as a unity-gain follower: a PMOS input pair of 800 um^2 per device degenerated by 250 kOhm, an NMOS mirror load degenerated by 500 kOhm, an NMOS common-source second stage with a PMOS current-source load, a 1 kOhm isolation resistor at the output, and a 5 pF Cc that returns from the output beyond the isolation resistor through a 190 kOhm zero resistor. It draws about 10 uA.

### 5.5 Hold channel (nw_hold)

A transmission gate with a half-size dummy switch on the hold side, driven by the opposite phase, and a 20 pF cap_cmim hold capacitor of eight units. The PMOS of the switch is 0.6 um wide, because gate-induced drain leakage of the PMOS in hold is the largest leakage at 85 C.

### 5.6 Hold driver (nw_hold_drv)

The same two-stage Miller topology as the main driver, sized for 500 pF to 30 nF of line and the electrode model: an input pair degenerated by 1 MOhm per side (gm1 about 0.6 uS), a class-AB output stage whose NMOS common-source device has a PMOS partner set by two translinear loops (1.6 mA to 2.1 mA peak source and 0.8 mA to 0.9 mA peak sink into 30 nF on a full-scale step), a 1.3 kOhm isolation resistor, and a 13 pF Cc returning from the output beyond it through a 520 kOhm zero resistor. The loop's unity-gain frequency is 7.7 kHz to 8.7 kHz at tt. It draws about 47 uA at tt. The zero resistor is an addition to the plain Cc return: at 62 to 67 degrees of margin a 16-LSB step overshot by about 5 %, past the settling band. The unity-gain frequency sets the start-up time, because the driver settles its first full-scale step almost linearly, and it sets how far the driver is from its final level when the hold switch opens, which moves the held level through the input pair's gate capacitance.

## 6. Electrical characteristics

The table below gives each row of the specification with its limit and the worst figure of its bench at each corner, from the schematic netlists. The supply current is specified at the typical corner only.

| Row of the specification | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Endpoint DNL, all codes, both outputs, worst of 10 mismatch samples | at most 0.5 LSB | 0.161 | 0.162 | 0.161 | dac_dc |
| Endpoint INL, all codes, both outputs, worst of 10 mismatch samples | at most 1 LSB | 0.117 | 0.117 | 0.172 | dac_dc |
| Noise 0.1 Hz to 10 Hz at WE_A in track mode, worst of codes 0, 256, 511 | at most 15 uV rms (stretch 8) | 5.55 | 5.21 | 6.01 | noise |
| Hold driver phase margin, 500 pF to 30 nF, at 0.4 V and 1.4 V | at least 45 deg | 67.3 | 72.1 | 62.3 | hold_pm |
| Main driver phase margin, 0, 1 and 2 holds on, at 0.4 V and 1.4 V | at least 45 deg | 70.4 | 72.4 | 68.0 | main_pm |
| 16-LSB step at WE_A into 30 nF, settling to 0.5 LSB, both signs | at most 200 us | 78.5 | 79.8 | 72.4 | settle |
| Droop over a 1 ms hold at 85 C, at 0.4 V and 1.4 V | at most 0.25 LSB | 0.0084 | 0.0041 | 0.099 | droop |
| Start-up to 0.5 LSB, ramps of 10 us and 200 us, line of 1 pF and 30 nF | at most 1000 us | 701 | 755 | 638 | startup |
| Supply current, VDDA and VDDD, sequencer running | at most 150 uA at tt | 108.2 | | | current |
| Whole circuit, A 50 codes up and 50 down, worst tracking error of both outputs | at most 1 LSB | 0.0079 | 0.059 | 0.034 | system |
| Output offset at code 0, no mismatch (reported, untrimmed) | none | 2.57 mV | 2.18 mV | 3.12 mV | dac_dc, run without samples |
| Model INL against the transistors | at most 0.25 LSB | not built | | | model |
| Sequencer self-checking bench, reset test, flow slack and violations | 0 failures, 0 unknown, slack 0 or more, 0 violations | not built | | | seq_bench, seq_flow |

Over the 30 mismatch samples of dac_dc the offset at code 0 lies between 0.9 mV and 3.9 mV. The hold driver was changed for start-up margin after the last sign-off run (Cc 13 pF, zero resistor 520 kOhm, isolation resistor 1.3 kOhm, a higher output-stage current). The noise, margin, settling, droop, start-up and supply-current rows and the whole-circuit figure at tt come from `signoff sim` runs of each bench with the changed driver. The dac_dc rows, the offsets and the whole-circuit figures at slow and fast are still those of the sign-off run (`make test`) with the first driver, and have not been rerun. The droop figure grew with the change although the hold capacitor's own droop did not: the first driver's slow recovery after the switch opened hid part of it in the bench's reading at WE_A. The whole-circuit run takes about 17 CPU-minutes a corner, and the whole sign-off run about 32 minutes on 8 cores. The rows not built yet are listed in signoff/pending.

### 6.1 Project rows

The project adds two rows of its own to the specification's, both by the step_full bench: a full-scale code step on A, 0 to 511 and back, with the sequencer co-simulated and 30 nF of line beside the electrode model. The settling time runs from the code change until WE_A stays within 0.5 LSB, and includes the three clocks before the switch closes. The disturbance is the change of HOLD_A from just after the switch opens, at the end of the refresh that takes the new code, to just before the next refresh. The table below gives the worst of both step directions at each corner, from the schematic netlists.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Full-scale step, settling to 0.5 LSB | at most 1000 us | 255.7 | 285.9 | 241.4 | step_full |
| Full-scale step, held-level disturbance | at most 0.25 LSB | 0.049 | 0.044 | 0.110 | step_full |

The startup bench prints the same disturbance for each channel after its first refresh. With 30 nF of line it is at most 0.028 LSB at tt, 0.049 LSB at slow and 0.037 LSB at fast.

## 7. Curves

The whole circuit at the typical corner, with A ramping one code a frame from 100 to 150 and back and B 300 codes above it, each output into 1 kOhm and 2 nF:

![Whole-circuit run](img/system_tt.png)

![Tracking error per frame](img/tracking_tt.png)

Endpoint INL at both hold outputs at the typical corner, without mismatch:

![INL](img/inl_tt.png)

The drawn ladder, with wells, diffusion, poly, resistor marks and the five metals shown (made by `make layout-plot`):

![Ladder layout](img/ladder_layout.png)

## 8. Verification status

The sign-off command `signoff run` judges every row of the specification at the typical, slow and fast corners (ss, 3.0 V, -20 C and ff, 3.6 V, 85 C, with the passives at their matching corners), with ten fixed-seed mismatch samples for INL and DNL. Rows and parts not met or not built yet are listed in signoff/pending, which CI prints. At the time of writing these are the real-number model, the sequencer's self-checking bench and its OpenROAD flow, and three planted faults. The drawn ladder passes its own configuration's sign-off: DRC, LVS, extraction with resistance, ladder_inl at every corner on the extracted netlist, and the planted fault layout_dummy (a dummy unit drawn into the MSB leg), which LVS catches. The main configuration still simulates the ladder's schematic until it is given the layout.
