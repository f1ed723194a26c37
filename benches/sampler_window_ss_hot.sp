Sampler near its balance with the window generator's strobe and pump pulse, ss_hot

* CORNER
* The trim code is the corner's balance code from the period bench. The strobes lie further
* apart than at the other corners, so that the first pump pulse has ended and the comparator is
* precharged before the judged strobe.
.include $PDK_ROOT/asap7/models/ngspice/7nm_SS.pm
.temp 105
.param vdd=0.665 rscale=1.2 cscale=1.2 code=27

.param second=1000p first_fall=450p turn=600p span=800p

.include sampler_window.inc
.end
