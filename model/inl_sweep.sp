inl_sweep: both hold outputs at every code, transistors without mismatch
* ------------------------------------------------------------------------------
* inl_sweep.sp: hold outputs at every code on transistors
* ------------------------------------------------------------------------------

* The run folder's blocks.spice holds the corner's models and the blocks,
* stdcell.spice the kit's logic cells, and top.spice the analog top and its
* fixture without their own includes; model/model_bench.py writes all three.
.include blocks.spice
.include stdcell.spice
.include top.spice

.param refh = 1.4
.param refl = 0.4

* ------------------------------------------------------------------------------
* Supplies, references and logic
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 {refh}
VREFL refl 0 {refl}

* Each bit is a pulse source that counts in binary, one code per dwell of
* 10 ms, with 100 ns edges. After code 511 every bit falls and code 0 comes
* again.
VD8 d8 0 pulse(0 {vddl} 2.56   100n 100n {2.56-100n} 5.12)
VD7 d7 0 pulse(0 {vddl} 1.28   100n 100n {1.28-100n} 2.56)
VD6 d6 0 pulse(0 {vddl} 640m   100n 100n {640m-100n} 1.28)
VD5 d5 0 pulse(0 {vddl} 320m   100n 100n {320m-100n} 640m)
VD4 d4 0 pulse(0 {vddl} 160m   100n 100n {160m-100n} 320m)
VD3 d3 0 pulse(0 {vddl} 80m    100n 100n {80m-100n}  160m)
VD2 d2 0 pulse(0 {vddl} 40m    100n 100n {40m-100n}  80m)
VD1 d1 0 pulse(0 {vddl} 20m    100n 100n {20m-100n}  40m)
VD0 d0 0 pulse(0 {vddl} 10m    100n 100n {10m-100n}  20m)
VSA dsa 0 {vddl}
VSB dsb 0 {vddl}

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

.nodeset v(dac_out)=0.4 v(we_a)=0.4 v(we_b)=0.4 v(xf.xdut.vdac)=0.4
+ v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.4

* ------------------------------------------------------------------------------
* Code run
* ------------------------------------------------------------------------------

* Stepped in a transient and read at rest at the end of each dwell, as in
* bench/dac_dc.sp: backward Euler with truncation error control off lands on
* the DC solution of each code where a DC sweep stops at a latch node.
.option trtol=1e6 maxord=1 klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save we_a we_b
tran 5m 5.13 0 5m
linearize we_a we_b
let points = length(v(we_a))
if points < 1027
  echo "error: the code run stopped after $&points points"
  quit 1
end

* end and middle of each dwell
let end_a = vector(513)
let end_b = vector(513)
let mid_a = vector(513)
let mid_b = vector(513)
let k = 0
while k < 513
  let end_a[k] = v(we_a)[2*k+2]
  let end_b[k] = v(we_b)[2*k+2]
  let mid_a[k] = v(we_a)[2*k+1]
  let mid_b[k] = v(we_b)[2*k+1]
  let k = k + 1
end

* against the code, in a plot of its own so that the code is the scale
set runplot = $curplot
setplot new
let code  = vector(513)
let end_a = {$runplot}.end_a
let end_b = {$runplot}.end_b
let mid_a = {$runplot}.mid_a
let mid_b = {$runplot}.mid_b
setscale code
wrdata inl_sweep.txt end_a end_b mid_a mid_b
.endc

.end
