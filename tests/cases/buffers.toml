[[buffer]]
name = "buf_svt"
netlist = "buf_svt.spice"
class = "vddq_1v8"

[[buffer]]
name = "buf_g5v0d10v5"
netlist = "buf_g5v0d10v5.spice"
class = "vddq_3v3"

[[buffer]]
name = "buf_lvt"
netlist = "buf_lvt.spice"
class = "vddq_1v8"

[[buffer]]
name = "buf_hvt"
netlist = "buf_hvt.spice"
class = "vddq_1v8"
