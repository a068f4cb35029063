[[buffer]]
name = "buf_svt"
netlist = "buf_svt.spice"
class = "vddq_1v8"

[[buffer]]
name = "buf_lvt"
netlist = "buf_lvt.spice"
class = "vddq_1v8"

[[buffer]]
name = "buf_hvt"
netlist = "buf_hvt.spice"
class = "vddq_1v8"
