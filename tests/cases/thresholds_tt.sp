benches/thresholds.sp at tt, 1.2 V, 25 C with the kit's models, outside signoff

* The runner writes bench.sp, the bench less its title line and .end, into the run folder, and
* puts the kit's root in place of $PDK_ROOT, which ngspice does not expand on a .lib line.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include bench.sp

.end
