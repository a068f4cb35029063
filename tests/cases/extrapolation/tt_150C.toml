name = "tt_150C"
process = "tt"
temp = 150
[supply]
vddq_1v8 = 1.80
vddq_3v3 = 3.30
