* icon-drift single-edge deck: one input edge of one arc point from its DC state
* written apart from the characterisation testbench, which it checks
.option method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15
.param drift_dvthp={dvthp} drift_dvthn={dvthn} drift_dl={dl}
{models}
.include "{devices}"
.include "{cell}"
.temp {temperature}
vsupply vpwr 0 {supply}
{inputs}
xdut {nodes} {name}
cload {output} 0 {load}
.tran {step} {stop} 0 {step}
.meas tran delay trig v({pin}) val={middle} {input_edge}=1 targ v({output}) val={middle} {output_edge}=1
.meas tran transition trig v({output}) val={first} {output_edge}=1 targ v({output}) val={second} {output_edge}=1
.end
