name = "ff_n40C"
process = "ff"
temp = -40
[supply]
vddq_1v8 = 1.98
vddq_3v3 = 3.60
