* typical sample 3
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=3 reltol=1e-4 method=gear
.temp 27
.param vdd=3.3
.param dvdd=1.2
