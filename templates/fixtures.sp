* padtab fixtures {{buffer}} at {{process}}, {{temp}} C, VDDQ {{vddq}} V
.lib {{lib}} {{process}}
.include {{netlist}}
.temp {{temp}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100

* input ramp of {{ramp}} s at {{delay}} s, full VDDQ swing
va_rise a_rise 0 pwl(0 0 {{delay}} 0 {{ramp_end}} {{vddq}})
va_fall a_fall 0 pwl(0 {{vddq}} {{delay}} {{vddq}} {{ramp_end}} 0)
vdd_dc vddq_dc 0 dc {{vddq}}

* one rising and one falling instance at each fixture, R_fixture {{r_fixture}} ohm;
* each has its own VDDQ source, whose current is its composite current
{{fixtures}}
.control
set filetype=binary
tran {{tstep}} {{tstop}} 0 {{tmax}}
write fixtures.raw {{vectors}}
quit
.endc
.end
