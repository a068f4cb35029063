* C_comp split of buf_svt at tt_025C, VDDQ 1.8 V, in each driven state and three-stated, PAD at VDDQ/2
* run from the project root: ngspice -b doc/study/c_comp_driven.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tests/cases/buf_svt.spice
.temp 25
.option reltol=1e-4 abstol=1e-6

vdd_in vddq_in 0 dc 1.8

* three-stated (A=0, OE=0), pulldown on (A=0, OE=1), pullup on (A=1, OE=1)
vac_off pad_off 0 dc 0.9 ac 1
vdd_off vddq_off 0 dc 1.8 ac 0
vss_off vssq_off 0 dc 0 ac 0
xoff 0 0 pad_off vddq_off vssq_off buf_svt
vac_pd pad_pd 0 dc 0.9 ac 1
vdd_pd vddq_pd 0 dc 1.8 ac 0
vss_pd vssq_pd 0 dc 0 ac 0
xpd 0 vddq_in pad_pd vddq_pd vssq_pd buf_svt
vac_pu pad_pu 0 dc 0.9 ac 1
vdd_pu vddq_pu 0 dc 1.8 ac 0
vss_pu vssq_pu 0 dc 0 ac 0
xpu vddq_in vddq_in pad_pu vddq_pu vssq_pu buf_svt

.control
ac lin 1 100meg 100meg
let w = 2 * pi * 100e6
* C_comp, pullup share and pulldown share in fF; the pullup share is the current returned through VDDQ
foreach state off pd pu
  let total = -imag(i(vac_$state)) / w * 1e15
  let pullup = imag(i(vdd_$state)) / w * 1e15
  let pulldown = imag(i(vss_$state)) / w * 1e15
  echo "state $state: C_comp $&total fF, pullup $&pullup fF, pulldown $&pulldown fF"
end
quit
.endc
.end
