name = "sf_025C"
process = "sf"
temp = 25
[supply]
vddq_1v8 = 1.80
vddq_3v3 = 3.30
