ladder_parts: the ladder's units and legs inside an nw_ladder instance
* ------------------------------------------------------------------------------
* ladder_parts.sp: units and legs inside an nw_ladder instance
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the sign-off netlist's blocks, and
* ladder_probed.spice that netlist's nw_ladder with a 0 V source at the first
* terminal of each unit (nw_ladder_probed); model/model_bench.py writes both.
.include blocks.spice
.include ladder_probed.spice

.param refh = 1.4
.param refl = 0.4

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* The references come straight from their sources: the model takes the
* fixture's source resistance apart. VDAC is left open, as the main driver's
* input leaves it.
Vdda   vdda 0 {vdd}
Vrefh  refh 0 {refh}
Vrefl  refl 0 {refl}

* The swept code drives each bit's gate as the level shifter does: BB is the
* inverted bit on VDDA, so a set bit turns the PMOS on. floor() of the code
* plus a half picks the bit whatever rounding the sweep carries.
Vcode  code 0 0
Bbb8   bb8  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 256) + 2 * floor((v(code) + 0.5) / 512))
Bbb7   bb7  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 128) + 2 * floor((v(code) + 0.5) / 256))
Bbb6   bb6  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 64)  + 2 * floor((v(code) + 0.5) / 128))
Bbb5   bb5  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 32)  + 2 * floor((v(code) + 0.5) / 64))
Bbb4   bb4  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 16)  + 2 * floor((v(code) + 0.5) / 32))
Bbb3   bb3  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 8)   + 2 * floor((v(code) + 0.5) / 16))
Bbb2   bb2  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 4)   + 2 * floor((v(code) + 0.5) / 8))
Bbb1   bb1  0 v = {vdd} * (1 - floor((v(code) + 0.5) / 2)   + 2 * floor((v(code) + 0.5) / 4))
Bbb0   bb0  0 v = {vdd} * (1 - floor(v(code) + 0.5)         + 2 * floor((v(code) + 0.5) / 2))

XL refh refl 0 vdda bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 vdac nw_ladder_probed

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* Every node and source current at each of the 512 codes, for
* model/model_params.py to take the units' resistances and each leg's switch
* with its wires at the voltages that the ladder gives them.
* The switch of the MSB drops about a millivolt at 1.4 V, so the solution is
* held far tighter than the corner's reltol: at 1e-4 the node voltages moved
* by tens of microvolts and the MSB's PMOS scattered by 1.5 % of its current.
.control
set num_threads=1
set filetype=ascii
option reltol=1e-9 vntol=1e-12 abstol=1e-16
dc vcode 0 511 1
write ladder_parts.raw
.endc

.end
