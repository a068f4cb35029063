name = "ss_100C"
process = "ss"
temp = 100
[supply]
vddq_1v8 = 1.62
vddq_3v3 = 3.00
