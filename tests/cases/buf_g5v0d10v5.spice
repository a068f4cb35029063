* buf_g5v0d10v5: two-stage push-pull three-state output buffer, 5 V thick-oxide devices on a 3.3 V supply
* output stage about 40 ohm at tt; predriver sized for the gate-settling rule at every corner

.subckt buf_g5v0d10v5 A OE PAD VDDQ VSSQ

* every device carries the kit's single-finger diffusion areas and perimeters (0.29 um a side);
* without them the thick-oxide models stall the transient on the femtosecond vertices of the input ramps.
* the output drains' junctions then also conduct past the rails, beside the clamp diodes

* enable inverter
XMI1 OEB OE VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMI2 OEB OE VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1.5 nf=1 m=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* nand2 (A, OE) to the pullup gate
XMA1 GP A VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMA2 GP OE VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA3 GP A NA VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=11.5 nf=1 m=5 ad=3.335 as=3.335 pd=23.58 ps=23.58
XMA4 NA OE VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=11.5 nf=1 m=5 ad=3.335 as=3.335 pd=23.58 ps=23.58

* nor2 (A, OEB) to the pulldown gate
* OEB drives the rail end of the stack, because a switching OEB device next to GN kicks the small
* enable inverter through its channel charge and leaves GN with a tail of several hundred ps
XMB1 NB OEB VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB2 GN A NB VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 m=12 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB3 GN A VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=6 nf=1 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB4 GN OEB VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
XMP PAD GP VDDQ VDDQ sky130_fd_pr__pfet_g5v0d10v5 L=0.5 W=10 nf=1 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN PAD GN VSSQ VSSQ sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=9.7 nf=1 m=12 ad=2.813 as=2.813 pd=19.98 ps=19.98

* clamps: 1 um2 diodes, each behind a poly ballast of about 5 ohm, as in buf_svt
XDP CP VDDQ sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4
XRP PAD CP sky130_fd_pr__res_generic_po W=10 L=1
* the ground clamp is drawn without perimeter: the kit gives its sidewall a built-in
* potential of 0.29 V, and a transient that returns the clamp from forward bias stalls
* near 0.146 V forward, about where ngspice changes its sidewall charge formula
XDN VSSQ CN sky130_fd_pr__diode_pw2nd_11v0 area=1 perim=0
XRN CN PAD sky130_fd_pr__res_generic_po W=10 L=1

* bond pad and ESD capacitance, about 3.6 pF
XCP PAD VSSQ sky130_fd_pr__cap_mim_m3_1 W=30 L=30 m=2

.ends buf_g5v0d10v5
