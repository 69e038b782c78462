# the optimum of the first study (doc/size.rst), sized with a switch look-up scaled from one width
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
unit_w = 0.68
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 9
w = 4.0
l = 1.0

