name = "coarse_gm"

[tail
w = 20.0
l = 2.0
