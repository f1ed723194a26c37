Sampler near its balance with the window generator's strobe and pump pulse, tt

* CORNER
* The trim code is the corner's balance code from the period bench.
.include $PDK_ROOT/asap7/models/ngspice/7nm_TT.pm
.temp 25
.param vdd=0.7 rscale=1.0 cscale=1.0 code=21

.param second=650p first_fall=400p turn=520p span=650p

.include sampler_window.inc
.end
