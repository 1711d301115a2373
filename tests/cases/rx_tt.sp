benches/rx.sp at tt, 1.2 V, 25 C with the kit's models and the receiver's schematic, outside signoff

* The runner writes bench.sp, the bench less its title line and .end, into the run folder, and
* puts the kit's root in place of $PDK_ROOT and the project's in place of $ROOT.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include $ROOT/cells/fitswing_rxen_1.spice
.include bench.sp

.end
