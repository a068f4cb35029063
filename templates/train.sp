* padtab train {{buffer}} at {{corner}}, load {{load}}, train {{train}}
{{models}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* input, supply of {{vddq}} V, instance and load
{{train_lines}}

.control
set filetype=binary
{{point_stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{point_check}}
write train.raw v(pad_{{train}}) i(vdd_{{train}}){{probes}}
quit
.endc
.end
