* ------------------------------------------------------------------------------
* nw_run.spice: whole circuit with the sequencer running
* ------------------------------------------------------------------------------

* Supplies are steady; rst_n is released 20 us in, between clock edges. The
* sequencer ramps A one code a frame from 100 to 150 and back, with B 300
* codes above it.

.include nw_fixture.spice

.param vddl     = 1.2
.param tclk     = 30.517578125u
.param edge     = 5n
.param trelease = 20u

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 1.4
VREFL refl 0 0.4

* The clock reaches only the co-simulated sequencer, so it goes straight into
* the bridge, as a sine whose rising crossing of the bridge threshold is the
* clock edge: a pulse puts four breakpoints into every period, each followed
* by a run of short steps. As an XSPICE event source the clock let a step that
* ended on a clock edge be rejected after the sequencer had taken the edge,
* which the Icarus shim reports as a time reversal. The first rising edge, at
* half a period, finds rst_n low. Every signal that enters an analog block has
* real edges.
Vrst rst_src 0 pwl(0 0 {trelease} 0 {trelease+edge} {vddl})
XBRST rst_buf rst_src vddd 0 sg13g2_buf_1
Vclk clk 0 sin({vddl/2} {vddl/2} {1/tclk} {tclk/4} 0 -90)

* sequencer, co-simulated in Icarus
* One threshold: a band between in_low and in_high gives an unknown state,
* and Icarus takes 0 to x and x to 1 as two rising edges.
.model to_logic  adc_bridge in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef=0 t_rise=10n t_fall=10n
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/system_seq.vvp"]

Ain  [clk rst_buf] [clk_d rst_n] to_logic
Aseq [clk_d rst_n] [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] sequencer
Aout [q8 q7 q6 q5 q4 q3 q2 q1 q0 qa qb] [d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb] to_analog

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* Both hold switches are open at time 0, so the hold capacitors need a
* starting charge for the operating point to exist.
.ic v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.4

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n
