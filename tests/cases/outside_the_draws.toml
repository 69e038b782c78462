# a design outside the draws of the first study: 1281.2 um2 with the generator of that run, 1305.5 um2 with the present one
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
unit_w = 0.8
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 9
w = 0.5
l = 0.5

