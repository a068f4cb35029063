name = "ss_n40C"
process = "ss"
temp = -40
[supply]
vddq_1v8 = 1.62
vddq_3v3 = 3.00
