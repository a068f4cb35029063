* padtab {{load}} playback {{buffer}} at {{corner}}
{{subcircuits}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* far-end source, behind 50 ohm at each instance's line end
vsource {{source}} 0 pwl({{pwl_source}})

* three-stated, driving high, driving low
vdd_off vddq_off 0 dc {{vddq}}
xoff pad_off vddq_off 0 off_state
{{load_off}}
vdd_high vddq_high 0 dc {{vddq}}
xhigh pad_high vddq_high 0 high_state
{{load_high}}
vdd_low vddq_low 0 dc {{vddq}}
xlow pad_low vddq_low 0 low_state
{{load_low}}

.control
set filetype=binary
{{point_stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{point_check}}
write overdrive.raw v(pad_off) v(pad_high) v(pad_low) i(vdd_off) i(vdd_high) i(vdd_low)
quit
.endc
.end
