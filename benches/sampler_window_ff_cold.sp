Sampler near its balance with the window generator's strobe and pump pulse, ff_cold

* CORNER
* The trim code is the corner's balance code from the period bench.
.include $PDK_ROOT/asap7/models/ngspice/7nm_FF.pm
.temp -20
.param vdd=0.735 rscale=0.8 cscale=0.8 code=15

.param second=650p first_fall=400p turn=520p span=650p

.include sampler_window.inc
.end
