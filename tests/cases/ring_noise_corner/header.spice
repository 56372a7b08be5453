* tt
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7
.param rscale=1.0
.param cscale=1.0
.param wscale=1.0
