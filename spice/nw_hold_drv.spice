* ------------------------------------------------------------------------------
* nw_hold_drv.spice: class-AB Miller electrode driver, Cc beyond Riso
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_hold_drv VDDA VSS IBN INP INN OUT

* ------------------------------------------------------------ bias mirrors
XMB IBN    IBN   VDDA VDDA sg13_hv_pmos w=32u l=20u ng=4 ad=16p as=16p pd=65u ps=65u $ gm/ID 8 at L 20u: reference diode, 1 uA
XMT tail   IBN   VDDA VDDA sg13_hv_pmos w=16u l=20u ng=2 ad=8p  as=8p  pd=33u ps=33u $ half of XMB: 0.5 uA tail
XMK bias_n IBN   VDDA VDDA sg13_hv_pmos w=16u l=20u ng=2 ad=8p  as=8p  pd=33u ps=33u $ half of XMB: NMOS stack, 0.5 uA
XMR ref_n  IBN   VDDA VDDA sg13_hv_pmos w=16u l=20u ng=2 ad=8p  as=8p  pd=33u ps=33u $ half of XMB: NMOS reference, 0.5 uA
XNR ref_n  ref_n VSS  VSS  sg13_hv_nmos w=4u  l=10u ng=1 ad=2p  as=2p  pd=9u  ps=9u  $ gm/ID 10 at L 10u: NMOS reference
XNK bias_p ref_n VSS  VSS  sg13_hv_nmos w=4u  l=10u ng=1 ad=2p  as=2p  pd=9u  ps=9u  $ 1:1 with XNR: PMOS stack, 0.5 uA

* XMS feeds the class-AB pair with 1/12 of the tail current. That current enters
* stage1 and leaves through the seventh unit of XM4, which carries the same share
* of the tail (1/6 of a half tail), so noise from IBN cancels at stage1 and the
* first stage balances with the input pair's halves equal. XMS is long to keep
* its own noise small. Its width is set on the offset: the stack gives 1.8 %
* more than its W/L says, and at w = 5u (1/12.6 of the tail) the follower sat
* 2.2 to 3.2 mV off its input; 1 % of XMS's current moves it by about 0.57 mV.
XMS1 gate_p IBN src1 VDDA sg13_hv_pmos w=5.22u l=20u ng=1 ad=2.61p as=2.61p pd=11.44u ps=11.44u $ four in series, W/L 1/15.3: 1/12 of the tail, 41 nA
XMS2 src1   IBN src2 VDDA sg13_hv_pmos w=5.22u l=20u ng=1 ad=2.61p as=2.61p pd=11.44u ps=11.44u $ series unit of XMS1
XMS3 src2   IBN src3 VDDA sg13_hv_pmos w=5.22u l=20u ng=1 ad=2.61p as=2.61p pd=11.44u ps=11.44u $ series unit of XMS1
XMS4 src3   IBN VDDA VDDA sg13_hv_pmos w=5.22u l=20u ng=1 ad=2.61p as=2.61p pd=11.44u ps=11.44u $ series unit of XMS1

* ------------------------------------------------------------ input pair
* Bulks on VDDA, not on the sources: the body effect raises VSG most at the
* low end of the input range, where the pair would otherwise leave saturation.
* Each side is two halves drawn A B B A, with a dummy at each end of the row;
* the degeneration resistors are ten straight series units each (1950 um in
* all, the value of one), drawn A B B A along their row between two dummies.
* The dummies stand here too so that the layout matches; they carry no current.
XM1A diode  INN src_n VDDA sg13_hv_pmos w=20u l=20u ng=2 ad=10p as=10p pd=41u ps=41u $ 800 um2 gate in both halves: flicker noise
XM1B diode  INN src_n VDDA sg13_hv_pmos w=20u l=20u ng=2 ad=10p as=10p pd=41u ps=41u $ half of XM1
XM2A stage1 INP src_p VDDA sg13_hv_pmos w=20u l=20u ng=2 ad=10p as=10p pd=41u ps=41u $ matches XM1A
XM2B stage1 INP src_p VDDA sg13_hv_pmos w=20u l=20u ng=2 ad=10p as=10p pd=41u ps=41u $ matches XM1A
XMD1 VDDA   VDDA VDDA VDDA sg13_hv_pmos w=10u l=20u ng=1 ad=5p as=5p pd=21u ps=21u $ dummy, left end of the pair
XMD2 VDDA   VDDA VDDA VDDA sg13_hv_pmos w=10u l=20u ng=1 ad=5p as=5p pd=21u ps=21u $ dummy, right end of the pair
XR1A tail   r1_1   VSS rppd w=0.5u l=195u b=0 $ 1.0 MOhm in ten units: degeneration, gm1 about 0.6 uS
XR1B r1_1   r1_2   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1C r1_2   r1_3   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1D r1_3   r1_4   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1E r1_4   r1_5   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1F r1_5   r1_6   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1G r1_6   r1_7   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1H r1_7   r1_8   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1I r1_8   r1_9   VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR1J r1_9   src_n  VSS rppd w=0.5u l=195u b=0 $ unit of XR1A
XR2A tail   r2_1   VSS rppd w=0.5u l=195u b=0 $ matches XR1
XR2B r2_1   r2_2   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2C r2_2   r2_3   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2D r2_3   r2_4   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2E r2_4   r2_5   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2F r2_5   r2_6   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2G r2_6   r2_7   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2H r2_7   r2_8   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2I r2_8   r2_9   VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XR2J r2_9   src_p  VSS rppd w=0.5u l=195u b=0 $ unit of XR2A
XRD1 VSS VSS VSS rppd w=0.5u l=195u b=0 $ dummy, left end of XR1 and XR2
XRD2 VSS VSS VSS rppd w=0.5u l=195u b=0 $ dummy, right end of XR1 and XR2

* ------------------------------------------------------------ mirror load
* Six units on the diode side and seven on the output side. The source resistors
* scale the other way (seven units under XM3, six under XM4), so both sides drop
* the same voltage. The degeneration holds the mirror's gm near gm1, which keeps
* its noise small against the input pair's. Drawn 4 3 4 3 ... 4 between two
* dummies, the resistor units interleaved the same way; the dummies stand here
* too so that the layout matches.
XMD3 VSS VSS VSS VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ dummy, left end of the mirror
XMD4 VSS VSS VSS VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ dummy, right end of the mirror
XRD3 VSS VSS VSS rppd w=0.5u l=290u b=0 $ dummy, left end of XR3 and XR4
XRD4 VSS VSS VSS rppd w=0.5u l=290u b=0 $ dummy, right end of XR3 and XR4
XM3A diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ gm/ID 20 at L 20u: diode unit
XM3B diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM3C diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM3D diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM3E diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM3F diode  diode sink_d VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4A stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4B stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4C stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4D stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4E stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4F stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XM4G stage1 diode sink_o VSS sg13_hv_nmos w=7u l=20u ng=1 ad=3.5p as=3.5p pd=15u ps=15u $ unit of XM3A
XR3A sink_d deg_d1 VSS rppd w=0.5u l=290u b=0 $ 150 kOhm unit, seven in series
XR3B deg_d1 deg_d2 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR3C deg_d2 deg_d3 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR3D deg_d3 deg_d4 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR3E deg_d4 deg_d5 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR3F deg_d5 deg_d6 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR3G deg_d6 VSS    VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4A sink_o deg_o1 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4B deg_o1 deg_o2 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4C deg_o2 deg_o3 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4D deg_o3 deg_o4 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4E deg_o4 deg_o5 VSS rppd w=0.5u l=290u b=0 $ unit of XR3A
XR4F deg_o5 VSS    VSS rppd w=0.5u l=290u b=0 $ unit of XR3A

* ------------------------------------------------------------ class-AB control
* The translinear loops XN10 and XN11 against XM6 and XNF, and XP12 and XP13
* against XM7 and XPF, set the output quiescent current. The floating pair moves
* gate_p with stage1. XP12 is wider than the NMOS loop asks for, so most of the
* floating pair's current runs in XNF (28 nA of 40 nA at tt). gate_p then follows
* stage1 with more gain, which adds margin at 30 nF for less quiescent current.
XN11 bias_n bias_n mid_n  VSS  sg13_hv_nmos w=12.5u l=2u   ng=1 ad=6.25p as=6.25p pd=26u   ps=26u   $ 25x XNF: its density at 0.5 uA
XN10 mid_n  mid_n  VSS    VSS  sg13_hv_nmos w=5u    l=1u   ng=1 ad=2.5p  as=2.5p  pd=11u   ps=11u   $ 1/80 of XM6: sets 43 uA quiescent
XP12 mid_p  mid_p  VDDA   VDDA sg13_hv_pmos w=12u   l=0.5u ng=1 ad=6p    as=6p    pd=25u   ps=25u   $ 1/42 of XM7: PMOS loop, see above
XP13 bias_p bias_p mid_p  VDDA sg13_hv_pmos w=15u   l=2u   ng=1 ad=7.5p  as=7.5p  pd=31u   ps=31u   $ 25x XPF: its density at 0.5 uA
XNF  gate_p bias_n stage1 VSS  sg13_hv_nmos w=0.5u  l=2u   ng=1 ad=0.25p as=0.25p pd=2u    ps=2u    $ floating pair: about 28 nA
XPF  stage1 bias_p gate_p VDDA sg13_hv_pmos w=0.6u  l=2u   ng=1 ad=0.3p  as=0.3p  pd=2.2u  ps=2.2u  $ floating pair: about 11 nA

* ------------------------------------------------------------ output stage
XM6 drive stage1 VSS  VSS  sg13_hv_nmos w=400u l=1u   ng=20 ad=200p as=200p pd=801u  ps=801u  $ gm/ID 22 at 43 uA: gm2 with XM7 about 1.8 mS
XM7 drive gate_p VDDA VDDA sg13_hv_pmos w=500u l=0.5u ng=20 ad=250p as=250p pd=1001u ps=1001u $ gm/ID 20 at 43 uA: class-AB partner of XM6

* ------------------------------------------------------------ output current limit
* Each output device has a 1/100 sense copy. Its current, scaled down by a
* mirror, meets a 1 uA reference from IBN; the excess runs in a diode whose
* mirror lifts gate_p (source) or pulls stage1 down (sink). The limit thus
* follows the bias current: into a short (we_short, schematic) 1.03 to 1.15 mA
* source and 0.89 to 0.94 mA sink at tt, 0.71 mA sink at slow, 1.41 mA at fast.
* The sense drains sit near mid-supply, as the output devices do in a short;
* at the end of a large step they read high, which only limits earlier.
XSP  sns_p  gate_p VDDA VDDA sg13_hv_pmos w=5u  l=0.5u ng=1 ad=2.5p as=2.5p pd=11u ps=11u $ 1/100 of XM7, one finger
XSPD sns_p  sns_p  VSS  VSS  sg13_hv_nmos w=10u l=4u   ng=1 ad=5p   as=5p   pd=21u ps=21u $ 10:1 with XSPM: 10 uA at 1 mA out
XSPM lim_p  sns_p  VSS  VSS  sg13_hv_nmos w=1u  l=4u   ng=1 ad=0.5p as=0.5p pd=3u  ps=3u  $ sense share against the reference
XSPR lim_p  IBN    VDDA VDDA sg13_hv_pmos w=32u l=20u  ng=4 ad=16p  as=16p  pd=65u ps=65u $ 1:1 with XMB: 1 uA reference
XSPY lim_p  lim_p  VDDA VDDA sg13_hv_pmos w=1u  l=2u   ng=1 ad=0.5p as=0.5p pd=3u  ps=3u  $ carries the excess
XSPL gate_p lim_p  VDDA VDDA sg13_hv_pmos w=6u  l=2u   ng=1 ad=3p   as=3p   pd=13u ps=13u $ 6x XSPY: larger ratios raised the onset peak
XSN  sns_n  stage1 VSS  VSS  sg13_hv_nmos w=4u  l=1u   ng=1 ad=2p   as=2p   pd=9u  ps=9u  $ 1/100 of XM6, one finger
XSND sns_n  sns_n  VDDA VDDA sg13_hv_pmos w=16u l=4u   ng=2 ad=8p   as=8p   pd=33u ps=33u $ 8:1 with XSNM: sink limit below source
XSNM lim_n  sns_n  VDDA VDDA sg13_hv_pmos w=2u  l=4u   ng=1 ad=1p   as=1p   pd=5u  ps=5u  $ sense share against the reference
XSNR lim_n  ref_n  VSS  VSS  sg13_hv_nmos w=8u  l=10u  ng=1 ad=4p   as=4p   pd=17u ps=17u $ 2x XNR: 1 uA reference
XSNY lim_n  lim_n  VSS  VSS  sg13_hv_nmos w=1u  l=2u   ng=1 ad=0.5p as=0.5p pd=3u  ps=3u  $ carries the excess
XSNL stage1 lim_n  VSS  VSS  sg13_hv_nmos w=6u  l=2u   ng=1 ad=3p   as=3p   pd=13u ps=13u $ 6x XSNY

* ------------------------------------------------------------ sink recovery
* At the end of a large fall XM6 is in triode with drive near VSS, and stage1
* winds up above the level that the current needs; climbing back through Cc
* took 20 us and the output fell 5 % past its level. XAW pulls stage1 down to
* about one threshold above drive, and is off in linear operation. At L 1u
* its subthreshold current bent the offset near 0.35 V at fast by 74 uV.
XAW  VSS    drive  stage1 stage1 sg13_hv_pmos w=2u l=4u ng=1 ad=1p as=1p pd=5u ps=5u $ bulk on its source: own well; L 4u: offset bends under 13 uV

* ------------------------------------------------------------ isolation and compensation
* Cc returns from OUT, beyond Riso, so the loop encloses Riso and the line
* capacitance. XRZ puts a zero near 23 kHz that holds the margin at 30 nF.
* XRI carries the whole output current, into a short for as long as it lasts:
* 1.41 mA at fast and at most 1.49 mA over ten mismatch samples there
* (we_short on the schematic, code 511, WE shorted to VSS). rppd is rated
* 1.2 mA per um of width for 11 years at 105 C (SG13G2 Process Specification,
* section 2.8, Rppd).
XRI drive OUT VSS rppd w=2u l=10u b=0 $ Riso, about 1.3 kOhm: rated 2.4 mA at w = 2 um, over the 1.6 mA limit stated
XCCA OUT comp cap_cmim w=65.76u l=65.76u $ Cc in two halves, 13 pF: unity gain near 8 kHz; the kit allows 5625 um2 a MIM
XCCB OUT comp cap_cmim w=65.76u l=65.76u $ half of Cc
XRZA comp   rz_1   VSS rppd w=0.5u l=100u b=0 $ about 520 kOhm in ten units of 100 um: zero near 23 kHz
XRZB rz_1   rz_2   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZC rz_2   rz_3   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZD rz_3   rz_4   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZE rz_4   rz_5   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZF rz_5   rz_6   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZG rz_6   rz_7   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZH rz_7   rz_8   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZI rz_8   rz_9   VSS rppd w=0.5u l=100u b=0 $ unit of XRZA
XRZJ rz_9   stage1 VSS rppd w=0.5u l=100u b=0 $ unit of XRZA

.ends nw_hold_drv
