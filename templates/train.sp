* padtab train {{buffer}} at {{corner}}, load {{load}}
{{models}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* settled low and high levels into the load
vdd_lo vddq_lo 0 dc {{vddq}}
xlo 0 vddq_lo pad_lo vddq_lo 0 {{buffer}}
{{load_lo}}
vdd_hi vddq_hi 0 dc {{vddq}}
xhi vddq_hi vddq_hi pad_hi vddq_hi 0 {{buffer}}
{{load_hi}}

* trains at 0.8 D and 0.5 D
va_slow a_slow 0 pwl({{pwl_slow}})
va_fast a_fast 0 pwl({{pwl_fast}})
vdd_slow vddq_slow 0 dc {{vddq}}
vdd_fast vddq_fast 0 dc {{vddq}}
xslow a_slow vddq_slow pad_slow vddq_slow 0 {{buffer}}
xfast a_fast vddq_fast pad_fast vddq_fast 0 {{buffer}}
{{load_slow}}
{{load_fast}}

.control
set filetype=binary
op
write train.raw v(pad_lo) v(pad_hi)
set appendwrite
{{point_stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{point_check}}
write train.raw v(pad_slow) v(pad_fast) i(vdd_slow) i(vdd_fast){{probes}}
quit
.endc
.end
