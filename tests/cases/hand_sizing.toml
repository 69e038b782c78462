# the hand sizing of doc/fine_vga.rst, which started the sizer; tests that rebuild its netlists use it
name = "fine_vga"

[unit]
w = 1.0
l = 1.0

[counts]
nm = 12
n0 = 3
n1 = 4
n2 = 5
n3 = 6
n4 = 8
n5 = 10

[switch]
unit_w = 1.0
l = 0.15

[bias]
iref_ua = 10.0
mb_units = 8
w = 4.0
l = 1.0
