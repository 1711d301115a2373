* The load of runner_good.sp, which includes it through $ROOT
.subckt runner_load node
c1 node 0 1p
.ends
