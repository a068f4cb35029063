* analyses of the sweep deck: the DC sweeps of V(PAD) up to 2 VDDQ and down to -VDDQ, then the
* AC analysis of the three-stated instance at three PAD biases
dc vsweep 0 {{vmax}} {{vstep}}
write sweeps.raw v(sweep) i(vpd) i(vpu) i(voff) i(vdd_off) i(vss_off)
set appendwrite
dc vsweep 0 {{vmin}} -{{vstep}}
write sweeps.raw v(sweep) i(vpd) i(vpu) i(voff) i(vdd_off) i(vss_off)

alter vsweep dc = {{bias_0v}}
ac dec 1 10meg 1g
write sweeps.raw i(voff) i(vdd_off) i(vss_off)
alter vsweep dc = {{bias_mid}}
ac dec 1 10meg 1g
write sweeps.raw i(voff) i(vdd_off) i(vss_off)
alter vsweep dc = {{bias_vddq}}
ac dec 1 10meg 1g
write sweeps.raw i(voff) i(vdd_off) i(vss_off)
