* output-stage gate nodes of buf_svt at tt_025C, VDDQ 1.8 V, into 50 ohm to 1.5 V
* run from the project root: ngspice -b doc/study/gates.sp
* times are from the start of each 50 ps input ramp (rising input at 1 ns, falling at 4 ns)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include tests/cases/buf_svt.spice
.temp 25
.option reltol=1e-4 abstol=1e-6
vdd vddq 0 dc 1.8
vterm term 0 dc 1.5
va a 0 pwl(0 0 1n 0 1.05n 1.8 4n 1.8 4.05n 0)
x1 a vddq pad vddq 0 buf_svt
rload pad term 50
.control
tran 1p 7n 0 1p
* gate within 10 % of VDDQ of its final value, and the pad at the load's midpoint
meas tran gp_rise_90 when v(x1.gp)=0.18 fall=1 from=1n
meas tran gn_rise_90 when v(x1.gn)=0.18 fall=1 from=1n
meas tran gp_fall_90 when v(x1.gp)=1.62 rise=1 from=4n
meas tran gn_fall_90 when v(x1.gn)=1.62 rise=1 from=4n
meas tran pad_rise_50 when v(pad)=1.13 rise=1 from=1n
meas tran pad_fall_50 when v(pad)=1.13 fall=1 from=4n
echo "rising input: GP $&gp_rise_90 GN $&gn_rise_90 PAD $&pad_rise_50"
echo "falling input: GP $&gp_fall_90 GN $&gn_fall_90 PAD $&pad_fall_50"
quit
.endc
.end
