[[buffer]]
name = "buf_svt"
netlist = "buf_svt.spice"
class = "vddq_1v8"
