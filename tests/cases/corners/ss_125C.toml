name = "ss_125C"
process = "ss"
temp = 125
[supply]
vddq_1v8 = 1.62
vddq_3v3 = 3.00
