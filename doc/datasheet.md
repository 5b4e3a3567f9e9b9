# Newsweep waveform DAC datasheet

## 1. Description

Newsweep is the voltammetry waveform source of an implantable biosensor readout on IHP SG13G2. A 9-bit voltage-mode R-2R DAC is buffered by a low-noise main driver and shared by two sample-and-hold channels, each of which drives a working-electrode line. A sequencer in sg13g2_stdcell builds the cyclic-voltammetry triangle by direct digital synthesis (by default 0.4 V to 1.4 V at 20 mV/s) and refreshes both channels every frame, so channel B can sit at a fixed level or follow A with an offset.

The analog path uses sg13_hv devices on VDDA = 3.0 V to 3.6 V. The output must reach 1.4 V from a PMOS input pair and an NMOS common-source output stage with headroom at 3.0 V and -20 C, which a 1.2 V core cannot give. The sequencer runs on VDDD = 1.08 V to 1.32 V, and level shifters lift every code bit and sample strobe to VDDA. The references VREFL = 0.4 V and VREFH = 1.4 V and the clock come from outside, so 1 LSB is 1.953 mV.

The figures in section 6 come from ngspice runs on the kit's models, by the benches in bench/, named with each figure: the drawn ladder as its compact wired netlist, extracted from the layout, and the other blocks as schematic netlists with junction areas and estimated wire loads. The block figures in section 5 come from block-level runs made while sizing, except where a bench is named. Noise figures are estimates from .noise. The model figures come from the real-number model (section 6.5), whose parameters the model bench measures on the blocks at each corner.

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
| wr_en, wr_addr, wr_data | input | 1, 4, 21 | register write port |
| code | output | 9 | DAC code |
| smp_a, smp_b | output | 1 | sample strobes |

## 4. Operation

### 4.1 Frame

A frame is 16 clocks (488 us at 32.768 kHz) made of two slots of 8 clocks. In each slot the code changes at clock 0, the slot's switch closes at clock 3 and opens at clock 7, so the code has been steady for 3 clocks when a switch closes and stays steady for a clock after it opens. The two switches are never closed together. Both channels are refreshed in every frame whatever their profiles, and bit 6 of MODE only sets which comes first.

### 4.2 Registers

Every register is written through the write port (wr_en, wr_addr[3:0], wr_data[20:0]) at any time and reaches the sequencer through a shadow copy that loads on the last clock of the frame, when both switches are open. A write sampled by any clock edge of a frame, the edge into the last clock included, therefore takes effect at the next frame. Addresses 10 to 15 are ignored. The registers and their reset values are listed below.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0 | SLOPE_A | 21 | 5243 | A's step a frame, in units of 2^-20 LSB (5243 gives 20.002 mV/s; 2^20 is one code a frame) |
| 1 | LOW_A | 9 | 0 | A's lower limit |
| 2 | HIGH_A | 9 | 511 | A's upper limit |
| 3 | MODE | 7 | 0011000b | bits 2 to 0: A's profile; bits 5 to 3: B's profile; bit 6: B refreshed first |
| 4 | LEVEL_A | 9 | 256 | A's fixed level |
| 5 | LEVEL_B | 9 | 256 | B's fixed level |
| 6 | OFFSET_B | 10 | 0 | signed offset of B from A |
| 7 | SLOPE_B | 21 | 5243 | B's step a frame |
| 8 | LOW_B | 9 | 0 | B's lower limit |
| 9 | HIGH_B | 9 | 511 | B's upper limit |

At reset A runs its triangle between 0 and 511 at 20 mV/s and B sits at its fixed level, as in the first release. The reset values are module parameters for integration.

### 4.3 Profiles

Each channel runs its own profile, chosen by its three bits of MODE, with its own slope and limits, so that B can run the temperature channel's sawtooth while A runs its triangle (Configurable control and readout IC for a multi-target biosensor, Section II). Each channel has a phase accumulator of 9 integer bits, 20 fraction bits and a guard bit, stepped once a frame. The profiles are listed below.

| Code | Profile | Output |
|---|---|---|
| 0 | triangle | from LOW up to HIGH and back at SLOPE, turning round inside the limits |
| 1 | sawtooth | from LOW up at SLOPE; when the next step would pass HIGH, the next frame is at LOW again (the step back) |
| 2 | single ramp | from LOW up at SLOPE to HIGH, then HIGH until the profile is written again (conditioning) |
| 3 | fixed level | LEVEL_A or LEVEL_B |
| 4 | A plus offset (B only) | A's accumulator plus OFFSET_B, saturating at 0 and 511 |
| 5 to 7 | reserved | the fixed level (A with 4 also) |

The next value is compared with the limits before it is taken, so no profile wraps. A channel restarts at its LOW, rising, in the frame after its own profile field changes; writing the same profile again does nothing, so a single ramp is run again by writing another profile for one frame and then the ramp. Limits written under a running profile take effect at the next frame: a value below the new LOW goes to LOW; one above the new HIGH goes to HIGH (the triangle then falls, the single ramp holds) or, for the sawtooth, to LOW. Raising HIGH above a held single ramp lets it climb again at its slope. With LOW above HIGH, or a slope of 0 in the sawtooth, the channel rests at LOW. Under a fixed level or A plus offset, the channel's own accumulator keeps running its triangle unseen, so that A at its fixed level with B at A plus offset gives B a triangle. The accumulators take their first step in the first frame after the reset is released, so a triangle starts from LOW plus one SLOPE.

The sawtooth's period is floor((HIGH - LOW) x 2^20 / SLOPE) + 1 frames of 1/2048 s, for a SLOPE of at least 1 and LOW at most HIGH; frame k after a step back holds LOW + floor(k x SLOPE / 2^20), and the code reaches HIGH only where a step lands on it. With the default slope of 5243 between codes 0 and 511 that is 102,198 frames, 49.9 s; between 508 and 511 at one code a frame (SLOPE 2^20) it is 4 frames.

The step back is a code step like any other, so WE follows it as it follows a full-scale step. An RTD converter that reads the sawtooth must blank its comparators from the step back until WE is within 0.5 LSB of LOW: for a full-scale step back, 511 to 0, with 30 nF of line that takes 250.3 us at tt, 278.4 us at slow and 222.8 us at fast (sawtooth bench, sign-off run, the sequencer co-simulated; time from the code change), within the 1000 us that the project's row allows and close to the full-scale step of step_full. A step back over fewer codes settles sooner. The other channel is disturbed by at most 0.069 LSB (fast) over its two hold intervals after the step back, a figure that is the same in a frame without a step back.

### 4.4 Power-up and reset

The analog part has no power-on detector, and nothing yet defines the level shifters while VDDD is missing: with VDDA up and VDDD at 0 V both outputs of every shifter sit low, so both hold switches and every ladder PMOS switch conduct and the electrodes follow DAC_OUT (review finding R21, open). VDDD must therefore be up before VDDA, or both must rise together, and VDDD must not fall while VDDA is up. rst_n must be held low until VDDD has reached 1.08 V and for at least two clock periods, and both switches stay open while it is low. rst_n clears the sequencer's registers at once, and its release is synchronised inside the sequencer by one flop on the falling edge of clk, which has half a period (15 us) to resolve (review findings R30 and R35), so the host's rst_n need not be synchronous to clk. The registers leave reset at the falling edge after the release and take their first step at the rising edge after that: a release between a rising and a falling edge starts the sequencer as the first release did, and one between a falling and a rising edge one clock later. The bias starts by itself. In the bias_start bench (the bias block with its three drivers as loads, sign-off run at tt, slow and fast) its three output currents are within 10 % of their final values 3.1 us to 4.2 us after a 10 us VDDA ramp begins, 55 us to 72 us into a 200 us ramp and 2.8 ms to 3.6 ms into a 10 ms ramp. That is at least 57 us before rst_n may be released in every case.

### 4.5 References

VREFH and VREFL carry the ladder current, which depends on the code. It is zero at code 0 and reaches 54.0 uA at tt, 49.6 uA at slow and 59.2 uA at fast (ref_current bench, sign-off run, all 512 codes). The references must come from sources of at most 1 Ohm at DC, and the benches feed them through 1 Ohm.

A code change also draws a short spike from the references, because the switch gates swing between VSS and VDDA in a few nanoseconds and their channel and overlap capacitance couples that edge into the rails. At the change from code 255 to 256 and back, where every bit switches, the peak is 3.7 mA at tt, 2.5 mA at slow and 4.7 mA at fast into VREFH (2.4 mA, 1.9 mA and 2.7 mA out of VREFL, ref_current), and each change across the MSB and back passes charge from VREFH to VREFL. The spike ends within a few tens of nanoseconds, long before a hold switch closes three clocks later. The switch pairs share one gate and are not driven with non-overlapping edges: with the references 1 V apart, less than the sum of the two thresholds, both devices of the MSB pair conduct together at most 3.2 uA at any corner (a DC sweep of the shared gate, worst at ff and 85 C), so there is no crowbar current to remove. A source that other circuits share should be decoupled at the ladder.

## 5. Blocks

### 5.1 Bias (nw_bias)

A beta multiplier with an 88 kOhm rppd resistor sinks 1 uA at each of three outputs, one for each driver. Its current follows the resistor corner and temperature, from 0.79 uA (slow) to 1.31 uA (fast). A start-up chain of long PMOS diodes kicks the core and is held off by a mirror of the running core; it draws 26 nA to 86 nA once the core runs. The whole block draws 5.0 uA at tt, outputs included.

### 5.2 Level shifter (nw_lshift)

A cross-coupled hv PMOS latch with hv NMOS pull-downs driven from VDDD, followed by output inverters on VDDA. It draws leakage only, flips down to VDDD = 0.85 V at ss and -20 C, and has delays of 2 ns to 8 ns into 1 pF at the corners.

### 5.3 Ladder (nw_ladder)

28 rppd units of 20 kOhm (3.5 um by 270 um, 945 um^2, unit mismatch sigma about 0.05 %), with two dummy units at each end. Each leg is switched by an NMOS to VREFL and a PMOS to VREFH whose n-well is tied to VREFH, so the PMOS switch has no body effect. From the MSB down to bit 4 the switch resistance doubles at each bit, which keeps the weights binary whatever the switch resistance is. Bits 3 to 0 and the terminating leg keep the bit-4 switch, and the four series units between them are lengthened by half a switch resistance. The MSB switch is 95 Ohm to 106 Ohm with its NMOS and PMOS within 8.2 Ohm at every corner.

The ladder is drawn by layout/nw_ladder.py, shown in section 7. The 32 units stand in one row. Each leg's two units sit at mirrored places about the row's centre, so that a linear gradient cancels in every leg, and the eight series units fill the middle with the four long ones placed symmetrically. Two dummies at each end have both terminals on the substrate ring (VSS). The switch pairs of bits 8, 6, 4, 2, 0 and the terminator lie in a bank above the row and those of bits 7, 5, 3 and 1 in a bank below it, each over the unit that it switches, with every PMOS n-well on VREFH. The reference rails are metal4 under metal5, 7 um (VREFL) and 14 um (VREFH) wide along each bank and 16 um wide up the sides. The cell is 206.5 um by 408.4 um, 84,338 um^2 (the sign-off figure nw_ladder.area_um2).

The layout script also builds a wire budget from the drawn shapes at the kit's typical sheet, cut and contact values: each net's metal, every via cut counted as drawn (via4 included), each unit's contact bar and each switch finger's diffusion contacts (17 Ohm a contact, as Magic charges them), reduced to one resistor between each pair of the net's ends (build/layout/nw_ladder_wires.txt). A unit test compares every one of its 165 stretches with the two-point resistance solved on Magic's netlist with resistance, and all lie within 0.1 Ohm (limit 0.5 Ohm). Magic takes diffusion as a conductor, so the n-tap under the VREFH bus joins that bus through its contacts; the budget does the same, to follow Magic, although the n-tap's own path is some 10 kOhm and carries nothing in silicon.

Every port of the ladder has a pin shape under its label (review finding R32). VREFL enters on a metal4 pin at the top end of the left side rail and VREFH on a metal4 pin at the top end of the right side rail, both beside the top switch bank. From those pins the wire to each switch's sources is 0.93 Ohm (bit 8) to 4.07 Ohm (bit 1) for VREFL and 0.40 Ohm (bit 8) to 2.80 Ohm (bit 3) for VREFH (wire budget). A reference fed at the bottom end of its side rail instead adds about 1 Ohm (1.01 Ohm VREFL, 1.09 Ohm VREFH) to each switch of the top bank (bits 8, 6, 4, 2, 0 and the terminator) and takes as much from each of the bottom bank (bits 7, 5, 3, 1), which moves the INL due to wires from 0.011 LSB to about 0.025 LSB. That last figure is an estimate from a linear DC model of the ladder with fixed switch resistances, not an ngspice run; on Magic's netlist that model agrees with ladder_dc within 1 %.

The table below gives the ladder's endpoint INL and DNL from ladder_dc in LSB, on the schematic and on the netlist that Magic extracts from the layout with wire resistance and capacitance (2,077 wire resistors, 1,245 capacitors, 142 transistor fingers and 32 units on 587 nodes). The extracted figures are those of the ladder configuration's sign-off run, the schematic ones of `signoff sim --schematic` at each corner.

| Netlist | INL tt | DNL tt | INL slow | DNL slow | INL fast | DNL fast |
|---|---|---|---|---|---|---|
| schematic | 0.027 | 0.008 | 0.048 | 0.046 | 0.096 | 0.058 |
| extracted | 0.038 | 0.011 | 0.049 | 0.047 | 0.102 | 0.058 |

Magic's netlist makes every Newton iteration of the whole-circuit benches about fifteen times slower than the schematic. Those benches therefore take a compact wired netlist of the ladder, built by `make compact` (layout/ladder_compact.py): the schematic's devices, one resistor for each stretch of the wire budget above and Magic's capacitance summed net by net; the mapping stops on any wired net that Magic leaves unnamed, and every track carries a label so that Magic names it. ladder_dc runs the compact, Magic's netlist and a renamed copy of the schematic in one run. Because the wires move the INL by only about 0.011 LSB, the row compact_inl judges the compact's INL error against Magic's as a share of Magic's own difference from the schematic, at most 0.3 (review finding R26), and the row compact_err keeps the earlier bound of 0.025 LSB on the error itself. A compact without wires scores about 1.0 and fails (the planted fault compact_no_wires).

The switch resistance matters most at low VDDA and high temperature, where the NMOS switches have the least gate drive. At ff and at ss with VDDA = 3.0 V and 85 C the ladder's INL is 0.28 LSB and 0.26 LSB, against 0.10 LSB at the fast corner (make crossings, section 6.4).

### 5.4 Main driver (nw_main_drv)

A two-stage Miller amplifier used as a unity-gain follower: a PMOS input pair of 800 um^2 per device degenerated by 250 kOhm, an NMOS mirror load degenerated by 500 kOhm, an NMOS common-source second stage with a PMOS current-source load, a 1 kOhm isolation resistor at the output, and a 5 pF Cc that returns from the output beyond the isolation resistor through a 190 kOhm zero resistor. Its bias line is filtered by 1 MOhm and 5 pF, which keeps the bias core's wideband noise out of its tail and second-stage load (section 6.3). It draws about 10 uA.

### 5.5 Hold channel (nw_hold)

A 500 kOhm rppd ahead of the switch (thirteen straight units of 74 um in series, 496 kOhm at tt), which with the hold capacitor puts a pole near 16 kHz (10 us at tt, about twelve time constants in the 122 us track window) and limits what each sample folds into the band (section 6.3). A transmission gate with a half-size dummy switch on the hold side, driven by the opposite phase, and a 20 pF cap_cmim hold capacitor of eight units. The PMOS of the switch is 0.6 um wide, because gate-induced drain leakage of the PMOS in hold is the largest leakage at 85 C.

The channel is drawn by layout/nw_hold.py (section 7) in 327.1 um by 190.0 um, 62,149 um^2 (nw_hold.area_um2 of the hold configuration). The switch and its half-size dummy stand side by side with the same orientation inside a substrate ring, NMOS below and PMOS above, joined by one short metal1 strap on HOLD; the diffusion on HOLD is the least that holds a contact row. S and SB leave to the left, HOLD to the right between two VSS guard lines. The 20 pF are eight 2.5 pF cap_cmim units in the middle of a six-by-four array whose sixteen outer units are dummies with both plates on VSS; HOLD is every live unit's top plate. Each of the six ports has a pin shape under its label. The extracted HOLD carries 124 fF of wiring to VSS and couples 0.08 fF to S and 0.07 fF to SB.

The table below gives the droop of the channel alone over a 1 ms hold at 85 C, its input moved to the far end of the range after the switch opens and the hold driver's input as its load (bench hold_droop of the hold configuration, in LSB), on Magic's netlist in the sign-off run of the hold configuration and on the schematic (`signoff sim --schematic`, run while the block was drawn).

| Level | Netlist | tt | slow | fast |
|---|---|---|---|---|
| 0.4 V | extracted | 0.0091 | 0.0054 | 0.0377 |
| 0.4 V | schematic | 0.0130 | 0.0056 | 0.1024 |
| 1.4 V | extracted | 0.0046 | 0.0031 | 0.0092 |
| 1.4 V | schematic | 0.0072 | 0.0046 | 0.0179 |

The extracted figure at fast is the lower one because Magic gives the dummy NMOS, whose two diffusions are both on HOLD, a junction of 3.4 um^2 and 32.9 um of perimeter on its other terminal (about the area of HOLD's metal1, against 0.68 um^2 of drawn diffusion), whose leakage pulls down against the PMOS's GIDL; the schematic's figure is the one to design against.

### 5.6 Hold driver (nw_hold_drv)

The same two-stage Miller topology as the main driver, sized for 500 pF to 30 nF of line and the electrode model: an input pair degenerated by 1 MOhm per side (gm1 about 0.6 uS), a class-AB output stage whose NMOS common-source device has a PMOS partner set by two translinear loops with an output current limit, a 1.3 kOhm isolation resistor, and a 13 pF Cc returning from the output beyond it through a 520 kOhm zero resistor. The loop's unity-gain frequency is 7.7 kHz to 8.7 kHz at tt. It draws about 47 uA at tt. The zero resistor is an addition to the plain Cc return: at 62 to 67 degrees of margin a 16-LSB step overshot by about 5 %, past the settling band. A 1/100 sense copy of each output device carries a share of the output current against a 1 uA reference taken from the driver's bias, and the excess pulls the output device's gate back, so the limit follows the bias current. It holds the output current of a full-scale step near 1 mA, which keeps the output slewing at about 31 mV/us into 32 nF, slow enough that the first stage does not wind up through Cc; a clamp (XAW) holds stage1 at the end of a fall. Without the limit a full-scale step turned back by a fifth of the step before settling. The isolation resistor is rated 2.4 mA (SG13G2 Process Specification, section 2.8, Rppd maximum current density, 1.2 mA per um of width), above the limit. The unity-gain frequency sets the start-up time, because the driver settles its first full-scale step almost linearly, and it sets how far the driver is from its final level when the hold switch opens, which moves the held level through the input pair's gate capacitance.

The first stage is balanced: XM2's half of the tail and the class-AB pair's feed from XMS (1/12 of the tail, XMS1 to XMS4 at 5.22 um) add up to the 7/6 of the diode side's current that the 6:7 mirror takes, so the systematic offset without mismatch is 68 uV and 0.2 uV at 0.4 V and 1.4 V at tt, -7 uV and -104 uV at slow and 198 uV and 133 uV at fast (the model bench's block runs on the schematic; before the balance it was 2.2 mV to 3.2 mV). One percent of XMS's current moves the offset by about 0.57 mV.

The driver is drawn by layout/nw_hold_drv.py (section 7) in 655 um by 414 um, 271,350 um^2 (nw_hold_drv.area_um2 of the hold_drv configuration). Its devices stand in rows with a routing channel below and above each; terminals drop on metal2 to metal3 tracks, which join metal4 trunks between two stacks of rows. The input pair is drawn ABBA, each device in two halves, with dummies at both ends, and its degeneration resistors (ten 195 um units each) ABBA between dummies; the mirror load and its degeneration resistors alternate 4-3-4 with dummies. The translinear devices and the floating pair stand side by side. The isolation resistor, the zero resistor (ten 100 um units) and Cc, drawn as two 6.5 pF cap_cmim because the kit allows 5,625 um^2 a device, sit beside the output rows, and Cc's top plate is reached from the OUT trunk beyond the isolation resistor. Nets that carry the output current have 2 um drops and straps and 3 um tracks and trunks, for the 1.6 mA that the limit allows. Substrate and well ties run below and above every group. Each port has a pin shape under its label.

### 5.7 Sequencer (nw_seq)

The sequencer is synthesised, placed and routed by the kit's stock OpenROAD flow (flow/run.sh) in sg13g2_stdcell, timed at the slow and fast library corners in one run with a 5 % derate on cell and wire delays and the 32.768 kHz bench clock. The write port is constrained as coming from a host register on the rising edge with half a period to spare, and with a hold requirement of 1 ns: the host may change an input up to 1 ns before the edge (a minimum input delay of -1 ns, review finding R30). rst_n is asynchronous, released inside the sequencer by the falling-edge flop of section 4.4, and its paths are bounded to 1 us. The code and strobe outputs must settle within 1 us of the edge, so that the level shifters and the ladder have settled long before a switch closes three clocks later. The second channel's accumulator, slope and limits took the sequencer from 1,904 cells and 64,551 um^2 in the first release to the figures below. The table below gives the result of the seq_flow bench in the sign-off run.

| Figure | Value |
|---|---|
| Cells, fillers aside | 3,486, of them 304 flip-flops |
| Routed core area | 109,392 um^2 |
| Worst setup slack, slow and fast corners | 997.2 ns |
| Worst hold slack, slow and fast corners | 0.092 ns (fast corner, output code[1]) |
| Routing and antenna violations | 0 |

## 6. Electrical characteristics

The table below gives each row of the specification with its limit. Typ is the worst figure of the row's conditions at the typical corner (tt, 3.3 V, 27 C). Min and Max are the least and the greatest of the worst figures at the typical, slow (ss, 3.0 V, -20 C, passives wcs) and fast (ff, 3.6 V, 85 C, passives bcs) corners. The figures come from the sign-off run (`make test` on a clean clone), in which the transistor benches take the drawn blocks extracted: the ladder's compact wired netlist (section 5.3), and Magic's capacitance extraction of the hold channels and hold drivers with each resistor body's floating net on VSS (`make pex`, layout/body_caps.py) and, in the hold driver, each transistor's fingers joined into one device with their summed width, areas and perimeters (layout/fold_fingers.py). With mismatch, each joined device takes one draw of the kit's statistical model for its total size, as a multi-finger device of the schematic does, in place of one draw a finger; the offsets of section 6.2 are such draws. The bias, the level shifters and the main driver are schematic netlists with junction areas and estimated wire loads. The supply current is specified at the typical corner only, and noise figures are estimates from .noise. The sequencer's rows have one figure each, because its bench runs on the RTL and the model and its flow times its own library corners.

| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Bench |
|---|---|---|---|---|---|---|---|
| Endpoint DNL | all codes, both outputs, worst of 10 mismatch samples | 0.165 | 0.165 | 0.165 | LSB | at most 0.5 | dac_dc |
| Endpoint INL | all codes, both outputs, worst of 10 mismatch samples | 0.114 | 0.125 | 0.181 | LSB | at most 1 | dac_dc |
| Output noise, 0.1 Hz to 10 Hz | WE_A in track mode, worst of codes 0, 256, 511 | 5.22 | 5.56 | 6.02 | uV rms | at most 15 (stretch 8) | noise |
| Hold driver phase margin | 500 pF to 30 nF of line, at 0.4 V and 1.4 V, extracted driver | 61.8 | 66.7 | 71.4 | deg | at least 45 | hold_pm |
| Main driver phase margin | 0, 1 and 2 holds on, at 0.4 V and 1.4 V | 84.3 | 86.7 | 88.7 | deg | at least 45 | main_pm |
| Settling of a 16-LSB step to 0.5 LSB | WE_A into 30 nF, both signs, from code 256 | 82.7 | 86.8 | 94.5 | us | at most 200 | settle |
| Droop over a 1 ms hold | 85 C, at 0.4 V and 1.4 V | 0.0019 | 0.0019 | 0.028 | LSB | at most 0.25 | droop |
| Start-up to 0.5 LSB | ramps of 10 us and 200 us, line of 1 pF and 30 nF | 677 | 713 | 783 | us | at most 1000 | startup |
| Supply current, VDDA and VDDD | sequencer running, typical corner | | 108.0 | | uA | at most 150 | current |
| Tracking error | whole circuit, A 50 codes up and 50 down, both outputs | 0.016 | 0.016 | 0.033 | LSB | at most 1 | system |
| Model INL against the transistors | all codes, both outputs, no mismatch | 0.00024 | 0.00024 | 0.0018 | LSB | at most 0.25 | model |
| Failed checks of the sequencer bench | RTL with the model | | 0 | | | 0 | seq_bench |
| Unknown output bits after reset | RTL in Icarus | | 0 | | | 0 | seq_bench |
| Setup slack | slow and fast library corners, 5 % derate | | 997.2 | | ns | at least 0 | seq_flow |
| Hold slack | slow and fast library corners, 5 % derate | | 0.092 | | ns | at least 0 | seq_flow |
| Routing and antenna violations | routed sequencer | | 0 | | | 0 | seq_flow |

Each hold driver draws about 47 uA, and the supply current is almost all VDDA. The droop figure is read at WE_A, so it includes the hold driver's recovery after the switch opens as well as the hold capacitor's own droop. Every row is met, with all 30 mismatch samples of dac_dc. (Sample 1 at tt had stopped with a time step too small on Magic's netlist of the hold driver with a device a finger; with the fingers joined it runs, the note "Whole-circuit benches still slow on the extracted hold driver: its fingers".) signoff/pending lists the logic-supply detector, not in this release (section 4.4).

### 6.1 Project rows

The project adds rows of its own to the specification's. The move back is the largest move of WE, after it first reaches 90 % of a full-scale step, back towards where it started, in percent of the step (review finding R33); the noise and short-circuit rows are described in sections 6.3 and 6.7. A full-scale code step on A, 0 to 511 and back, runs with the sequencer co-simulated and 30 nF of line beside the electrode model (step_full). Its settling time runs from the code change until WE_A stays within 0.5 LSB and includes the three clocks before the switch closes. Its disturbance is the change of HOLD_A from just after the switch opens, at the end of the refresh that takes the new code, to just before the next refresh. The bias row holds the bias currents within 10 % of their final values before rst_n may be released (section 4.4), and the reference row bounds the static reference current that section 4.5 states. The triangle row holds the mean ramp current of the 100 s default triangle (section 6.6) to 0.6 nA within 1 %, so that the sequencer's slope is checked over a whole record with both turn-rounds. The table below gives the worst figure at each corner from the sign-off run.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Full-scale step, settling to 0.5 LSB | at most 1000 us | 249.7 | 282.4 | 221.6 | step_full |
| Full-scale step, held-level disturbance | at most 0.25 LSB | 0.039 | 0.039 | 0.022 | step_full |
| Full-scale step, largest move back after 90 % of the step, 500 pF and 30 nF | at most 5 % | 2.53 | 1.56 | 3.64 | step_full |
| First refresh after the supply ramp, largest move back after 90 % of the step | at most 5 % | 0.128 | 0.078 | 0.358 | startup |
| B's sawtooth, full-scale retrace 511 to 0, settling to 0.5 LSB, 30 nF on B (section 4.3) | at most 1000 us | 250.3 | 278.4 | 222.8 | sawtooth |
| B's sawtooth retrace, change of HOLD_A or WE_A between A's refreshes, A ramping one code a frame (section 4.3) | at most 0.25 LSB | 0.045 | 0.015 | 0.069 | sawtooth |
| Noise in sampled operation, codes 0, 256, 511 (section 6.3) | at most 15 uV (stretch 8) | 6.28 | 5.81 | 6.90 | noise |
| Current into WE_A shorted to VSS or VDDA through 100 Ohm (section 6.7) | at most 1.6 mA | 1.15 | 0.98 | 1.41 | we_short |
| Recovery to 0.5 LSB after a 1 ms short, released 81 us after A's switch opens | at most 1000 us | 336 | 337 | 332 | we_short |
| Change of hold A's pedestal with code, 32 codes each sampled by a strobe through a kit buffer and the level shifter (R25) | at most 0.1 LSB | 0.069 | 0.060 | 0.081 | pedestal |
| Bias within 10 %, margin to the release of rst_n, ramps of 10 us, 200 us and 10 ms | at least 0 us | 57.9 | 56.8 | 57.6 | bias_start |
| Static current into VREFH, all codes | at most 65 uA | 54.0 | 49.6 | 59.2 | ref_current |
| Compact ladder netlist, its INL error against Magic's as a share of Magic's difference from the schematic (section 5.3) | at most 0.3 | 0.106 | 0.106 | 0.106 | ladder_dc (ladder configuration) |
| Compact ladder netlist against Magic's, INL difference at the worst code | at most 0.025 LSB | 0.0012 | 0.0011 | 0.0013 | ladder_dc (ladder configuration) |
| Hold driver alone, offset without mismatch, at 0.4 V and 1.4 V, extracted | at most 500 uV | 68 | 104 | 197 | hold_offset (hold_drv configuration) |
| Ramp current of the 100 s default triangle through the model, from WE_A's legs (section 6.6) | 0.594 nA to 0.606 nA | 0.5999 | 0.5999 | 0.5999 | triangle |
| Model's worst INL difference from the transistors over an ideal DAC's (section 6.5) | at most 0.2 | 0.0060 | 0.0095 | 0.018 | model |
| Model's settling time against the transistors', 16-LSB and full-scale steps up and down (section 6.5) | at most 20 % | 7.6 | 3.1 | 13.8 | model_time |

The startup bench prints the same disturbance for each channel after its first refresh.

### 6.2 Offset

The offset is untrimmed. The table below gives each output's offset at code 0 over the ten mismatch samples of dac_dc at each corner, from the sign-off run. Without mismatch the hold driver alone is 68 uV and 0.2 uV off its input at 0.4 V and 1.4 V at tt, and at most 197 uV at fast (hold_offset on the extracted driver); before its first stage was balanced the outputs sat 2.2 mV to 3.2 mV high at every corner (section 5.6). Over ten mismatch samples at tt the extracted driver alone lies within 0.79 mV (hold_offset, printed row).

| Output | tt | slow | fast |
|---|---|---|---|
| WE_A | -0.37 mV to 1.62 mV | -0.53 mV to 1.33 mV | -0.11 mV to 2.07 mV |
| WE_B | -0.46 mV to 1.51 mV | -0.54 mV to 1.34 mV | -0.39 mV to 1.78 mV |

### 6.3 Noise in sampled operation

The noise row is taken in track mode, with both hold switches closed. In operation each 20 pF hold capacitor takes a sample of the main driver's output once a frame, at 2048 Hz, so whatever HOLD carries above the 1024 Hz Nyquist frequency folds into the band. Two filters limit what it can fold: the 500 kOhm rppd ahead of each hold switch (section 5.5) and the filter on the main driver's bias line (section 5.4).

The noise bench estimates sampled operation with A's switch closed and B's open, as in operation, by two more .noise runs. The first takes the band, 0.1 Hz to 10 Hz, at WE_A. The second takes HOLD_A from 1024 Hz to 1 GHz, which includes the kT/C noise that the input resistor leaves on the hold capacitor (14 uV rms at 27 C). That wideband noise is spread evenly over 0 Hz to 1024 Hz, and its share in 0.1 Hz to 10 Hz is added in power to the band at WE_A. The row vn_sampled holds the result to at most 15 uV at every corner, and a stretch row prints it against 8 uV. The model bench derives the same figure from its fitted noise parameters, 0.1 % to 1.5 % below the noise bench at every code. These are estimates, because ngspice has no periodic noise analysis. With B's switch open the bench holds HOLD_B at the code's level through a noiseless 1 GOhm, standing for the refresh, and judges the open switch against an operating point taken with the same 1 TOhm shunts on every node (the shunts alone move WE_A by about 100 uV on the drawn driver). The table below gives the worst of codes 0, 256 and 511 from the noise bench of the final configuration at each corner (`signoff sim` on main at a8d388d, the same netlists as the sign-off run).

| Figure | tt | slow | fast |
|---|---|---|---|
| Track mode, 0.1 Hz to 10 Hz (row noise) | 5.56 uV | 5.22 uV | 6.02 uV |
| Noise at HOLD_A above 1024 Hz, B open | 29.7 uV | 26.0 uV | 34.3 uV |
| Its folded share in 0.1 Hz to 10 Hz | 2.92 uV | 2.56 uV | 3.37 uV |
| Estimate in sampled operation (row vn_sampled) | 6.28 uV | 5.81 uV | 6.90 uV |
| Model's estimate from its fitted parameters (bench model) | 6.19 uV | 5.72 uV | 6.80 uV |

With the filters in, the input resistor's kT/C is the largest single part of the wideband noise at HOLD_A (13.6 of 29.7 uV at tt, code 256). The main driver's resistors and input pair make most of the rest, and no bias-core device contributes more than 2.1 uV. Before the filters the estimate was 13.1 uV at fast, with 119 uV above 1 kHz at HOLD_A.

### 6.4 Crossed corners

The shortest bench of each block was run at five crossings of process, supply, temperature and passives by `make crossings` (corners/crossings.toml, outside CI), with the compact ladder netlist and the other blocks' schematics; dac_dc with its ten mismatch samples and step_full ran at the two hot low-supply crossings. The run is recorded in doc/runs/crossings.md and ended SIGNOFF PASS: every row was met. The table below gives the worst figure of each row at each crossing.

| Row | Limit | ss, 3.0 V, 85 C, wcs | ff, 3.0 V, 85 C, bcs | ff, 3.6 V, -20 C, bcs | ss, 3.0 V, -20 C, bcs | ff, 3.6 V, 85 C, wcs |
|---|---|---|---|---|---|---|
| Bias margin to the release of rst_n (us) | at least 0 | 57.2 | 57.0 | 58.2 | 57.3 | 58.3 |
| Ladder INL (LSB) | at most 1 | 0.257 | 0.284 | 0.137 | 0.050 | 0.071 |
| DNL and INL with 10 mismatch samples (LSB) | at most 0.5 and 1 | 0.154, 0.341 | 0.153, 0.364 | | | |
| Hold driver phase margin (deg) | at least 45 | 69.3 | 61.6 | 65.1 | 65.6 | 68.8 |
| Main driver phase margin (deg) | at least 45 | 88.1 | 84.2 | 84.7 | 85.1 | 87.9 |
| 16-LSB settling into 30 nF (us) | at most 200 | 93.4 | 82.8 | 69.1 | 72.0 | 90.1 |
| Droop at 85 C (LSB) | at most 0.25 | 0.004 | 0.031 | 0.095 | 0.004 | 0.069 |
| Noise in track mode (uV) | at most 15 | 6.40 | 6.04 | 4.89 | 5.31 | 5.88 |
| Start-up (us) | at most 1000 | 792 | 712 | 644 | 707 | 723 |
| Start-up, move back (%) | at most 5 | 0.056 | 0.192 | 0.218 | 0.806 | 0.099 |
| Full-scale step: settling (us), disturbance (LSB), move back (%) | 1000, 0.25, 5 | 285, 0.042, 2.15 | 221, 0.020, 3.41 | | | |
| Current into a short (mA) | at most 1.6 | 1.14 | 1.40 | 1.19 | 1.24 | 1.09 |
| Recovery after a short (us) | at most 1000 | 338 | 328 | 324 | 323 | 341 |

The INL with mismatch is largest at the hot low-supply crossings, where the NMOS switches have the least gate drive; it stays within the plan's switch share of 0.3 LSB plus mismatch (review findings R23 and R38).

### 6.5 Real-number model

The model (model/nw_dac_model.sv, real-number SystemVerilog run in Icarus) solves the ladder as drawn: Kirchhoff's current law at every node of the ladder, with each leg's two units in series with its NMOS or PMOS switch, the wires of each tap, each leg and both rails as the sign-off netlist's nw_ladder gives them (the compact wired netlist of the drawn ladder), and 1 Ohm of source resistance on each reference; each code's level is solved the first time the code comes. The main driver's offset is added to VDAC, each hold capacitor keeps that level from the moment its strobe falls, and the hold driver's offset is added at WE. An unknown or high-impedance code bit drives both outputs to NaN and raises an error. With +nw_time each driver has a step response of its own for rising and for falling steps: a two-pole response (natural frequency and damping) whose rate is limited by a slew rate and an output current. The model's Python, its parameter reader (model/model_params.py) and its benches (model/model_bench.py), lies beside it in model/.

The model benches measure the parameters on the blocks themselves at each corner: the resistance of each unit and each bit's NMOS and PMOS switch inside an nw_ladder instance of the sign-off netlist with all 512 codes stepped (so that an edit of the ladder reaches the model), each driver's output less input over 0.4 V to 1.4 V as a follower with its load (a cubic fit), each driver's 16-LSB steps up and down for the step response, and each driver's output noise density (a white floor and a flicker corner fitted to .noise, the main driver loaded as the top level loads it). Bench model sweeps all 512 codes on transistors without mismatch (the whole analog top, both outputs in track mode) and compares the endpoint INL of the model and of an unparameterised ideal DAC with it at every code: the ratio of the two worst differences is the project's row model_ideal_ratio (at most 0.2, review finding R27), so that a model no better than an ideal DAC fails. Bench model_time runs bench/settle.sp on the transistors and the model with its step responses, for 16-LSB and full-scale steps up and down with both switches closed and 30 nF of line, and compares the settling times to 0.5 LSB (row model_settle, at most 20 %, review finding R31); it also compares the model's sampled noise with the noise bench's (review finding R28). The table below gives the parameters and the agreement at each corner from the sign-off run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Unit resistance, 270 um and 280.8 um units | 20.01 kOhm, 20.81 kOhm | 21.85 kOhm, 22.72 kOhm | 18.21 kOhm, 18.94 kOhm |
| MSB switch, NMOS and PMOS | 99.1 Ohm, 96.9 Ohm | 95.5 Ohm, 98.6 Ohm | 106.0 Ohm, 97.7 Ohm |
| Main driver offset at 0.4 V and 1.4 V | 4.3 uV, 0.2 uV | 2.4 uV, -0.8 uV | 8.2 uV, 1.9 uV |
| Hold driver offset at 0.4 V and 1.4 V | 68 uV, 0.2 uV | -7 uV, -104 uV | 198 uV, 134 uV |
| Transistor INL, both outputs | 0.0405 LSB | 0.0409 LSB | 0.1000 LSB |
| Model INL, both outputs | 0.0405 LSB | 0.0410 LSB | 0.1009 LSB |
| Worst difference at one code, model (row model_inl) | 0.00024 LSB | 0.00039 LSB | 0.0018 LSB |
| Worst difference at one code, ideal DAC | 0.0405 LSB | 0.0409 LSB | 0.1000 LSB |
| Ratio of the two (row model_ideal_ratio) | 0.0060 | 0.0095 | 0.018 |
| Hold driver step up: natural frequency, damping, slew, current | 126 krad/s, 1.19, 18.5 V/ms, 393 uA | 214 krad/s, 2.43, 15.0 V/ms, 376 uA | 117 krad/s, 0.90, 22.8 V/ms, 359 uA |
| Hold driver step down: natural frequency, damping, slew, current | 67.5 krad/s, 0.67, 20.4 V/ms, 660 uA | 62.7 krad/s, 0.75, 16.5 V/ms, 322 uA | 74.7 krad/s, 0.60, 25.6 V/ms, 818 uA |
| Settling to 0.5 LSB, +16 and -16 LSB, transistors | 73.7 us, 86.8 us | 94.5 us, 73.8 us | 54.7 us, 82.7 us |
| The same, model | 74.6 us, 92.3 us | 97.2 us, 74.6 us | 54.3 us, 86.1 us |
| Settling, full scale up and down, transistors | 155.1 us, 161.0 us | 197.1 us, 191.7 us | 119.5 us, 135.0 us |
| The same, model | 150.3 us, 173.2 us | 190.9 us, 189.3 us | 117.4 us, 153.6 us |
| Largest difference of settling time (row model_settle) | 7.6 % | 3.1 % | 13.8 % |
| Sampled noise 0.1 Hz to 10 Hz at WE_A, noise bench and model | 6.24 uV, 6.19 uV | 5.77 uV, 5.73 uV | 6.87 uV, 6.80 uV |

The settling times of model_time differ from the settle row's (section 6) only in that its full-scale steps are its own; its 16-LSB steps are the settle bench's. The model has no hold pedestal or droop and no ladder noise; the DC comparison, in track mode, does not test them. The model's offsets are those of the drivers without mismatch, so it predicts the untrimmed offset of section 6.2 only at its nominal value. The 100 s profile runs of section 6.6 leave the step response off, since microsecond dynamics do not move their figures in 0.1 Hz to 10 Hz.

### 6.6 The profiles through the model

The triangle bench runs the sequencer (rtl/nw_seq.sv) into the model with the corner's parameters for 100 s, clock 32.768 kHz, three times: A at its reset values (the triangle from 0.4 V to 1.4 V and back at 20.002 mV/s), then A's profile written to the sawtooth and to the single ramp at the same slope and limits. B holds code 256. The drivers' noise enters as seeded sequences sized from the noise fit. The hold driver's noise is continuous at WE. The main driver's noise, with everything above the Nyquist frequency at HOLD (kT/C included), reaches an output only through the value that each sample keeps. The bench reports the current that WE_A drives into 30 nF of line. The ramp current of the row triangle_ramp is 30 nF times the mean slope of WE_A's legs, read from the waveform (review finding R29); the accumulator's ideal figure is printed beside it as a cross-check. The ideal triangle, the staircase (the model without noise less the ideal ramp) and the noise (the model with noise less the model without) are each given as rms in 0.1 Hz to 10 Hz. The noise figures are estimates. The table below gives the figures at each corner from the sign-off run.

| Figure | tt | slow | fast |
|---|---|---|---|
| Ramp current from WE_A's legs, 0.6 nA at 20 mV/s (row triangle_ramp) | 0.5999 nA | 0.5999 nA | 0.5999 nA |
| The same from the accumulator (cross-check) | 0.6000 nA | 0.6000 nA | 0.6000 nA |
| Ideal triangle, rms in the band | 142.7 pA | 142.7 pA | 142.7 pA |
| Staircase, rms in the band | 91.8 pA | 92.2 pA | 92.2 pA |
| Noise at WE_A, rms in the band: triangle | 4.81 pA | 4.39 pA | 5.36 pA |
| The same: sawtooth | 4.81 pA | 4.39 pA | 5.36 pA |
| The same: single ramp | 4.81 pA | 4.39 pA | 5.36 pA |
| Noise at WE_B (code 256), rms in the band | 5.09 pA | 4.65 pA | 5.65 pA |
| Noise voltage at WE_A, rms in the band, triangle | 6.04 uV | 5.59 uV | 6.65 uV |
| Sawtooth's step back, largest step of WE_A | 510.0 LSB | 509.9 LSB | 509.9 LSB |
| Charge of one code step, mean and largest | 58.6 pC, 59.2 pC | 58.6 pC, 61.3 pC | 58.6 pC, 59.9 pC |
| Code steps of A in the 100 s triangle | 1022 | 1022 | 1022 |

The noise that each profile injects is the same to within 0.01 pA, because the noise does not depend on the level; the profiles differ in their deterministic current, C times their slope, and in the sawtooth's step back, which moves about 30 nC into the line in each period and must be blanked (section 4.3). The code steps at 10.24 Hz, just above the band. Most of the staircase's share in the band comes from that step train changing sign at each turn-round, and the ideal triangle's own share comes from its turn-rounds. The noise voltage at WE_A in the band is an estimate for sampled operation, as is the noise bench's figure in section 6.3, and the two are made differently: 6.65 uV here against 6.90 uV from the noise bench at fast.

### 6.7 Output current and supply current

Each hold driver limits its output current (section 5.6). The we_short bench shorts WE_A to VSS or to VDDA through 100 Ohm for 1 ms at codes 0 and 511 and then releases it, with the hold switches strobed as the sequencer strobes them. The maximum output current is 1.6 mA. The table below gives the current out of WE_A from 10 us after the short begins until its release, and the time from the release until WE_A stays within 0.5 LSB of its level before the short (we_short, schematic netlists). At the release phase of the table's last row, A's next refresh comes about 285 us after the release; a release just after A's switch opens waits up to 81 us longer for it.

| Figure | tt | slow | fast |
|---|---|---|---|
| Current into a short to VSS, codes 0 and 511 | 1.03 mA, 1.15 mA | 0.85 mA, 0.98 mA | 1.31 mA, 1.41 mA |
| Current into a short to VDDA, codes 0 and 511 | 0.94 mA, 0.89 mA | 0.79 mA, 0.71 mA | 1.16 mA, 1.13 mA |
| Recovery to 0.5 LSB, released 81 us after A's switch opens | 331 us | 330 us | 331 us |

Over ten mismatch samples at fast (code 511, short to VSS) the current lies between 1.35 mA and 1.49 mA. In the first 10 us of a short the current may peak at 1.7 mA while the limit takes hold. During a short the input pair of the driver is driven hard and its gate charge moves the held level by up to 3.6 LSB (fast, code 511); the next refresh restores it, and the recovery time includes the wait for it.

The supply current of the whole IP, VDDA and VDDD with the sequencer running (bench current, schematic netlists), is 111.5 uA at tt and 144.2 uA at the fast corner, the worst case; each hold driver draws about 47 uA at tt.

## 7. Curves

The plots are drawn by `make plots` (scripts/plot_datasheet.py) from the runs of a sign-off run of configuration newsweep. The curves below are drawn from the sign-off run of 7604926 (`make plots PLOT_RUN=build/signoff/newsweep/spec` on that run's folder), in which the ladder was the compact netlist of the drawn ladder and the hold channels and hold drivers Magic's extraction of their layouts (`make pex`), the other blocks schematic. Each plot names its bench and run folder in its footer.

Endpoint INL and DNL at WE_A over all codes at the three corners, from the transistor sweep of bench model without mismatch, with the model's INL dotted beside each corner:

![INL and DNL](img/inl_dnl.png)

Output noise density at WE_A in track mode at codes 0, 256 and 511 (bench noise, tt, .noise from 0.1 Hz to 1 MHz):

![Noise density](img/noise_tt.png)

Hold driver phase margin against the line capacitance at both output levels and the three corners (bench hold_pm):

![Phase margin](img/hold_pm.png)

A 16-LSB step of both signs at WE_A into the electrode model and 30 nF of line (bench settle, tt):

![16-LSB step](img/settle_tt.png)

The model's step response beside the transistors' (bench model_time, tt): 16-LSB steps of both signs at WE_A, the transistors' from the settle bench and the model's dotted, and the full-scale step down, with both switches closed and 30 nF of line (section 6.5):

![Model step response](img/model_step_tt.png)

Start-up after a 200 us supply ramp, with A at code 0, B at code 511 and 30 nF of line on each output (bench startup, tt):

![Start-up](img/startup_tt.png)

B's sawtooth between codes 508 and 511 while A ramps one code a frame, then LOW_B written to 0 at the top, so that the next step back is full scale, with 30 nF of line on B (bench sawtooth, tt, the sequencer co-simulated; section 4.3):

![Sawtooth](img/sawtooth_tt.png)

A's three ramped profiles through the model at the reset slope and limits, 100 s each, without noise (bench triangle, tt; section 6.6). The triangle and the sawtooth on transistors are the whole-circuit run and the sawtooth bench above and below:

![Profiles through the model](img/profiles_tt.png)

The current that WE_A drives into 30 nF of line over the 100 s default triangle, as density in tenth-decade bins, with the band of 0.1 Hz to 10 Hz shaded (bench triangle, tt, model):

![Triangle current](img/triangle_tt.png)

The whole circuit (bench system, tt), with A ramping one code a frame from 100 to 150 and back and B 300 codes above it, each output into 1 kOhm and 2 nF, and its tracking error at the end of each frame:

![Whole-circuit run](img/system_tt.png)

![Tracking error per frame](img/tracking_tt.png)

The drawn ladder, with wells, diffusion, poly, resistor marks and the five metals shown (made by `make layout-plot`):

![Ladder layout](img/ladder_layout.png)

The drawn hold channel (layout/nw_hold.py): filter units at the left, the switch and its dummy in their substrate ring, and the 20 pF array with its ring of dummy units (made by `make layout-plot`):

![Hold channel layout](img/hold_layout.png)

The drawn hold driver (layout/nw_hold_drv.py), its two stacks of device rows beside the metal4 trunks (made by `make layout-plot`):

![Hold driver layout](img/hold_drv_layout.png)

## 8. Verification status

The sign-off command `signoff run` judges every row of the specification at the typical, slow and fast corners (ss, 3.0 V, -20 C and ff, 3.6 V, 85 C, with the passives at their matching corners), with ten fixed-seed mismatch samples for INL and DNL. Four configurations are run side by side. The ladder's signs off the drawn ladder: DRC, LVS, Magic's extraction with resistance, ladder_inl on it at every corner, the compact netlist's rows compact_inl and compact_err, and the planted faults layout_dummy (a dummy unit drawn into the MSB leg, caught by LVS) and compact_no_wires (the compact without its wires, caught by compact_inl). The hold configuration signs off the drawn hold channel: DRC, LVS, hold_droop on Magic's netlist, and the fault hold_dummy_full (the dummy drawn at full size, caught by LVS). The hold_drv configuration signs off the drawn hold driver: DRC, LVS, hold_pm and the offset without mismatch on Magic's netlist, and the fault cc_before_riso, which moves Cc to the amplifier side of Riso in the schematic and the layout script alike so that LVS matches and hold_pm catches it (36.3 degrees at fast, 30 nF, 0.4 V). The main configuration judges the transistor benches on the drawn blocks' netlists, the sawtooth bench, the model against the transistors and against an ideal DAC and its step response at every corner, the sequencer's self-checking bench and reset test (every profile on each channel, profile and limit writes at every phase of the frame, rst_n released at 22 points of the clock period), and its routed flow with the write port's hold requirement. It plants four faults: cc_before_riso again, on the netlist of `make pex-drv`, caught by hold_pm; leg_unit, the 2R leg of bit 6 written with one unit in the schematic and the layout, caught by model_inl; model_switch_index, each bit's NMOS switch resistance read into the next bit's place in the model's parameter reader, caught by model_ideal_ratio; and seq_order, the refresh-order bit decoded inverted, caught by seq_bench. signoff/pending, which CI prints, lists the logic-supply detector left out of this release. The README gives the run time of the last sign-off run.
