* icon-drift characterisation testbench
.param drift_dvthp=0 drift_dvthn=0 drift_dl=0
.param vdd={supply} slew=0.1n cload=1f t1=0.1n t2=5n
.param ramp={slew/0.6}
{models}
{netlists}
.temp {temperature}
{stimulus}
.end
