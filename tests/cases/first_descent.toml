# the optimum of a study run with the tables' VSB axis ending at 0.2 V and off branch units looked up there
name = "fine_vga"

[unit]
w = 1.0
l = 0.5

[counts]
nm = 12
n0 = 3
n1 = 4
n2 = 5
n3 = 6
n4 = 8
n5 = 11

[switch]
unit_w = 0.46
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 7
w = 2.0
l = 0.5

