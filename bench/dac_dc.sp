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

* Code 0 puts every output near VREFL. Without this starting guess the first
* point failed gmin and source stepping at the slow corner with one draw of
* mismatch; the repeat of code 0 at the end caught it.
* The bias core's two rails start near their running levels too: with
* mismatch sample 7 at slow, gmin and source stepping failed without them, the
* transient operating point left the main driver unsettled, and the code run
* stopped at 93 us with a time step too small at vbn.
.nodeset v(dac_out)=0.4 v(we_a)=0.4 v(we_b)=0.4 v(xf.xdut.vdac)=0.4
+ v(xf.xdut.hold_a)=0.4 v(xf.xdut.hold_b)=0.4
+ v(xf.xdut.xbias.vbn)=0.75 v(xf.xdut.xbias.vbp)={vdd-0.9}

* ------------------------------------------------------------------------------
* Code run
* ------------------------------------------------------------------------------

* The code is stepped in a transient, not in a DC sweep. Newton from the last
* point drives the latch node that a rising bit releases below VSS, and with
* no junction limiting in the kit's PSP model it does not converge there. The
* node capacitances keep each transient step small. Truncation error control
* is off, so the step doubles after each edge, and backward Euler at steps of
* milliseconds lands on the DC solution. Each code is read at the end of its
* dwell, at rest.
.option trtol=1e6 maxord=1 klu

.control
set num_threads=1
save we_a we_b
tran 5m 5.13 0 5m
linearize we_a we_b
let points = length(v(we_a))
if points < 1027
  echo "error: the code run stopped after $&points points"
  quit
end

* end and middle of each dwell
let wa   = vector(513)
let wb   = vector(513)
let rest = vector(513)
let k = 0
while k < 513
  let wa[k]   = v(we_a)[2*k+2]
  let wb[k]   = v(we_b)[2*k+2]
  let rest[k] = max(abs(v(we_a)[2*k+2] - v(we_a)[2*k+1]), abs(v(we_b)[2*k+2] - v(we_b)[2*k+1]))
  let k = k + 1
end
let rest_uv = vecmax(rest) * 1e6

* endpoint fit
let lsb_ideal = 1.0 / 512
let va     = wa[0,511]
let vb     = wb[0,511]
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
let code0_repeat_uv = max(abs(wa[512] - va[0]), abs(wb[512] - vb[0])) * 1e6

* Code 0 comes again at the end of the run. More than a tenth of an LSB from
* the first means the run did not find independent operating points, and more
* than 2 uV between the middle and the end of a dwell means a code was not at
* rest. Either withholds the figures so that the rows fail.
print code0_repeat_uv rest_uv
if code0_repeat_uv > 195
  echo "error: code 0 does not repeat"
else
  if rest_uv > 2
    echo "error: a code is not at rest at the end of its dwell"
  else
    print inl_lsb dnl_lsb offset_a_mv offset_b_mv gain_a_lsb gain_b_lsb
    * INL against the code, in a plot of its own so that the code is the scale
    set runplot = $curplot
    setplot new
    let code  = vector(512)
    let inl_a = {$runplot}.inl_a
    let inl_b = {$runplot}.inl_b
    setscale code
    wrdata dac_dc_inl.txt inl_a inl_b
  end
end
.endc
