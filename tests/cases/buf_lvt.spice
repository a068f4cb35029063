* buf_lvt: two-stage push-pull three-state output buffer, low threshold 1.8 V devices
* every pmos is at the kit's 0.35 um minimum for the low-threshold pfet

.subckt buf_lvt A OE PAD VDDQ VSSQ

* enable inverter
XMI1 OEB OE VDDQ VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 m=1
XMI2 OEB OE VSSQ VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 m=1

* nand2 (A, OE) to the pullup gate
* it is larger than gate settling alone needs, because a slower pullup gate left more
* supply-current error on the over-clocked rising edges into 50 ohm to 1.5 V at ss, and the
* pullup on A is 105 um, because at 60 um I(VDDQ) on the open line missed on falling edges
XMA1 GP A VDDQ VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=21
XMA2 GP OE VDDQ VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=12
XMA3 GP A NA VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=6
XMA4 NA OE VSSQ VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=6

* nor2 (A, OEB) to the pulldown gate; OEB gates the pullup at the rail end, so that NB stays at
* VDDQ while the buffer drives instead of floating after each rising edge
XMB1 NB OEB VDDQ VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 m=4
XMB2 GN A NB VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=7 nf=1 m=4
XMB3 GN A VSSQ VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=3
XMB4 GN OEB VSSQ VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.5 nf=1 m=3

* output stage, about 40 ohm each way at tt
XMP PAD GP VDDQ VDDQ sky130_fd_pr__pfet_01v8_lvt L=0.35 W=5 nf=1 m=30
XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8_lvt L=0.15 W=5 nf=1 m=8

* clamps: 1 um2 diodes, each behind a poly ballast of about 5 ohm
* the ballast sets the forward current, because the kit's diode series resistance is negligible;
* the decks need abstol of 1e-6 A or more, or the diode's internal node stalls the transient at zero bias
XDP CP VDDQ sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4
XRP PAD CP sky130_fd_pr__res_generic_po W=10 L=1
* the ground clamp is drawn without perimeter: the kit gives its sidewall a built-in
* potential of 0.2 V, and a transient that returns the clamp from forward bias stalls
* at 0.1 V forward, where ngspice changes its sidewall charge formula
XDN VSSQ CN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=0
XRN CN PAD sky130_fd_pr__res_generic_po W=10 L=1

* bond pad and ESD capacitance, about 3.6 pF
XCP PAD VSSQ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2

.ends buf_lvt
