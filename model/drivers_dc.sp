drivers_dc: offset of each driver against its input level
* ------------------------------------------------------------------------------
* drivers_dc.sp: offset of each driver against input level
* ------------------------------------------------------------------------------

* blocks.spice holds the corner's models and the blocks, and is written into
* the run folder by model/model_bench.py.
.include blocks.spice

* ------------------------------------------------------------------------------
* Drivers as followers on one bias block
* ------------------------------------------------------------------------------

* The three drivers share the bias block as in the analog top, and none has a
* DC load there: the main driver feeds switches and capacitors, and each hold
* driver the electrode model and its line.
Vvdda  vdda 0 {vdd}
Vin    in   0 0.9

XBIAS  vdda 0 ibn_main ibn_ha ibn_hb 0 nw_bias
XMAIN  vdda 0 ibn_main in out_main out_main nw_main_drv
XDRVA  vdda 0 ibn_ha   in out_a    out_a    nw_hold_drv
XDRVB  vdda 0 ibn_hb   in out_b    out_b    nw_hold_drv

.nodeset v(out_main)=0.9 v(out_a)=0.9 v(out_b)=0.9

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

* 50 mV beyond the references at both ends, so that an offset at either end
* of the range is inside the fit.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vin 0.35 1.45 5m
let offset_main = v(out_main) - v(in)
let offset_a    = v(out_a) - v(in)
let offset_b    = v(out_b) - v(in)
wrdata drivers_dc.txt offset_main offset_a offset_b
.endc

.end
