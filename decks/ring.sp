* icon-drift ring oscillator testbench
.param drift_dvthp=0 drift_dvthn=0 drift_dl=0
.param vdd={supply}
{models}
{netlists}
.temp {temperature}
* truncation control must never cut the step, so every run holds its family's step and the
* step error stays a smooth function of it; the tight Newton tolerance keeps that error the step's alone
.options reltol=1e-6 trtol=1e7

* the hd inverter
.subckt ring_std a y vpwr vgnd
xn vgnd a y vgnd sky130_fd_pr__nfet_01v8_drift {nfet}
xp vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt_drift {pfet}
.ends

* a pMOS pass device, gate at ground, in front of the pMOS gate
.subckt ring_ppass_i a y vpwr vgnd
xpass a vgnd gp vpwr sky130_fd_pr__pfet_01v8_hvt_drift {pfet}
xn vgnd a y vgnd sky130_fd_pr__nfet_01v8_drift {nfet}
xp vpwr gp y vpwr sky130_fd_pr__pfet_01v8_hvt_drift {pfet}
.ends

* an nMOS pass device, gate at the supply, in front of the nMOS gate
.subckt ring_npass_i a y vpwr vgnd
xpass a vpwr gn vgnd sky130_fd_pr__nfet_01v8_drift {nfet}
xn vgnd gn y vgnd sky130_fd_pr__nfet_01v8_drift {nfet}
xp vpwr a y vpwr sky130_fd_pr__pfet_01v8_hvt_drift {pfet}
.ends

vpwr vpwr 0 {vdd}
{ring}
.end
