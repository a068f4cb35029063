* padtab sweeps {{buffer}} at {{process}}, {{temp}} C, VDDQ {{vddq}} V
{{kit}}
.include {{netlist}}
.temp {{temp}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100

* dc sweeps: pulldown on, pullup on, three-stated; 0 V ammeters give I(PAD) into the pin;
* the three-stated instance also gives the ac currents, with PAD at 0 V, VDDQ/2 and VDDQ
vsweep sweep 0 dc 0 ac 1
vdd_dc vddq_dc 0 dc {{vddq}}
vpd sweep pad_pd dc 0
vpu sweep pad_pu dc 0
voff sweep pad_off dc 0
vdd_off vddq_off 0 dc {{vddq}}
vss_off vssq_off 0 dc 0
xpd 0 vddq_dc pad_pd vddq_dc 0 {{buffer}}
xpu vddq_dc vddq_dc pad_pu vddq_dc 0 {{buffer}}
xoff 0 0 pad_off vddq_off vssq_off {{buffer}}

{{nodesets}}

.control
set filetype=binary
{{analyses}}
quit
.endc
.end
