name = "ff_125C"
process = "ff"
temp = 125
[supply]
vddq_1v8 = 1.98
vddq_3v3 = 3.60
