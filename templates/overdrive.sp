* padtab {{load}} {{buffer}} at {{corner}}
{{models}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* far-end source, behind 50 ohm at each instance's line end
vsource {{source}} 0 pwl({{pwl_source}})

* three-stated, driving high, driving low; A and OE on sources of their own, so that each vdd_*,
* whose current is compared, feeds the VDDQ pin alone
vdd_off vddq_off 0 dc {{vddq}}
xoff 0 0 pad_off vddq_off 0 {{buffer}}
{{load_off}}
vin_high in_high 0 dc {{vddq}}
voe_high oe_high 0 dc {{vddq}}
vdd_high vddq_high 0 dc {{vddq}}
xhigh in_high oe_high pad_high vddq_high 0 {{buffer}}
{{load_high}}
voe_low oe_low 0 dc {{vddq}}
vdd_low vddq_low 0 dc {{vddq}}
xlow 0 oe_low pad_low vddq_low 0 {{buffer}}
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
