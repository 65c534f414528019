* zero shift: the kit's nand3_1 against the same cell on drift devices
.param drift_dvthp=0 drift_dvthn=0 drift_dl=0
{models}
.include "{cells}"
.include "{drift}"
.temp 25
.param slew={slew} cload={cload} ramp={slew/0.6}
Vdd vpwr 0 1.8
Va a 0 PWL(0 0 0.05n 0 {0.05n+ramp} 1.8 {2.05n+ramp} 1.8 {2.05n+2*ramp} 0)
Vb b 0 1.8
Vc c 0 1.8
Xkit a b c 0 0 vpwr vpwr ykit sky130_fd_sc_hd__nand3_1
Xdrift a b c 0 0 vpwr vpwr ydrift nand3_1_drift
Ckit ykit 0 {cload}
Cdrift ydrift 0 {cload}
.tran 1p {4.1n+2*ramp} 0 1p
.meas tran kit_fall trig v(a) val=0.9 rise=1 targ v(ykit) val=0.9 fall=1
.meas tran drift_fall trig v(a) val=0.9 rise=1 targ v(ydrift) val=0.9 fall=1
.meas tran kit_rise trig v(a) val=0.9 fall=1 targ v(ykit) val=0.9 rise=1
.meas tran drift_rise trig v(a) val=0.9 fall=1 targ v(ydrift) val=0.9 rise=1
.end
