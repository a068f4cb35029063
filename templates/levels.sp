* padtab levels {{buffer}} at {{corner}}, load {{load}}
{{models}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100{{method}}

* settled low and high levels into the load
vdd_lo vddq_lo 0 dc {{vddq}}
xlo 0 vddq_lo pad_lo vddq_lo 0 {{buffer}}
{{load_lo}}
vdd_hi vddq_hi 0 dc {{vddq}}
xhi vddq_hi vddq_hi pad_hi vddq_hi 0 {{buffer}}
{{load_hi}}

.control
set filetype=binary
op
write levels.raw v(pad_lo) v(pad_hi)
quit
.endc
.end
