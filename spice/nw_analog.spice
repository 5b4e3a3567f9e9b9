* ------------------------------------------------------------------------------
* nw_analog.spice: analog top of the newsweep waveform DAC
* ------------------------------------------------------------------------------

.include nw_bias.spice
.include nw_lshift.spice
.include nw_ladder.spice
.include nw_main_drv.spice
.include nw_hold.spice
.include nw_hold_drv.spice

.subckt nw_analog VDDA VDDD VSS VREFH VREFL CODE8 CODE7 CODE6 CODE5 CODE4 CODE3
+ CODE2 CODE1 CODE0 SMP_A SMP_B WE_A WE_B DAC_OUT

* bias, always on
XBIAS VDDA VSS ibn_main ibn_ha ibn_hb VSS nw_bias

* level shifters
XLS8 VDDA VDDD VSS CODE8 b8 bb8 nw_lshift
XLS7 VDDA VDDD VSS CODE7 b7 bb7 nw_lshift
XLS6 VDDA VDDD VSS CODE6 b6 bb6 nw_lshift
XLS5 VDDA VDDD VSS CODE5 b5 bb5 nw_lshift
XLS4 VDDA VDDD VSS CODE4 b4 bb4 nw_lshift
XLS3 VDDA VDDD VSS CODE3 b3 bb3 nw_lshift
XLS2 VDDA VDDD VSS CODE2 b2 bb2 nw_lshift
XLS1 VDDA VDDD VSS CODE1 b1 bb1 nw_lshift
XLS0 VDDA VDDD VSS CODE0 b0 bb0 nw_lshift
XLSA VDDA VDDD VSS SMP_A s_a sb_a nw_lshift
XLSB VDDA VDDD VSS SMP_B s_b sb_b nw_lshift

* ladder and main driver
XLADDER VREFH VREFL VSS VDDA bb8 bb7 bb6 bb5 bb4 bb3 bb2 bb1 bb0 vdac
+ nw_ladder
XMAIN VDDA VSS ibn_main vdac DAC_OUT DAC_OUT nw_main_drv

* hold channels
XHOLDA VDDA VSS DAC_OUT s_a sb_a hold_a nw_hold
XDRVA  VDDA VSS ibn_ha hold_a WE_A WE_A nw_hold_drv
XHOLDB VDDA VSS DAC_OUT s_b sb_b hold_b nw_hold
XDRVB  VDDA VSS ibn_hb hold_b WE_B WE_B nw_hold_drv

* wire estimates
Cw_dac   DAC_OUT VSS 150f  $ main output to both hold switches
Cw_ibn1  ibn_main VSS 50f
Cw_ibn2  ibn_ha   VSS 80f
Cw_ibn3  ibn_hb   VSS 80f
Cw_hola  hold_a   VSS 30f
Cw_holb  hold_b   VSS 30f
Cw_sa    s_a      VSS 40f
Cw_sab   sb_a     VSS 40f
Cw_sb    s_b      VSS 40f
Cw_sbb   sb_b     VSS 40f

* shifter outputs to the ladder switches; the true outputs of the code
* shifters are left unloaded
Cw_bb8   bb8     VSS 30f
Cw_bb7   bb7     VSS 30f
Cw_bb6   bb6     VSS 30f
Cw_bb5   bb5     VSS 30f
Cw_bb4   bb4     VSS 30f
Cw_bb3   bb3     VSS 30f
Cw_bb2   bb2     VSS 30f
Cw_bb1   bb1     VSS 30f
Cw_bb0   bb0     VSS 30f

.ends nw_analog
