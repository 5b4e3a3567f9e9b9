hold_offset: hold driver offset as a unity-gain follower
* ------------------------------------------------------------------------------
* hold_offset.sp: hold driver offset as a unity-gain follower
* ------------------------------------------------------------------------------

.include ../spice/nw_bias.spice
.include ../spice/nw_hold_drv.spice

.param level = 1.4

VDDA vdda 0 {vdd}

* The other two references sink into the supply, as in hold_pm.
XBIAS vdda 0 vdda ibn vdda 0 nw_bias

VIN inp 0 {level}
XDUT vdda 0 ibn inp we we nw_hold_drv
Cline we 0 1n

.control
set num_threads=1
op
let offset_uv = (v(we) - v(inp))*1e6
let offset_abs_uv = abs(offset_uv)
echo "offset_uv = $&offset_uv"
echo "offset_abs_uv = $&offset_abs_uv"
.endc

.end
