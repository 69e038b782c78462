# the optimum of a study run before the decoder's placement was mended, 5103.2 um2 then
name = "fine_vga"

[unit]
w = 2.0
l = 1.0

[counts]
nm = 24
n0 = 6
n1 = 8
n2 = 10
n3 = 12
n4 = 16
n5 = 19

[switch]
unit_w = 0.64
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 27
w = 2.0
l = 0.5

