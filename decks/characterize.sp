* icon-drift characterisation testbench
.param drift_dvthp=0 drift_dvthn=0 drift_dl=0
.param vdd=1.8 slew=0.1n cload=1f t1=0.1n t2=5n
.param ramp={slew/0.6}
{models}
{netlists}
.temp 25
{stimulus}
.end
