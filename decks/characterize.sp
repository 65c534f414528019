* icon-drift characterisation testbench
* Gear integration with the sign-off decks' truncation and charge tolerances. The trapezoidal rule
* rings in the supply current, and Gear at the default trtol wanders by 0.4 ps a halving into 252 fF.
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.param drift_dvthp=0 drift_dvthn=0 drift_dl=0
.param vdd={supply} slew=0.1n cload=1f t1=0.1n t2=5n
.param ramp={slew/0.6}
{models}
{netlists}
.temp {temperature}
{stimulus}
.end
