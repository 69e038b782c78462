# the sized block with bias units of 4/0.5 um, so that its neighbour with 2/0.5 um units is smaller and meets every constraint
name = "fine_vga"

[unit]
w = 2.0
l = 1.0

[counts]
nm = 16
n0 = 4
n1 = 5
n2 = 7
n3 = 8
n4 = 10
n5 = 13

[switch]
unit_w = 0.94
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 26
w = 4.0
l = 0.5

