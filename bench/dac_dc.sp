dac_dc: endpoint INL and DNL at both hold outputs
* ------------------------------------------------------------------------------
* dac_dc.sp: endpoint INL and DNL at both hold outputs
* ------------------------------------------------------------------------------

.include nw_fixture.spice

.param vddl   = 1.2
.param refh   = 1.4
.param refl   = 0.4

* ------------------------------------------------------------------------------
* Supplies, references and logic
* ------------------------------------------------------------------------------

VDDA  vdda 0 {vdd}
VDDD  vddd 0 {vddl}
VREFH refh 0 {refh}
VREFL refl 0 {refl}

* The code is one swept voltage, half an LSB above each integer so that no
* bit edge falls on a sweep point; 512 wraps round to code 0.
Vcode code 0 0.5
Bd8 d8 0 v = {vddl} * (floor(v(code)/256) - 2*floor(v(code)/512))
Bd7 d7 0 v = {vddl} * (floor(v(code)/128) - 2*floor(v(code)/256))
Bd6 d6 0 v = {vddl} * (floor(v(code)/64)  - 2*floor(v(code)/128))
Bd5 d5 0 v = {vddl} * (floor(v(code)/32)  - 2*floor(v(code)/64))
Bd4 d4 0 v = {vddl} * (floor(v(code)/16)  - 2*floor(v(code)/32))
Bd3 d3 0 v = {vddl} * (floor(v(code)/8)   - 2*floor(v(code)/16))
Bd2 d2 0 v = {vddl} * (floor(v(code)/4)   - 2*floor(v(code)/8))
Bd1 d1 0 v = {vddl} * (floor(v(code)/2)   - 2*floor(v(code)/4))
Bd0 d0 0 v = {vddl} * (floor(v(code))     - 2*floor(v(code)/2))
VSA dsa 0 {vddl}
VSB dsb 0 {vddl}

XF vdda vddd 0 refh refl d8 d7 d6 d5 d4 d3 d2 d1 d0 dsa dsb we_a we_b dac_out
+ nw_fixture

* electrode models
Rela we_a ela 1k
Cela ela  0   2n
Relb we_b elb 1k
Celb elb  0   2n

* Code 0 puts every output near VREFL. Without this starting guess the first
* point failed gmin and source stepping at the slow corner with one draw of
* mismatch; the repeat of code 0 at the end caught it.
.nodeset v(dac_out)=0.4 v(we_a)=0.4 v(we_b)=0.4 v(xf.xdut.vdac)=0.4
+ v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.4

* ------------------------------------------------------------------------------
* Code sweep
* ------------------------------------------------------------------------------

* One parse and one DC sweep for all codes: each point starts from the last
* one's solution, where a fresh operating point per code needed gmin stepping
* and took over a second. Code 0 is run again at the end.

.control
set num_threads=1
save we_a we_b
dc vcode 0.5 512.5 1
let points = length(v(we_a))
if points < 513
  echo "error: the code sweep stopped after $&points points"
  quit
end

* endpoint fit
let lsb_ideal = 1.0 / 512
let va     = v(we_a)[0,511]
let vb     = v(we_b)[0,511]
let step_a = (va[511] - va[0]) / 511
let step_b = (vb[511] - vb[0]) / 511
let inl_a  = (va - va[0]) / step_a - vector(512)
let inl_b  = (vb - vb[0]) / step_b - vector(512)
let dnl_a  = (va[1,511] - va[0,510]) / step_a - 1
let dnl_b  = (vb[1,511] - vb[0,510]) / step_b - 1

let inl_lsb = max(vecmax(abs(inl_a)), vecmax(abs(inl_b)))
let dnl_lsb = max(vecmax(abs(dnl_a)), vecmax(abs(dnl_b)))
let offset_a_mv = (va[0] - 0.4) * 1e3
let offset_b_mv = (vb[0] - 0.4) * 1e3
let gain_a_lsb  = (va[511] - va[0]) / lsb_ideal - 511
let gain_b_lsb  = (vb[511] - vb[0]) / lsb_ideal - 511
let code0_repeat_uv = max(abs(v(we_a)[512] - va[0]), abs(v(we_b)[512] - vb[0])) * 1e6

* Code 0 comes again at the end of the sweep; more than a tenth of an LSB
* from the first means the sweep did not find independent operating points,
* and the figures are withheld so that the rows fail.
print code0_repeat_uv
if code0_repeat_uv > 195
  echo "error: code 0 does not repeat"
else
  print inl_lsb dnl_lsb offset_a_mv offset_b_mv gain_a_lsb gain_b_lsb
  wrdata dac_dc_inl.txt inl_a inl_b
end
.endc
