* padtab fixture transients {{buffer}} at {{process}}, {{temp}} C, VDDQ {{vddq}} V
{{kit}}
.include {{netlist}}
.temp {{temp}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100

* input ramps of {{ramp}} s at {{delay}} s, full VDDQ swing
vdd_dc vddq_dc 0 dc {{vddq}}
va_rise a_rise 0 pwl({{pwl_rise}})
va_fall a_fall 0 pwl({{pwl_fall}})

* one rising and one falling instance at each fixture, R_fixture {{r_fixture}} ohm;
* each has its own VDDQ source, whose current is its composite current
{{fixtures}}

* gate timing: a rising and a falling instance on each bench load but vfix0, which the
* fixture at 0 V serves
{{gates}}

.control
set filetype=binary
{{point_stop}}
{{stop}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
{{settling}}
{{point_check}}
write characterise.raw {{vectors}}
quit
.endc
.end
