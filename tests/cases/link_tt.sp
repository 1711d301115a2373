benches/link.sp at tt, 1.2 V, 25 C on the schematic netlists, outside signoff

* The test writes bench.sp, the bench less its title line and .end, with ngspice's own readings of
* the peak current and the driver charge added to its control block.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include $ROOT/cells/fitswing_ddcd_4.spice
.include $ROOT/cells/fitswing_rxen_1.spice
.include bench.sp

.end
