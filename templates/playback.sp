* padtab playback {{buffer}} at {{corner}}, load {{load}}, train {{train}}
{{subcircuit}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* the refined sum on vddq, the plain sum's difference on vddq_plain
vdd vddq 0 dc {{vddq}}
vdd_plain vddq_plain 0 dc {{vddq}}
xplay pad vddq 0 vddq_plain playback
{{load_lines}}

.control
set filetype=binary
{{point_stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{point_check}}
write playback.raw v(pad) i(vdd) i(vdd_plain){{probes}}
quit
.endc
.end
