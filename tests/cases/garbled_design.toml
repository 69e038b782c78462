name = "fine_vga"
[unit
w = 1.0
