* buf_svt: two-stage push-pull three-state output buffer, standard threshold 1.8 V devices
* output stage about 40 ohm at tt; fan-out from the predriver inputs 2.5 at the nand2 and 2.5 at the nor2

.subckt buf_svt A OE PAD VDDQ VSSQ

* enable inverter
XMI1 OEB OE VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
XMI2 OEB OE VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1

* nand2 (A, OE) to the pullup gate; the pullup on A is 40 um, because at 25 um I(VDDQ) on the
* open line missed on falling edges
XMA1 GP A VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=8
XMA2 GP OE VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=5
XMA3 GP A NA VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=3
XMA4 NA OE VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=3

* nor2 (A, OEB) to the pulldown gate; OEB gates the pullup at the rail end, so that NB stays at
* VDDQ while the buffer drives instead of floating after each rising edge
XMB1 NB OEB VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=2
XMB2 GN A NB VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=7.5 nf=1 m=2
XMB3 GN A VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2
XMB4 GN OEB VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=2

* output stage
XMP PAD GP VDDQ VDDQ sky130_fd_pr__pfet_01v8 L=0.15 W=5 nf=1 m=28
XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 m=9

* clamps: 1 um2 diodes, each behind a poly ballast of about 5 ohm
* the kit's diode series resistance is negligible, so the ballast sets the forward
* current; the decks need abstol of 1e-6 A or more, because the diode's internal
* series node otherwise stalls the transient at zero bias
XDP CP VDDQ sky130_fd_pr__diode_pd2nw_05v5 area=1 perim=4
XRP PAD CP sky130_fd_pr__res_generic_po W=10 L=1
* the ground clamp is drawn without perimeter: the kit gives its sidewall a built-in
* potential of 0.2 V, and a transient that returns the clamp from forward bias stalls
* at 0.1 V forward, where ngspice changes its sidewall charge formula
XDN VSSQ CN sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=0
XRN CN PAD sky130_fd_pr__res_generic_po W=10 L=1

* bond pad and ESD capacitance, about 3.6 pF, so the pad's own RC sets the edge
XCP PAD VSSQ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2

.ends buf_svt
