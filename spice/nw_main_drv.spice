* ------------------------------------------------------------------------------
* nw_main_drv.spice: Miller buffer from ladder to hold switches
* ------------------------------------------------------------------------------
* Junction areas assume 0.5 um of diffusion on each side of every gate.

.subckt nw_main_drv VDDA VSS IBN INP INN OUT

* ------------------------------------------------------------ bias mirrors
XMB IBN   IBN VDDA VDDA sg13_hv_pmos w=7.2u  l=5u ng=1 ad=3.6p  as=3.6p  pd=15.4u  ps=15.4u  $ gm/ID 8 at L 5u: reference diode, 1 uA
XMT tail  ibf VDDA VDDA sg13_hv_pmos w=7.2u  l=5u ng=1 ad=3.6p  as=3.6p  pd=15.4u  ps=15.4u  $ 1:1 with XMB: 1 uA tail
XM7 drive ibf VDDA VDDA sg13_hv_pmos w=57.6u l=5u ng=8 ad=28.8p as=28.8p pd=116.2u ps=116.2u $ eight XMB units: 8 uA load of XM6

* ------------------------------------------------------------ bias filter
* The bias core's wideband noise reaches OUT through the tail and XM7; the
* hold capacitors would fold it into the band. No current flows in XRB.
XRB IBN ibf  VSS rppd w=0.5u l=1923u b=0 $ 1 MOhm: pole near 30 kHz with XCB
XCB ibf VDDA cap_cmim w=58u l=58u         $ 5 pF: a larger filter gains under 0.1 uV

* ------------------------------------------------------------ input pair
* Bulks on VDDA, not on the sources: the body effect raises VSG most at the
* low end of the input range, where the pair would otherwise leave saturation.
XM1 diode  INN src_n VDDA sg13_hv_pmos w=40u l=20u ng=4 ad=20p as=20p pd=81u ps=81u $ 800 um2 gate: flicker noise
XM2 stage1 INP src_p VDDA sg13_hv_pmos w=40u l=20u ng=4 ad=20p as=20p pd=81u ps=81u $ matches XM1
XR1 tail src_n VSS rppd w=0.5u l=486u b=0 $ 250 kOhm: degeneration, gm1 about 1.8 uS
XR2 tail src_p VSS rppd w=0.5u l=486u b=0 $ matches XR1

* ------------------------------------------------------------ mirror load
XM3 diode  diode sink_d VSS sg13_hv_nmos w=42u l=20u ng=6 ad=21p as=21p pd=85u ps=85u $ gm/ID 17 at L 20u: 840 um2 gate
XM4 stage1 diode sink_o VSS sg13_hv_nmos w=42u l=20u ng=6 ad=21p as=21p pd=85u ps=85u $ matches XM3
XR3 sink_d VSS VSS rppd w=0.5u l=973u b=0 $ 500 kOhm: mirror gm near gm1, low noise
XR4 sink_o VSS VSS rppd w=0.5u l=973u b=0 $ matches XR3

* ------------------------------------------------------------ output stage
XM6 drive stage1 VSS VSS sg13_hv_nmos w=3.2u l=2u ng=1 ad=1.6p as=1.6p pd=7.4u ps=7.4u $ gm/ID 6 at L 2u: VGS equals the diode node at 8 uA

* ------------------------------------------------------------ isolation and compensation
* Cc returns from OUT, beyond Riso, so the loop encloses Riso and the hold
* switches. XRZ puts a zero near 160 kHz that holds the margin with both
* hold capacitors on.
XRI drive OUT VSS rppd w=2u l=8u b=0 $ Riso, about 1 kOhm
XCC OUT comp cap_cmim w=58u l=58u $ Cc, 5 pF: unity gain near 60 kHz
XRZ comp stage1 VSS rppd w=0.5u l=375u b=0 $ about 190 kOhm: zero with Cc

* ------------------------------------------------------------ wire estimates
Cw_out drive VSS 50f $ wire estimate
Cw_ibf ibf   VSS 20f $ wire estimate

.ends nw_main_drv
