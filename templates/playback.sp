* padtab playback {{buffer}} at {{corner}}, load {{load}}
{{subcircuits}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100

* refined and plain playback of both trains, each on its own supply
vdd_slow vddq_slow 0 dc {{vddq}}
vdd_fast vddq_fast 0 dc {{vddq}}
vdd_slow_plain vddq_slow_plain 0 dc {{vddq}}
vdd_fast_plain vddq_fast_plain 0 dc {{vddq}}
xslow pad_slow vddq_slow 0 playback_slow
xfast pad_fast vddq_fast 0 playback_fast
xslow_plain pad_slow_plain vddq_slow_plain 0 playback_slow_plain
xfast_plain pad_fast_plain vddq_fast_plain 0 playback_fast_plain
{{load_slow}}
{{load_fast}}
{{load_slow_plain}}
{{load_fast_plain}}

.control
set filetype=binary
tran {{tstep}} {{tstop}} 0 {{tmax}}
write playback.raw v(pad_slow) v(pad_fast) i(vdd_slow) i(vdd_fast) v(pad_slow_plain) v(pad_fast_plain) i(vdd_slow_plain) i(vdd_fast_plain)
quit
.endc
.end
