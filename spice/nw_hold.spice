* ------------------------------------------------------------------------------
* nw_hold.spice: track-and-hold switch with hold capacitor
* ------------------------------------------------------------------------------
* Junction areas are the drawn ones (layout/nw_hold.py): 0.34 um of diffusion on
* each side of every gate, the least that holds a contact row.

.subckt nw_hold VDDA VSS IN S SB HOLD

* ------------------------------------------------------------ input filter
* In operation the capacitor takes one sample a frame, so what it carries above
* the 1024 Hz Nyquist frequency folds into the band. XRF and the 20 pF put a
* pole near 16 kHz ahead of the switch: tau 10 us, twelve in the 122 us track
* window at tt and ten at slow.
* 962 um of rppd as thirteen straight 74 um units drawn side by side: 496 kOhm
* with their heads, about the 500 kOhm of one bar (folded noise near 3 uV at fast).
XRF1  IN  f1  VSS rppd w=0.5u l=74u b=0 $ 38 kOhm unit, thirteen in series
XRF2  f1  f2  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF3  f2  f3  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF4  f3  f4  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF5  f4  f5  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF6  f5  f6  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF7  f6  f7  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF8  f7  f8  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF9  f8  f9  VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF10 f9  f10 VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF11 f10 f11 VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF12 f11 f12 VSS rppd w=0.5u l=74u b=0 $ unit of XRF1
XRF13 f12 fed VSS rppd w=0.5u l=74u b=0 $ unit of XRF1

* ------------------------------------------------------------ switch
* Keep XM2 narrow. In hold its gate sits at VDDA, and its drain GIDL charges
* HOLD by about 6 pA per um of width at ff, 85 C, 3.6 V with HOLD at 0.4 V.
XM1 fed  S  HOLD VSS  sg13_hv_nmos w=2u   l=0.5u ng=1 ad=0.68p  as=0.68p  pd=4.68u ps=4.68u $ carries 0.4 V to 1.4 V alone at VDDA 3.0 V
XM2 fed  SB HOLD VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ narrow: GIDL, see above

* ------------------------------------------------------------ dummy
* Half-size switch with both ends on HOLD, driven by the opposite phase, so its
* channel takes up the charge that the main switch releases.
XM3 HOLD SB HOLD VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.34p  as=0.34p  pd=2.68u ps=2.68u $ half of XM1
XM4 HOLD S  HOLD VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ half of XM2

* ------------------------------------------------------------ hold capacitor
XC1 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit, eight make 20 pF
XC2 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC3 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC4 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC5 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC6 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC7 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC8 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit

* ------------------------------------------------------------ dummy capacitors
* The drawn array is 6 by 4 units: the eight above in its centre, and a ring of
* sixteen dummy units with both plates on VSS, so that every live unit has the
* same neighbours when etched. They stand here so that LVS sees the same devices.
XCD1  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD2  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD3  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD4  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD5  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD6  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD7  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD8  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD9  VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD10 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD11 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD12 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD13 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD14 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD15 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit
XCD16 VSS VSS cap_cmim w=40.8u l=40.8u $ dummy unit

.ends nw_hold
