* icon-drift timed path testbench
.param drift_dvthp={dvthp} drift_dvthn={dvthn} drift_dl={dl}
.param vdd={supply}
{models}
{netlists}
.temp {temperature}
{design}
.end
