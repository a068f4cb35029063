* padtab fixture check {{buffer}} at {{corner}}, {{fixture}}
{{subcircuit}}
.option reltol=1e-4 abstol=1e-9 itl1=500 itl4=100

* one-edge playbacks on their own supplies, PAD forced to a fixture's V-t table
* or driving the fixture load
{{instances}}

.control
set filetype=binary
{{point_stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{point_check}}
write fixture_check.raw {{vectors}}
quit
.endc
.end
