* padtab characterise {{buffer}} at {{process}}, {{temp}} C, VDDQ {{vddq}} V
.lib {{lib}} {{process}}
.include {{netlist}}
.temp {{temp}}
.option reltol=1e-4 abstol=1e-6 itl1=500 itl4=100

* dc sweeps: pulldown on, pullup on, three-stated; 0 V ammeters give I(PAD) into the pin
vsweep sweep 0 dc 0
vdd_dc vddq_dc 0 dc {{vddq}}
vpd sweep pad_pd dc 0
vpu sweep pad_pu dc 0
voff sweep pad_off dc 0
vdd_off vddq_off 0 dc {{vddq}}
vss_off vssq_off 0 dc 0
xpd 0 vddq_dc pad_pd vddq_dc 0 {{buffer}}
xpu vddq_dc vddq_dc pad_pu vddq_dc 0 {{buffer}}
xoff 0 0 pad_off vddq_off vssq_off {{buffer}}

* ac with PAD at 0 V, VDDQ/2 and VDDQ (1 mV inside the rails), three-stated
vac_0v pad_ac_0v 0 dc {{bias_0v}} ac 1
vdd_ac_0v vddq_ac_0v 0 dc {{vddq}} ac 0
vss_ac_0v vssq_ac_0v 0 dc 0 ac 0
xac_0v 0 0 pad_ac_0v vddq_ac_0v vssq_ac_0v {{buffer}}
vac_mid pad_ac_mid 0 dc {{bias_mid}} ac 1
vdd_ac_mid vddq_ac_mid 0 dc {{vddq}} ac 0
vss_ac_mid vssq_ac_mid 0 dc 0 ac 0
xac_mid 0 0 pad_ac_mid vddq_ac_mid vssq_ac_mid {{buffer}}
vac_vddq pad_ac_vddq 0 dc {{bias_vddq}} ac 1
vdd_ac_vddq vddq_ac_vddq 0 dc {{vddq}} ac 0
vss_ac_vddq vssq_ac_vddq 0 dc 0 ac 0
xac_vddq 0 0 pad_ac_vddq vddq_ac_vddq vssq_ac_vddq {{buffer}}

.control
set filetype=binary
dc vsweep 0 {{vmax}} {{vstep}}
write characterise.raw v(sweep) i(vpd) i(vpu) i(voff) i(vdd_off) i(vss_off)
set appendwrite
dc vsweep 0 {{vmin}} -{{vstep}}
write characterise.raw v(sweep) i(vpd) i(vpu) i(voff) i(vdd_off) i(vss_off)
ac dec 1 10meg 1g
write characterise.raw i(vac_0v) i(vdd_ac_0v) i(vss_ac_0v) i(vac_mid) i(vdd_ac_mid) i(vss_ac_mid) i(vac_vddq) i(vdd_ac_vddq) i(vss_ac_vddq)
quit
.endc
.end
