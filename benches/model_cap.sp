sevclk model: capacitance of one timing capacitor plate
* ==========================================================================
* model_cap.sp             plate capacitance at the corner
* ==========================================================================
.include @HEADER@

* the kit's plate, of the size drawn in the core
xplate top 0 sky130_fd_pr__cap_mim_m3_1 w=@W@ l=@L@
vtop top 0 0

.control
set num_threads=1
op
let plate_f = @c.xplate.c1[capacitance]
echo "plate_f = $&plate_f"
.endc
.end
