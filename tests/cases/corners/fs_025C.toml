name = "fs_025C"
process = "fs"
temp = 25
[supply]
vddq_1v8 = 1.80
vddq_3v3 = 3.30
