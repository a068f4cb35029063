* buf_hvt: two-stage push-pull three-state output buffer, high threshold 1.8 V PMOS
* the kit has no high threshold 1.8 V NMOS, so every NMOS is standard threshold
* output stage about 40 ohm at tt

.subckt buf_hvt A OE PAD VDDQ VSSQ

* enable inverter, six times buf_svt's, as sized for GN to settle in time at ss_n40C
* (doc/method.md, The predriver)
XMI1 OEB OE VDDQ VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=12 nf=1 m=1
XMI2 OEB OE VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 m=1

* nand2 (A, OE) to the pullup gate; the pullup on A is 71.5 um and the series NMOS 19.5 um,
* because at 26 and 13 um I(VDDQ) on the open line missed on falling edges
XMA1 GP A VDDQ VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6.5 nf=1 m=11
XMA2 GP OE VDDQ VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6.5 nf=1 m=4
XMA3 GP A NA VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=6.5 nf=1 m=3
XMA4 NA OE VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=6.5 nf=1 m=3

* nor2 (A, OEB) to the pulldown gate
* the series pullups are 18 um each, against buf_svt's 15 um, because at 12 um the
* high threshold stack leaves GN unsettled at the next edge of the 0.5 D train; OEB gates
* the pullup at the rail end, so that NB stays at VDDQ while the buffer drives
XMB1 NB OEB VDDQ VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=1 m=3
XMB2 GN A NB VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=6 nf=1 m=3
XMB3 GN A VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2
XMB4 GN OEB VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2

* output stage
XMP PAD GP VDDQ VDDQ sky130_fd_pr__pfet_01v8_hvt L=0.15 W=5 nf=1 m=37
XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=9

* clamps: 1 um2 diodes, each behind a poly ballast of about 5 ohm
* the ballast sets the forward current, because the kit's diode has almost no series
* resistance. Decks need abstol of 1e-6 A or more, or the diode's internal series node
* stalls the transient at zero bias.
XDP CP VDDQ sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4
XRP PAD CP sky130_fd_pr__res_generic_po W=10 L=1
* the ground clamp is drawn without perimeter: the kit gives its sidewall a built-in
* potential of 0.2 V, and a transient that returns the clamp from forward bias stalls
* at 0.1 V forward, where ngspice changes its sidewall charge formula
XDN VSSQ CN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=0
XRN CN PAD sky130_fd_pr__res_generic_po W=10 L=1

* bond pad and ESD capacitance, about 3.6 pF, so the pad's own RC sets the edge
XCP PAD VSSQ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2

.ends buf_hvt
