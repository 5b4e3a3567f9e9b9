* ------------------------------------------------------------------------------
* nw_hold.spice: track-and-hold switch with hold capacitor
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_hold VDDA VSS IN S SB HOLD

* ------------------------------------------------------------ input filter
* In operation the capacitor takes one sample a frame, so what it carries above
* the 1024 Hz Nyquist frequency folds into the band. XRF and the 20 pF put a
* pole near 16 kHz ahead of the switch: tau 10 us, twelve in the 122 us track
* window at tt and ten at slow.
XRF IN  fed VSS rppd w=0.5u l=962u b=0 $ 500 kOhm: folded noise near 3 uV at fast

* ------------------------------------------------------------ switch
* Keep XM2 narrow. In hold its gate sits at VDDA, and its drain GIDL charges
* HOLD by about 6 pA per um of width at ff, 85 C, 3.6 V with HOLD at 0.4 V.
XM1 fed  S  HOLD VSS  sg13_hv_nmos w=2u   l=0.5u ng=1 ad=1p    as=1p    pd=5u   ps=5u   $ carries 0.4 V to 1.4 V alone at VDDA 3.0 V
XM2 fed  SB HOLD VDDA sg13_hv_pmos w=0.6u l=0.5u ng=1 ad=0.3p  as=0.3p  pd=2.2u ps=2.2u $ narrow: GIDL, see above

* ------------------------------------------------------------ dummy
* Half-size switch with both ends on HOLD, driven by the opposite phase, so its
* channel takes up the charge that the main switch releases.
XM3 HOLD SB HOLD VSS  sg13_hv_nmos w=1u   l=0.5u ng=1 ad=0.5p  as=0.5p  pd=3u   ps=3u   $ half of XM1
XM4 HOLD S  HOLD VDDA sg13_hv_pmos w=0.3u l=0.5u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ half of XM2

* ------------------------------------------------------------ hold capacitor
XC1 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit, eight make 20 pF
XC2 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC3 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC4 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC5 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC6 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC7 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit
XC8 HOLD VSS cap_cmim w=40.8u l=40.8u $ 2.5 pF unit

.ends nw_hold
